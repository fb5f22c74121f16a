# cold-tick

cold-tick is a 32 MHz trimmed relaxation clock for the boot and fallback domain of a chip in SKY130 (sky130A).
A ping-pong relaxation oscillator charges two timing capacitors in turn from one current, which a two-stage
OTA and an nfet follower set by forcing the 0.45 V reference across a res_high_po and res_generic_po string.
A weak-inversion beta multiplier adds a PTAT share to that current so that the period holds over temperature.
Each timing node carries a 6-bit binary bank of switched cap_mim_m3_1 units. At start-up the calibration logic
`ct_cal` runs a successive-approximation search of the bank code, counting oscillator edges in a window of a
slow reference clock, and then holds the code.

```
 vref ─┬─ ct_bias (PTAT) ─> ct_ota ─> ct_ref (follower, string, regulated pfet mirror, ready)
       │                                 │ icharge          │ tail_a, tail_b         │ ready
       │     ┌──────────────── ct_core ─────────────────────┴────────────────┐      │
       └───> │ steer ─> node a ── C0 + ct_bank ──> ct_comp a ─┐               │      │
             │       └> node b ── C0 + ct_bank ──> ct_comp b ─┴> ct_latch <──┼──────┘
             │                                                    └──> clk ──┼─> ct_outbuf ─> clk_out
             └──────────── ga0 .. ga5, gb0 .. gb5 <── ct_bankdrv (gated by clk, ready) <── code[5:0]
 clk_ref, rst_n, en ─> ct_cal (SystemVerilog, on clk_out) ─> code[5:0], done, fail
```

Every analog block is drawn by a Magic script in layout/ and simulated extracted: the core (both
comparators, the latch, both timing capacitors with their reset and steering switches, and both banks),
ct_bias, ct_ota, ct_ref and ct_outbuf. ct_bankdrv is six kit buffers and a transmission gate a bit for each bank, and the vref decoupling and the
estimated wiring between the blocks sit in spice/cold_tick.spice until the macro is assembled.

ct_ref holds the latch until the reference is ready: a quarter copy of the mirror current must exceed twice
the PTAT share, which it cannot with vref absent, and the rising edge is then delayed by about 0.4 us, past
the reference's own overshoot. While the mirror is off, an nfet limits the follower's gate to one threshold
above the mirror's drain, so ct_ota cannot drive it to the rail.

## Results

