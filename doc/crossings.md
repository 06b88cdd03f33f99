# Crossings of the operating ranges

The sign-off runs the benches at the five locked corners. Each block's shortest bench is also
run once at six crossings of the supply range (1.62 to 1.98 V), the temperature range (-40 to
85 C) and the kit's process and passive corners. Five of them are points that the locked
corners leave out. The sixth, slow and cold, is the ss corner itself, where the step bench
does not run in the sign-off. These runs are outside CI and are recorded here, failures too. Every figure below is from a simulation of the
schematic, without mismatch.

## Running them

    make crossings

This runs `python3 benches/crossings.py`, which writes one folder per run under
build/crossings/CROSSING/RUN/ (run.sp, run.log, run.rc) and starts one ngspice at a time. Each
deck gets the same header that signoff writes for a corner: the kit's continuous model files
for the process, the resistor and capacitor parameter files and rescap sections of the
passives' corner, `.temp`, and a `vdd` parameter that overrides the deck's own. The cells come
from the schematics listed in signoff/subpuf.toml. `--crossing NAME` and `--bench NAME` run a
part again, and `--judge-only` judges the last logs again without simulating. The table of
every figure is written to build/crossings/results.md.

`signoff sim` takes a supply and a temperature (`--at vdd=1.62 --at temp=85`), but the
passives' corner comes only with a named corner of the configuration, so the crossings use
their own header. The slow and cold crossing is the locked ss corner itself. Its ramp run at
the fast setting prints the same figures, to the last digit, as `signoff sim
signoff/subpuf.toml ramp --corner ss --at rsel=0`, and its column run the same as `signoff sim
signoff/subpuf.toml column --corner ss`, which checks that the header is written the same way.

A run fails when ngspice exits non-zero, prints an error line (every bench prints `Error:` for
its own checks), stops before its usage line or leaves out a figure. A figure is judged against
its row in the configuration where one exists. Two figures whose expected value a bench states
but does not check are judged too: the ramp bench's PWR_OK edges (exactly 1) and the column
bench's disturbed cells (0). The saturation currents of the devices bench are recorded only.

| crossing | process | VDD (V) | temperature (C) | resistors, capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.62 | -40 | high, high (the locked ss corner) |
| fast_hot_low_supply | ff | 1.62 | 85 | low, low |
| sf_low_supply_cold | sf | 1.62 | -40 | typical |
| fs_high_supply_hot | fs | 1.98 | 85 | typical |
| ss_passives_low | ss | 1.62 | -40 | low, low |
| ff_passives_high | ff | 1.98 | -40 | high, high |

## Results

From `make crossings` (`python3 benches/crossings.py`, 42 runs, schematic, no mismatch). The
header ramp and PWR_OK filter rows come from `python3 benches/crossings.py --bench ramp --bench
glitch` (24 runs, all met) on the header with the start follower and the limited set-filter
hold, and the other rows from the full pass before it, whose benches hold no header. The
column rows are from the write driver before its bitline hold had devices of its own; the
column bench at the five corners gives 0 errors and 0 disturbed cells with the present one. The header ramp and PWR_OK filter rows give
the fast setting (rsel=0) before the slow one (rsel=1). The runs took under 1 to 111 CPU
seconds each, and the ramp runs peak at 1.6 GB.

| block | crossing | figure | limit | result |
|---|---|---|---|---|
| header ramp | slow_cold | t1090 2.25 / 6.51 us; PWR_OK edges 1 / 1 | 1 to 10 us (ramp_time); 1 edge (bench) | met |
| header ramp | fast_hot_low_supply | t1090 1.55 / 4.25 us; PWR_OK edges 1 / 1 | 1 to 10 us (ramp_time); 1 edge (bench) | met |
| header ramp | sf_low_supply_cold | t1090 2.17 / 5.70 us; PWR_OK edges 1 / 1 | 1 to 10 us (ramp_time); 1 edge (bench) | met |
| header ramp | fs_high_supply_hot | t1090 1.76 / 4.87 us; PWR_OK edges 1 / 1 | 1 to 10 us (ramp_time); 1 edge (bench) | met |
| header ramp | ss_passives_low | t1090 1.37 / 3.96 us; PWR_OK edges 1 / 1 | 1 to 10 us (ramp_time); 1 edge (bench) | met |
| header ramp | ff_passives_high | t1090 2.30 / 6.54 us; PWR_OK edges 1 / 1 | 1 to 10 us (ramp_time); 1 edge (bench) | met |
| PWR_OK filter | slow_cold | false sets 0 / 0 | 0 (pwrok_glitch) | met |
| PWR_OK filter | fast_hot_low_supply | false sets 0 / 0 | 0 (pwrok_glitch) | met |
| PWR_OK filter | sf_low_supply_cold | false sets 0 / 0 | 0 (pwrok_glitch) | met |
| PWR_OK filter | fs_high_supply_hot | false sets 0 / 0 | 0 (pwrok_glitch) | met |
| PWR_OK filter | ss_passives_low | false sets 0 / 0 | 0 (pwrok_glitch) | met |
| PWR_OK filter | ff_passives_high | false sets 0 / 0 | 0 (pwrok_glitch) | met |
| bitcell decision | slow_cold | trip offset cold 0.0146, warm 0.0439 mV | at most 2 mV (step_offset_cold, _warm) | met |
| bitcell decision | fast_hot_low_supply | trip offset cold 0.0146, warm 0.0146 mV | at most 2 mV (step_offset_cold, _warm) | met |
| bitcell decision | sf_low_supply_cold | trip offset cold 0.0146, warm 0.0146 mV | at most 2 mV (step_offset_cold, _warm) | met |
| bitcell decision | fs_high_supply_hot | trip offset cold 0.0146, warm 0.0146 mV | at most 2 mV (step_offset_cold, _warm) | met |
| bitcell decision | ss_passives_low | trip offset cold 0.0146, warm 0.0439 mV | at most 2 mV (step_offset_cold, _warm) | met |
| bitcell decision | ff_passives_high | trip offset cold 0.0146, warm 0.0146 mV | at most 2 mV (step_offset_cold, _warm) | met |
| column | slow_cold | errors 0, disturbed 0 | 0 (column_reads); 0 (bench) | met |
| column | fast_hot_low_supply | errors 0, disturbed 0 | 0 (column_reads); 0 (bench) | met |
| column | sf_low_supply_cold | errors 0, disturbed 0 | 0 (column_reads); 0 (bench) | met |
| column | fs_high_supply_hot | errors 0, disturbed 0 | 0 (column_reads); 0 (bench) | met |
| column | ss_passives_low | errors 0, disturbed 0 | 0 (column_reads); 0 (bench) | met |
| column | ff_passives_high | errors 0, disturbed 0 | 0 (column_reads); 0 (bench) | met |
| devices | slow_cold | Idsat N 124.0, P 38.3 uA | none (recorded) | recorded |
| devices | fast_hot_low_supply | Idsat N 176.0, P 80.3 uA | none (recorded) | recorded |
| devices | sf_low_supply_cold | Idsat N 189.8, P 34.0 uA | none (recorded) | recorded |
| devices | fs_high_supply_hot | Idsat N 179.0, P 120.8 uA | none (recorded) | recorded |
| devices | ss_passives_low | Idsat N 124.0, P 38.3 uA | none (recorded) | recorded |
| devices | ff_passives_high | Idsat N 303.3, P 113.6 uA | none (recorded) | recorded |

