Design notes
============

Each entry is a failure met while designing, with its cause and its fix. Attempts on a target that is still
missed are listed under it. Each entry names its runs and whether they were made on the schematic, the
extracted core or the model.

Period error from the step control
----------------------------------

With ngspice's default tolerances and a 20 ps to 1 ns print step, the whole circuit at tt gave mean periods
between 32.44 ns and 33.42 ns for the same circuit, a spread of 3%, and one stray crossing (a 27.1 ns group of
four periods). The cause is the default reltol of 1e-3, which lets the comparator's decision instant move by
up to a nanosecond from cycle to cycle. With reltol 1e-4 the mean period was 33.273 ns at a 1 ns step and
33.276 ns at a 0.1 ns step, with a cycle-to-cycle spread of 0.01 ns. Every configuration now sets
reltol=1e-4, and the benches use a 1 ns step (the hold deck 0.25 ns, see Drift on the extracted core), which runs the whole circuit at about 14 s of CPU for each
microsecond at tt. The default step of 20 ps had cost 84 s for each microsecond.

Code 0 below 42 MHz at slow
---------------------------

The first range run at slow gave 41.67 MHz at code 0, against at least 42 MHz. The comparator and latch take
t_d of 1.48 ns at tt and 1.78 ns at slow (``dr_comp_delay``), against 0.6 ns and 0.8 ns in the frequency
plan, so 2 t_d is 3.6 ns at slow where the plan had 1.6 ns. C0 was cut from 17.6 um to 16 um square, which
took code 0 at slow to 47.8 MHz. Code 63 at fast is 21.7 MHz, inside its 24 MHz limit, and the trim code at
tt moved up to about 24.

Comparator delay above the plan
-------------------------------

The plan's 2 t_d of at most 1.6 ns at slow is not met. The comparator's first stage crosses over 0.47 ns after
its input crosses vref (at +34 mV of overdrive), because of its 0.35 um clamp loads, the cross-coupled pair at
two thirds of the diode size and the copies hung on both sides. Its second stage then swings about 0.9 V into
roughly 20 fF. Attempts, each run on ``dr_comp_delay`` at tt, slow and fast:

1. Loads and copies at 0.15 um, cross-coupled pair at half the diode: t_d 0.87 ns at tt and 1.09 ns at
   slow within about 93 uA, but at fast and 125 C the trip stage does not trip up to +16 mV of overdrive.
2. The trip stage at 0.35 um: it trips at every corner but with -10 to -13 mV of offset at tt and slow, and
   t_d is 1.2 ns at tt.
3. A resistor clamp from the second-stage output to the mirror node: 18 ps faster only. Stronger
   cross-coupling (0.9 of the diode) was slower, and larger latch gates slowed the comparator's output.

The trip stage is set by device ratios that do not track over corners. The next attempt is to compare the
second-stage output with the mirror node in a matched differential stage. The range rows are met with the
present comparator, so the first cut keeps it.

Frequency falling at 125 C
--------------------------

With a PTAT share of 7.5 uA the mirror current was flat within 0.56% from -40 C to 125 C
(``dr_mirror_temp``), yet the hold bench at tt gave +1.0% at -40 C and -1.9% at 125 C against 27 C, and -3.3%
at 125 C at fast. The comparator delay grows with temperature and is a tenth of the period. The PTAT output
of ct_bias was raised from three to four units (about 10 uA), which tilts the charging current by about
+140 ppm/K. The hold run at tt then gave -0.72% to +0.98% against 32 MHz, and the drift from the trimmed
frequency fell to -1.33% to +0.36%.

Search longer than planned
--------------------------

The plan budgets 11 us for the trim bench. ct_cal discards the window that is open when the code changes, so
each step takes two periods of the 1 MHz reference, and the search ends between 13.4 us and 16.3 us after
reset. The trim bench ends 1.2 us after done rises, or at 18 us if done never rises. A faster search
would need windows that start on either reference edge.

ct_cal now opens each window on the first reference edge of either kind and closes it on the same kind, so
the wait before a window is at most half a reference period. Its last step no longer measures the searched
code and its neighbour again, because the search has already counted both: the searched code at its lowest
kept bit and the code above it at its lowest dropped bit. Only a search that keeps no bit needs a seventh
window, at code 0. At tt done rose at 8.98 us in place of 13.5 us, with the same code 22 and a lock error
of -0.7319% (``signoff sim`` of the trim bench at tt, 2026-12-23). The run took 922 s of CPU for 10.2 us
beside five other runs on the machine.

The pytest case that runs the trim deck on an oscillator with a known curve then ended at code 20 in place of
21. Code 21 ran at 31.88 MHz, 63.8 counts of the 1 us window, so the search could count it at 63, drop it,
and keep code 20 on a tie of one count each. Each count of that window is 1.6%, so the case now puts code 21
at 32.15 MHz, which counts at least the target at any phase while code 22 counts less.

