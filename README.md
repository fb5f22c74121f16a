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

The datasheet, doc/datasheet.md, gives every figure as min, typical and max over the corners, with plots.

The schematic columns come from `signoff run signoff/cold_tick.toml` on 2026-12-23 at commit 9069ab1, before
the core was drawn: leaf cells from xschem with junction areas, a 3.8 um unit and a 16 um C0, and estimated
wire loads on the timing nodes (63 bottom plates and routing, 112 fF a node). The extracted columns come from
the final CI run of .ci/run in a fresh clone of commit e814f50 on 2026-12-23 (see Run time), with ct_core
extracted in the same run (3.52 um unit, 15.05 um C0) and the other blocks from their schematics. The corners
are tt (1.8 V, 27 C), slow (ss, res and cap high, 1.62 V, -40 C) and fast (ff, res and cap low, 1.98 V,
125 C). The hold and drift columns of the schematic run were made with the hold deck at a 1 ns step, the
extracted ones at 0.25 ns (design notes, Drift on the extracted core).

| row | limit | tt, schematic | tt, extracted core | slow, schematic | slow, extracted core | fast, schematic | fast, extracted core |
|---|---|---|---|---|---|---|---|
| lock, function_typical: error after trim, 1 us window (trim code) | within ±5% | +0.36% (21) | -0.33% (22) | +1.38% (10) | -0.31% (10) | -0.35% (36) | -1.02% (38) |
| hold: error against 32 MHz at the nine points of temperature and supply | within ±4% | -0.91% to +0.94% | -1.93% to +0.19% | -1.35% to +0.36% | -2.71% to +0.40% | -1.92% to +0.15% | -2.46% to +0.10% |
| drift from the trimmed frequency (stretch, not met) | within ±1.5% | -1.48% to +0.38% | -1.67% to +0.45% | -1.40% to +0.17% | -1.97% to +1.16% | -1.91% to +0.15% | -2.19% to +0.38% |
| range_code0 | at least 42 MHz | 58.10 MHz | 55.13 MHz | 45.15 MHz | 43.14 MHz | 73.17 MHz | 71.31 MHz |
| range_code63 | at most 24 MHz | 16.97 MHz | 17.85 MHz | 12.81 MHz | 13.51 MHz | 22.44 MHz | 23.37 MHz |
| carry_monotonic: smallest major-carry step | above 0 | 1.76% | 1.30% | 1.78% | 1.41% | 1.66% | 1.37% |
| carry_mismatch: smallest step over ten seeds | above 0 | 1.65% | 1.21% |  |  |  |  |
| startup: slowest of enable step, supply ramp, late vref | at most 2 us | 0.34 us | 0.34 us | 0.44 us | 0.43 us | 0.30 us | 0.30 us |
| stability: smaller of the OTA and mirror loop margins | at least 45 deg | 62.7 deg | 62.7 deg | 58.6 deg | 58.6 deg | 67.0 deg | 67.0 deg |
| power, trim code held | below 0.9 mW | 0.582 mW | 0.591 mW |  |  |  |  |
| jitter: rms period jitter, estimate (stretch, not met) | at most 20 ps |  | 30.3 ps |  | 24.4 ps |  | 56.8 ps |

The model rows, from the model bench of the same final CI run. Every figure is a model figure except
agreement, which sets the model against the whole circuit with the core extracted, run by the same bench.
values.csv labels these rows "schematic", as it does every row of cold_tick.toml, though ct_core is
extracted in the run.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| lock_model: error after trim, 1 ms window (trim code) | within ±1.5% | -0.23% (22) | -0.64% (10) | +0.32% (37) |
| model_steps: each of the 63 steps (not met) | 0.3% to 2.5% | 1.09% to 3.20% | 1.10% to 3.37% | 1.01% to 3.25% |
| agreement: worst of codes 0, 21, 42, 63 | within ±2% | -0.47% | -0.67% | -0.57% |

The logic and flow rows, from the same run, with no analog corner:

| row | limit | figure |
|---|---|---|
| logic_bench: failed cases of the self-checking bench (13 cases) | 0 | 0 |
| logic_reset: outputs unknown after reset | 0 | 0 |
| flow_setup: worst setup slack at 85 MHz, slow and fast corners, 5% derate | at least 0 ns | 0.915 ns |
| flow_hold: worst hold slack | at least 0 ns | 0.136 ns |
| flow_route: routing DRC, antenna and electrical violations | 0 | 0 |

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

## Model