Every run meets every limit. Before the release hold, the slow setting at sf, 1.62 V, -40 C
set PWR_OK, cleared it and set it again (3 edges against 1), which the ramp bench now fails
itself.

## Other figures at the crossings

The same runs give these figures of the header ramp, which no row limits here (the ramp bench
fails by itself above 1 uA of idle current):

| crossing | setting | hold (ns) | lowest VDDA (mV) | read droop (mV) | idle current (nA) | slope ratio | CPU s |
|---|---|---|---|---|---|---|---|
| slow_cold | fast | 373 | -0.006 | 14.0 | 4.2 | 0.94 | 57 |
| slow_cold | slow | 379 | -0.006 | 13.7 | 3.8 | 0.96 | 60 |
| fast_hot_low_supply | fast | 224 | 0.690 | 21.4 | 228.2 | 0.85 | 66 |
| fast_hot_low_supply | slow | 233 | 0.690 | 21.2 | 251.2 | 0.85 | 79 |
| sf_low_supply_cold | fast | 300 | -0.005 | 19.6 | 4.2 | 0.79 | 74 |
| sf_low_supply_cold | slow | 288 | -0.005 | 19.6 | 3.6 | 0.82 | 65 |
| fs_high_supply_hot | fast | 262 | 0.396 | 22.8 | 297.5 | 0.89 | 57 |
| fs_high_supply_hot | slow | 279 | 0.396 | 22.3 | 323.7 | 0.89 | 76 |
| ss_passives_low | fast | 231 | -0.007 | 15.1 | 3.8 | 0.93 | 72 |
| ss_passives_low | slow | 239 | -0.007 | 14.8 | 3.3 | 0.95 | 75 |
| ff_passives_high | fast | 327 | -0.001 | 31.3 | 6.2 | 0.90 | 87 |
| ff_passives_high | slow | 330 | -0.001 | 31.3 | 5.9 | 0.88 | 91 |

and these of the column:

| crossing | SAE to Q (ns) | clock to Q (ns) | write (ns) | smallest split (mV) |
|---|---|---|---|---|
| slow_cold | 0.99 | 3.99 | 0.07 | 1638 |
| fast_hot_low_supply | 0.83 | 3.83 | 0.06 | 1644 |
| sf_low_supply_cold | 0.79 | 3.79 | 0.05 | 1634 |
| fs_high_supply_hot | 0.75 | 3.75 | 0.07 | 2017 |
| ss_passives_low | 0.99 | 3.99 | 0.07 | 1638 |
| ff_passives_high | 0.47 | 3.47 | 0.04 | 2010 |

## Findings

- PWR_OK set twice at sf, 1.62 V, -40 C, slow setting, before the keeper's release hold. It
  rose at 9.786 us, was back at 0 V 1.4 ns later and rose again after 0.8 ns, with a 1 ns
  maximum step too. The set's own fall of F coupled the keeper's node AI back through the
  threshold of the next inverter (doc/failures.md). With the hold it sets once, at 9.771 us,
  and a copy of that run with a 1 ns maximum step keeps SETF above 1.57 V through the set.
- The hold from DET to PWR_OK moved with the release hold by -16 to +20 ns (slow_cold fast
  374 to 394 ns, sf_low_supply_cold slow 299 to 283 ns). t1090 did not move.
- The ramp is fastest with ss devices and low passives (1.37 us at the fast setting against the
  1 us limit), because R_b and the MIM capacitors set I_r / C_M and both are low there. It is
  slowest with ff devices and high passives (6.55 us at the slow setting), slower than the ss
  corner's 6.51 us.
- At 85 C the idle current after PWR_OK rises to 229 to 325 nA (array leakage), below the
  bench's 1 uA bound, and VDDA does not dip below VSS as the ramp starts.
- The read droop reaches 31.3 mV with ff devices and high passives, close to the 33.2 mV of the
  ff corner.
- The column, step and devices benches hold no kit resistor or capacitor, so their figures with
  ss devices and low passives equal those at slow_cold.
