.subckt controls vdd vss cal_in rst_in strobe_in chop_in t7_in t6_in t5_in t4_in t3_in t2_in t1_in t0_in
+ cal cal_b rst rst_b strobe chop chop_b h4 h2 h1 t7 t6 t5 t4 t3 t2 t1 t0

* SEQUENCE
xbuf_cal cal_in vss vss vdd vdd cal sky130_fd_sc_hd__buf_2
xinv_cal cal vss vss vdd vdd cal_b sky130_fd_sc_hd__inv_2
xbuf_rst rst_in vss vss vdd vdd rst sky130_fd_sc_hd__buf_2
xinv_rst rst vss vss vdd vdd rst_b sky130_fd_sc_hd__inv_2
xbuf_strobe strobe_in vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
xbuf_chop chop_in vss vss vdd vdd chop sky130_fd_sc_hd__buf_2
xinv_chop chop vss vss vdd vdd chop_b sky130_fd_sc_hd__inv_2

* HOLD SELECT
* zref = 00 leaves every hold switch open, as the logic drives it.
xbuf_h4 vss vss vss vdd vdd h4 sky130_fd_sc_hd__buf_2
xbuf_h2 vss vss vss vdd vdd h2 sky130_fd_sc_hd__buf_2
xbuf_h1 vss vss vss vdd vdd h1 sky130_fd_sc_hd__buf_2

* TRIM CODE
xbuf_t7 t7_in vss vss vdd vdd t7 sky130_fd_sc_hd__buf_2
xbuf_t6 t6_in vss vss vdd vdd t6 sky130_fd_sc_hd__buf_2
xbuf_t5 t5_in vss vss vdd vdd t5 sky130_fd_sc_hd__buf_2
xbuf_t4 t4_in vss vss vdd vdd t4 sky130_fd_sc_hd__buf_2
xbuf_t3 t3_in vss vss vdd vdd t3 sky130_fd_sc_hd__buf_2
xbuf_t2 t2_in vss vss vdd vdd t2 sky130_fd_sc_hd__buf_2
xbuf_t1 t1_in vss vss vdd vdd t1 sky130_fd_sc_hd__buf_2
xbuf_t0 t0_in vss vss vdd vdd t0 sky130_fd_sc_hd__buf_2

.ends controls
