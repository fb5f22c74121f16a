# cold-tick

cold-tick is a 32 MHz trimmed relaxation clock for the boot and fallback domain of a chip in SKY130 (sky130A).
A ping-pong relaxation oscillator charges two timing capacitors in turn from one current, which a two-stage
OTA and an nfet follower set by forcing the 0.45 V reference across a res_high_po and res_generic_po string.
A weak-inversion beta multiplier adds a PTAT share to that current so that the period holds over temperature.
Each timing node carries a 6-bit binary bank of switched cap_mim_m3_1 units. At start-up the calibration logic
`ct_cal` runs a successive-approximation search of the bank code, counting oscillator edges in a window of a
slow reference clock, and then holds the code.

```
 vref ─┬─ ct_bias (PTAT) ─> ct_ota ─> ct_ref (follower, string, regulated pfet mirror)
       │                                 │ icharge          │ tail_a, tail_b
       │     ┌──────────────── ct_core (drawn) ─────────────┴────────────────┐
       └───> │ steer ─> node a ── C0 + ct_bank ──> ct_comp a ─┐               │
             │       └> node b ── C0 + ct_bank ──> ct_comp b ─┴> ct_latch ──> clk ─> ct_outbuf ─> clk_out
             └───────────────────────── g0 .. g5 <── ct_bankdrv <── code[5:0] ──────┘
 clk_ref, rst_n, en ─> ct_cal (SystemVerilog, on clk_out) ─> code[5:0], done
```

The core (both comparators, the latch, both timing capacitors with their reset and steering switches, and
both banks) is drawn by `layout/ct_core.tcl` and simulated extracted. The blocks around it (ct_bias, ct_ota,
ct_ref, ct_bankdrv, ct_outbuf) are simulated from their schematics.

## Results

The schematic columns come from `signoff run signoff/cold_tick.toml` on 2026-12-23 at commit 9069ab1, before
the core was drawn: leaf cells from xschem with junction areas, a 3.8 um unit and a 16 um C0, and estimated
wire loads on the timing nodes (63 bottom plates and routing, 112 fF a node). The extracted columns come from
the final CI run of .ci/run in a fresh clone on 2026-12-23 (see Run time), with ct_core extracted in the same
run (3.52 um unit, 15.05 um C0) and the other blocks from their schematics. The corners are tt (1.8 V, 27 C),
slow (ss, res and cap high, 1.62 V, -40 C) and fast (ff, res and cap low, 1.98 V, 125 C). No figure here comes
from a model, which is not built yet.

| row | limit | tt, schematic | tt, extracted core | slow, schematic | slow, extracted core | fast, schematic | fast, extracted core |
|---|---|---|---|---|---|---|---|
| lock, function_typical: error after trim, 1 us window (trim code) | within ±5% | +0.36% (21) | -0.33% (22) | +1.38% (10) | -0.31% (10) | -0.35% (36) | -1.02% (38) |
| hold: error against 32 MHz at the nine points of temperature and supply | within ±4% | -0.91% to +0.94% | -2.50% to +0.14% | -1.35% to +0.36% | -2.96% to +0.43% | -1.92% to +0.15% | -2.44% to +0.27% |
| drift from the trimmed frequency (stretch) | within ±1.5% | -1.48% to +0.38% | -2.46% to +0.18% | -1.40% to +0.17% | -2.19% to +1.10% | -1.91% to +0.15% | -2.14% to +0.57% |
| range_code0 | at least 42 MHz | 58.10 MHz | 55.13 MHz | 45.15 MHz | 43.14 MHz | 73.17 MHz | 71.31 MHz |
| range_code63 | at most 24 MHz | 16.97 MHz | 17.85 MHz | 12.81 MHz | 13.51 MHz | 22.44 MHz | 23.37 MHz |
| carry_monotonic: smallest major-carry step | above 0 | 1.76% | 1.30% | 1.78% | 1.41% | 1.66% | 1.37% |
| carry_mismatch: smallest step over ten seeds | above 0 | 1.65% | 1.21% |  |  |  |  |
| startup: slowest of enable step, supply ramp, late vref | at most 2 us | 0.34 us | 0.34 us | 0.44 us | 0.43 us | 0.30 us | 0.30 us |
| stability: smaller of the OTA and mirror loop margins | at least 45 deg | 62.7 deg | 62.7 deg | 58.6 deg | 58.6 deg | 67.0 deg | 67.0 deg |
| power, trim code held | below 0.9 mW | 0.582 mW | 0.591 mW |  |  |  |  |

The hold bench trims by period measurement at 27 C and 1.8 V at each process corner (the nearer of the
searched code and the next one up) and then measures at the run's own temperature and supply, nine points a
corner. The sizes were chosen for the extracted core, so the schematic with no wire load is not a sign-off
netlist: at the final sizes it gives 27.1 MHz at code 63 at fast (`signoff sim ... --schematic`, 2026-12-23).
Both range rows keep about 2.5% of margin on the extracted core rather than the planned 5%, because the step
at the slow corner's trim code is held at 2.6% while the comparator delay stays above plan (design notes).

