# cold-tick datasheet

cold-tick is a 32 MHz relaxation clock for the boot and fallback clock domain of a chip in SKY130 (sky130A).
It trims itself once after reset against a slow reference clock and then holds its code, so that its
frequency stays within ±4% of 32 MHz from 1.62 V to 1.98 V and from -40 C to 125 C. It needs a 0.45 V
reference, an enable, a reset and the reference clock, and it gives a full-swing clock and a trim-done flag.

A current set by the 0.45 V reference across a res_high_po and res_generic_po string, with a PTAT share from a
weak-inversion beta multiplier, charges two timing nodes in turn. Each node has its own comparator with the
same 0.45 V threshold, and an SR latch swaps the nodes at every trip and resets the finished one. Each node
carries a fixed MIM capacitor and a 6-bit binary bank of switched MIM units. The calibration logic `ct_cal`
counts oscillator edges in a window of the reference clock and sets the bank code by successive
approximation.

## Block diagram

```
 vref ─┬─ ct_bias (PTAT) ─> ct_ota ─> ct_ref (follower, string, regulated pfet mirror)
       │                                 │ icharge          │ tail_a, tail_b
       │     ┌──────────────── ct_core (drawn) ─────────────┴────────────────┐
       └───> │ steer ─> node a ── C0 + ct_bank ──> ct_comp a ─┐               │
             │       └> node b ── C0 + ct_bank ──> ct_comp b ─┴> ct_latch ──> clk ─> ct_outbuf ─> clk_out
             └───────────────────────── g0 .. g5 <── ct_bankdrv <── code[5:0] ──────┘
 clk_ref, rst_n, en ─> ct_cal (SystemVerilog, on clk_out) ─> code[5:0], done
```

## Ports

The analog macro `cold_tick`:

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| vref | input | 0.45 V reference, from a source of up to 1 kohm; 2 pF of MIM decoupling is inside |
| en | input | enable, active high; low stops the clock and resets both timing nodes |
| code0 .. code5 | input | bank code, 0 is the highest frequency |
| clk_out | output | the clock, full swing, rated into 100 fF |

The calibration logic `ct_cal`, clocked by clk_out:

| port | direction | width | description |
|---|---|---|---|
| clk | input | 1 | oscillator clock (clk_out) |
| rst_n | input | 1 | reset, active low, asynchronous assertion and synchronised release |
| en | input | 1 | enable; a fall before done restarts the search from bit 5 when the clock returns |
| clk_ref | input | 1 | reference clock, asynchronous, synchronised on both oscillator edges |
| target | input | 18 | edge count of one window, in half periods of the oscillator |
| window | input | 8 | window length in reference periods |
| code | output | 6 | bank code to code0 .. code5; 32 in reset |
| done | output | 1 | trim finished, code held, the logic's clock gated off |

target and window are static inputs, set before en rises. The target is 2 × 32 MHz × window / f_ref.

| use | f_ref | window | target | window time | search time |
|---|---|---|---|---|---|
| in a chip | 32.768 kHz | 32 | 62500 | 0.977 ms | about 8 ms |
| transistor benches | 1 MHz | 1 | 64 | 1 µs | 13.4 µs to 16.3 µs |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 125 | C |
| vref | | 0.45 | | V |
| clk_ref (in a chip) | | 32.768 | | kHz |
| load on clk_out | | 100 | | fF |

## Electrical characteristics

Figures over the three corners: tt (1.8 V, 27 C), slow (ss, resistors and capacitors high, 1.62 V, -40 C) and
fast (ff, resistors and capacitors low, 1.98 V, 125 C). The source column says where each figure comes from.
"Extracted core" means the whole circuit with ct_core extracted from its layout and ct_bias, ct_ota, ct_ref,
ct_bankdrv and ct_outbuf from their schematics, in `signoff run signoff/cold_tick.toml` of the CI run
named under Runs. "Model" means the Python model built from block runs on the extracted core in the same run.