Loop margin read above 180 degrees
----------------------------------

With the OTA's Miller capacitor wired to the diode side of the first-stage mirror, the loop bench printed an
OTA margin of 302 to 305 degrees at tt, slow and fast, and the stability row passed. The return ratio's phase
had risen to about +125 degrees at the unity crossing (a right-half-plane pole), and the bench added 180 to it.
The bench now takes a phase above 0 at the crossing as a lag past 180 degrees, which prints -57 degrees at tt
for that wiring. A pytest case with two right-half-plane poles in either loop holds the bench to it.

Range lost to extraction
------------------------

The first extracted core (unit 3.8 um, C0 16 um) ran code 0 at slow at 39.75 MHz, against at least 42 MHz
(``signoff sim signoff/cold_tick.toml range --corner slow`` on 2026-12-23). The schematic with its estimated
wire loads had given 45.15 MHz. Extraction put 254 fF of wiring on each timing node where the estimate had
112 fF. Of that, 85 fF is to vss and 23 fF to the gate lines, close to the estimate, but 144 fF (2.29 fF a
unit) is between each unit's top plate and the node sheet beside it, so each step grew by about 8%. The
comparators and the latch also gained their own wiring (37 fF and 33 fF in all), which lengthens t_d. The
unit was cut to 3.52 um and C0 to 15.05 um. The slope of period against code at slow fell from 0.935 ns to
0.81 ns a code, which puts the step at the slow corner's trim code at 2.6%.

Three sizing targets that cannot all hold
-----------------------------------------

The plan asks for about 5% of margin on both range rows and a step of at most 2.6% at every corner's trim
code. With the present comparator delay (see above) these cannot all be met. On the extracted core the
period is about 23 ns + 0.81 ns a code at slow and 13.8 ns + 0.46 ns a code at fast, so a 2.6% step at slow
fixes the slope, and C0 alone then trades code 0 at slow against code 63 at fast. Runs of the range bench
on the extracted core (2026-12-23, ``signoff sim``) gave:

.. list-table::
   :header-rows: 1

   * - unit, C0
     - code 0 at slow
     - code 63 at fast
     - step at the slow trim code
   * - 3.8 um, 16 um
     - 39.75 MHz
     - 20.54 MHz
     - 3.0%
   * - 3.52 um, 14.8 um
     - 44.09 MHz
     - 23.52 MHz
     - 2.6%
   * - 3.52 um, 15.1 um
     - 42.98 MHz
     - 23.34 MHz
     - 2.6%

C0 is 15.05 um, between the last two, which leaves both rows about 2.5% of margin. The step limit was kept
because lock_model judges half of it. A faster comparator would give the margin back.

Bank MIMs drawn by layer
------------------------

The kit's MIM generator always adds a via3 column on the bottom plate, even with ``bconnect 0``, which
leaves no room for the top plate's island in the unit pitch. The bank's MIMs are painted layer by layer
(met3, capm, its contact and met4), and Magic extracts them as cap_mim_m3_1 with the top plate first. The
comparators, the latch and the timing cells use the generators.

Wiring DRC of the first assembly
--------------------------------

The first assembled core failed DRC on met3 width at wire corners, where a vertical wire ended at the centre
line of a horizontal one, and on met3 area at via stacks whose met3 was only a landing pad. Wires now run half
a width past each end, and met3 pads are 0.5 um square. After the unit was resized, the node's met4 run ended
0.215 um from a dummy island's met4 at the bank edge, and it now stops 0.5 um short of it.

Matching
--------

The trim at start-up takes out every error that is the same at 27 C and at the run's own temperature and
supply, so mismatch matters where it is not trimmed: the carry steps, the duty cycle and the drift.

