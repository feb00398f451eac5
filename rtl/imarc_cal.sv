// Power-up trim search of the IMARC loop zero: sequencer, SAR register and the input chopper's toggle.
module imarc_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,       // latch: vavg above sum, trim too high
    input  logic [1:0] zref,
    output logic       cal,
    output logic       rst_int,   // integrator reset
    output logic       strobe,    // latch strobe
    output logic       chop,      // input chopper, toggled on every clock from reset release on
    output logic [2:0] hold,      // one-hot I_h select for zgen
    output logic [7:0] trim,
    output logic       cal_done
);

    localparam int unsigned BITS = 8;
    localparam int unsigned LAST = 16 * BITS;   // cycle of the last decision

    logic [7:0] count;
    logic       busy;

    // NEXT CYCLE
    logic [7:0] count_next;
    logic       decide;
    logic [2:0] bit_index;

    assign count_next = busy ? count + 8'd1 : count;
    assign decide     = busy && count[3:0] == 4'd0 && count != 8'd0;
    assign bit_index  = 3'(BITS - count[6:4]);  // 16 -> 7, 128 -> 0

    // SEQUENCER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count   <= 8'd0;
            busy    <= 1'b1;
            rst_int <= 1'b0;
            strobe  <= 1'b0;
        end else begin
            count   <= count_next;
            if (decide && count == 8'(LAST))
                busy <= 1'b0;
            rst_int <= busy && !(decide && count == 8'(LAST)) && count_next[3:0] == 4'd1;
            strobe  <= busy && count_next[3:0] == 4'd0 && count_next != 8'd0;
        end
    end

    // SAR REGISTER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim <= 8'h80;
        end else if (decide) begin
            trim[bit_index] <= !dec;
            if (bit_index != 3'd0)
                trim[bit_index - 3'd1] <= 1'b1;
        end
    end

    // CHOPPER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            chop <= 1'b0;
        else
            chop <= !chop;
    end

    // OUTPUTS
    assign cal      = busy;
    assign cal_done = !busy;

    always_comb begin
        case (zref)
            2'b00:   hold = 3'b000;
            2'b01:   hold = 3'b001;
            2'b10:   hold = 3'b010;
            default: hold = 3'b100;
        endcase
        if (!busy)
            hold = 3'b000;
    end

endmodule
