* March C- engine of cosim_march, written by benches/make_cosim.py; edit that script, not this file.

* engine in Icarus, one input and one output vector, most significant bit first
.model engine d_cosim simulation="ivlng" sim_args=["$ROOT/build/bist/cosim_top.vvp"] delay=1n
aengine [e_clk e_test e_q7 e_q6 e_q5 e_q4 e_q3 e_q2 e_q1 e_q0] [e_ta4 e_ta3 e_ta2 e_ta1 e_ta0 e_td7 e_td6 e_td5 e_td4 e_td3 e_td2 e_td1 e_td0 e_twe e_done e_fail e_fail_addr4 e_fail_addr3 e_fail_addr2 e_fail_addr1 e_fail_addr0] engine

* clock, TEST and Q into the engine at half the supply
.model to_engine adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
ato_engine [clk test q7 q6 q5 q4 q3 q2 q1 q0] [e_clk e_test e_q7 e_q6 e_q5 e_q4 e_q3 e_q2 e_q1 e_q0] to_engine

* engine outputs at the supply with real edges
.model from_engine dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n
afrom_engine [e_ta4 e_ta3 e_ta2 e_ta1 e_ta0 e_td7 e_td6 e_td5 e_td4 e_td3 e_td2 e_td1 e_td0 e_twe e_done e_fail e_fail_addr4 e_fail_addr3 e_fail_addr2 e_fail_addr1 e_fail_addr0] [ta4_eng ta3_eng ta2_eng ta1_eng ta0_eng td7_eng td6_eng td5_eng td4_eng td3_eng td2_eng td1_eng td0_eng twe_eng done fail fail_addr4 fail_addr3 fail_addr2 fail_addr1 fail_addr0] from_engine

* kit buffers into the test side of the macro
xb_ta0 ta0 ta0_eng vdrv 0 sg13g2_buf_1
xb_ta1 ta1 ta1_eng vdrv 0 sg13g2_buf_1
xb_ta2 ta2 ta2_eng vdrv 0 sg13g2_buf_1
xb_ta3 ta3 ta3_eng vdrv 0 sg13g2_buf_1
xb_ta4 ta4 ta4_eng vdrv 0 sg13g2_buf_1
xb_td0 td0 td0_eng vdrv 0 sg13g2_buf_1
xb_td1 td1 td1_eng vdrv 0 sg13g2_buf_1
xb_td2 td2 td2_eng vdrv 0 sg13g2_buf_1
xb_td3 td3 td3_eng vdrv 0 sg13g2_buf_1
xb_td4 td4 td4_eng vdrv 0 sg13g2_buf_1
xb_td5 td5 td5_eng vdrv 0 sg13g2_buf_1
xb_td6 td6 td6_eng vdrv 0 sg13g2_buf_1
xb_td7 td7 td7_eng vdrv 0 sg13g2_buf_1
xb_twe twe twe_eng vdrv 0 sg13g2_buf_1

* TEST pin, to the macro and the engine
xb_test test test_in vdrv 0 sg13g2_buf_1
