# cold-tick datasheet

cold-tick is a 32 MHz relaxation clock for the boot and fallback clock domain of a chip in SKY130 (sky130A).
It trims itself once after reset against a slow reference clock and then holds its code, so that its
frequency stays within ±4% of 32 MHz from 1.62 V to 1.98 V and from -40 C to 125 C at the tt, ss and ff
corners. At the skewed fs corner the hold fails at 1.62 V and 125 C. It needs a 0.45 V reference, an enable, a
reset and the reference clock, and it gives a full-swing clock and a trim-done flag.

A current set by the 0.45 V reference across a res_high_po and res_generic_po string, with a PTAT share from a
weak-inversion beta multiplier, charges two timing nodes in turn. Each node has its own comparator with the
same 0.45 V threshold, and an SR latch swaps the nodes at every trip and resets the finished one. Each node
carries a fixed MIM capacitor and a 6-bit binary bank of switched MIM units. The calibration logic `ct_cal`
counts oscillator edges in a window of the reference clock and sets the bank code by successive
approximation.

## Block diagram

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


ct_ref holds the latch until the reference is ready, and with vref absent clk_out stays still. When vref has
settled before en rises, or steps up late, the periods after enable, a supply ramp or the late vref are within
the startup_overspeed row of the settled clock. A vref that is still ramping slowly after en rises runs the
clock fast until it settles (seen failing), so vref must be at its final value before en rises and before
rst_n is released.

## Ports

The analog macro `cold_tick`:

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| vref | input | 0.45 V reference, from a source of up to 1 kohm; 2 pF of MIM decoupling is inside |
| en | input | enable, active high; low stops the clock and resets both timing nodes, and after it rises the clock starts once the reference is ready |
| code0 .. code5 | input | bank code, 0 is the highest frequency, which each bank takes while its own node is in reset; it may change just after a rising edge of clk_out, as ct_cal changes it, and a change close before an edge of clk_out can cut one period far short (seen failing at slow) |
| clk_out | output | the clock, full swing, rated into 100 fF |

The calibration logic `ct_cal`, clocked by clk_out:

| port | direction | width | range | description |
|---|---|---|---|---|
| clk | input | 1 | up to 85 MHz | oscillator clock (clk_out) |
| rst_n | input | 1 | | reset, active low, asynchronous assertion and synchronised release |
| en | input | 1 | | enable; a fall before done restarts the search from bit 5 when the clock returns |
| clk_ref | input | 1 | see Reference clock | reference clock, asynchronous, synchronised on both oscillator edges |
| target | input | 18 | 32 to 262143 | edge count of one window, in half periods of the oscillator |
| window | input | 8 | 1 to 255 | window length in reference periods |
| fallback | input | 6 | 0 to 63 | code driven after a failed first trim, usually the trim code at tt (22) |
| track | input | 1 | | tracking after the trim |
| interval | input | 8 | 64 to 255, less reads as 64 | windows from one tracking window to the next |
| code | output | 6 | | bank code to code0 .. code5; 32 in reset, asynchronously |
| done | output | 1 | | trim finished, code valid |
| fail | output | 1 | | the first trim or the last tracking window failed |

target, window, fallback, track and interval are static inputs, set before en rises. The target is
2 × 32 MHz × window / f_ref. A target below 32 or a window of 0 is refused at once with the fallback code,
done and fail.

| use | f_ref | window | target | window time | search time |
|---|---|---|---|---|---|
| in a chip | 32.768 kHz | 32 | 62500 | 0.977 ms | about 6 ms |
| transistor benches | 1 MHz | 1 | 64 | 1 µs | 8.96 to 9.46 µs after reset (trim benches, final CI run) |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 125 | C |
| vref, at its final value before en rises and before rst_n is released | | 0.45 | | V |
| clk_ref (in a chip) | | 32.768 | | kHz |
| load on clk_out | | 100 | | fF |

## Electrical characteristics

The sign-off figures at tt (1.8 V, 27 C), slow (ss, resistors and capacitors high, 1.62 V, -40 C) and fast
(ff, resistors and capacitors low, 1.98 V, 125 C) are in the README's results table, from the final CI run
with every analog block extracted. This table gives the figures that no row holds. The source column says
where each comes from.

