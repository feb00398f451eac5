// Testbench of the model benches (tools/model.py): calibration by the logic, then the crest
// factor run (+run=crest) or the DC transfer (+run=dc), each level a settled mean of iout.
module model_tb;

    timeunit 1ns;
    timeprecision 1ps;

    localparam real PI         = 3.141592653589793;
    localparam real FULL_SCALE = 0.2;      // V peak
    localparam int  PERIOD     = 1000;     // ns, 1 MHz
    localparam int  WIDTH      = 100;      // ns, 10 % duty
    localparam int  SETTLE     = 60;       // periods
    localparam int  AVERAGE    = 20;       // periods, whole chop cycles
    localparam int  CAL_LIMIT  = 200;      // clock cycles, 129 expected

    real        vin = 0.0;
    real        vcm = 0.9;
    real        iout;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       zref1 = 1'b0;
    logic       zref0 = 1'b0;
    logic       cal_done;
    logic [7:0] trim;

    string run;
    int    shape = 0;                      // 0 DC, 1 sine, 2 pulses
    real   level = 0.0;                    // DC value, sine peak or pulse height, V
    int    tick = 0;
    real   total;
    int    remaining = 0;
    real   mean;

    imarc dut (.*);                          // every pin by its own name

    // CLOCK
    // Chop flips fall on the sine's zero crossings, and the pulses sit between flips.
    always #500 clk = !clk;

    // INPUT AND OUTPUT SAMPLES
    always begin
        #1;
        tick++;
        case (shape)
            1:       vin = level * $sin(2.0 * PI * tick / PERIOD);
            2:       vin = (tick % PERIOD < WIDTH) ? level : 0.0;
            default: vin = level;
        endcase
        if (remaining > 0) begin
            total += iout;
            remaining--;
        end
    end

    // SETTLED MEAN
    task automatic settled(input int new_shape, input real new_level, input string name);
        shape = new_shape;
        level = new_level;
        #(SETTLE * PERIOD);
        total     = 0.0;
        remaining = AVERAGE * PERIOD;
        wait (remaining == 0);
        mean = total / (AVERAGE * PERIOD);
        $display("%s = %.9g", name, mean);
    endtask

    // SEQUENCE
    initial begin
        if (!$value$plusargs("run=%s", run))
            $fatal(1, "model_tb: give +run=crest or +run=dc");

        #20000;
        rst_n = 1'b1;
        for (int cycle = 0; cal_done !== 1'b1; cycle++) begin
            if (cycle == CAL_LIMIT)
                $fatal(1, "model_tb: no cal_done after %0d cycles", CAL_LIMIT);
            @(posedge clk);
        end
        $display("model_code = %0d", trim);
        @(posedge clk);

        if (run == "crest") begin
            // The pulses are unipolar, because a 10 % duty train with its mean removed has a crest
            // factor of 3.0 rather than 3.16. The input is DC coupled, so the mean is part of the RMS.
            settled(1, 0.5 * FULL_SCALE, "iout_sine");
            settled(2, 0.5 * FULL_SCALE / $sqrt(2.0 * WIDTH / PERIOD), "iout_pulse");
        end else if (run == "dc") begin
            // Levels step down so the loop never has to climb out of the zero-input clamp.
            settled(0, 1.00 * FULL_SCALE / $sqrt(2.0), "iout_100");
            settled(0, 0.70 * FULL_SCALE / $sqrt(2.0), "iout_70");
            settled(0, 0.50 * FULL_SCALE / $sqrt(2.0), "iout_50");
            settled(0, 0.30 * FULL_SCALE / $sqrt(2.0), "iout_30");
            settled(0, 0.20 * FULL_SCALE / $sqrt(2.0), "iout_20");
            settled(0, 0.10 * FULL_SCALE / $sqrt(2.0), "iout_10");
        end else
            $fatal(1, "model_tb: unknown run %s", run);
        $finish;
    end

endmodule
