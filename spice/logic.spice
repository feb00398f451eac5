.subckt logic vdd vss clk rst_n dec zref1 zref0 cal cal_b rst rst_b strobe chop chop_b h4 h2 h1
+ t7 t6 t5 t4 t3 t2 t1 t0 cal_done

* SAMPLING
xbuf_dec dec vss vss vdd vdd dec_buf sky130_fd_sc_hd__buf_2
aadc [clk rst_n dec_buf zref1 zref0] [clk_d rst_n_d dec_d zref1_d zref0_d] sample
.model sample adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n

* SEQUENCER RTL
acal [clk_d rst_n_d dec_d zref1_d zref0_d]
+ [cal_d rst_d strobe_d chop_d h4_d h2_d h1_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d done_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/imarc_cal.vvp"]

* DRIVERS
adac [cal_d rst_d strobe_d chop_d h4_d h2_d h1_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d done_d]
+ [cal_a rst_a strobe_a chop_a h4_a h2_a h1_a t7_a t6_a t5_a t4_a t3_a t2_a t1_a t0_a done_a] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* CELL BUFFERS
xbuf_cal cal_a vss vss vdd vdd cal sky130_fd_sc_hd__buf_2
xinv_cal cal vss vss vdd vdd cal_b sky130_fd_sc_hd__inv_2
xbuf_rst rst_a vss vss vdd vdd rst sky130_fd_sc_hd__buf_2
xinv_rst rst vss vss vdd vdd rst_b sky130_fd_sc_hd__inv_2
xbuf_strobe strobe_a vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
xbuf_chop chop_a vss vss vdd vdd chop sky130_fd_sc_hd__buf_2
xinv_chop chop vss vss vdd vdd chop_b sky130_fd_sc_hd__inv_2
xbuf_h4 h4_a vss vss vdd vdd h4 sky130_fd_sc_hd__buf_2
xbuf_h2 h2_a vss vss vdd vdd h2 sky130_fd_sc_hd__buf_2
xbuf_h1 h1_a vss vss vdd vdd h1 sky130_fd_sc_hd__buf_2
xbuf_t7 t7_a vss vss vdd vdd t7 sky130_fd_sc_hd__buf_2
xbuf_t6 t6_a vss vss vdd vdd t6 sky130_fd_sc_hd__buf_2
xbuf_t5 t5_a vss vss vdd vdd t5 sky130_fd_sc_hd__buf_2
xbuf_t4 t4_a vss vss vdd vdd t4 sky130_fd_sc_hd__buf_2
xbuf_t3 t3_a vss vss vdd vdd t3 sky130_fd_sc_hd__buf_2
xbuf_t2 t2_a vss vss vdd vdd t2 sky130_fd_sc_hd__buf_2
xbuf_t1 t1_a vss vss vdd vdd t1 sky130_fd_sc_hd__buf_2
xbuf_t0 t0_a vss vss vdd vdd t0 sky130_fd_sc_hd__buf_2
xbuf_done done_a vss vss vdd vdd cal_done sky130_fd_sc_hd__buf_2

.ends logic
