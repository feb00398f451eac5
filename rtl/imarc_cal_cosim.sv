// Flat-vector wrapper of imarc_cal for ngspice's d_cosim, which lists each vector from its top bit.
`timescale 1ns / 1ps
module imarc_cal_cosim (
    input  logic [4:0]  in,    // clk rst_n dec zref1 zref0
    output logic [15:0] out    // cal rst_int strobe chop hold[2:0] trim[7:0] cal_done
);

    imarc_cal cal_logic (
        .clk      (in[4]),
        .rst_n    (in[3]),
        .dec      (in[2]),
        .zref     (in[1:0]),
        .cal      (out[15]),
        .rst_int  (out[14]),
        .strobe   (out[13]),
        .chop     (out[12]),
        .hold     (out[11:9]),
        .trim     (out[8:1]),
        .cal_done (out[0])
    );

endmodule
