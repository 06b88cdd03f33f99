* macro: subpuf on transistors with the puf_seq sequencer in d_cosim, one mismatch sample.
*
* Power-up through the header at RSEL, read the 16 rows at 50 MHz and compare each bit with the
* cell's own settled state, complement every row (each row is read again first, R1), read back,
* then power down, clear, power up again and read all rows once more: a clear that fails brings
* back the written complement (the sequencer counts those bits as errors).
* Figures (benches/macro_post.py): errors, rows_complemented, ones_pct, pwrok_edges (2: one a
* power-up), vdda_min_read_v; and dq00_mv, cell (0,0)'s node difference when VDDA first reaches
* 0.6 V, an analog figure that moves with mismatch.
* CLK is held low from each PWR_EN rise until a fixed time past the slowest ramp (R10), so the
* ramps cost few steps. The sequencer's schedule (rtl/puf_seq_cosim.sv, its header comment):
* PWR_EN rises at falling edge 22 after reset; the second rise comes at falling edge 93 after
* the clock resumes; the program is done at falling edge 22 after the second resume.
* Inputs reach the macro through dac bridges (ideal), 100 ohm and the macro's own gates; each Q
* carries 10 fF.

.include ../cells/subpuf.spice
.param rsel=0
* clock period, first rising edge after reset, and the stop in cycles: long enough for the
* slowest ramp to PWR_OK at either setting
.param tck=20n t1=110n
.param gap={rsel > 0.5 ? 650 : 300}
.param tf22={t1 + 21.5*tck}
.param tres1={t1 + (21 + gap)*tck}
.param tf93={tres1 + 92.5*tck}
.param tres2={tres1 + (92 + gap)*tck}
.param tstop={tres2 + 24*tck}
.csparam tstop={tstop}
.csparam tres1={tres1}
.csparam tres2={tres2}
.csparam vdd_v={vdd}

* supplies: VDD and VDDH from 0 to vdd in 50 ns
vvdd vdd 0 pwl(0 0 50n {vdd})
vvddh vddh 0 pwl(0 0 50n {vdd})

* clock: a 50 MHz pulse, gated off in the two stops while it is low, 100 ohm into the macro
vckr ckr 0 pulse(0 {vdd} {t1 - 0.1n - 4*tck} 0.2n 0.2n {tck/2 - 0.2n} {tck})
vgate gate 0 pwl(0 1 {tf22 + 1n} 1 {tf22 + 1.1n} 0 {tres1 - 2n} 0 {tres1 - 1.9n} 1
+ {tf93 + 1n} 1 {tf93 + 1.1n} 0 {tres2 - 2n} 0 {tres2 - 1.9n} 1)
bck ckg 0 v = v(ckr) * v(gate)
rck ckg clk 100
* reset of the logic, high at 100 ns; RSEL request from the row's setting
vrst rst_n_a 0 pwl(0 0 100n 0 100.2n {vdd})
vrsel rsel_a 0 {rsel*vdd}