| parameter | condition | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| frequency error after trim, 1 µs window (lock, function_typical) | f_ref 1 MHz, logic in the loop | -1.02 (fast) | -0.33 | -0.31 (slow) | % | extracted core, CI |
| trim code | same | 10 (slow) | 22 | 38 (fast) | | extracted core, CI |
| frequency error after trim, 1 ms window (lock_model) | f_ref 32.768 kHz, window 32 | -0.64 (slow) | -0.23 | +0.32 (fast) | % | model, CI |
| error against 32 MHz, code held (hold) | trimmed at 27 C, 1.8 V; -40, 27, 125 C; 1.62, 1.8, 1.98 V | -2.71 (slow, -40 C, 1.62 V) | -1.93 to +0.19 | +0.40 (slow, 125 C, 1.98 V) | % | extracted core, CI |
| drift from the trimmed frequency (stretch, ±1.5% not met) | same | -2.19 (fast, 125 C, 1.62 V) | -1.67 to +0.45 | +1.16 (slow, 125 C, 1.98 V) | % | extracted core, CI |
| frequency at code 0 (range_code0) | | 43.14 (slow) | 55.13 | 71.31 (fast) | MHz | extracted core, CI |
| frequency at code 63 (range_code63) | | 13.51 (slow) | 17.85 | 23.37 (fast) | MHz | extracted core, CI |
| smallest fall across a major carry (carry_monotonic) | codes 0/1, 1/2, 3/4, 7/8, 15/16, 31/32 | 1.30 (tt) | 1.30 | 1.41 (slow) | % | extracted core, CI |
| smallest fall across a major carry, ten mismatch seeds (carry_mismatch) | tt | 1.21 | | | % | extracted core, CI |
| step between neighbouring codes (model_steps, 2.5% not met) | codes 0 to 63 | 1.01 (fast, code 31 to 32) | 1.09 to 3.20 | 3.37 (slow, code 0 to 1) | % | model, CI |
| model against the whole circuit (agreement) | codes 0, 21, 42, 63, worst | -0.67 (slow) | -0.47 | -0.47 (tt) | % | model against extracted core, CI |
| start-up, from the event to full-swing oscillation (startup) | enable step, supply ramp, late vref | 0.065 (tt, late vref) | 0.34 | 0.43 (slow, supply ramp) | µs | extracted core, CI |
| phase margin, smaller of the two loops (stability) | ct_ota loop and mirror loop | 58.6 (slow) | 62.7 | 67.0 (fast) | deg | schematic blocks, CI |
| supply power, code 22 held (power) | tt only | | 0.591 | | mW | extracted core, CI |
| rms period jitter, estimate (stretch, 20 ps not met) | trim code | 24.4 (slow) | 30.3 | 56.8 (fast) | ps | .noise on the extracted core, CI |
| duty cycle of clk_out | tt, ten mismatch seeds, -40 C and 125 C | 49.0 | | 53.1 | % | extracted core, make mismatch (issue 6) |
| ct_cal setup slack at 85 MHz (flow_setup) | ss 100 C 1.60 V and ff -40 C 1.95 V, 5% derate | 0.915 | | | ns | routed, CI |
| ct_cal hold slack (flow_hold) | same | 0.136 | | | ns | routed, CI |
| ct_cal routing and DRC violations (flow_route) | | | 0 | | | routed, CI |

## Calibration

After rst_n rises with en high, ct_cal synchronises the release over two clock edges and starts at code 32. It
tests bits 5 down to 0. For each bit it waits for a rising edge of the synchronised reference, counts
oscillator edges on both clock edges for `window` reference periods, and keeps the bit while the count is at
least `target` (a higher code is slower). It then measures the searched code again and the neighbour on the
side of the target, keeps the nearer of the two (a tie keeps the searched code), raises done and gates its
own clock. Eight windows are counted in all, each up to one reference period longer than `window` for the
wait. The code changes only on an oscillator edge.

If en falls before done, the oscillator stops and the search restarts from bit 5 when en returns. After done
the code is held until the next reset. A count that saturates (17 bits a counter) still reads as too fast.

The trim lands on the code nearest 32 MHz, so its error after trim is at most half the step at that code
plus one count of the window. The hold figures above include that error, since the hold bench trims at 27 C
and 1.8 V and then measures at each temperature and supply.

