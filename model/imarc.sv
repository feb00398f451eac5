// Real-number model of IMARC around the unchanged calibration logic.
module imarc (
    input  real        vin,       // inp - inn, V
    input  real        vcm,       // input common mode, V
    output real        iout,      // output current into the load, A
    input  logic       clk,       // 1 MHz, must keep running
    input  logic       rst_n,
    input  logic       zref1,
    input  logic       zref0,
    output logic       cal_done,
    output logic [7:0] trim
);

    timeunit 1ns;
    timeprecision 1ps;

    localparam real PI = 3.141592653589793;

    // PARAMETERS
    real step_ns;
    real gx, vtoi_pole_hz, ios, io;
    real z0, lsb, code_mid, dac_offset_lsb, core_pole_hz;
    real cavg, gz, vcut, vclamp, vsum;
    real ih1, ih2, ih4, latch_offset;

    string params_path;
    logic  loaded = 1'b0;

    // STEP WEIGHTS
    real step_s;
    real vtoi_decay, vtoi_last, vtoi_now;
    real core_decay, core_last, core_now;

    // ANALOG STATE
    real chop_sign;
    real drive = 0.0, drive_last = 0.0;          // G_x v_d after the chopper, A
    real ix_pole = 0.0;                          // I_x before the offset, A
    real ix, iz;
    real code, hold_current;
    real trim_term, residual;
    real ir_target = 0.0, ir_target_last = 0.0;
    real ir = 0.0, ir_last = 0.0;                // residual current into sum, A
    real vavg;

    // CALIBRATION LOGIC
    logic       dec = 1'b0;
    logic       cal, rst_int, strobe, chop;
    logic [2:0] hold;

    imarc_cal calibration (
        .clk      (clk),
        .rst_n    (rst_n),
        .dec      (dec),
        .zref     ({zref1, zref0}),
        .cal      (cal),
        .rst_int  (rst_int),
        .strobe   (strobe),
        .chop     (chop),
        .hold     (hold),
        .trim     (trim),
        .cal_done (cal_done)
    );

    // PARAMETER FILE
    function automatic real lookup(string name);
        int    file;
        int    equals;
        string line, key;
        real   value;
        bit    found = 1'b0;

        file = $fopen(params_path, "r");
        if (file == 0)
            $fatal(1, "imarc: cannot open parameter file %s", params_path);

        while (!found && $fgets(line, file) != 0) begin
            equals = -1;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "=") begin
                    equals = i;
                    break;
                end
            if (equals < 1 || $sscanf(line.substr(0, equals - 1), "%s", key) != 1 || key != name)
                continue;
            if ($sscanf(line.substr(equals + 1, line.len() - 1), "%f", value) != 1)
                $fatal(1, "imarc: no number for %s in %s", name, params_path);
            found = 1'b1;
        end
        $fclose(file);

        if (!found)
            $fatal(1, "imarc: %s missing from %s", name, params_path);
        return value;
    endfunction

    initial begin
        if (!$value$plusargs("imarc_params=%s", params_path))
            $fatal(1, "imarc: no parameter file, give +imarc_params=PATH");

        step_ns        = lookup("step_ns");
        gx             = lookup("gx");
        vtoi_pole_hz   = lookup("vtoi_pole_hz");
        ios            = lookup("ios");
        io             = lookup("io");
        z0             = lookup("z0");
        lsb            = lookup("lsb");
        code_mid       = lookup("code_mid");
        dac_offset_lsb = lookup("dac_offset_lsb");
        core_pole_hz   = lookup("core_pole_hz");
        cavg           = lookup("cavg");
        gz             = lookup("gz");
        vcut           = lookup("vcut");
        vclamp         = lookup("vclamp");
        vsum           = lookup("vsum");
        ih1            = lookup("ih1");
        ih2            = lookup("ih2");
        ih4            = lookup("ih4");
        latch_offset   = lookup("latch_offset");

        if (step_ns <= 0.0 || vtoi_pole_hz <= 0.0 || core_pole_hz <= 0.0 || cavg <= 0.0)
            $fatal(1, "imarc: step_ns, vtoi_pole_hz, core_pole_hz and cavg must be positive");

        step_s = step_ns * 1.0e-9;
        pole_weights(vtoi_pole_hz, vtoi_decay, vtoi_last, vtoi_now);
        pole_weights(core_pole_hz, core_decay, core_last, core_now);

        vavg   = vsum;
        iout   = 0.0;
        loaded = 1'b1;
    end

    // POLE WEIGHTS
    // Exact step of a first-order pole whose input moves linearly across the step, as
    // y = decay * y + last * u_last + now * u_now.
    task automatic pole_weights(input real pole_hz, output real decay, output real last, output real now);
        real shape;

        decay = $exp(-2.0 * PI * pole_hz * step_s);
        shape = (1.0 - decay) / (2.0 * PI * pole_hz * step_s);
        last  = shape - decay;
        now   = 1.0 - shape;
    endtask

    // DIGITAL INPUTS
    // Both wait on loaded as well, because the logic can settle at time zero before the file is read.
    always @(trim, loaded)
        code = $isunknown(trim) ? code_mid : real'(trim);

    always @(hold, loaded)
        hold_current = (hold[0] === 1'b1 ? ih1 : 0.0) + (hold[1] === 1'b1 ? ih2 : 0.0) + (hold[2] === 1'b1 ? ih4 : 0.0);

    // TIME STEP
    always begin
        wait (loaded);
        #(step_ns);

        // CHOPPER
        chop_sign = (chop === 1'b1) ? 1.0 : -1.0;

        // V-TO-I
        drive      = (cal !== 1'b0) ? 0.0 : chop_sign * gx * vin;
        ix_pole    = vtoi_decay * ix_pole + vtoi_last * drive_last + vtoi_now * drive;
        drive_last = drive;
        ix         = ix_pole + ios;
        if (ix > io)
            ix = io;
        else if (ix < -io)
            ix = -io;

        // ZGEN
        if (cal !== 1'b0)
            iz = hold_current;
        else if (vavg < vcut)
            iz = gz * (vcut - vavg);
        else
            iz = 0.0;

        // CORE
        // Both halves of the loop feed sum, so each squared current counts twice there. The trim
        // current t into the A positions adds t (I_o - I_x) to each half's product, whose chopped
        // mean is t I_o, so the trim term does not follow I_z.
        trim_term      = lsb * io * (code - code_mid + dac_offset_lsb);
        residual       = 2.0 * (ix * ix - iz * iz) + z0 - trim_term;
        ir_target      = residual / (io + iz);
        ir             = core_decay * ir + core_last * ir_target_last + core_now * ir_target;
        ir_target_last = ir_target;

        // AVERAGING LOOP
        // Current into sum pulls vavg down, and zgen's PMOS turns a lower vavg into more I_z.
        if (rst_int === 1'b1)
            vavg = vsum;
        else
            vavg = vavg - 0.5 * (ir + ir_last) * step_s / cavg;
        if (vavg > vclamp)
            vavg = vclamp;
        ir_last = ir;

        // OUTPUT
        iout = iz;
    end

    // LATCH
    always @(posedge strobe)
        dec <= (vavg + latch_offset > vsum);

endmodule