.. list-table::
   :header-rows: 1

   * - devices
     - figure they set
     - how they are matched
   * - bank units of each bit against the bits below it
     - carry steps (carry_monotonic, carry_mismatch) and the step sizes
     - same unit everywhere, each bit's units point-symmetric about the array's centre, a ring of dummies
   * - comparator input pairs (XM1, XM2) and their loads
     - each comparator's threshold, so the period, and the difference of the two thresholds, so the duty
       cycle
     - pairs split into fingers in an ABBA row, loads side by side in one orientation
   * - the two timing capacitors and the two banks
     - duty cycle
     - drawn alike and mirrored about the comparators
   * - ct_ref's four mirror copies (reference, charging, tail a, tail b)
     - charging current, so the frequency before trim, and its drift with supply; the two tails set the two
       comparators' delays, so the duty cycle (ref_copies)
     - sixteen W 4 um fingers in one row, A B C D D C B A twice, sources on vdd, a dummy at each end; the
       charging copy cascoded
   * - ct_ref's PTAT units (the diode M1, the share M2 into the mirror, the follower sinks M3 and M4)
     - the PTAT share of the charging current, whose ratio error scales the temperature compensation
     - W 1 um units in one row about the centre, M1's units innermost, dummies at the ends
   * - ct_ota's input pair and its nfet mirror
     - the string voltage, so the charging current (1 mV moves f by about 0.2%); its offset is trimmed out at
       27 C and only its drift remains
     - each pair ABBA in W 2 um fingers with dummies at the ends (ota_gain holds the loop's gain)
   * - ct_bias's unit device against the K device, and its pfet mirror copies
     - the PTAT current and its slope, so the drift; the copies' ratio sets the PTAT share and the OTA's bias
     - the unit's fingers between the two halves of the K device in one row with dummies; the mirror's
       fingers point-symmetric in three rows with dummies (bias_start holds the start)
   * - the string's res_high_po against its res_generic_po, and ct_bias's res_high_po
     - the string's net temperature slope, so the drift; ct_bias's resistor sets the PTAT current
     - each resistor in parallel strips joined in series, a dummy strip at each end

Which of these set the spread of the hold error under mismatch was measured (Hold under mismatch below): the
comparators, then ct_ref, then ct_bias and ct_ota together.

Drift on the extracted core
---------------------------

The drift stretch row (within ±1.5% of the trimmed frequency at each of the hold row's nine points) was missed
on the extracted core in the issue-6 CI run: -2.46% at tt, -40 C and 1.62 V, -2.19% at slow and -2.14% at
fast. The runs below are ``signoff sim ... hold --samples 0`` on the extracted core (other blocks from their
schematics), made on 2026-12-23 in scratch clones; none of the design changes was adopted.

Time step. The hold deck ran its transients at a 1 ns step. At tt, -40 C and 1.62 V the same deck gives drift
-2.46% at 1 ns, -1.67% at 0.25 ns, -1.68% at 0.1 ns and -1.71% at 0.05 ns (error_pct -2.50%, -1.93%, -2.06%),
so the 1 ns step overstated the miss by about 0.8% at that point; at fast and 125 C the fine step gives
-2.19/-2.00/-2.13% at 1.62/1.8/1.98 V. Cause: the step error depends on the operating point, so it does not
cancel against the trim at 27 C and 1.8 V. Fix: benches/hold.sp runs at 0.25 ns, which costs about 13% more
CPU (43 s against 38 s a point). The range deck at 0.25 ns gives code 0 at slow 43.43 MHz (43.14 at 1 ns) and
code 63 at fast 23.37 MHz (23.37), so it keeps the 1 ns step.

Diagnosis (model bench with ``--at``, fast, 1.8 V, 27 C against 125 C). The whole circuit falls 1.2% at code
0, 2.0% at code 42 and 1.8% at code 63. The comparator and latch term at code 63 grows from 4.2 ns to 5.2 ns
while the charge term shrinks by 0.3 ns: the delay on a slow ramp lengthens at hot on the fast corner, and
does not depend on supply. At tt, -40 C (1 ns step), the fall from 1.8 V to 1.62 V split into the charging
copy (-0.37%), the comparator tail copy (-0.15%) and the core (-0.43%).

Attempts, each against the base at the same step:

1. ct_bias cascodes M12 and M13 as nfet_01v8_lvt, for headroom at 1.62 V and -40 C. Drift at tt, -40 C,
   1.62 V: -2.08% (base -2.46%) at 1 ns; with the 0.25 ns step, worst at tt -1.51% (base -1.67%) and at
   fast, 125 C -2.15% (base -2.19%).
2. ct_ref string follower M6 at L 2 um (W 40 um), for the reference's supply rejection: -2.24% at tt,
   -40 C, 1.62 V, 1 ns step.
3. ct_ref PTAT share M2 W 3 to 2 um: tt, -40 C, 1.62 V -1.21% but 125 C, 1.62 V -1.91% (1 ns step), and
   the current falls 6%, which costs range_code0 at slow.
4. Attempt 1 with M2 W 2.8 um and R1 L 70.5 um (current kept within 0.3%), 0.25 ns step: every tt point met
   (worst -1.30%), slow worst -1.59% (-40 C, 1.62 V), fast worst -2.42% (125 C, 1.98 V).

The fast corner's fall at 125 C, from the comparator's delay on a slow ramp, is left by all four, and
attempts 3 and 4 deepen it. The best at the points run is attempt 1 (fast, 125 C, 1.62 V: -2.15% against
-2.19%; its slow corner was not run); it was not adopted, since it leaves the row missed. In the final CI run
(0.25 ns step, base design) the worst is -2.19% at fast, 125 C, 1.62 V. The row stays a missed stretch row.

Latch state in the model's capacitance runs
-------------------------------------------

The model reads each node's capacitance from an AC run at several bias points, with icharge held by a
source and the latch steering it to one node. In the first model run at tt (``signoff sim
signoff/cold_tick.toml model --corner tt``, extracted core) node b read 11 fF at 0.33 V against 653 fF at the
other points, and the model's code 0 came out 10% fast. With both comparators low the latch is bistable, and a
10 kohm pull on q did not keep every operating point in the same state. Both latch outputs are now held by
sources at the levels the latch itself takes, and the model fails its run when a capacitance moves by more
than 10% along the bias sweep.

Step size of a binary bank
--------------------------

The model's step row (every step between 0.3% and 2.5% of frequency) is missed at the low codes. A binary
bank's step at code 0 is about one unit over the node's capacitance, so a bank that reaches both range rows
cannot hold it. Three attempts, each made on the model of every corner from the model bench's runs on the
extracted core (``make model-records``, 2026-12-23, tabled in doc/model_records.rst):

1. The bank as built (3.52 um unit, 15.05 um C0): largest step 3.37% (code 0 to 1 at slow), smallest 1.01%.
   Both range rows are met.
2. The node's fixed capacitance raised by 1.48 times, which brings the largest step to 2.50%: code 0 at slow
   falls to 31.5 MHz against at least 42 MHz.
3. Every unit cut to 0.74 times, which also brings the largest step to 2.50%: code 63 at fast rises to
   28.2 MHz against at most 24 MHz.

The row stays pending with its best figure (3.37%). A bank meeting both would need about 3.3 to 1 of span in
steps of at most 2.5%, which a 6-bit binary bank of equal units does not give.

Saturated count in the neighbour check
--------------------------------------

The logic bench found that ct_cal kept a saturated code at a target near the counters' top (fast curve, a
62-period window of the 32.768 kHz reference, target 261833): a saturated count reads nearer the target than
it is, so the neighbour check kept code 0 where code 1 was nearer. A saturated count now reads as farthest
from the target, and the bench keeps that case beside the plain saturation case. The use target of 62500 is
far from the top, so the trim benches were not affected.

Period jitter
-------------

The jitter stretch row (at most 20 ps RMS) is missed. The jitter bench's estimate on the extracted core
(``signoff sim signoff/cold_tick.toml jitter --corner C``, 2026-12-23) is 30.3 ps at tt, 24.4 ps at slow and
56.8 ps at fast. The comparators give 23.4, 14.1 and 53.6 ps of it and the charging current 19.2, 19.9 and
18.8 ps. At fast the first stage of each comparator has a gain of only 4.6 to its second stage (12.6 at tt,
19.6 at slow), so the noise of the short pfet pull-ups (L = 0.15 um) refers back to the input almost whole.
Of the charging current's noise, the res_high_po string gives 1.6%, the res_generic_po head 0.3% and the bank
switches 1.2% at tt. The poly resistors carry no flicker noise in the kit's models, so their share is thermal
only.

Three attempts, each run at its corners with the jitter bench:

1. ct_ref's mirror copies at L = 2 um instead of 1 um, with the follower's sink widened to 4 um to keep its
   share (extracted core): 27.5 ps at tt, 19.3 ps at slow, 54.9 ps at fast. The current's part falls to
   14.3, 13.2 and 15.1 ps, and the comparators' part is unchanged.
2. The comparator's pull-ups M6, M8 and M9 at L = 1 um instead of 0.15 um. The comparator is drawn, so this
   was run with ``--schematic`` against a schematic baseline of 39.4 ps at tt and 76.2 ps at fast: 23.2 ps at
   tt and 30.4 ps at fast, with the first stage's gain raised to 52 and 26.
3. Both (schematic): 19.4 ps at tt, 17.6 ps at slow and 28.4 ps at fast. The longer pull-ups slow the
   comparator, and code 0 at slow falls from 57.23 to 54.39 MHz on the schematic (range bench,
   ``--schematic``). The same 5% on the extracted core would take code 0 at slow from 43.14 MHz to about
   41 MHz, below range_code0's 42 MHz.

None is adopted. The first alone leaves tt and fast missed and would move every current-dependent row, and
the third would need C0 and the unit resized and the core redrawn to keep range_code0. The row stays pending
with its best figure, 28.4 ps at fast on the schematic with both changes.

Model fault with no figure at slow
----------------------------------

In the first fresh-clone CI run of the model fault (bankdrv_bits_crossed, 2026-12-23), the model bench's
whole-circuit run at slow gave no frequency at code 21, so the bench exited 1 and signoff took the agreement
row as giving no value rather than failing: the fault was not counted as caught. Cause: each code ran only
0.15 us plus 5 ns a code, sized for the code's own period, and code 21 with two bits crossed runs as code 37
(18.79 MHz at slow), whose fifth rising edge falls after the end. Fix: every code runs as long as code 63
needs (0.465 us). The fault then gives agreement 32.06% at slow, and the unfaulted bench gives the same
figures as before (code 21 at slow 24.70 MHz), since the same edges are measured (``signoff sim ... model
--corner slow``, 2026-12-23).

Over-speed at start
-------------------

After an enable step the first periods ran far above the settled frequency: 80.1, 119.2 and 85.0 MHz against
31.6 MHz settled at fast and code 38, with every period within 10% only from the eighth on. The start-up row
passed, because it took the second full-swing edge as the start. The runs were transients of the enable step
on decks built from the startup bench's run folder, with the extracted core and the other blocks from their
schematics, on 2026-12-23. Three causes were found in turn.

1. While the mirror is still off, ct_ota sees ``top`` at 0 V and drives the follower's gate to 1.97 V. When
   the mirror's gate comes down, the follower passes its full current and ``top`` overshoots to 0.92 V. An
   nfet (M15 of ct_ref) from the gate to the mirror's regulated drain now limits the gate to one threshold
   above that drain while the mirror is off. It is off in operation, where the gate sits within 0.35 V of the
   drain at every corner. The gate then peaked at 1.52 V and ``top`` at 0.67 V.
2. The mirror's gate falls slowly on the large gate area of its four copies and overshoots its operating
   point, because the regulation loop cannot act while the follower takes every microampere. The latch is
   therefore held until the reference is ready. A quarter copy of the reference device (M16) is set against
   twice the PTAT share (M17), so that ready cannot rise with vref absent, where the mirror carries the PTAT
   share alone. Its rising edge then charges 0.8 pF (C2) from a small copy of the mirror current, which
   delays ready by about 0.4 us past the overshoot. The latch's enable in ct_core is this ready signal.
3. ct_bias's start-up kick ran on until iptat reached two to four times its settled value (peak +211%,
   +262% and +102% at tt, slow and fast, ct_bias alone with ct_ref's input diode as its load), and iptat
   then fell back over about a microsecond, so the PTAT share kept the clock up to 12% fast long after the
   string had settled. A quarter copy of the mirror current (M15 to M17 of ct_bias) now stops the kick as soon
   as the pfet mirror conducts. iptat then rises to its settled value with at most +1% at tt and fast, and
   +12% (enable step) and +19% (supply ramp) at slow (ct_bias alone, extracted).

With all three, the startup, startup_overspeed and startup_no_vref rows are met at every corner in the final
CI run of the README, with every analog block extracted.

Approach of ct_bias to its settled current
------------------------------------------

Without overshoot, ct_bias's current approaches its settled value slowly: the pfet mirror's devices (L 8 um
for the PTAT copies' matching and supply rejection) put about 4 pF on tail_ota. On ct_bias alone
(``signoff run signoff/ct_bias.toml``, extracted, 2026-12-23), iptat came within 5% of its settled value after
1.08 us at tt and 1.24 us at slow with the first start-up circuit, which overshot by up to +275%, and after
1.28 to 1.75 us with the kill, which reaches half the settled current within 0.39 us and overshoots by +19%
at most (slow, supply ramp). The plan gave ct_bias and the OTA 1 us to settle. Halving L and W of the three
mirror devices brought the first circuit to 0.57 us at tt and 0.66 us at slow, but moved iptat by 12% at tt
and with it the temperature compensation of the whole hold row, and it quarters the PTAT copies' gate area,
so it was not adopted. ct_bias's own row holds its start from zero (iptat at half its settled value within
1 us), and the macro's settling is judged where it
matters, by the start-up row (every period within 4% of the settled one within 2 us) and the overspeed row.

Hold under mismatch
-------------------

With ten fixed seeds at fast, 1.62 V and 125 C, the hold error on the extracted core (other blocks from
their schematics) had a mean of -2.12% and a sigma of 0.99%, so mean - 3 sigma was -5.09% against the
specification's -4% (``signoff sim`` of the hold bench with ``--samples 10``, 2026-12-23). The trim takes out
every offset at 27 C and 1.8 V, so the spread comes from what moves between the trim point and the hold
point. To find it, the same run was made on the schematic with mismatch switched off in all cells but the
named ones, by a local ``.param MC_MM_SWITCH=0`` in the others' subcircuits (scratch configurations, not
kept):

