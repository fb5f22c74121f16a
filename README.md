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
       │     ┌──────────────── ct_core ──┴──────────────────┴────────────────┐
       └───> │ steer ─> node a ── C0 + ct_bank ──> ct_comp a ─┐               │
             │       └> node b ── C0 + ct_bank ──> ct_comp b ─┴> ct_latch ──> clk ─> ct_outbuf ─> clk_out
             └───────────────────────── g0 .. g5 <── ct_bankdrv <── code[5:0] ──────┘
 clk_ref, rst_n, en ─> ct_cal (SystemVerilog, on clk_out) ─> code[5:0], done
```

## Results

All figures below come from the schematic (leaf cells from xschem, with junction areas and estimated wire loads),
run with `signoff sim signoff/cold_tick.toml BENCH --corner CORNER` on 2026-12-22 (the hold row with
`make hold`), and were judged again in the final CI run. The corners are tt (1.8 V,
27 C), slow (ss, res and cap high, 1.62 V, -40 C) and fast (ff, res and cap low, 1.98 V, 125 C). The layout is
not drawn yet, so no figure here is from an extracted netlist.

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| lock, function_typical: error after trim, 1 us window (trim code) | within ±5% | +0.75% (24) | +0.56% (13) | -0.72% (40) | trim |
| hold: error against 32 MHz, -40 to 125 C, 1.62 to 1.98 V | within ±4% | -0.48% to +1.34% | -2.13% to -0.46% | -2.28% to -0.22% | hold |
| drift from the trimmed frequency (stretch) | within ±1.5% | -1.46% to +0.34% | -1.44% to +0.25% | -1.94% to +0.12%, missed | hold |
| range_code0 | at least 42 MHz | 66.0 MHz | 50.6 MHz | 84.5 MHz | range |
| range_code63 | at most 24 MHz | 17.6 MHz | 13.2 MHz | 23.4 MHz | range |
| carry_monotonic: smallest major-carry step | above 0 | 1.86% | 1.89% | 1.78% | range |
| carry_mismatch: smallest step over ten seeds | above 0 | 1.73% | | | range |
| startup: slowest of enable step, supply ramp, late vref | at most 2 us | 0.34 us | 0.44 us | 0.30 us | startup |
| stability: smaller of the OTA and mirror loop margins | at least 45 deg | 62.7 deg | 58.6 deg | 67.0 deg | loop |
| power, code 24 held | below 0.9 mW | 0.584 mW | | | power |

The hold bench trims by period measurement at 27 C and 1.8 V at each process corner (codes 24, 14 and 41) and
then holds the code. `signoff run` refuses this deck because it sets its own supplies instead of the corner's
`{vdd}`, so the hold row stands open there with a `tool:` reason, and `make hold` judges it at each corner in
CI. The model rows (lock_model, model_steps, agreement), the jitter estimate, the logic bench
and reset test, and the logic's flow are not built yet, and stand in `signoff/pending` with the drawn core and
the planted faults.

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
| rtl/ | ct_cal and the d_cosim wrapper ct_cal_cosim |
| benches/ | ngspice decks for the sign-off rows and the design-review runs |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| review/ | configuration of the design-review runs and the corner crossings |
| tests/ | pytest tests of the benches' own measurements |
| doc/ | design review table and design notes |

## Build and test

The tools are those of the machine: ngspice 45 (with d_cosim and Verilator), xschem, Verilator, Icarus and the
sky130A kit under `$PDK_ROOT`. Python needs numpy and pytest (`requirements.txt`).

| command | what it does |
|---|---|
| `make` | netlists the xschem cells into build/netlist and builds ct_cal for d_cosim into build/cosim |
| `make test` | the project's test command: builds everything and runs the pytest tests |
| `make sim` | the trim bench at tt |
| `make signoff` | `signoff run` on each configuration in signoff/ |
| `make hold` | the hold row at tt, slow and fast through `signoff sim` (see Results) |
| `make review` | the design-review runs and corner crossings, logs in build/review |

`.ci/run` installs what it needs, runs `make test`, runs `signoff run` whole on each configuration in
signoff/, runs `make hold` and prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification at each corner.
Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, the one list of what is not met or not built yet.

## Run time

The whole circuit runs in ngspice at about 14 s of CPU for each microsecond of transient at tt, with the
reltol of 1e-4 that every configuration sets and a 1 ns step (measured on the power bench). The trim bench,
18 us with ct_cal in Verilator, took between 8 and 10 minutes a corner when run beside other benches.
`signoff run` spreads its runs over the machine's cores. A whole `.ci/run` in a fresh clone, with the hold
stand-in, took 955 s on 8 cores. CI aims at 30 minutes, and `.ci/run` prints its own elapsed time.