All figures below come from the final CI run, `.ci/run` in a fresh clone of commit 669c3f8 with an empty
HOME on 2026-12-24 (see Run time), with every analog block extracted in the same run. The corners are tt
(1.8 V, 27 C), slow (ss, res and cap high, 1.62 V, -40 C) and fast (ff, res and cap low, 1.98 V, 125 C).
Rows of the locked limits come first, then the project's own rows of signoff/cold_tick.toml, then each drawn
block's own configuration. The datasheet, doc/datasheet.md, carries the other figures, the conditions and
the plots.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| function_typical, lock: error after trim, 1 us window, logic in the loop | within ±5% | -0.49% | +2.37% | -0.22% |
| hold: error against 32 MHz after a trim at 27 C and 1.8 V, nine points of temperature and supply (at the skewed fs corner, which CI does not run, it fails at 1.62 V and 125 C) | within ±4% | -2.13% to +0.13% | -2.59% to +0.80% | -1.77% to +1.08% |
| drift from the trimmed frequency, same points (stretch, not met) | within ±1.5% | -1.79% to +0.48% | -2.17% to +1.23% | -2.38% to +0.46% |
| range_code0 | at least 42 MHz | 54.92 MHz | 43.20 MHz | 70.77 MHz |
| range_code63 | at most 24 MHz | 17.84 MHz | 13.52 MHz | 23.22 MHz |
| carry_monotonic: smallest major-carry step | above 0 | 1.25% | 1.48% | 1.48% |
| carry_mismatch: smallest step over ten seeds | above 0 | 1.13% | | |
| startup: slowest of enable step, supply ramp and late vref, to every period within 4% | at most 2 us | 1.01 us | 1.35 us | 1.03 us |
| stability: smaller of the OTA and mirror loop margins | at least 45 deg | 63.3 deg | 61.3 deg | 65.8 deg |
| power, code 22 held | below 0.9 mW | 0.607 mW | | |
| lock_model: error after trim, 1 ms window (model) | within ±1.5% | -0.38% | -0.26% | -0.30% |
| model_steps: each of the 63 steps (model, not met, out of reach in the lock) | 0.3% to 2.5% | 1.09% to 3.17% | 1.09% to 3.48% | 1.00% to 3.23% |
| agreement: worst of codes 0, 21, 42, 63, model against the extracted circuit | within ±2% | -0.34% | -0.30% | -0.74% |
| jitter: rms period jitter, estimate from .noise (stretch, not met) | at most 20 ps | 30.0 ps | 23.3 ps | 56.3 ps |
| logic_bench, logic_reset: failed search cases of 15, unknown outputs after reset (Icarus) | 0 | 0, 0 | | |
| flow_setup, flow_hold, flow_route: ct_cal at 85 MHz, ss and ff corners, 5% derate (OpenROAD) | at least 0 ns, 0 ns, no violation | 0.810 ns, 0.156 ns, 0 | | |
| startup_overspeed: largest period's frequency over the settled one, every start-up case | at most 10% | +0.34% | +0.65% | +0.03% |
| startup_no_vref: crossings of clk_out with vref at 0 V | 0 | 0 | 0 | 0 |
| supply_ripple: each period against the settled one, 20 mV at 3 and 20 MHz, ±50 mV steps | within ±4% | -2.27% to +2.31% | -2.51% to +2.43% | -1.14% to +1.20% |
| hold_mismatch: mean ± 3 sigma of ten seeds at 1.62 V (not met) | within ±4% | | -5.15% to +0.49% | -4.13% to -0.37% |
| codestep_short, codestep_long: shortest and longest period across a code change at 0.125, 0.375, 0.625 and 0.875 of a period after a rising edge of clk_out, against the two codes' own (a change close before an edge can cut one period far short, seen failing at slow) | at least -0.5%, at most +0.5% | -0.008%, +0.015% | -0.022%, +0.009% | -0.002%, +0.022% |
| tracking: worst window's error over a -40 C to 125 C ramp at each supply, trial windows included (model) | within ±1.5% | -1.28% to +1.28% | -1.43% to +1.43% | +0.90% to +1.28% |
| watchdog_time: reset to fail with clk_ref stuck low, 1 us window | at most 5 us | 2.50 us | 3.32 us | 1.95 us |
| lock_reference_high: error after trim as in the lock row, with clk_ref high when rst_n is released | within ±5% | -0.49% | -0.30% | -0.22% |
| logic_supervision: failed supervision and tracking cases of 17 (Icarus) | 0 | 0 | | |
| core_code0 (ct_core.toml): the core alone at code 0, fed with ct_ref's currents | at least 42 MHz | 55.90 MHz | 43.56 MHz | 71.77 MHz |
| bias_start (ct_bias.toml): iptat at half its settled value after enable or a supply ramp | at most 1 us | 0.28 us | 0.39 us | 0.25 us |
| ota_gain (ct_ota.toml): open-loop DC gain at the string's operating point | at least 60 dB | 69.6 dB | 67.2 dB | 61.7 dB |
| ref_copies (ct_ref.toml): spread of icharge, tail_a and tail_b, mean + 3 sigma of ten seeds | at most 6% | 4.85% | | |
| outbuf_edge (ct_outbuf.toml): 10% to 90% rise and fall into 100 fF | at most 0.5 ns | 0.31, 0.20 ns | 0.46, 0.24 ns | 0.25, 0.19 ns |

Every drawn block passes DRC in KLayout and Magic and matches LVS in its own configuration, each of which ends
SIGNOFF PASS. Their sizes are in the datasheet. signoff/cold_tick.toml ends SIGNOFF OPEN, with hold_mismatch and
model_steps open and listed in signoff/pending. Its values.csv labels these rows "schematic", though the run
folders' cells.spice holds the extracted netlist of every drawn block (read for the hold bench).

![drawn blocks](doc/blocks.png)

The picture shows, left to right, ct_core, ct_bias, ct_ota, ct_ref and ct_outbuf at one scale, made from the
GDS by `make picture` (doc/ct_core.png shows the core alone). In the core the banks sit left and right, each an
8 x 8 array of units inside a ring of dummies with each bit's units about the array's centre, and the
comparators and the latch sit between them at the bottom with the timing capacitors above.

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
current's drift), the logic bench's curves in tests/cases/ and the behavioural view's period tables. The
committed records were made on 2026-12-24 with every analog block extracted, before tracking's trigger was
raised to 1.27%, which none of their figures uses.

The step row is not met: a binary bank with uniform units makes the step at code 0 about one unit's
capacitance over the node's. The lock carries it as out of reach with three attempts, which are also in the
design notes.