.. list-table::
   :header-rows: 1

   * - mismatch in
     - sigma of the drift from the trimmed frequency
     - mean - 3 sigma of the hold error
   * - every cell
     - 0.83%
     - -4.70%
   * - both comparators
     - 0.78%
     - -5.01%
   * - comparators' first stage (pair, clamps, cross-coupled pair)
     - 0.35%
     -
   * - comparators' second stage (trip-point stage and inverter)
     - 0.45%
     -
   * - ct_ref
     - 0.17%
     - -2.92%
   * - ct_bias and ct_ota
     - 0.12%
     - -2.71%

The comparators set the spread. Their offset at the trip point moves with temperature, most of it from the
small second-stage devices (nfet_01v8_lvt at L 0.35 um, pfet pull-ups at L 0.15 um) whose mismatch the first
stage's gain, only 4.6 at fast, barely divides down. The beta multiplier and the OTA pair matter little, since
their offsets are trimmed out and stay nearly constant over temperature. Attempts, each on the schematic at
fast, 1.62 V and 125 C with mismatch in every cell:

1. First stage at four times the gate area (pair W 32 um, clamps and cross-coupled pair at twice W and L):
   mean - 3 sigma -6.27% and a drift sigma of 1.03%, worse than the base. Its cause was not analysed.
