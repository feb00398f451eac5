// Reset test of imarc_cal: counts output bits that are ever unknown once reset has been applied.
`timescale 1ns / 1ps
module reset_tb;

    localparam int unsigned OUTPUTS = 16;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       dec = 1'bx;
    logic [1:0] zref = 2'b00;
    logic       cal, rst_int, strobe, chop, cal_done;
    logic [2:0] hold;
    logic [7:0] trim;
    logic [OUTPUTS-1:0] seen_unknown = '0;

    imarc_cal dut (.*);

    always #500 clk = !clk;

    task automatic sample();
        logic [OUTPUTS-1:0] outputs;
        outputs = {cal, rst_int, strobe, chop, hold, trim, cal_done};
        for (int position = 0; position < OUTPUTS; position++)
            if ($isunknown(outputs[position]))
                seen_unknown[position] = 1'b1;
    endtask

    // RESET WITH UNKNOWN DATA
    initial begin
        #10 rst_n = 1'b0;
        #10 sample();
        #2180 sample();
        dec = 1'b0;
        rst_n = 1'b1;

        // CALIBRATION, DECISIONS ALTERNATING
        repeat (140) begin
            @(negedge clk);
            dec = !dec;
            sample();
        end

        // RESET AGAIN IN OPERATION
        zref = 2'b11;
        #100 rst_n = 1'b0;
        #10 sample();
        $display("unknown_outputs = %0d", $countones(seen_unknown));
        $finish;
    end

endmodule