* the sequencer
.model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model dacb dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.2n t_fall=0.2n)
aadc [clk rst_n_a pwr_ok rsel_a q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15] [clk_d rst_d ok_d rsel_i q0_d q1_d q2_d q3_d q4_d q5_d q6_d q7_d q8_d q9_d q10_d q11_d q12_d q13_d q14_d q15_d] adcb
* d_cosim takes each vector most significant bit first: din[19] .. din[0], dout[55] .. dout[0]
aseq [q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d rsel_i ok_d rst_d clk_d]
+ [zero_d timeout_d done_d rows_ok4_d rows_ok3_d rows_ok2_d rows_ok1_d rows_ok0_d errors9_d errors8_d errors7_d errors6_d errors5_d errors4_d errors3_d errors2_d errors1_d errors0_d ones8_d ones7_d ones6_d ones5_d ones4_d ones3_d ones2_d ones1_d ones0_d ph2_d ph1_d ph0_d strobe_d rsel_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d a3_d a2_d a1_d a0_d we_d ce_d clr_d pwr_en_d] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/puf_seq_cosim.vvp"] delay=200p
adac [pwr_en_d clr_d ce_d we_d a0_d a1_d a2_d a3_d d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d d11_d d12_d d13_d d14_d d15_d rsel_d strobe_d ph0_d ph1_d ph2_d ones0_d ones1_d ones2_d ones3_d ones4_d ones5_d ones6_d ones7_d ones8_d errors0_d errors1_d errors2_d errors3_d errors4_d errors5_d errors6_d errors7_d errors8_d errors9_d rows_ok0_d rows_ok1_d rows_ok2_d rows_ok3_d rows_ok4_d done_d timeout_d zero_d] [pwr_en_s clr_s ce_s we_s a0_s a1_s a2_s a3_s d0_s d1_s d2_s d3_s d4_s d5_s d6_s d7_s d8_s d9_s d10_s d11_s d12_s d13_s d14_s d15_s rsel_s strobe ph0 ph1 ph2 ones0 ones1 ones2 ones3 ones4 ones5 ones6 ones7 ones8 errors0 errors1 errors2 errors3 errors4 errors5 errors6 errors7 errors8 errors9 rows_ok0 rows_ok1 rows_ok2 rows_ok3 rows_ok4 done timeout zero] dacb
* sequencer outputs into the macro: 100 ohm each, the macro's own input gates load them
rpwr_en pwr_en_s pwr_en_m 100
rclr clr_s clr_m 100
rce ce_s ce_m 100
rwe we_s we_m 100
ra0 a0_s a0_m 100
ra1 a1_s a1_m 100
ra2 a2_s a2_m 100
ra3 a3_s a3_m 100
rd0 d0_s d0_m 100
rd1 d1_s d1_m 100
rd2 d2_s d2_m 100
rd3 d3_s d3_m 100
rd4 d4_s d4_m 100
rd5 d5_s d5_m 100
rd6 d6_s d6_m 100
rd7 d7_s d7_m 100
rd8 d8_s d8_m 100
rd9 d9_s d9_m 100
rd10 d10_s d10_m 100
rd11 d11_s d11_m 100
rd12 d12_s d12_m 100
rd13 d13_s d13_m 100
rd14 d14_s d14_m 100
rd15 d15_s d15_m 100
rrsel rsel_s rsel_m 100

xdut vdd 0 vddh clk ce_m we_m a0_m a1_m a2_m a3_m d0_m d1_m d2_m d3_m d4_m d5_m d6_m d7_m d8_m d9_m d10_m d11_m d12_m d13_m d14_m d15_m
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pwr_en_m rsel_m clr_m pwr_ok subpuf
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f
cq8 q8 0 10f
cq9 q9 0 10f
cq10 q10 0 10f
cq11 q11 0 10f
cq12 q12 0 10f
cq13 q13 0 10f
cq14 q14 0 10f
cq15 q15 0 10f
cok pwr_ok 0 10f

