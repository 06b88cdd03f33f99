devices: saturation current of nfet_01v8 and pfet_01v8 at W/L 0.42/0.15 (review R14)
* |Vgs| = |Vds| = vdd at the run's corner and temperature. Shows which way the kit's skewed
* sections lean: at 1.8 V, 27 C the review expects N 214 (sf) / 185 (tt) / 157 (fs) uA and
* P 57 (sf) / 76 (tt) / 95 (fs) uA, i.e. "sf" is fast NMOS with slow PMOS here, "fs" the reverse.
* Junctions: single contacted diffusion of 0.29 um each side, ad = as = 0.42 x 0.29.
.param vdd=1.8
vd  vdd 0 {vdd}
* nfet: drain and gate at vdd, source and body at 0; current measured in the drain source
vdn vdd dn 0
xn  dn vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet: source and body at vdd, gate and drain at 0
vdp dp 0 0
xp  dp 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.control
set num_threads=1
op
let idn = i(vdn)*1e6
let idp = i(vdp)*1e6
* each meter source is oriented so that the device current enters its + node (positive reading)
echo "idsat_n_ua = $&idn"
echo "idsat_p_ua = $&idp"
* print CPU time and peak memory
shell echo usage: cpu_ticks `cut -d" " -f14,15 /proc/$$/stat` peak `grep VmHWM /proc/$$/status`
.endc
.end
