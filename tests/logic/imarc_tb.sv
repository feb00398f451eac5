module imarc_tb;

    timeunit 1ns;
    timeprecision 1ps;

    localparam real PI          = 3.141592653589793;
    localparam int  LAST        = 128;      // cycle of the last decision
    localparam int  DONE        = 129;      // cycle at which cal_done rises
    localparam int  SETTLE      = 400;      // cycles after cal_done before the pedestal is read
    localparam int  AVERAGE     = 50;       // cycles in the pedestal mean
    localparam real HOLD_TOLERANCE     = 1.0e-12;   // A
    localparam real PEDESTAL_TOLERANCE = 1.0e-9;    // A

    typedef enum int {
        RESET_STATE, TRIAL_SEQUENCE, CODE, TRIM_HOLD, CAL_DONE_CYCLE, SEQUENCE,
        CHOP, CHOP_SIGN, HOLD_CURRENT, PEDESTAL, CHECKS
    } check_type;

    real        vin = 0.0;
    real        vcm = 0.9;
    real        iout;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       zref1 = 1'b0;
    logic       zref0 = 1'b0;
    logic       cal_done;
    logic [7:0] trim;

    // CASE SETTINGS
    string run_name;
    int    expected_code;
    int    zref_setting;
    real   hold_expected;
    real   pedestal_expected;
    int    reset_cycle = -1;                  // none when negative
    real   amplitude = 0.0;                   // V, during calibration only
    real   frequency = 0.0;                   // Hz, 0 for DC

    int  failures = 0;
    bit  reported [CHECKS];
    int  cycle = 0;                           // rising clock edges since rst_n rose
    bit  released = 1'b0;
    real total = 0.0;
    int  samples = 0;

    imarc dut (.*);                          // every pin by its own name

    always #500 clk = !clk;

    // FAILURE RECORD
    // Each check counts once per run and reports its first miss, so a stuck signal gives one line.
    task automatic check(input check_type kind, input bit passed, input string expected, input string seen);
        if (passed || reported[kind])
            return;
        reported[kind] = 1'b1;
        failures++;
        $display("FAIL %s %s at cycle %0d: expected %s, seen %s", run_name, kind.name(), cycle, expected, seen);
    endtask

    // SAR TRIAL CODE
    // Decision d lands on the clock edge 16d + 1, which keeps or clears bit 8 - d and sets the next trial bit.
    function automatic logic [7:0] trial_code(input int at_cycle);
        int          decisions;
        logic [7:0]  kept;

        decisions = (at_cycle < 1) ? 0 : (at_cycle - 1) / 16;
        if (decisions > 8)
            decisions = 8;
        kept = 8'(expected_code) & ~8'((1 << (8 - decisions)) - 1);
        return (decisions < 8) ? kept | 8'(1 << (7 - decisions)) : kept;
    endfunction

    // CYCLE COUNT
    always @(posedge clk)
        if (rst_n === 1'b1)
            cycle <= cycle + 1;

    always @(negedge rst_n)
        cycle = 0;

    // INPUT
    always begin
        #1;
        if (cal_done === 1'b1)
            vin = 0.0;
        else if (frequency > 0.0)
            vin = amplitude * $sin(2.0 * PI * frequency * $realtime * 1.0e-9);
        else
            vin = amplitude;
    end

    // CHECKS IN RESET
    always @(negedge clk)
        if (rst_n === 1'b0 && released) begin
            check(RESET_STATE, trim === 8'h80 && cal_done === 1'b0 && dut.calibration.chop === 1'b0,
                  "trim 128, cal_done 0, chop 0",
                  $sformatf("trim %0d, cal_done %b, chop %b", trim, cal_done, dut.calibration.chop));
        end

    // CHECKS IN EVERY CYCLE
    always @(negedge clk)
        if (rst_n === 1'b1) begin
            logic expected_strobe, expected_reset, chop;
            real  expected_sign;

            // Trim
            if (cycle < DONE)
                check(TRIAL_SEQUENCE, trim === trial_code(cycle), $sformatf("trim %0d", trial_code(cycle)),
                      $sformatf("trim %0d", trim));
            else if (cycle == DONE)
                check(CODE, trim === 8'(expected_code), $sformatf("code %0d", expected_code),
                      $sformatf("code %0d", trim));
            else
                check(TRIM_HOLD, trim === 8'(expected_code), $sformatf("trim kept at %0d", expected_code),
                      $sformatf("trim %0d", trim));

            check(CAL_DONE_CYCLE, cal_done === (cycle >= DONE), $sformatf("cal_done %b", cycle >= DONE),
                  $sformatf("cal_done %b", cal_done));

            // Integrator reset and latch strobe
            expected_reset  = cycle < LAST && cycle % 16 == 1;
            expected_strobe = cycle > 0 && cycle <= LAST && cycle % 16 == 0;
            check(SEQUENCE, dut.calibration.rst_int === expected_reset && dut.calibration.strobe === expected_strobe,
                  $sformatf("rst_int %b, strobe %b", expected_reset, expected_strobe),
                  $sformatf("rst_int %b, strobe %b", dut.calibration.rst_int, dut.calibration.strobe));

            // Chopper
            chop = dut.calibration.chop;
            check(CHOP, chop === 1'(cycle % 2), $sformatf("chop %0d", cycle % 2), $sformatf("chop %b", chop));
            expected_sign = (chop === 1'b1) ? 1.0 : -1.0;
            check(CHOP_SIGN, dut.chop_sign == expected_sign, $sformatf("chopper sign %0.0f", expected_sign),
                  $sformatf("chopper sign %0.0f", dut.chop_sign));

            // Held current
            if (cycle >= 1 && cycle < DONE)
                check(HOLD_CURRENT, iout >= hold_expected - HOLD_TOLERANCE && iout <= hold_expected + HOLD_TOLERANCE,
                      $sformatf("iout %g A", hold_expected), $sformatf("iout %g A", iout));

            // Pedestal mean
            if (cycle > DONE + SETTLE && cycle <= DONE + SETTLE + AVERAGE) begin
                total += iout;
                samples++;
            end
        end

    // SEQUENCE
    initial begin
        real pedestal;

        if (!$value$plusargs("run=%s", run_name) || !$value$plusargs("code=%d", expected_code) ||
            !$value$plusargs("zref=%d", zref_setting) || !$value$plusargs("hold=%f", hold_expected) ||
            !$value$plusargs("pedestal=%f", pedestal_expected))
            $fatal(1, "imarc_tb: give +run, +code, +zref, +hold and +pedestal");
        void'($value$plusargs("reset_cycle=%d", reset_cycle));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("frequency=%f", frequency));

        zref1 = 1'(zref_setting >> 1);
        zref0 = 1'(zref_setting);

        #20200;
        released = 1'b1;
        rst_n = 1'b1;

        // Reset pulse, released 100 ns before a rising edge
        if (reset_cycle >= 0) begin
            wait (cycle == reset_cycle);
            @(negedge clk);
            #100 rst_n = 1'b0;
            #2300 rst_n = 1'b1;
        end

        wait (cycle == DONE + SETTLE + AVERAGE + 1);
        @(negedge clk);

        pedestal = total / samples;
        check(PEDESTAL, samples == AVERAGE && pedestal >= pedestal_expected - PEDESTAL_TOLERANCE &&
              pedestal <= pedestal_expected + PEDESTAL_TOLERANCE,
              $sformatf("mean iout %g A", pedestal_expected), $sformatf("mean iout %g A over %0d cycles", pedestal, samples));

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