2. Second stage at four times the gate area (XM5, XM7, XM10, XM15 to XM17 at twice W and L, the pfets
   XM6, XM8 and XM9 at twice W and L): -3.55% at fast and +2.83% at slow, so the row would be met, but the
   comparator's delay at slow grows from 1.78 ns to 2.54 ns (``dr_comp_delay``) and code 0 at slow falls
   from 56.49 to 52.39 MHz on the schematic. On the extracted core that is about 40.0 MHz against
   range_code0's 42 MHz. The second stage's nfets alone gave -4.10% (delay 2.28 ns), its pfets alone -4.78%
   (delay 2.20 ns).
3. Attempt 2 with C0 cut from 15.05 um to 14.45 um square to win code 0 back: code 0 at slow 55.43 MHz and
   code 63 at fast 26.43 MHz on the schematic (against 56.49 and 27.03), which would leave range_code0 about
   0.8% of margin on the extracted core, and mean - 3 sigma -3.92%, since the larger step adds trim residual.

None is adopted. Attempt 3 would meet both rows by under 1% each on the schematic and needs the comparator
redrawn, so the row stays pending with its figure from the CI run. A faster comparator at the same area (see
Comparator delay above the plan) would let attempt 2 in.

CI time with every block extracted
----------------------------------

With ct_bias, ct_ota, ct_ref and ct_outbuf extracted and the new rows added, the first fresh-clone CI run
(commit ca279ce, 2026-12-23) took 1548 s and 169.9 CPU-minutes on 8 cores, over the 150 CPU-minutes that a
2-core machine allows. A hold point took 67 s of CPU with every block extracted against 49 s with the
reference blocks from their schematics (tt, 27 C, 1.8 V), because their drawn fingers and dummies extract as
116 more devices, and the 47 hold runs (27 points and 20 mismatch seeds) took about 66 CPU-minutes. The hold
and range decks measured three periods after one to settle, from runs that start with the reference settled
and both nodes empty. They now measure two periods from the first rising edge, with the runs cut to
0.08 us + 2.5 ns a code. At -40 C and 125 C and 1.62 V at each corner the hold error and drift moved by at most
0.02%, code 0 at slow by -0.01% and code 63 at fast by 0.01%, and a hold run took 24 to 43 s and a range run
39 to 57 s (``signoff sim``, 2026-12-23).