| core, extracted | figure |
|---|---|
| size | 9337 um² (173.4 by 53.9 um), see doc/ct_core.png |
| DRC (KLayout and Magic), LVS, extraction | zero errors, match, done in `signoff run signoff/ct_core.toml` |
| core_code0, the core with the reference blocks from their schematics | 55.06, 43.09 and 71.30 MHz at tt, slow and fast (at least 42 MHz); held open in signoff/pending because the blocks around the core are not drawn |
| wiring on each timing node (extraction) | 78 fF to vss, 22 fF to the gate lines, and 127 fF to the 63 units' top plates (about 2 fF each, in series with each switch) |

![drawn core](doc/ct_core.png)

The layout picture is made from the GDS by `make picture`. The banks sit left and right, each an 8 x 8 array
of units inside a ring of dummies with each bit's units about the array's centre. The comparators and the
latch sit between them at the bottom and the timing capacitors above.

## Mismatch

All mismatch runs are at tt on the extracted core with ten fixed seeds.

| run | figure | ten seeds |
|---|---|---|
| range, carry_mismatch row (final CI run) | code 0 | 53.82 to 58.13 MHz |
| | code 63 | 17.42 to 19.00 MHz |
| | smallest major-carry step | 1.21% |
| `make mismatch`, 2026-12-23 | hold error at -40 C, 1.8 V | -2.09% to +0.89% (sigma 0.84%) |
| | hold error at 125 C, 1.8 V | -1.46% to +0.68% (sigma 0.77%) |
| | duty cycle of clk_out at -40 C and 125 C | 49.0% to 53.1% (sigma 1.0% and 1.5%) |

Which device pairs set which figure is in doc/design_notes.rst.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| vref | input | 0.45 V from the chip's reference, 1 kohm source, decoupled inside by 2 pF of MIM |
| en | input | enable, active high |
| code0 .. code5 | input | bank code from ct_cal, 0 is the highest frequency |
| clk_out | output | the clock, full swing, into 100 fF |

`ct_cal` adds clk (the oscillator clock), rst_n, en, clk_ref, target[17:0] (edge count of a window, in half
periods), window[7:0] (window length in reference periods), code[5:0] and done. With a 1 MHz reference and a
window of one period the target is 64.

## Files

| path | contents |
|---|---|
| xschem/ | leaf cells: ct_bias, ct_ota, ct_ref, ct_comp, ct_latch, ct_timing, ct_unit, ct_outbuf |
| spice/ | ct_bank, ct_core, ct_bankdrv and the top cell cold_tick |
| layout/ | the core's Magic script and the picture script |
| rtl/ | ct_cal and the d_cosim wrapper ct_cal_cosim |
| benches/ | ngspice decks for the sign-off rows and the design-review runs |
| signoff/ | sign-off configurations (the whole circuit, and the drawn core), the locked limits and the pending list |
| review/ | configurations of the design-review, crossing and mismatch runs |
| tests/ | pytest tests of the benches' own measurements, and the planted faults' patches |
| doc/ | design review table, design notes and the layout picture |

## Build and test

The tools are those of the machine: ngspice 45 (with d_cosim and Verilator), xschem, Magic, Netgen, KLayout,
Verilator, Icarus and the sky130A kit under `$PDK_ROOT`. Python needs numpy, scipy, matplotlib and pytest
(`requirements.txt`).

| command | what it does |
|---|---|
| `make` | netlists the xschem cells into build/netlist, builds ct_cal for d_cosim into build/cosim and draws the core into build/layout |
| `make test` | the project's test command: builds everything and runs the pytest tests |
| `make layout` | runs layout/ct_core.tcl in Magic, writing build/layout/ct_core.gds |
| `make picture` | remakes doc/ct_core.png from the GDS with KLayout |
| `make sim` | the trim bench at tt |
| `make signoff` | `signoff run` on each configuration in signoff/ |
| `make review` | the design-review runs and corner crossings, logs in build/review |
| `make mismatch` | the hold bench with ten seeds at tt at -40 C and 125 C, and the duty cycle of clk_out |

`.ci/run` checks for the tools, installs make and the Python packages where missing, runs `make test`, runs
`signoff run` whole on each configuration in signoff/, prints `signoff/pending`, and prints its elapsed and
CPU time and `nproc`.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification at each corner, and
DRC, LVS and extraction of the drawn core. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`, the one list of what is not met or not built yet.
The planted faults are a Miller capacitor on the wrong side of ct_ota's first stage (caught by the stability
row) and a bank unit on the neighbouring bit's gate line in the layout script (caught by LVS).

## Run time

The final `.ci/run` in a fresh clone on 2026-12-23 took 982 s and 109.2 CPU-minutes (user and
system) with nproc 8, as .ci/run printed them. The longest runs are the trim bench (18 us with ct_cal in Verilator, 10 to
16 minutes a corner), the start-up bench (three cases in turn, about 4 minutes a corner) and the range bench's
13 runs. CI aims at 30 minutes and must land within 120 minutes on a machine with 2 cores, so its CPU time is
kept under 150 CPU-minutes.