The trim follows the reference: with clk_ref off by -2% or +2%, the model's search in a 1 ms window lands
-2.13% and +1.74% off 32 MHz at tt, -3.15% and +2.00% at slow, and -2.59% and +1.85% at fast (model, 50 draws of
the reference phase each, Model records in doc/model_records.rst from `make model-records`, 2026-12-23).

## Plots

![frequency against code](frequency_code.png)

Frequency against code at the three corners, lines from the model and circles from the whole circuit with the core extracted at codes 0, 21, 42 and 63, both from the model bench of the final CI run (`.ci/run` in a fresh clone of commit e814f50, 2026-12-23).

![hold error against temperature](hold.png)

Error against 32 MHz after a trim at 27 C and 1.8 V, at each temperature and supply, for each process
corner, extracted core, hold bench of the final CI run (`.ci/run` in a fresh clone of commit e814f50, 2026-12-23).

![start-up from enable](startup.png)

Time to the start of full-swing oscillation for each start-up case, extracted core, start-up bench of the final CI run (`.ci/run` in a fresh clone of commit e814f50, 2026-12-23); the limit is 2 µs.

## Layout

The drawn core (both comparators, the latch, both timing capacitors with their reset and steering switches,
and both banks) measures 173.4 µm by 53.9 µm (9337 µm²). It is drawn by `layout/ct_core.tcl`. Its DRC (KLayout
and Magic) is clean and its LVS matches in `signoff run signoff/ct_core.toml`. ct_bias, ct_ota, ct_ref,
ct_bankdrv and ct_outbuf are not drawn. ct_cal places and routes in the stock OpenROAD flow on a
164.7 µm by 164.7 µm sky130hd floorplan (27133 µm², 1740 cells before fill, 49% of the core in cells).

![drawn core](ct_core.png)

## Not yet met

From `signoff/pending`, with the figures of the final CI run:

| item | limit | figure | state |
|---|---|---|---|
| model_steps | each step 0.3% to 2.5% of frequency | 3.20%, 3.37% and 3.25% at code 0 to 1 (tt, slow, fast); 30 of 189 steps above 2.5% | not met; three attempts in the design notes |
| drift (stretch) | within ±1.5% of the trimmed frequency | -2.19% at fast, 125 C, 1.62 V; -1.97% at slow and -1.67% at tt, both -40 C, 1.62 V | not met; four attempts in the design notes |
| jitter (stretch, estimate) | at most 20 ps rms | 30.3, 24.4 and 56.8 ps at tt, slow and fast | not met; three attempts in the design notes, the best 28.4 ps at fast on the schematic at a cost to range_code0 |
| comparator delay (plan) | 2 t_d at most 1.6 ns at slow | t_d 1.78 ns at slow (design-review run) | not met; range_code0 met through a smaller C0 |
| range margin (plan) | about 5% on both range rows | 2.7% at code 0, slow and 2.7% at code 63, fast | not met |

Only ct_core is drawn; ct_bias, ct_ota, ct_ref, ct_bankdrv and ct_outbuf are simulated from their schematics,
and ct_cal is placed and routed alone, not with the analog macro. The jitter figure is an estimate from
`.noise` at the trip point, since ngspice has no periodic noise analysis.

## Runs

- Final CI run: `.ci/run` in a fresh clone of commit e814f50 with an empty HOME, 2026-12-23, 839 s, 81.1
  CPU-minutes, nproc 8. `signoff run signoff/cold_tick.toml` ended SIGNOFF OPEN (model_steps open), and
  `signoff run signoff/ct_core.toml` ended SIGNOFF PASS. All figures above marked CI come from it.
- Its `build/signoff/cold_tick/spec/values.csv` and the model bench's records in the same run made the plots,
  with `python3 doc/plots.py` (`make plots` reads the same file and `make model-records`).
- The duty cycle comes from `make mismatch` of issue 6 (hold deck at a 1 ns step, 2026-12-23).
- The layout picture comes from `make picture`.