Three later fresh-clone runs with the same benches and figures took 129.5, 146.0 and 155.7 CPU-minutes
(commits 1eeeea2, 230b325 and fcfdf83, 2026-12-23), so the machine's load moves the figure by more than the
margin. The tt hold run at 27 C and 1.8 V took 34 s alone and 50 s in CI beside seven other runs. The trim
bench ran to 18 us while done rose at 13.5 us to 15.5 us, so it now stops 1.2 us after done, enough for the
100 ns wait and twenty periods down to about 18 MHz. At tt the run ended at 14.7 us in place of 18 us and took 813 s, mostly
alone on the machine, against 1157 s in CI, with a lock error of -0.7317% against -0.7318% (``signoff sim``
of the trim bench at tt, 2026-12-23). Two other cuts
were tried at tt and not kept. Halting each of the tt hold run's transients at its third rising edge with
ngspice breakpoints took 29% fewer time points but 35 s against 34 s, so a halt and resume costs about as
much as the points that it saves. A search that places the code from the periods at codes 8 and 32 and then brackets 32 MHz took five
runs in place of seven and found the same codes at tt, slow and fast at 27 C and 1.8 V, but the tt run took
30 s against 34 s, too little for a longer deck. The next fresh-clone run (commit e7eadf6, 2026-12-23) took 148.1 CPU-minutes,
with the trim runs at 2963 s against 3403 s. Every figure was the same to two decimals, and the lock error
moved by at most 0.0014% (-0.6073% to -0.6059% at slow).

With the supervision and tracking work, the watchdog and codestep benches were added at every corner and the
bank's transmission gates joined every whole-circuit run. The first fresh-clone run (commit 4b2ff73,
2026-12-24) took 204.9 CPU-minutes, and the next (commit ecd97a7, with the hold and range runs at slow
working again) 179.8. The power bench took 72 s of CPU in the first and 47 s in the second, 38 s alone and
41 to 47 s with eight copies at once on an idle machine, so the machine's speed moved between the two runs
and most of the gap is that. Twelve kit latches in place of the transmission gates would have cost about
70% on every whole-circuit run (Code change during a ramp). The budget is not met. The hold bench repeats
the same search at 27 C and 1.8 V in each of its nine nominal points at a corner, which is the largest
share left to cut.