`model/` is the error model in Python (numpy, scipy), one bench `model` in signoff/cold_tick.toml. At each
corner it runs the blocks on the kit and reads its parameters from them: the charging current from ct_ref
with its real load (and over the hold row's nine temperatures and supplies), each node's capacitance at code 0
and each bit's on-minus-off capacitance alone from the extracted core, and the comparator and latch delay
against ramp slope from the core oscillating at codes 0, 32 and 63. The period is

T(code) = 2 (C0 + C_bank(code)) V_th / I + 2 t_d(slope) + swap + reset charge,

each term a named function in model/period.py. The search in model/search.py is ct_cal's own (bit order, tie
rule, half-period counts, the reference's synchroniser), with a 1 ms window. The same bench runs the whole
circuit at codes 0, 21, 42 and 63 for the agreement row. Its pytest tests (tests/test_model.py) hold the
period equation, the search (both tie directions, both orders of unequal neighbours) and the parsing of
missing or garbled outputs to known answers.

`make model-records` runs the model bench at each corner and writes doc/model_records.rst (the 64-code
curves, the trim against a reference off by -5% to +5%, the step against the bank's sizing and the charging
current's drift) and the logic bench's curves in tests/cases/. The records of 2026-12-23: the trim with an
exact reference lands -0.23%, -0.64% and +0.32% off at tt, slow and fast; with the reference off by ±2% it
lands within -2.13% to +1.74% at tt, -3.15% to +2.00% at slow and -2.59% to +1.85% at fast.

The step row is not met: a binary bank with uniform units makes the step at code 0 about one unit's
capacitance over the node's, 3.2% to 3.4%. Raising C0 to bring it to 2.5% costs range_code0 (31.5 MHz at
slow), and cutting the unit costs range_code63 (28.2 MHz at fast); the three attempts are in the design notes.

The jitter bench, benches/jitter.sp, runs `.noise` on the extracted core at the comparator's trip point,
integrates the comparator's and the charging current's noise and prints an rms period jitter, labelled an
estimate since ngspice has no periodic noise analysis. The kit's poly resistors carry thermal noise only.

## Calibration logic

rtl/ct_cal.sv is checked on its own in Icarus by the `logic` bench (benches/logic.sh):

- tests/logic/ct_cal_tb.sv, a self-checking bench around a behavioural oscillator whose frequency against
  code is the model's curve at each corner (tests/cases/curve_tt, _slow and _fast, written by `make
  model-records` from the run that each file names; curve_tie is written by hand). Its 13 cases: nominal with a 1 ms window, each corner, a reference off by +2% and -2%, en
  falling during the search and after done, reset during the search, other target and window, the counter at
  saturation (two cases) and a tie. It prints logic.failures.
- tests/logic/ct_cal_reset_tb.sv starts from unknown state and counts outputs that are x or z after reset,
  logic.unknown_outputs.

flow/run.sh runs the kit's stock OpenROAD flow (ORFS, sky130hd) on ct_cal at 85 MHz, the oscillator's fastest
clock, with the ss 100 C 1.60 V and ff -40 C 1.95 V corners and a 5% derate, in build/flow, and prints the
routed result's setup and hold slack and violation count as the `flow` bench. In the final CI run the die is
164.7 um square, 1740 cells before fill, 49% of the core area in cells.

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
| benches/ | ngspice decks for the sign-off rows and the design-review runs, and the logic bench's script |
| model/ | the error model, its bench and the records generator |
| flow/ | the OpenROAD flow's configuration and constraints for ct_cal, and its script |
| signoff/ | sign-off configurations (the whole circuit, and the drawn core), the locked limits and the pending list |
| review/ | configurations of the design-review, crossing and mismatch runs |
| tests/ | pytest tests of the benches' and the model's own measurements; logic/, ct_cal's testbenches; cases/, the logic bench's curves (generated); faults/, the planted faults' patches |
| doc/ | datasheet, design review table, design notes, model records (generated), the plot script and plots |

## Build and test

The tools are those of the machine: ngspice 45 (with d_cosim and Verilator), xschem, Magic, Netgen, KLayout,
Verilator, Icarus, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, and the sky130A kit under
`$PDK_ROOT`. Python needs numpy, scipy, matplotlib and pytest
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
| `make model-records` | the model bench at each corner, writing doc/model_records.rst and tests/cases/ |
| `make flow` | ct_cal through the OpenROAD flow into build/flow |
| `make plots` | the datasheet's plots from build/signoff/cold_tick/spec/values.csv and build/model-records |

`.ci/run` checks for the tools, installs make and the Python packages where missing, runs `make test`, runs
`signoff run` whole on each configuration in signoff/, prints `signoff/pending`, and prints its elapsed and
CPU time and `nproc`.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification at each corner, and
DRC, LVS and extraction of the drawn core. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`, the one list of what is not met or not built yet.
The four planted faults, each a patch applied to a copy, were caught in the final CI run:

| fault | slip | caught by |
|---|---|---|
| ota_miller_on_diode | ct_ota's Miller capacitor on the mirror's diode side | stability: -57.4, -55.5 and -58.3 deg at tt, slow and fast |
| bank_unit_on_wrong_bit | one bit-4 unit on bit 3's gate line in the layout script | LVS of ct_core.toml |
| bankdrv_bits_crossed | the drivers of bits 4 and 5 crossed in ct_bankdrv, so code 21 runs as code 37 | agreement: 31.6%, 32.1% and 30.3% at tt, slow and fast |
| logic_tie_inverted | ct_cal's tie rule inverted | logic_bench: 1 failure (the tie case gives code 21, expected 20) |

## Run time

The final `.ci/run` in a fresh clone of commit e814f50 with an empty HOME on 2026-12-23 took 839 s and 81.1
CPU-minutes (user and system) with nproc 8, as .ci/run printed them. The longest runs are the trim bench (18 us
with ct_cal in Verilator, 10 to 16 minutes a corner), the start-up bench (three cases in turn, about 4 minutes
a corner), the hold bench's 27 points and the range bench's 13 runs. CI aims at 30 minutes and must land
within 120 minutes on a machine with 2 cores, so its CPU time is kept under 150 CPU-minutes.
