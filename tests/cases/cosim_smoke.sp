* cosim_smoke: ngspice d_cosim runs the puf_seq_cosim program (Icarus, simulation=ivlng).
* Run from the project root after `make cosim`: ngspice -b tests/cases/cosim_smoke.sp
* CLK (50 MHz, 200 ps edges) and RST_N are pulse sources through an adc_bridge; PWR_OK is PWR_EN
* through 10k and 10 pF (about 70 ns to mid-supply); Q is held at the word 0xA5C3 (8 ones).
* The clock runs free here (no stop through the ramp). Known answers:
*   PWR_EN first rises at falling edge 22: cycle 1 rises at 50 ns, so at 480 ns, + 0.1 ns of CLK
*   edge to mid-supply, 10 ps adc, 10 ps d_cosim delay, 0.1 ns dac edge to mid-supply
*   ones = 16 x 8 = 128; the COMPLEMENT re-reads match the first read-out (0 errors);
*   READ_BACK returns Q again, not its complement: errors = 256, rows_ok = 0, done = 1,
*   timeout = 0, phase 7.
* d_cosim node order is most significant bit first: [din19 .. din0], [dout55 .. dout0].
* Bridges are ideal, fine in this logic bench: no macro is attached.
.param vdd=1.8
vclk clk_a 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
vrst rst_a 0 pwl(0 0 45n 0 45.2n {vdd})
vrsel rsel_a 0 {vdd}
vq0 q0_a 0 {vdd}
vq1 q1_a 0 {vdd}
vq2 q2_a 0 0
vq3 q3_a 0 0
vq4 q4_a 0 0
vq5 q5_a 0 0
vq6 q6_a 0 {vdd}
vq7 q7_a 0 {vdd}
vq8 q8_a 0 {vdd}
vq9 q9_a 0 0
vq10 q10_a 0 {vdd}
vq11 q11_a 0 0
vq12 q12_a 0 0
vq13 q13_a 0 {vdd}
vq14 q14_a 0 0
vq15 q15_a 0 {vdd}
rok pwr_en ok_rc 10k
cok ok_rc 0 10p
* inputs: din[19:4] = Q[15:0], din[3] = RSEL request, din[2] = PWR_OK, din[1] = RST_N, din[0] = CLK
aadc [clk_a rst_a ok_rc rsel_a q0_a q1_a q2_a q3_a q4_a q5_a q6_a q7_a q8_a q9_a q10_a q11_a q12_a q13_a q14_a q15_a] [clk rst_n pwr_ok rsel_in q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15] adc1
.model adc1 adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
acos [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 rsel_in pwr_ok rst_n clk]
+ [zero_d tmo_d done_d rok4_d rok3_d rok2_d rok1_d rok0_d err9_d err8_d err7_d err6_d err5_d err4_d err3_d err2_d err1_d err0_d ones8_d ones7_d ones6_d ones5_d ones4_d ones3_d ones2_d ones1_d ones0_d ph2_d ph1_d ph0_d strobe_d rsel_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d a3_d a2_d a1_d a0_d we_d ce_d clr_d pwr_en_d] seq
.model seq d_cosim simulation="ivlng" sim_args=["build/rtl/puf_seq_cosim.vvp"] delay=10p
adac [pwr_en_d clr_d ce_d we_d a0_d a1_d a2_d a3_d d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d d11_d d12_d d13_d d14_d d15_d rsel_d strobe_d ph0_d ph1_d ph2_d ones0_d ones1_d ones2_d ones3_d ones4_d ones5_d ones6_d ones7_d ones8_d err0_d err1_d err2_d err3_d err4_d err5_d err6_d err7_d err8_d err9_d rok0_d rok1_d rok2_d rok3_d rok4_d done_d tmo_d zero_d]
+ [pwr_en clr ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 rsel strobe ph0 ph1 ph2 ones0 ones1 ones2 ones3 ones4 ones5 ones6 ones7 ones8 err0 err1 err2 err3 err4 err5 err6 err7 err8 err9 rok0 rok1 rok2 rok3 rok4 done tmo zero] dac1
.model dac1 dac_bridge(out_low=0 out_high={vdd} out_undef=0.9 input_load=1f t_rise=0.2n t_fall=0.2n)
.control
set num_threads=1
tran 0.1n 4u
let phase_w = 1*(v(ph0) gt 0.9) + 2*(v(ph1) gt 0.9) + 4*(v(ph2) gt 0.9)
let errors_w = 1*(v(err0) gt 0.9) + 2*(v(err1) gt 0.9) + 4*(v(err2) gt 0.9) + 8*(v(err3) gt 0.9) + 16*(v(err4) gt 0.9) + 32*(v(err5) gt 0.9) + 64*(v(err6) gt 0.9) + 128*(v(err7) gt 0.9) + 256*(v(err8) gt 0.9) + 512*(v(err9) gt 0.9)
let ones_w = 1*(v(ones0) gt 0.9) + 2*(v(ones1) gt 0.9) + 4*(v(ones2) gt 0.9) + 8*(v(ones3) gt 0.9) + 16*(v(ones4) gt 0.9) + 32*(v(ones5) gt 0.9) + 64*(v(ones6) gt 0.9) + 128*(v(ones7) gt 0.9) + 256*(v(ones8) gt 0.9)
let rows_w = 1*(v(rok0) gt 0.9) + 2*(v(rok1) gt 0.9) + 4*(v(rok2) gt 0.9) + 8*(v(rok3) gt 0.9) + 16*(v(rok4) gt 0.9)
let n = length(phase_w)
let pe = phase_w[n-1]
let ee = errors_w[n-1]
let oe = ones_w[n-1]
let re = rows_w[n-1]
let de = v(done)[n-1] gt 0.9
let te = v(tmo)[n-1] gt 0.9
meas tran t_pwr_en when v(pwr_en)=0.9 rise=1
if t_pwr_en = 0
  let t_pwr_en = 0
end
* phase at 0.25 us steps, to show the program advancing
meas tran phase_at_1 find phase_w at=0.25u
meas tran phase_at_2 find phase_w at=0.5u
meas tran phase_at_3 find phase_w at=0.75u
meas tran phase_at_4 find phase_w at=1.0u
meas tran phase_at_5 find phase_w at=1.25u
meas tran phase_at_6 find phase_w at=1.5u
meas tran phase_at_7 find phase_w at=1.75u
meas tran phase_at_8 find phase_w at=2.0u
meas tran phase_at_9 find phase_w at=2.25u
meas tran phase_at_10 find phase_w at=2.5u
meas tran phase_at_11 find phase_w at=2.75u
meas tran phase_at_12 find phase_w at=3.0u
meas tran phase_at_13 find phase_w at=3.25u
meas tran phase_at_14 find phase_w at=3.5u
meas tran phase_at_15 find phase_w at=3.75u
echo "phase_end = $&pe"
echo "ones = $&oe"
echo "errors = $&ee"
echo "rows_ok = $&re"
echo "done = $&de"
echo "timeout = $&te"
echo "t_pwr_en_first_ns = $&t_pwr_en"
let ok = (pe eq 7) and (oe eq 128) and (ee eq 256) and (re eq 0) and (de eq 1) and (te eq 0)
let ok = ok and (t_pwr_en gt 480e-9) and (t_pwr_en lt 480.5e-9)
echo "smoke_ok = $&ok"
.endc
.end