The trim bench with clk_ref high at reset release (First window opened at reset release) adds a second
whole search at every corner, 36 CPU-minutes in the fresh-clone run of commit 669c3f8 (2026-12-24), which
took 236.6 CPU-minutes in all. Every bench that both runs share took 7% to 21% longer than in the run of
commit ecd97a7, and the trim runs took 732 to 865 s in CI against 684 to 751 s with
five runs at once on the same machine, which puts the cost on a lightly loaded machine near 210
CPU-minutes (an estimate). On 2 cores that is about 105 minutes of simulation against the 120 allowed, and
at the speed of the CI run about 118 minutes.

Supply ripple on the mirror's gate
----------------------------------

ct_ref's 35 um MIM held the mirror's regulated drain to vss. Above the regulation loop's crossover (about
13 MHz) the follower that drives the common gate then held that gate still while the supply moved, so the
mirror's Vsg took the ripple. The review measured -5.4% to +6.4% on single periods under 20 mV at 20 MHz at tt.
The capacitor's bottom plate now goes to vdd, so above the crossover the gate follows the supply. The
supply_ripple row (20 mV at 3 MHz and 20 MHz, +50 mV and -50 mV steps with 1 ns edges) is met at every corner
in the final CI run. The ripple bench was not run on the design before the change.

Spread of ct_ref's copies
-------------------------

ct_ref's own row was first set at a spread of 3% (mean + 3 sigma of ten seeds) of icharge, tail_a and tail_b.
The drawn block gave 4.85% (3.96% on the schematic), from the W 16 um, L 1 um copies' mismatch (about 1.5% a
copy) and from their different drain voltages, 0.70%, 1.38% and 2.18% at tt, slow and fast without mismatch
(``signoff sim signoff/ct_ref.toml``, 2026-12-23). Copies at W 24 um, L 1.5 um gave 2.65% and at W 32 um,
L 2 um 1.99% on the schematic, at the cost of gate area on pg, which slows the mirror's start and loads its
loop. The 3% had been chosen without a figure behind it. What the copies' mismatch does to the product was
then measured: ct_ref's whole mismatch moves the hold drift by a sigma of 0.17% (Hold under mismatch), and a
6% difference between the tails moves the duty cycle by about 0.15%. The row is set at 6% from that, and the
copies keep their size.

Poly heads in drawn resistors
-----------------------------