| parameter | condition | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| trim code, 1 µs window | f_ref 1 MHz, logic in the loop, clk_ref low at reset release (10 at slow with it high) | 9 (slow) | 22 | 37 (fast) | | extracted, trim benches of the final CI run |
| start-up time, enable step | first enable, to every period within 4% of the settled one; a re-enable shortly after en falls settles later at slow | 0.99 (fast) | 1.00 | 1.35 (slow) | µs | extracted, startup bench of the final CI run |
| start-up time, supply ramp with en high | same | 1.01 (tt) | 1.01 | 1.26 (slow) | µs | same |
| start-up time, vref 300 ns after vdd and en | same, from vref | 0.43 (fast) | 0.53 | 0.66 (slow) | µs | same |
| hold error with ten mismatch seeds | tt, 1.8 V, -40 C and 125 C | -2.02 (-40 C) | | +0.93 (125 C) | % | extracted, `make mismatch`, 2026-12-23 |
| duty cycle of clk_out, ten mismatch seeds | tt, 1.8 V, -40 C and 125 C | 49.5 | | 52.9 | % | extracted, `make mismatch`, 2026-12-23 |
| duty cycle of clk_out, ten mismatch seeds | slow and fast, 1.62 V, corner's temperature | 47.0 | | 53.3 | % | extracted, hold_mismatch in the final CI run |
| charging current into the core | | 36.42 (slow) | 42.19 | 49.79 (fast) | µA | ct_ref extracted, its reference bench, 2026-12-23 |
| comparator tail current | | 35.92 (slow) | 42.49 | 50.90 (fast) | µA | same |
| PTAT current of ct_bias | | 7.30 (slow) | 9.92 | 14.05 (fast) | µA | ct_bias extracted, bias bench of the final CI run |
| string's share of the charging current's noise, 10 kHz to 100 MHz | tt | | 0.84 (res_high_po), 0.15 (res_generic_po) | | % | ct_ref schematic, `make review` (dr_string_noise) |
| ct_cal placed and routed | sky130hd, 85 MHz | | 221.5 µm square, 3168 cells before fill, 248 flops | | | flow bench of the final CI run |
| fallback code 22 | clk_ref stuck low | 24.37 (slow) | 31.86 | 40.91 (fast) | MHz | extracted, watchdog bench of the final CI run |

## Calibration

After rst_n rises with en high, ct_cal synchronises the release over two clock edges and starts at code 32. It
tests bits 5 down to 0. For each bit it waits for the first edge of either kind of the synchronised
reference, counts oscillator edges on both clock edges for `window` reference periods, closing on the same
kind of edge, and keeps the bit while the count is at least `target` (a higher code is slower). The searched
code was counted at its lowest kept bit and the code above it at its lowest dropped bit, so the nearer of
the two is kept from those counts (a tie keeps the searched code). A search that keeps no bit counts code 0
once more. Six windows are counted in all, each up to half a reference period longer than `window` for the
wait. The code changes only on an oscillator edge. done then rises and ct_cal gates its own clock.

If en falls before done, the oscillator stops and the search restarts from bit 5 when en returns. After done
the code is held until the next reset, or moved by tracking. A count that saturates (17 bits a counter)
still reads as too fast.

The trim lands on the code nearest 32 MHz as counted in whole half periods, so its error after trim is at
most half the step at that code plus one count of the window. The hold figures in the README include that error, since the hold bench trims at 27 C
and 1.8 V and then measures at each temperature and supply.

The trim follows the reference: with clk_ref off by -2% or +2%, the model's search in a 1 ms window lands
-2.26% and +1.58% off 32 MHz at tt, -2.82% and +2.44% at slow, and -1.77% and +2.77% at fast (model, 50 draws of
the reference phase each, Model records in doc/model_records.rst from `make model-records`, 2026-12-24).

## Integration

### Reference clock

| parameter | requirement |
|---|---|
| frequency | any, with target = 2 × 32 MHz × window / f_ref from 32 to 262143; 32.768 kHz in a chip |
| duty cycle | any; a window opens and closes on the same kind of edge |
| high and low time | each at least 24 ns, two periods of the fastest clock (85 MHz), so that both synchronisers see every level |
| missing | no edge within target / window oscillator periods after a window is armed (two reference periods at 32 MHz), or more than 2 × target half periods inside a window |

