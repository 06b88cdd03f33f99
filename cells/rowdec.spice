* rowdec: 2+2 predecoders, 16 static NAND-inverter wordline drivers and a replica wordline, on VDD.
*
* Ports: A0..A3 (latched row address), WLEN (wordline pulse), CLRI (interlocked clear),
* WL0..WL15, WLR (far end of the replica wordline, to ctrl), VDD, VSS.
*
* Row r is selected by PA[r mod 4] (from A1 A0) and PB[r div 4] (from A3 A2):
*   WL_r = PA and PB and WLE, with PA, PB and WLE all forced to 1 by CLRI, so that a clear
*   raises every wordline (the array supply is clamped to VSS then, and every bitline is low).
* Wordline load: 16 access gates (0.42/0.15, about 0.7 fF each) plus about 35 um of wire
* (about 5 fF in cells/wireloads.spice): about 17 fF. The 2.0/1.0 driver gives a rise of
* about 60 ps at tt and 150 ps at ss, 1.62 V, -40 C.
* The replica wordline is a 17th driver, always selected, with the same load as a real one:
* 16 access-sized NMOS gates and a wire estimate; its far end WLR tells ctrl when the
* wordlines are down, so precharge never overlaps a wordline (R1 of the plan's review).


* ---- gates (private to rowdec) ----
.subckt rd_inv A Y VDD VSS wn=0.42 wp=0.84
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends rd_inv

.subckt rd_nand2 A B Y VDD VSS
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna Y A n1  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xnb n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends rd_nand2

* NAND3 of the wordline driver: stack of three NMOS at 0.84 to drive the 2.0/1.0 inverter
.subckt rd_nand3 A B C Y VDD VSS
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpc Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna Y A n1  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb n1 B n2  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc n2 C VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends rd_nand3

* delay stage: an inverter pair with long channels (1.0 and 1.6 um), about 1.5 ns at tt
.subckt rd_dly A Y VDD VSS
xpa n1 A  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna n1 A  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb Y  n1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb Y  n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rd_dly

* wordline driver: NAND3 and a 2.0/1.0 inverter
.subckt rd_wldrv A B C WL VDD VSS
xg A B C wlb VDD VSS rd_nand3
xd wlb WL VDD VSS rd_inv wn=1.0 wp=2.0
.ends rd_wldrv

.subckt rowdec A0 A1 A2 A3 WLEN CLRI WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLR VDD VSS
* clear: CLRB = not CLRI; each predecoded line is NAND(NAND(x, y), CLRP), forced to 1 by a clear
xcb CLRI clrb VDD VSS rd_inv
* CLRP = CLRB and CLRB delayed: the predecoders stay forced for about 6 ns after the clear (3.9
* ns at ff, -40 C, to about 10 ns at ss, 85 C), so that every wordline falls through WLE alone and is down,
* within 1 ns, before they let go. A wordline whose predecoded lines fall with WLE falls faster,
* and the charge that its access devices leave in the cells then follows the address of the last
* access (up to 28 mV of Q - QB at the next ramp). The idle cycle before PWR_EN rises is 20 ns.
xcd1 clrb cd1 VDD VSS rd_dly
xcd2 cd1 cd2 VDD VSS rd_dly
xcd3 cd2 cd3 VDD VSS rd_dly
xcd4 cd3 clrd VDD VSS rd_dly
xcp1 clrb clrd clpn VDD VSS rd_nand2
xcp2 clpn clrp VDD VSS rd_inv
* address complements
xia0 A0 a0b VDD VSS rd_inv
xia1 A1 a1b VDD VSS rd_inv
xia2 A2 a2b VDD VSS rd_inv
xia3 A3 a3b VDD VSS rd_inv
* WLE = WLEN or CLRI
xwe1 WLEN wlenb VDD VSS rd_inv
xwe2 wlenb clrb wle VDD VSS rd_nand2
* predecoders: PA from A1 A0, PB from A3 A2 (each line drives 4 NAND3 inputs)
xpa0n a0b a1b pa0n VDD VSS rd_nand2
xpa0 pa0n clrp pa0 VDD VSS rd_nand2
xpa1n A0 a1b pa1n VDD VSS rd_nand2
xpa1 pa1n clrp pa1 VDD VSS rd_nand2
xpa2n a0b A1 pa2n VDD VSS rd_nand2
xpa2 pa2n clrp pa2 VDD VSS rd_nand2
xpa3n A0 A1 pa3n VDD VSS rd_nand2
xpa3 pa3n clrp pa3 VDD VSS rd_nand2
xpb0n a2b a3b pb0n VDD VSS rd_nand2
xpb0 pb0n clrp pb0 VDD VSS rd_nand2
xpb1n A2 a3b pb1n VDD VSS rd_nand2
xpb1 pb1n clrp pb1 VDD VSS rd_nand2
xpb2n a2b A3 pb2n VDD VSS rd_nand2
xpb2 pb2n clrp pb2 VDD VSS rd_nand2
xpb3n A2 A3 pb3n VDD VSS rd_nand2
xpb3 pb3n clrp pb3 VDD VSS rd_nand2
* wordline drivers, row r = 4 * (A3 A2) + (A1 A0)
xwl0 pa0 pb0 wle WL0 VDD VSS rd_wldrv
xwl1 pa1 pb0 wle WL1 VDD VSS rd_wldrv
xwl2 pa2 pb0 wle WL2 VDD VSS rd_wldrv
xwl3 pa3 pb0 wle WL3 VDD VSS rd_wldrv
xwl4 pa0 pb1 wle WL4 VDD VSS rd_wldrv
xwl5 pa1 pb1 wle WL5 VDD VSS rd_wldrv
xwl6 pa2 pb1 wle WL6 VDD VSS rd_wldrv
xwl7 pa3 pb1 wle WL7 VDD VSS rd_wldrv
xwl8 pa0 pb2 wle WL8 VDD VSS rd_wldrv
xwl9 pa1 pb2 wle WL9 VDD VSS rd_wldrv
xwl10 pa2 pb2 wle WL10 VDD VSS rd_wldrv
xwl11 pa3 pb2 wle WL11 VDD VSS rd_wldrv
xwl12 pa0 pb3 wle WL12 VDD VSS rd_wldrv
xwl13 pa1 pb3 wle WL13 VDD VSS rd_wldrv
xwl14 pa2 pb3 wle WL14 VDD VSS rd_wldrv
xwl15 pa3 pb3 wle WL15 VDD VSS rd_wldrv
* replica wordline: always selected, loaded like a wordline. 16 access gates (0.42/0.15) and
* the 5 fF wire estimate as 8 more access-sized gates: one 24 x 0.42 = 10.08 um gate. The wire
* resistance is not modelled yet, so the far end is the driver's output in the schematic.
xwlr VDD VDD wle wlrf VDD VSS rd_wldrv
xrl VSS wlrf VSS VSS sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=1.4616 as=1.4616 pd=10.95 ps=10.95
* far-end buffer to ctrl
xwlrb1 wlrf wlrb VDD VSS rd_inv
xwlrb2 wlrb WLR VDD VSS rd_inv
.ends rowdec