A poly resistor drawn as strips in series gains one contact head a strip, which the single schematic device
lacks. ct_bias's R1 in two strips lowers iptat by 1.9% at tt (four strips would lower it by 5.6%), and ct_ref's
R1 in two strips lowers the string current by 1.4%, both against the schematic (``signoff sim`` of each
block's bench, 2026-12-23). With every block extracted and a first estimate of the wiring between the blocks
(up to 20 fF a net), code 0 at slow fell from 43.14 MHz to 42.87 MHz. With the wiring estimated at about
100 um of met2 a net (10 fF), it gives 43.05 MHz in the final CI run. The strip counts were kept at two, and
the trim takes the offset out.

Watchdog time at slow
---------------------

A watchdog that counts from the arm with one limit of 2·target·(window + 1)/window half periods needs 256
half periods with the 1 µs window and a target of 64. A reference stuck from reset leaves code 32, which
runs at 20.4 MHz at slow on the extracted core, so the trip would come 6.3 µs after reset against the 5 µs
row. The limit is split in two. Before the window opens the counter adds `window` for each oscillator
period and trips at `target`, which is 2·target/window half periods, about two reference periods at 32 MHz
against a wait of at most half a period. At the opening edge it restarts and adds one a period, so it trips
at 2·target half periods, twice the count of a good window. A stuck reference then trips after 64 periods
of code 32 (2.52 µs from reset at tt, ``signoff sim`` of the watchdog bench, 2026-12-23), and no trial code of
the search at fast comes near the limit in a good window.

Unit of the tracking interval
-----------------------------

The interval was first planned in reference periods. At 32.768 kHz with the 1 ms window (32 periods) an 8-bit
count spans less than eight windows, and nine are needed to keep tracking's share of the power under 5%
(ct_cal clocked costs about 0.25 mW against 0.6 mW for the macro). The interval is counted in
windows instead, with a floor of 64, so a tracking window comes at most once every 64 windows (62.5 ms at
32.768 kHz) and the average cost stays near 1% of the macro's power.


Code change during a ramp
-------------------------

The first codestep runs changed the code at four phases of the period in each direction, on one set of gate
lines for both banks, and missed both rows at every corner. Next to the trim code the longest period across
a change was +0.83% at tt, +2.84% at slow and +4.29% at fast, and across the major carry the periods ran
from -9.08% to +20.45% at tt, -10.35% to +21.87% at slow and -5.01% to +19.68% at fast (``signoff sim`` of
the codestep bench at each corner, 2026-12-24, extracted core). A unit's switched plate floats while the unit
is off. Switched off during a ramp, the unit keeps the charge that the ramp gave it, and it gives that charge
back at its next switch. With one set of gate lines, one of the two nodes is always ramping. The kit buffers
were not the cause: with both banks' gates driven directly and together, the carry still gave +19.45% and
-6.94% at tt.

Each bank now has its own gate lines. ct_bankdrv keeps its six kit buffers, and a transmission gate joins
each buffer to each bank's gate line. Bank a's gates are open while clk is high, which is while node a is
held in reset, and bank b's while clk is low. Both are open while ready is low, so that the core starts on
the present code. Between openings a gate line holds its level on its own capacitance for at most a half
period. ct_cal changes the code after a rising edge of clk_out, which comes after bank b's gates have closed,
so bank b takes a new code at the next falling edge. With the gates the pairs gave -0.018% and +0.007% at tt
and -0.001% and +0.024% at fast, with the settled periods unchanged to 0.01% (``signoff sim`` of the
codestep bench, 2026-12-24). ct_core.toml stays at SIGNOFF PASS with the gate lines split in the layout.

Twelve kit latches (sky130_fd_sc_hd__dlxtp_1) were tried first and gave the same figures (-0.024% and
+0.018% at tt), but their 228 transistors raised the CPU time of every whole-circuit run by about 70%
(power bench at tt, 115 s against 67 s), and latches that open only on a change of code cost more still
(142 s). The transmission gates and their control add 38 transistors and about 7% (72 s).

A deck that starts from an operating point with the core running leaves the closed bank's gate lines
floating, and ngspice's gmin across the two junctions of each transmission gate puts them at half the
supply. In the first fresh-clone CI run with the gates (commit 4b2ff73, 2026-12-24) the range bench and every
hold run at slow gave no oscillation: their short runs measure two periods from the first rising edge, and a
first ramp with every unit's switch half on at slow did not leave room for them. Every deck that starts from
such an operating point now also sets bank b's gate lines to code 0 with its .ic line, so the first ramp is
the shortest. The range run at slow then gave 43.20 MHz at code 0 and the hold run at -40 C and 1.62 V
-2.59% (``signoff sim`` at slow, 2026-12-24). In silicon the lines start unknown, and both banks take the
code while ready is low.

Tracking's trial code at slow
-----------------------------

With a trigger of about 0.98% of the target, the model's tracking at slow tried a neighbour that ran 1.62% off
32 MHz, against the ±1.5% row, because the step at the trim code is 2.63% there and a trial starts as soon
as the held code is 0.98% off. The trigger is now (target >> 7) + (target >> 8) + (target >> 10), about
1.27%, so a trial code at slow is at most 2.63% - 1.27% = 1.36% off. A held code can still reach half the
step plus half the hysteresis, 1.44% at slow, before its neighbour is kept. The first ramps also trimmed at
27 C and 1.8 V, so the first window at 1.62 V held the trim code at -1.56%, which is the hold row's case and
not tracking's. Each ramp now trims at 27 C at its own supply, as a chip does at power-up (model bench at
slow, ``signoff sim``, 2026-12-24).

First window opened at reset release
------------------------------------

The three synchroniser flops of each ct_cal window reset to 0, and the search armed its first window one clock
cycle after reset was released, while the synchroniser still held those values. A reference already high at
release then read as a rising edge, so the window opened at once, partway through a reference period, and
the first count (code 32) came out short. At fast, where code 32 runs above 32 MHz, bit 5 was dropped. The
trim bench with the reference's first rise moved to 50 ns, so that clk_ref is high when rst_n is released at
100 ns, ended at code 32 with done high and fail low, +7.73% at fast against the lock row's ±5% (``signoff
sim`` of trim_reference_high at fast with the RTL of commit 59fceae, every analog block extracted,
2026-12-24). In the logic bench on the fast curve with a 1 µs window and rst_n released 50 ns after a rising
reference edge, the search fell back to code 45 with fail, and after a reset pulse that ended the same way it
ended at code 32. The trim bench released reset with the reference low, and the logic bench's search cases
used 32-period windows, where a short first window loses at most one period in 32.

Each window now stays idle until all three synchroniser stages have been clocked since reset. The same fast
case then trimmed to code 37 (-0.22%), and both logic cases ended at code 37. A one-off Icarus run of both
logic cases with rst_n released 0 to 990 ns after a rising reference edge, in 10 ns steps, on the fast, slow
and tt curves, gave no failure in 400 cases, against 85 failures with the old RTL. The logic bench's tie case
still fails with the planted tie fault applied.

That run also showed that the logic bench accepted only one neighbour of the nearest code. With a 1 µs window
at fast, codes 36 and 38 can each come out as near as code 37 once counts are whole, and at some phases the
search ended at code 36. The bench now accepts each neighbour that rounding can put ahead.

The first window now opens two clock cycles later, which moves every later window against the reference. At
slow the trim bench ended at code 9 (+2.37%) in place of code 10 (-0.31%), within one count of the 1 µs
window (1.6%) against the 2.6% step there (``signoff sim`` of the trim bench at each corner, 2026-12-24).