One count of the window is 1/target of the frequency. A target of 64 (1 µs window at 1 MHz) resolves 1.6%,
enough for the benches, and the 1 ms window in a chip resolves 0.0016%.

### Sequences

| step | what happens | time at 32.768 kHz, window 32 | time at 1 MHz, window 1 |
|---|---|---|---|
| reset | code 32 at once, done and fail low | | |
| release | two clock edges, then the first window is armed, and it looks for an edge once its synchroniser holds three samples of the reference, whatever level the reference has at release | | |
| search | six windows, a seventh at code 0 when no bit is kept | about 6 ms | 8.96 to 9.46 µs |
| check | the final code is kept, or the fallback is driven with fail | two clock periods | two clock periods |
| done | code valid, the logic's clock gated off | | |
| tracking (track high) | every interval windows: one window on the code, a second on its neighbour when the count is off by more than the trigger | one or two windows every 62.5 ms at the minimum interval | |

code is valid from the clock edge on which done rises. A zero-delay simulation of the behavioural view
(views/cold_tick.sv) shows code one step after done, so a testbench should sample code on a later edge.
With track high, a code more than about 1.27% of the target from the target tries its neighbour, and keeps it
only when the neighbour is nearer by about 0.24% of the target, so the code moves by at most one step a
tracking window and never dithers between two codes. The code may change while the clock runs, since each
bank takes a new code while its own node is in reset. ct_cal changes it just after a rising edge of clk_out.
Changed at 0.125, 0.375, 0.625 or 0.875 of a period after a rising edge, no period across the change lies
outside the two codes' periods by more than 0.5% (codestep rows). A change close before an edge of clk_out can
cut one period far short (seen failing at slow).

### Failure behaviour

Each case runs in the logic bench (tests/logic/ct_cal_tb.sv, ct_cal inside the behavioural view), except
where the source names a transistor bench.

| case | code | done | fail | source |
|---|---|---|---|---|
| reference stuck from reset | fallback | 1 | 1 | logic bench; watchdog bench, fail 1.95 to 3.32 µs after reset (final CI run) |
| reference stopping mid-search | fallback | 1 | 1 | logic bench |
| reference twice too fast | fallback at tt (the search ends at code 0); at fast, where code 0 runs above 64 MHz, the search can meet the wrong target (seen failing) | 1 | 1 at tt, 0 where the wrong target is met | logic bench, tt curve |
| reference twice too slow | fallback at tt (the search ends at code 63); at slow, where code 63 runs below 16 MHz, the search can meet the wrong target (seen failing) | 1 | 1 at tt, 0 where the wrong target is met | logic bench, tt curve |
| final count more than 4% from the target | fallback | 1 | 1 | logic bench |
| target below 32 or window 0 | fallback, at once | 1 | 1 | logic bench |
| target 262143 | fallback (the counters cannot reach it) | 1 | 1 | logic bench |
| window 255 | trimmed | 1 | 0 | logic bench |
| reference stopping during a tracking window | last code, a trial undone | 1 | 1, cleared by the next window that closes | logic bench |
| reference stopping between tracking windows | last code | 1 | 0 | no window starts, so nothing trips |
| reset during tracking | 32, then a new trim | 0, then 1 | 0 | logic bench |
| en falling during tracking | last code, a trial undone | 1 | 0 | logic bench |
| tracking at constant frequency | held over 100 windows | 1 | 0 | logic bench |
| tracking over a drift of 8% | within one code of the nearest in every window | 1 | 0 | logic bench |

The fallback code is only as good as the corner allows: code 22 runs at 31.86 MHz at tt, 24.37 MHz at slow
and 40.91 MHz at fast (extracted, watchdog bench of the final CI run).

### Power by mode

| mode | analog | ct_cal | total |
|---|---|---|---|
| en low | 0.005 µW | 0.013 µW (leakage) | 0.018 µW |
| search | 0.607 mW | 0.846 mW | 1.45 mW |
| trimmed, idle | 0.607 mW | 0.080 mW | 0.687 mW |
| tracking at the minimum interval | 0.607 mW | 0.092 to 0.104 mW | 0.70 to 0.71 mW |