The jitter bench, benches/jitter.sp, runs `.noise` on the extracted blocks at the comparator's trip point,
integrates the comparator's and the charging current's noise and prints an rms period jitter, labelled an
estimate since ngspice has no periodic noise analysis. The kit's poly resistors carry thermal noise only. Their
share of the charging current's noise is read on ct_ref's schematic by `make review` (dr_string_noise),
because the extracted cell no longer names them.

## Calibration logic

ct_cal searches the code after reset, supervises the search (a watchdog, a plausibility check of the final
code and count, and a fallback code with `fail`), and with `track` high retrims the code while the chip
runs, one tracking window every `interval` windows (datasheet, Integration). rtl/ct_cal.sv is checked in
Icarus by the `logic` bench (benches/logic.sh):

- tests/logic/ct_cal_tb.sv, a self-checking bench around views/cold_tick.sv, the behavioural view of the
  whole IP: ct_cal inside, and clk_out from the model's period against code at each corner
  (views/cold_tick_periods.svh, generated by views/cold_tick_periods.py from tests/cases/curve_tt, _slow and
  _fast, which `make model-records` writes from the run that each file names; curve_tie and curve_gap are
  written by hand). Its 15 search cases print logic.failures: nominal with a 1 ms window, each corner, a
  reference off by +2% and -2%, en falling during the search and after done, reset during the search, the
  fast curve with a 1 us window and rst_n rising 50 ns into a high reference (at the start and after a reset
  pulse during the search), other target and window, the counter at saturation (two cases) and a tie. Its 17
  supervision and tracking cases print logic.supervision_failures: the reference stuck from reset, stopping
  mid-search, twice too fast and twice too slow, target 0 and at its maximum, window 0 and at its maximum, a
  search ending at code 0 and at code 63, a count 6.6% and 3% from the target, the reference stopping during
  tracking, reset and en falling during tracking, tracking at constant frequency over 100 windows and over a
  drift of 8%.
- tests/logic/ct_cal_reset_tb.sv starts from unknown state and counts outputs (code, done, fail) that are x or
  z after reset, logic.unknown_outputs.

