# subpuf datasheet (first cut, schematic)

256-bit SRAM power-up fingerprint macro, SKY130 (sky130A, sky130_fd_pr 1.8 V devices),
1.62 to 1.98 V, -40 to 85 C, 50 MHz. Every figure here is from a simulation of the schematic
(hand-written SPICE with junction areas and the wire-load estimates of cells/wireloads.spice);
nothing is drawn or extracted yet. Each figure names the run that made it.

## Pins

| pin | dir | function |
|---|---|---|
| VDD, VSS | supply | periphery supply, 1.62 to 1.98 V |
| VDDH | supply | header source, tied to VDD on chip |
| CLK | in | cycle clock up to 50 MHz, gated inside until PWR_OK |
| CE, WE, ADDR[3:0], D[15:0] | in | captured at CLK rise; WE = 1 writes D to row ADDR |
| Q[15:0] | out | read data, valid tACC after CLK rises, held until the next read |
| PWR_EN | in | 1 ramps VDDA; 0 turns the header off, then clamps VDDA to VSS |
| RSEL | in | ramp setting: 0 fast (1.8 us at tt), 1 slow (5.0 us at tt) |
| CLR | in | with PWR_EN = 0 only: every wordline high, every bitline low (clears the array) |
| PWR_OK | out | ramp-done latch, set near 93 % of VDDH, cleared by PWR_EN = 0 |

## Operation

1. Off and clear: PWR_EN = 0 (header off, VDDA clamped), CLR = 1 for 16 cycles, CLR = 0.
2. Power-up: PWR_EN = 1 at RSEL; no access until PWR_OK and 4 cycles of settling.
3. Read: CLK rise -> wordline (self-timed, about 4 ns at tt) -> split -> SAE -> Q; precharge
   only once the replica wordline is low.
4. Write: the wordline pulse with the write drivers on; the cell flips well inside it.
5. Enrollment stress: a pattern held at 1.98 V, 85 C; each 2 mV step of delvto lands on every
   conducting PMOS (benches/enroll.sp replays both phases on transistors).

## Blocks and sizes

| block | devices | sizes (reasons beside each device in cells/) |
|---|---|---|
| bitcell | 6 | pull-up 0.42/0.20 (sigma_b estimate 29 mV), pull-down 0.84/0.15, access 0.42/0.15 |
| puf_array | 16 x 16 cells, 68 dummy cells, 16 precharge columns | dummy ring; precharge 0.84/0.15, equalizer 0.42/0.15 |
| header | see cells/header.spice | Miller-ramped PMOS switch, high_po bias, MIM Miller and decoupling capacitors, replica-sensed clamp, ramp-done latch |
| rowdec | 2+2 predecoders, 16 NAND3-inverter drivers (2.0/1.0), replica wordline | |
| ctrl | clock gate, 5 flops, delay chains | WL pulse about 4 ns at tt, 5.6 ns at ss |
| sense_amp | 25 | StrongARM, input pair 4.0/0.50; offset sigma 12.1 mV (30 samples, tt, offset staircase) |
| write_driver | 38 | data flop, AOI21 gates, 1.5/0.15 pull-downs |

## Figures

<!-- results -->
<!-- /results -->

## Known limits of this cut

- The array is not drawn: the extracted rows (imbalance, access) are judged on the schematic.
- The model of errors and noise is not built: its rows stand in signoff/pending.
- The sense amplifier's offset sigma (12.1 mV) is above its 10 mV budget, and its SAE-to-Q time
  at ss, 85 C (1.19 ns) above its 1.0 ns share; both sit inside the rows that they feed.