The analog figures come from the power bench at tt in the final CI run, the whole circuit on transistors with
every analog block extracted, code 22 held and, for en low, an operating point with en at 0 V. ct_cal's figures
come from `make flow-power` on the routed result of the same run, at 32 MHz and tt (OpenROAD report_power):
during the search with the activity of an Icarus run of the routed netlist through one search, and between
windows with only the free-running clock's branch switching. Tracking adds the search's power for one window
in 64, or two when the neighbour is tried. Between windows 0.073 mW of ct_cal's 0.080 mW is its clock tree on
the free-running clock, which feeds the wake synchroniser and the clock gate, so ct_cal idles at 13% of the
analog power whether or not track is high.

## Plots

The plots are made by `make plots` (doc/plots.py) from the CI run of commit e7eadf6 (`.ci/run` in a fresh clone,
2026-12-23), with every analog block extracted, before the supervision and tracking work, and were not remade
for the final CI run.

![frequency against code](frequency_code.png)

Frequency against code at the three corners, lines from the model and circles from the whole circuit at codes
0, 21, 42 and 63, both from the model bench.

![hold error against temperature](hold.png)

Error against 32 MHz after a trim at 27 C and 1.8 V, at each temperature and supply, for each process
corner, from the hold bench.

![start-up by case](startup.png)

Start-up time for each case, from the event to the edge after which every period stays within 4% of the
settled one, from the startup bench. The limit is 2 µs.

## Layout

Every analog block is drawn by its own Magic script in layout/ from the kit's device generators, and each
passes DRC in KLayout and Magic and matches LVS in its own configuration of kind analog in the final CI run.

| block | size | area | extracted wiring | matching |
|---|---|---|---|---|
| ct_core | 173.4 µm by 53.9 µm | 9337 µm² | 1085 fF | bank units common-centroid with a ring of dummies, comparator pairs ABBA, the two halves mirrored |
| ct_bias | 71.6 µm by 35.6 µm | 2546 µm² | 385 fF | the unit device between the halves of the K device in one row with dummies, pfet mirror copies point-symmetric with dummies, resistor strips in series between dummy strips |
| ct_ota | 36.3 µm by 16.4 µm | 596 µm² | 99 fF | input pair and nfet mirror each ABBA with dummies, nulling resistor between dummy strips |
| ct_ref | 67.5 µm by 35.4 µm | 2388 µm² | 389 fF | the four mirror copies common-centroid in one row with dummies, PTAT units about the diode, both string resistors in strips between dummy strips |
| ct_outbuf | 3.8 µm by 9.4 µm | 36 µm² | 6 fF | |

ct_bankdrv (six kit buffers and a transmission gate a bit for each bank) stays a netlist until the macro is assembled. ct_cal places and routes alone
in the stock OpenROAD flow, on a 221.5 µm square sky130hd floorplan with 48% of its core in cells.

![drawn blocks](blocks.png)

Left to right: ct_core, ct_bias, ct_ota, ct_ref and ct_outbuf at one scale, from `make picture`.

## Not yet met

signoff/pending lists what is not met, with its figure and its attempts: model_steps and hold_mismatch among
the rows, the drift and jitter stretch rows, and the plan's comparator delay and range margin. The jitter figure
is an estimate from `.noise` at the trip point, since ngspice has no periodic noise analysis.

## Runs

- Final CI run: `.ci/run` in a fresh clone of commit 669c3f8 with an empty HOME, 2026-12-24, 2484 s, 236.6
  CPU-minutes, nproc 8. `signoff run signoff/cold_tick.toml` ended SIGNOFF OPEN (model_steps and hold_mismatch
  open), and the configurations of ct_core, ct_bias, ct_ota, ct_ref and ct_outbuf each ended SIGNOFF PASS.
  `make flow-power` ran afterwards on its routed result.
- The plots come from the `build/signoff/cold_tick/spec/values.csv` and the model bench's records of the CI
  run of commit e7eadf6, 2026-12-23, with `python3 doc/plots.py`.
- `make mismatch` ran on 2026-12-23 on the hold deck of commit b724060 (two periods from the first rising edge),
  with every analog block extracted.
- The currents of ct_ref come from `signoff sim signoff/ct_ref.toml reference --samples 0`, 2026-12-23.
- The layout pictures come from `make picture`.