.save v(xdut.vdda) v(pwr_ok) v(pwr_en_m) v(strobe) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(ones0) v(ones1) v(ones2) v(ones3) v(ones4) v(ones5) v(ones6) v(ones7) v(ones8) v(errors0) v(errors1) v(errors2) v(errors3) v(errors4) v(errors5) v(errors6) v(errors7) v(errors8) v(errors9) v(rows_ok0) v(rows_ok1) v(rows_ok2) v(rows_ok3) v(rows_ok4) v(done) v(timeout)
.save v(xdut.xarr.xr0c0.q) v(xdut.xarr.xr0c0.qb) v(xdut.xarr.xr0c1.q) v(xdut.xarr.xr0c1.qb) v(xdut.xarr.xr0c2.q) v(xdut.xarr.xr0c2.qb) v(xdut.xarr.xr0c3.q) v(xdut.xarr.xr0c3.qb)
.save v(xdut.xarr.xr0c4.q) v(xdut.xarr.xr0c4.qb) v(xdut.xarr.xr0c5.q) v(xdut.xarr.xr0c5.qb) v(xdut.xarr.xr0c6.q) v(xdut.xarr.xr0c6.qb) v(xdut.xarr.xr0c7.q) v(xdut.xarr.xr0c7.qb)
.save v(xdut.xarr.xr0c8.q) v(xdut.xarr.xr0c8.qb) v(xdut.xarr.xr0c9.q) v(xdut.xarr.xr0c9.qb) v(xdut.xarr.xr0c10.q) v(xdut.xarr.xr0c10.qb) v(xdut.xarr.xr0c11.q) v(xdut.xarr.xr0c11.qb)
.save v(xdut.xarr.xr0c12.q) v(xdut.xarr.xr0c12.qb) v(xdut.xarr.xr0c13.q) v(xdut.xarr.xr0c13.qb) v(xdut.xarr.xr0c14.q) v(xdut.xarr.xr0c14.qb) v(xdut.xarr.xr0c15.q) v(xdut.xarr.xr0c15.qb)
.save v(xdut.xarr.xr1c0.q) v(xdut.xarr.xr1c0.qb) v(xdut.xarr.xr1c1.q) v(xdut.xarr.xr1c1.qb) v(xdut.xarr.xr1c2.q) v(xdut.xarr.xr1c2.qb) v(xdut.xarr.xr1c3.q) v(xdut.xarr.xr1c3.qb)
.save v(xdut.xarr.xr1c4.q) v(xdut.xarr.xr1c4.qb) v(xdut.xarr.xr1c5.q) v(xdut.xarr.xr1c5.qb) v(xdut.xarr.xr1c6.q) v(xdut.xarr.xr1c6.qb) v(xdut.xarr.xr1c7.q) v(xdut.xarr.xr1c7.qb)
.save v(xdut.xarr.xr1c8.q) v(xdut.xarr.xr1c8.qb) v(xdut.xarr.xr1c9.q) v(xdut.xarr.xr1c9.qb) v(xdut.xarr.xr1c10.q) v(xdut.xarr.xr1c10.qb) v(xdut.xarr.xr1c11.q) v(xdut.xarr.xr1c11.qb)
.save v(xdut.xarr.xr1c12.q) v(xdut.xarr.xr1c12.qb) v(xdut.xarr.xr1c13.q) v(xdut.xarr.xr1c13.qb) v(xdut.xarr.xr1c14.q) v(xdut.xarr.xr1c14.qb) v(xdut.xarr.xr1c15.q) v(xdut.xarr.xr1c15.qb)
.save v(xdut.xarr.xr2c0.q) v(xdut.xarr.xr2c0.qb) v(xdut.xarr.xr2c1.q) v(xdut.xarr.xr2c1.qb) v(xdut.xarr.xr2c2.q) v(xdut.xarr.xr2c2.qb) v(xdut.xarr.xr2c3.q) v(xdut.xarr.xr2c3.qb)
.save v(xdut.xarr.xr2c4.q) v(xdut.xarr.xr2c4.qb) v(xdut.xarr.xr2c5.q) v(xdut.xarr.xr2c5.qb) v(xdut.xarr.xr2c6.q) v(xdut.xarr.xr2c6.qb) v(xdut.xarr.xr2c7.q) v(xdut.xarr.xr2c7.qb)
.save v(xdut.xarr.xr2c8.q) v(xdut.xarr.xr2c8.qb) v(xdut.xarr.xr2c9.q) v(xdut.xarr.xr2c9.qb) v(xdut.xarr.xr2c10.q) v(xdut.xarr.xr2c10.qb) v(xdut.xarr.xr2c11.q) v(xdut.xarr.xr2c11.qb)
.save v(xdut.xarr.xr2c12.q) v(xdut.xarr.xr2c12.qb) v(xdut.xarr.xr2c13.q) v(xdut.xarr.xr2c13.qb) v(xdut.xarr.xr2c14.q) v(xdut.xarr.xr2c14.qb) v(xdut.xarr.xr2c15.q) v(xdut.xarr.xr2c15.qb)
.save v(xdut.xarr.xr3c0.q) v(xdut.xarr.xr3c0.qb) v(xdut.xarr.xr3c1.q) v(xdut.xarr.xr3c1.qb) v(xdut.xarr.xr3c2.q) v(xdut.xarr.xr3c2.qb) v(xdut.xarr.xr3c3.q) v(xdut.xarr.xr3c3.qb)
.save v(xdut.xarr.xr3c4.q) v(xdut.xarr.xr3c4.qb) v(xdut.xarr.xr3c5.q) v(xdut.xarr.xr3c5.qb) v(xdut.xarr.xr3c6.q) v(xdut.xarr.xr3c6.qb) v(xdut.xarr.xr3c7.q) v(xdut.xarr.xr3c7.qb)
.save v(xdut.xarr.xr3c8.q) v(xdut.xarr.xr3c8.qb) v(xdut.xarr.xr3c9.q) v(xdut.xarr.xr3c9.qb) v(xdut.xarr.xr3c10.q) v(xdut.xarr.xr3c10.qb) v(xdut.xarr.xr3c11.q) v(xdut.xarr.xr3c11.qb)
.save v(xdut.xarr.xr3c12.q) v(xdut.xarr.xr3c12.qb) v(xdut.xarr.xr3c13.q) v(xdut.xarr.xr3c13.qb) v(xdut.xarr.xr3c14.q) v(xdut.xarr.xr3c14.qb) v(xdut.xarr.xr3c15.q) v(xdut.xarr.xr3c15.qb)
.save v(xdut.xarr.xr4c0.q) v(xdut.xarr.xr4c0.qb) v(xdut.xarr.xr4c1.q) v(xdut.xarr.xr4c1.qb) v(xdut.xarr.xr4c2.q) v(xdut.xarr.xr4c2.qb) v(xdut.xarr.xr4c3.q) v(xdut.xarr.xr4c3.qb)
.save v(xdut.xarr.xr4c4.q) v(xdut.xarr.xr4c4.qb) v(xdut.xarr.xr4c5.q) v(xdut.xarr.xr4c5.qb) v(xdut.xarr.xr4c6.q) v(xdut.xarr.xr4c6.qb) v(xdut.xarr.xr4c7.q) v(xdut.xarr.xr4c7.qb)
.save v(xdut.xarr.xr4c8.q) v(xdut.xarr.xr4c8.qb) v(xdut.xarr.xr4c9.q) v(xdut.xarr.xr4c9.qb) v(xdut.xarr.xr4c10.q) v(xdut.xarr.xr4c10.qb) v(xdut.xarr.xr4c11.q) v(xdut.xarr.xr4c11.qb)
.save v(xdut.xarr.xr4c12.q) v(xdut.xarr.xr4c12.qb) v(xdut.xarr.xr4c13.q) v(xdut.xarr.xr4c13.qb) v(xdut.xarr.xr4c14.q) v(xdut.xarr.xr4c14.qb) v(xdut.xarr.xr4c15.q) v(xdut.xarr.xr4c15.qb)
.save v(xdut.xarr.xr5c0.q) v(xdut.xarr.xr5c0.qb) v(xdut.xarr.xr5c1.q) v(xdut.xarr.xr5c1.qb) v(xdut.xarr.xr5c2.q) v(xdut.xarr.xr5c2.qb) v(xdut.xarr.xr5c3.q) v(xdut.xarr.xr5c3.qb)
.save v(xdut.xarr.xr5c4.q) v(xdut.xarr.xr5c4.qb) v(xdut.xarr.xr5c5.q) v(xdut.xarr.xr5c5.qb) v(xdut.xarr.xr5c6.q) v(xdut.xarr.xr5c6.qb) v(xdut.xarr.xr5c7.q) v(xdut.xarr.xr5c7.qb)
.save v(xdut.xarr.xr5c8.q) v(xdut.xarr.xr5c8.qb) v(xdut.xarr.xr5c9.q) v(xdut.xarr.xr5c9.qb) v(xdut.xarr.xr5c10.q) v(xdut.xarr.xr5c10.qb) v(xdut.xarr.xr5c11.q) v(xdut.xarr.xr5c11.qb)
.save v(xdut.xarr.xr5c12.q) v(xdut.xarr.xr5c12.qb) v(xdut.xarr.xr5c13.q) v(xdut.xarr.xr5c13.qb) v(xdut.xarr.xr5c14.q) v(xdut.xarr.xr5c14.qb) v(xdut.xarr.xr5c15.q) v(xdut.xarr.xr5c15.qb)
.save v(xdut.xarr.xr6c0.q) v(xdut.xarr.xr6c0.qb) v(xdut.xarr.xr6c1.q) v(xdut.xarr.xr6c1.qb) v(xdut.xarr.xr6c2.q) v(xdut.xarr.xr6c2.qb) v(xdut.xarr.xr6c3.q) v(xdut.xarr.xr6c3.qb)
.save v(xdut.xarr.xr6c4.q) v(xdut.xarr.xr6c4.qb) v(xdut.xarr.xr6c5.q) v(xdut.xarr.xr6c5.qb) v(xdut.xarr.xr6c6.q) v(xdut.xarr.xr6c6.qb) v(xdut.xarr.xr6c7.q) v(xdut.xarr.xr6c7.qb)
.save v(xdut.xarr.xr6c8.q) v(xdut.xarr.xr6c8.qb) v(xdut.xarr.xr6c9.q) v(xdut.xarr.xr6c9.qb) v(xdut.xarr.xr6c10.q) v(xdut.xarr.xr6c10.qb) v(xdut.xarr.xr6c11.q) v(xdut.xarr.xr6c11.qb)
.save v(xdut.xarr.xr6c12.q) v(xdut.xarr.xr6c12.qb) v(xdut.xarr.xr6c13.q) v(xdut.xarr.xr6c13.qb) v(xdut.xarr.xr6c14.q) v(xdut.xarr.xr6c14.qb) v(xdut.xarr.xr6c15.q) v(xdut.xarr.xr6c15.qb)
.save v(xdut.xarr.xr7c0.q) v(xdut.xarr.xr7c0.qb) v(xdut.xarr.xr7c1.q) v(xdut.xarr.xr7c1.qb) v(xdut.xarr.xr7c2.q) v(xdut.xarr.xr7c2.qb) v(xdut.xarr.xr7c3.q) v(xdut.xarr.xr7c3.qb)
.save v(xdut.xarr.xr7c4.q) v(xdut.xarr.xr7c4.qb) v(xdut.xarr.xr7c5.q) v(xdut.xarr.xr7c5.qb) v(xdut.xarr.xr7c6.q) v(xdut.xarr.xr7c6.qb) v(xdut.xarr.xr7c7.q) v(xdut.xarr.xr7c7.qb)
.save v(xdut.xarr.xr7c8.q) v(xdut.xarr.xr7c8.qb) v(xdut.xarr.xr7c9.q) v(xdut.xarr.xr7c9.qb) v(xdut.xarr.xr7c10.q) v(xdut.xarr.xr7c10.qb) v(xdut.xarr.xr7c11.q) v(xdut.xarr.xr7c11.qb)
.save v(xdut.xarr.xr7c12.q) v(xdut.xarr.xr7c12.qb) v(xdut.xarr.xr7c13.q) v(xdut.xarr.xr7c13.qb) v(xdut.xarr.xr7c14.q) v(xdut.xarr.xr7c14.qb) v(xdut.xarr.xr7c15.q) v(xdut.xarr.xr7c15.qb)
.save v(xdut.xarr.xr8c0.q) v(xdut.xarr.xr8c0.qb) v(xdut.xarr.xr8c1.q) v(xdut.xarr.xr8c1.qb) v(xdut.xarr.xr8c2.q) v(xdut.xarr.xr8c2.qb) v(xdut.xarr.xr8c3.q) v(xdut.xarr.xr8c3.qb)
.save v(xdut.xarr.xr8c4.q) v(xdut.xarr.xr8c4.qb) v(xdut.xarr.xr8c5.q) v(xdut.xarr.xr8c5.qb) v(xdut.xarr.xr8c6.q) v(xdut.xarr.xr8c6.qb) v(xdut.xarr.xr8c7.q) v(xdut.xarr.xr8c7.qb)
.save v(xdut.xarr.xr8c8.q) v(xdut.xarr.xr8c8.qb) v(xdut.xarr.xr8c9.q) v(xdut.xarr.xr8c9.qb) v(xdut.xarr.xr8c10.q) v(xdut.xarr.xr8c10.qb) v(xdut.xarr.xr8c11.q) v(xdut.xarr.xr8c11.qb)
.save v(xdut.xarr.xr8c12.q) v(xdut.xarr.xr8c12.qb) v(xdut.xarr.xr8c13.q) v(xdut.xarr.xr8c13.qb) v(xdut.xarr.xr8c14.q) v(xdut.xarr.xr8c14.qb) v(xdut.xarr.xr8c15.q) v(xdut.xarr.xr8c15.qb)
.save v(xdut.xarr.xr9c0.q) v(xdut.xarr.xr9c0.qb) v(xdut.xarr.xr9c1.q) v(xdut.xarr.xr9c1.qb) v(xdut.xarr.xr9c2.q) v(xdut.xarr.xr9c2.qb) v(xdut.xarr.xr9c3.q) v(xdut.xarr.xr9c3.qb)
.save v(xdut.xarr.xr9c4.q) v(xdut.xarr.xr9c4.qb) v(xdut.xarr.xr9c5.q) v(xdut.xarr.xr9c5.qb) v(xdut.xarr.xr9c6.q) v(xdut.xarr.xr9c6.qb) v(xdut.xarr.xr9c7.q) v(xdut.xarr.xr9c7.qb)
.save v(xdut.xarr.xr9c8.q) v(xdut.xarr.xr9c8.qb) v(xdut.xarr.xr9c9.q) v(xdut.xarr.xr9c9.qb) v(xdut.xarr.xr9c10.q) v(xdut.xarr.xr9c10.qb) v(xdut.xarr.xr9c11.q) v(xdut.xarr.xr9c11.qb)
.save v(xdut.xarr.xr9c12.q) v(xdut.xarr.xr9c12.qb) v(xdut.xarr.xr9c13.q) v(xdut.xarr.xr9c13.qb) v(xdut.xarr.xr9c14.q) v(xdut.xarr.xr9c14.qb) v(xdut.xarr.xr9c15.q) v(xdut.xarr.xr9c15.qb)
.save v(xdut.xarr.xr10c0.q) v(xdut.xarr.xr10c0.qb) v(xdut.xarr.xr10c1.q) v(xdut.xarr.xr10c1.qb) v(xdut.xarr.xr10c2.q) v(xdut.xarr.xr10c2.qb) v(xdut.xarr.xr10c3.q) v(xdut.xarr.xr10c3.qb)
.save v(xdut.xarr.xr10c4.q) v(xdut.xarr.xr10c4.qb) v(xdut.xarr.xr10c5.q) v(xdut.xarr.xr10c5.qb) v(xdut.xarr.xr10c6.q) v(xdut.xarr.xr10c6.qb) v(xdut.xarr.xr10c7.q) v(xdut.xarr.xr10c7.qb)
.save v(xdut.xarr.xr10c8.q) v(xdut.xarr.xr10c8.qb) v(xdut.xarr.xr10c9.q) v(xdut.xarr.xr10c9.qb) v(xdut.xarr.xr10c10.q) v(xdut.xarr.xr10c10.qb) v(xdut.xarr.xr10c11.q) v(xdut.xarr.xr10c11.qb)
.save v(xdut.xarr.xr10c12.q) v(xdut.xarr.xr10c12.qb) v(xdut.xarr.xr10c13.q) v(xdut.xarr.xr10c13.qb) v(xdut.xarr.xr10c14.q) v(xdut.xarr.xr10c14.qb) v(xdut.xarr.xr10c15.q) v(xdut.xarr.xr10c15.qb)
.save v(xdut.xarr.xr11c0.q) v(xdut.xarr.xr11c0.qb) v(xdut.xarr.xr11c1.q) v(xdut.xarr.xr11c1.qb) v(xdut.xarr.xr11c2.q) v(xdut.xarr.xr11c2.qb) v(xdut.xarr.xr11c3.q) v(xdut.xarr.xr11c3.qb)
.save v(xdut.xarr.xr11c4.q) v(xdut.xarr.xr11c4.qb) v(xdut.xarr.xr11c5.q) v(xdut.xarr.xr11c5.qb) v(xdut.xarr.xr11c6.q) v(xdut.xarr.xr11c6.qb) v(xdut.xarr.xr11c7.q) v(xdut.xarr.xr11c7.qb)
.save v(xdut.xarr.xr11c8.q) v(xdut.xarr.xr11c8.qb) v(xdut.xarr.xr11c9.q) v(xdut.xarr.xr11c9.qb) v(xdut.xarr.xr11c10.q) v(xdut.xarr.xr11c10.qb) v(xdut.xarr.xr11c11.q) v(xdut.xarr.xr11c11.qb)
.save v(xdut.xarr.xr11c12.q) v(xdut.xarr.xr11c12.qb) v(xdut.xarr.xr11c13.q) v(xdut.xarr.xr11c13.qb) v(xdut.xarr.xr11c14.q) v(xdut.xarr.xr11c14.qb) v(xdut.xarr.xr11c15.q) v(xdut.xarr.xr11c15.qb)
.save v(xdut.xarr.xr12c0.q) v(xdut.xarr.xr12c0.qb) v(xdut.xarr.xr12c1.q) v(xdut.xarr.xr12c1.qb) v(xdut.xarr.xr12c2.q) v(xdut.xarr.xr12c2.qb) v(xdut.xarr.xr12c3.q) v(xdut.xarr.xr12c3.qb)
.save v(xdut.xarr.xr12c4.q) v(xdut.xarr.xr12c4.qb) v(xdut.xarr.xr12c5.q) v(xdut.xarr.xr12c5.qb) v(xdut.xarr.xr12c6.q) v(xdut.xarr.xr12c6.qb) v(xdut.xarr.xr12c7.q) v(xdut.xarr.xr12c7.qb)
.save v(xdut.xarr.xr12c8.q) v(xdut.xarr.xr12c8.qb) v(xdut.xarr.xr12c9.q) v(xdut.xarr.xr12c9.qb) v(xdut.xarr.xr12c10.q) v(xdut.xarr.xr12c10.qb) v(xdut.xarr.xr12c11.q) v(xdut.xarr.xr12c11.qb)
.save v(xdut.xarr.xr12c12.q) v(xdut.xarr.xr12c12.qb) v(xdut.xarr.xr12c13.q) v(xdut.xarr.xr12c13.qb) v(xdut.xarr.xr12c14.q) v(xdut.xarr.xr12c14.qb) v(xdut.xarr.xr12c15.q) v(xdut.xarr.xr12c15.qb)
.save v(xdut.xarr.xr13c0.q) v(xdut.xarr.xr13c0.qb) v(xdut.xarr.xr13c1.q) v(xdut.xarr.xr13c1.qb) v(xdut.xarr.xr13c2.q) v(xdut.xarr.xr13c2.qb) v(xdut.xarr.xr13c3.q) v(xdut.xarr.xr13c3.qb)
.save v(xdut.xarr.xr13c4.q) v(xdut.xarr.xr13c4.qb) v(xdut.xarr.xr13c5.q) v(xdut.xarr.xr13c5.qb) v(xdut.xarr.xr13c6.q) v(xdut.xarr.xr13c6.qb) v(xdut.xarr.xr13c7.q) v(xdut.xarr.xr13c7.qb)
.save v(xdut.xarr.xr13c8.q) v(xdut.xarr.xr13c8.qb) v(xdut.xarr.xr13c9.q) v(xdut.xarr.xr13c9.qb) v(xdut.xarr.xr13c10.q) v(xdut.xarr.xr13c10.qb) v(xdut.xarr.xr13c11.q) v(xdut.xarr.xr13c11.qb)
.save v(xdut.xarr.xr13c12.q) v(xdut.xarr.xr13c12.qb) v(xdut.xarr.xr13c13.q) v(xdut.xarr.xr13c13.qb) v(xdut.xarr.xr13c14.q) v(xdut.xarr.xr13c14.qb) v(xdut.xarr.xr13c15.q) v(xdut.xarr.xr13c15.qb)
.save v(xdut.xarr.xr14c0.q) v(xdut.xarr.xr14c0.qb) v(xdut.xarr.xr14c1.q) v(xdut.xarr.xr14c1.qb) v(xdut.xarr.xr14c2.q) v(xdut.xarr.xr14c2.qb) v(xdut.xarr.xr14c3.q) v(xdut.xarr.xr14c3.qb)
.save v(xdut.xarr.xr14c4.q) v(xdut.xarr.xr14c4.qb) v(xdut.xarr.xr14c5.q) v(xdut.xarr.xr14c5.qb) v(xdut.xarr.xr14c6.q) v(xdut.xarr.xr14c6.qb) v(xdut.xarr.xr14c7.q) v(xdut.xarr.xr14c7.qb)
.save v(xdut.xarr.xr14c8.q) v(xdut.xarr.xr14c8.qb) v(xdut.xarr.xr14c9.q) v(xdut.xarr.xr14c9.qb) v(xdut.xarr.xr14c10.q) v(xdut.xarr.xr14c10.qb) v(xdut.xarr.xr14c11.q) v(xdut.xarr.xr14c11.qb)
.save v(xdut.xarr.xr14c12.q) v(xdut.xarr.xr14c12.qb) v(xdut.xarr.xr14c13.q) v(xdut.xarr.xr14c13.qb) v(xdut.xarr.xr14c14.q) v(xdut.xarr.xr14c14.qb) v(xdut.xarr.xr14c15.q) v(xdut.xarr.xr14c15.qb)
.save v(xdut.xarr.xr15c0.q) v(xdut.xarr.xr15c0.qb) v(xdut.xarr.xr15c1.q) v(xdut.xarr.xr15c1.qb) v(xdut.xarr.xr15c2.q) v(xdut.xarr.xr15c2.qb) v(xdut.xarr.xr15c3.q) v(xdut.xarr.xr15c3.qb)
.save v(xdut.xarr.xr15c4.q) v(xdut.xarr.xr15c4.qb) v(xdut.xarr.xr15c5.q) v(xdut.xarr.xr15c5.qb) v(xdut.xarr.xr15c6.q) v(xdut.xarr.xr15c6.qb) v(xdut.xarr.xr15c7.q) v(xdut.xarr.xr15c7.qb)
.save v(xdut.xarr.xr15c8.q) v(xdut.xarr.xr15c8.qb) v(xdut.xarr.xr15c9.q) v(xdut.xarr.xr15c9.qb) v(xdut.xarr.xr15c10.q) v(xdut.xarr.xr15c10.qb) v(xdut.xarr.xr15c11.q) v(xdut.xarr.xr15c11.qb)
.save v(xdut.xarr.xr15c12.q) v(xdut.xarr.xr15c12.qb) v(xdut.xarr.xr15c13.q) v(xdut.xarr.xr15c13.qb) v(xdut.xarr.xr15c14.q) v(xdut.xarr.xr15c14.qb) v(xdut.xarr.xr15c15.q) v(xdut.xarr.xr15c15.qb)

