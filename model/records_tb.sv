module records_tb;

    timeunit 1ns;
    timeprecision 1ps;

    localparam real PI = 3.141592653589793;
    localparam int  SINE = 0, DC = 1, PULSE = 2, NOISE = 3, FUNCTION = 4;

    real        vin = 0.0;
    real        vcm = 0.9;
    real        iout;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       zref1 = 1'b0;
    logic       zref0 = 1'b0;
    logic       cal_done;
    logic [7:0] trim;

    // RECORD SETTINGS
    string shape = "sine";                   // dc, sine, pulse, noise or function
    int    kind;
    real   rms = 0.1;                        // V
    real   crest = 3.16;                     // pulses only
    real   period_ns = 1000.0;
    int    settle = 40;                      // periods
    int    average = 200;                    // periods
    int    seed = 1;

    real amplitude, duty;
    real noise = 0.0, filtered = 0.0;
    real total = 0.0, square = 0.0;
    int  samples = 0;
    bit  reading = 1'b0;

    imarc dut (.*);                          // every pin by its own name

    always #500 clk = !clk;

    // INPUT
    // The noise is white Gaussian from a fixed seed through a 5 MHz first-order filter, and the
    // bench reads its RMS over the same window as the output.
    function automatic real filter_gain();
        return 1.0 - $exp(-2.0 * PI * 5.0e6 * 1.0e-9);
    endfunction

    function automatic real phase();
        return $realtime / period_ns - $floor($realtime / period_ns);
    endfunction

    always begin
        #1;
        case (kind)
            DC:       vin = amplitude;
            PULSE:    vin = phase() < duty ? amplitude : 0.0;
            NOISE: begin
                noise    = $dist_normal(seed, 0, 1000) / 1000.0;
                filtered = filtered + filter_gain() * (noise - filtered);
                vin      = amplitude * filtered;
            end
            FUNCTION: vin = ($realtime < 268000.0 ? 0.2 : 0.1) * $sin(2.0 * PI * $realtime / 1000.0);
            default:  vin = amplitude * $sin(2.0 * PI * $realtime / period_ns);
        endcase
        if (reading) begin
            total  += iout;
            square += vin * vin;
            samples++;
        end
    end

    // SEQUENCE
    initial begin
        void'($value$plusargs("shape=%s", shape));
        void'($value$plusargs("rms=%f", rms));
        void'($value$plusargs("crest=%f", crest));
        void'($value$plusargs("period_ns=%f", period_ns));
        void'($value$plusargs("settle=%d", settle));
        void'($value$plusargs("average=%d", average));
        void'($value$plusargs("seed=%d", seed));

        // Icarus cannot branch on a string, so the shape becomes a number first.
        kind = shape == "dc" ? DC : shape == "pulse" ? PULSE : shape == "noise" ? NOISE :
               shape == "function" ? FUNCTION : SINE;
        case (kind)
            DC:    amplitude = rms;
            PULSE: begin
                duty      = 1.0 / (crest * crest);
                amplitude = rms * crest;
            end
            NOISE: amplitude = rms / $sqrt(filter_gain() / (2.0 - filter_gain()));
            default: amplitude = rms * $sqrt(2.0);
        endcase

        // The function bench's record: rst_n at 20.2 us, full scale from the start, half
        // scale from 268 us, the output read over 228 to 268 us and 328 to 368 us.
        if (kind == FUNCTION) begin
            #20200 rst_n = 1'b1;
            #(228000 - 20200);
            read_window(40000.0, "iout_full");
            #60000;
            read_window(40000.0, "iout_half");
            $display("trim = %0d", trim);
            $finish;
        end

        #20000 rst_n = 1'b1;
        wait (cal_done === 1'b1);
        @(posedge clk);
        #(settle * period_ns);
        read_window(average * period_ns, "iout");
        $display("vin_rms = %.6g", $sqrt(square / samples));
        $display("trim = %0d", trim);
        $finish;
    end

    task automatic read_window(input real length, input string name);
        total   = 0.0;
        square  = 0.0;
        samples = 0;
        reading = 1'b1;
        #(length);
        reading = 1'b0;
        $display("%s = %.6g", name, total / samples);
    endtask

endmodule
