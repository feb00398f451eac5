module demo_tb;

    timeunit 1ns;
    timeprecision 1ps;

    localparam real PI           = 3.141592653589793;
    localparam real FULL_SCALE   = 0.2;      // V peak
    localparam real FREQUENCY    = 1.0e6;    // Hz
    localparam int  SETTLE       = 40;       // periods
    localparam int  AVERAGE      = 20;       // periods, even to cover whole chop cycles

    real        vin = 0.0;
    real        vcm = 0.9;
    real        iout;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       zref1 = 1'b0;
    logic       zref0 = 1'b0;
    logic       cal_done;
    logic [7:0] trim;

    real amplitude = 0.0;
    int  cal_cycles = 0;
    real iout_fs, iout_half;
    real total;
    int  remaining = 0;                      // samples left in the mean

    imarc dut (.*);                          // every pin by its own name

    // CLOCK
    // Rising edges fall on the sine's zero crossings, the phase the chopper costs least at.
    always #500 clk = !clk;

    // INPUT AND OUTPUT SAMPLES
    always begin
        #1;
        vin = amplitude * $sin(2.0 * PI * FREQUENCY * $realtime * 1.0e-9);
        if (remaining > 0) begin
            total += iout;
            remaining--;
        end
    end

    // CALIBRATION LENGTH
    always @(posedge clk)
        if (rst_n && cal_done !== 1'b1)
            cal_cycles++;

    // MEAN OUTPUT
    task automatic mean_current(input int periods, output real mean);
        int samples = periods * int'(1.0e9 / FREQUENCY);

        total     = 0.0;
        remaining = samples;
        wait (remaining == 0);
        mean = total / samples;
    endtask

    // SEQUENCE
    initial begin
        #20000;
        rst_n = 1'b1;
        wait (cal_done === 1'b1);

        @(posedge clk);
        amplitude = FULL_SCALE;
        #(SETTLE * 1.0e9 / FREQUENCY);
        mean_current(AVERAGE, iout_fs);

        amplitude = 0.5 * FULL_SCALE;
        #(SETTLE * 1.0e9 / FREQUENCY);
        mean_current(AVERAGE, iout_half);

        $display("cal_cycles = %0d", cal_cycles);
        $display("trim = %0d", trim);
        $display("iout_fs = %.6g", iout_fs);
        $display("iout_half = %.6g", iout_half);
        $finish;
    end

endmodule
