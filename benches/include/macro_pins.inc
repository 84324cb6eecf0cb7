* Pin drivers and loads of the whole-macro benches, written by benches/make_decks.py; edit that script, not this file.

* input drivers, kit buffers on the sources' nets pin_in
xb_clk clk clk_in vdrv 0 sg13g2_buf_1
xb_a0 a0 a0_in vdrv 0 sg13g2_buf_1
xb_a1 a1 a1_in vdrv 0 sg13g2_buf_1
xb_a2 a2 a2_in vdrv 0 sg13g2_buf_1
xb_a3 a3 a3_in vdrv 0 sg13g2_buf_1
xb_a4 a4 a4_in vdrv 0 sg13g2_buf_1
xb_d0 d0 d0_in vdrv 0 sg13g2_buf_1
xb_d1 d1 d1_in vdrv 0 sg13g2_buf_1
xb_d2 d2 d2_in vdrv 0 sg13g2_buf_1
xb_d3 d3 d3_in vdrv 0 sg13g2_buf_1
xb_d4 d4 d4_in vdrv 0 sg13g2_buf_1
xb_d5 d5 d5_in vdrv 0 sg13g2_buf_1
xb_d6 d6 d6_in vdrv 0 sg13g2_buf_1
xb_d7 d7 d7_in vdrv 0 sg13g2_buf_1
xb_we we we_in vdrv 0 sg13g2_buf_1
xb_hold hold hold_in vdrv 0 sg13g2_buf_1
xb_assist0 assist0 assist0_in vdrv 0 sg13g2_buf_1
xb_assist1 assist1 assist1_in vdrv 0 sg13g2_buf_1

* test side as the engine drives it in reset, every line low
xtie_lo test_lo vdrv 0 sg13g2_tielo

* outputs, a kit buffer and 10 fF of wire each
xl_q0 q0_load q0 vdrv 0 sg13g2_buf_1
xcq0 q0 0 cparasitic c=10f
xl_q1 q1_load q1 vdrv 0 sg13g2_buf_1
xcq1 q1 0 cparasitic c=10f
xl_q2 q2_load q2 vdrv 0 sg13g2_buf_1
xcq2 q2 0 cparasitic c=10f
xl_q3 q3_load q3 vdrv 0 sg13g2_buf_1
xcq3 q3 0 cparasitic c=10f
xl_q4 q4_load q4 vdrv 0 sg13g2_buf_1
xcq4 q4 0 cparasitic c=10f
xl_q5 q5_load q5 vdrv 0 sg13g2_buf_1
xcq5 q5 0 cparasitic c=10f
xl_q6 q6_load q6 vdrv 0 sg13g2_buf_1
xcq6 q6 0 cparasitic c=10f
xl_q7 q7_load q7 vdrv 0 sg13g2_buf_1
xcq7 q7 0 cparasitic c=10f