flow/run.sh runs the kit's stock OpenROAD flow (ORFS, sky130hd) on ct_cal at 85 MHz, the oscillator's fastest
clock, with the ss 100 C 1.60 V and ff -40 C 1.95 V corners and a 5% derate, in build/flow, and prints the
routed result's setup and hold slack and violation count as the `flow` bench. In the final CI run the die is
221.5 um square, 3168 cells before fill (615 of them taps, 248 flops and the clock gate's latch), 48% of the
core area in cells. `make flow-power` then gave 0.846 mW during the search and 0.080 mW between tracking
windows at 32 MHz and tt (datasheet, Power by mode).

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| vref | input | 0.45 V from the chip's reference, 1 kohm source, decoupled inside by 2 pF of MIM |
| en | input | enable, active high |
| code0 .. code5 | input | bank code from ct_cal, 0 is the highest frequency |
| clk_out | output | the clock, full swing, into 100 fF |

`ct_cal` adds clk (the oscillator clock), rst_n, en, clk_ref, target[17:0] (edge count of a window, in half
periods, 32 to 262143), window[7:0] (window length in reference periods, 1 to 255), fallback[5:0] (the code
after a failed trim), track, interval[7:0] (windows between tracking windows, at least 64), code[5:0], done
and fail. With a 1 MHz reference and a window of one period the target is 64. The datasheet gives the
reference clock's requirements, the sequences and the failure behaviour. xschem/cold_tick.sym is the macro's
symbol, with every port.

## Files

| path | contents |
|---|---|
| xschem/ | leaf cells and their symbols: ct_bias, ct_ota, ct_ref, ct_comp, ct_latch, ct_timing, ct_unit, ct_outbuf; the symbol of the top cell cold_tick |
| spice/ | ct_bank, ct_core, ct_bankdrv and the top cell cold_tick |
| layout/ | one Magic script a drawn block (ct_bias, ct_ota, ct_ref, ct_outbuf, and ct_core's assembly with one file for each block it draws), the shared drawing procedures in draw.tcl, and the picture script |
| rtl/ | ct_cal and the d_cosim wrapper ct_cal_cosim |
| views/ | the behavioural view of cold_tick with ct_cal inside, for simulation only, and its period tables (generated) with their generator |
| benches/ | ngspice decks for the sign-off rows, the drawn blocks' rows and the design-review runs, the clock measurement of the startup, ripple and codestep decks, and the logic bench's script |
| model/ | the error model, its bench and the records generator |
| flow/ | the OpenROAD flow's configuration and constraints for ct_cal, its script, and the power measurement of the routed result |
| signoff/ | sign-off configurations (the whole circuit, and each drawn block alone), the locked limits and the pending list |
| review/ | configurations of the design-review, crossing and mismatch runs |
| tests/ | pytest tests of the benches', the model's and the power script's own measurements; logic/, ct_cal's testbenches; cases/, the logic bench's curves (generated, and two by hand); faults/, the planted faults' patches |
| doc/ | datasheet, design review table, design notes, model records (generated), the records of the step row's three attempts (attempts/), the plot script and plots |

## Build and test

The tools are those of the machine: ngspice 45 (with d_cosim and Verilator), xschem, Magic, Netgen, KLayout,
Verilator, Icarus, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, and the sky130A kit under
`$PDK_ROOT`. Python needs numpy, scipy, matplotlib and pytest
(`requirements.txt`).

| command | what it does |
|---|---|
| `make` | netlists the xschem cells into build/netlist, builds ct_cal for d_cosim into build/cosim and draws every block into build/layout |
| `make test` | the project's test command: installs the Python packages where missing, builds everything and runs the pytest tests |
| `make layout` | runs each block's script in Magic, writing build/layout/CELL.gds |
| `make picture` | remakes doc/ct_core.png and doc/blocks.png from the GDS with KLayout |
| `make sim` | installs the Python packages where missing, builds everything and runs the trim bench at tt |
| `make signoff` | `signoff run` on each configuration in signoff/ |
| `make review` | the design-review runs and corner crossings, logs in build/review; their decks read devices inside the reference blocks, so they take those blocks from their schematics |
| `make mismatch` | the hold bench with ten seeds at tt at -40 C and 125 C with every analog block extracted, and the duty cycle of clk_out |
| `make model-records` | the model bench at each corner, writing doc/model_records.rst, tests/cases/ and the view's period tables |
| `make flow` | ct_cal through the OpenROAD flow into build/flow |
| `make flow-power` | ct_cal's power at 32 MHz from the routed result, during the search and between tracking windows |
| `make plots` | the datasheet's plots from build/signoff/cold_tick/spec/values.csv and build/model-records |

`.ci/run` checks for the tools, installs make where missing, runs `make test`, runs
`signoff run` whole on each configuration in signoff/, prints `signoff/pending`, and prints its elapsed and
CPU time and `nproc`.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification at each corner, and
DRC, LVS and extraction of each drawn block. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`, the one list of what is not met or not built yet.
The four planted faults, each a patch applied to a copy, were caught in the final CI run:

| fault | slip | caught by |
|---|---|---|
| ota_miller_on_diode | a via stack in ct_ota's layout script that ties the Miller capacitor to the mirror's diode side | stability: three margins out, down to -57.2 deg at fast |
| bank_unit_on_wrong_bit | one bit-4 unit on bit 3's gate line in the bank's layout script | LVS of ct_core.toml |
| bankdrv_bits_crossed | the buffers of bits 4 and 5 crossed in ct_bankdrv, so code 21 runs as code 37 | agreement: 30.3% to 31.9% at the three corners |
| logic_tie_inverted | ct_cal's tie rule inverted, so a tie moves to the neighbour | logic_bench: 1 failure (the tie case) |

## Run time

The final `.ci/run` in a fresh clone of commit 669c3f8 with an empty HOME on 2026-12-24 took 2484 s and 236.6
CPU-minutes (user and system) with nproc 8, as .ci/run printed them. That is over the 150 CPU-minutes that CI
is kept under, and it is not met. On a machine with 2 cores it comes to an estimated 105 to 118 minutes of
simulation (design notes, CI time with every block extracted), against the 120 minutes allowed, with almost no
margin. Timed from the run folders, the hold bench's 27 points and the 20 seeds of hold_mismatch took 52
minutes in all (41 to 103 s each), the trim bench 41 minutes (732 to 865 s a corner), the trim bench with
clk_ref high at release 36 minutes (663 to 775 s), the range bench's 13 runs 19 minutes, the start-up and
ripple benches 17 and 15 minutes, the watchdog bench 12 minutes, the flow 11 minutes on two threads and the
codestep bench 7 minutes. The trim bench with clk_ref high at release is new in this run. Every bench that
both runs share took 7% to 21% longer than in the run of commit ecd97a7 (179.8 CPU-minutes), with every figure
but the trim at slow the same, so the machine's own speed moves the total by a fifth or more (design notes, CI
time with every block extracted).