* KLU: 2.5 times faster than Sparse 1.3 on the macro's matrix (the kit's body-resistor nodes)
.options klu

.control
* output interpolated on a 0.5 ns grid: 512 cell nodes are kept for the read-out check
set interp
tran 0.5n $&tstop 0 20n
rusage time
rusage tranpoints
let vh = vdd_v
let half = vh/2
* cell (0,0) when VDDA first reaches 0.6 V: moves with mismatch
meas tran tmid when v(xdut.vdda)=0.6 rise=1
let d00 = v(xdut.xarr.xr0c0.q) - v(xdut.xarr.xr0c0.qb)
meas tran dq00 find d00 at=$&tmid
let dq00_mv = dq00 * 1000
echo "dq00_mv = $&dq00_mv"
* the first read-out: the k-th strobe samples row k-1
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let k = $r + 1
  meas tran tstr when v(strobe)=$&half rise=$&k
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let dcell = v(xdut.xarr.xr$r[0]c$c[0].q) - v(xdut.xarr.xr$r[0]c$c[0].qb)
    meas tran dcv find dcell at=$&tstr
    meas tran qv find v(q$c[0]) at=$&tstr
    echo "macro: cell $r $c $&dcv"
    echo "macro: read $r $c $&qv"
  end
end
* reads of the first power-up: strobes 1 to 48 (read-out, complement, read-back)
meas tran trd1 when v(strobe)=$&half rise=1
meas tran trd48 when v(strobe)=$&half rise=48
meas tran vamin min v(xdut.vdda) from=$&trd1 to=$&trd48
echo "macro: level vdda_min_read $&vamin"
echo "macro: level vdd $&vh"
let n = length(time)
foreach s ones0 ones1 ones2 ones3 ones4 ones5 ones6 ones7 ones8 errors0 errors1 errors2 errors3 errors4 errors5 errors6 errors7 errors8 errors9 rows_ok0 rows_ok1 rows_ok2 rows_ok3 rows_ok4 done timeout
  let sv = v($s)[n-1]
  echo "macro: status $s $&sv"
end
wrdata supply.txt v(pwr_ok) v(pwr_en_m)
.endc
