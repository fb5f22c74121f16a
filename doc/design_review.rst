Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the requirements and
the plan alone. A second review of the plan added S1 to S3, and a review of the plan for the drawn core, the
model and the logic added D1 to D5. Each finding below is a failing case worked through by hand. Its fix is
in the design, and the last two columns give the run that covers it and what that run showed. R1 to R9 and
S1 and S3 were run on the schematic on 2026-12-22 with ``signoff sim`` on the sign-off benches or with
``make review`` (configuration review/cold_tick_review.toml). Results that name the extracted core come from
``signoff run signoff/cold_tick.toml`` and ``signoff run signoff/ct_core.toml`` on 2026-12-23, with ct_core
extracted in the same run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 16 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - R1
     - Both poly resistors of the string have a positive first-order coefficient (res_high_po body +514 ppm/K,
       res_generic_po +892 ppm/K), so 0.45 V/R alone falls 5.8% in frequency from 27 C to 125 C.
     - breaks hold
     - A PTAT current from ct_bias is added to the mirror input, and the res_generic_po share of the string
       sets the net slope.
     - hold row; ``make review`` (dr_mirror_temp)
     - Charging current tilted to +0.96% at 125 C and -1.32% at -40 C against 27 C at tt (slow +0.96%, -1.46%; fast +1.03%, -1.30%), which cancels the comparator's delay drift. The hold row at tt gives -0.48% to +1.34%.
   * - R2
     - A ratioed pfet pair gives no PTAT offset in the kit's pfet model, so the planned offset leaves f falling
       about 4.8% at 125 C and costs 0.13 to 0.16 V of headroom.
     - breaks hold
     - ct_bias is a weak-inversion nfet_01v8 beta multiplier, I_ptat = n Vt ln K / R_p, and the OTA pair is matched.
     - ``make review`` (dr_mirror_temp); startup row
     - As R1. The beta multiplier starts from every start-up case (startup row, 0.44 us at most).
   * - R3
     - A binary bank that gives 42 MHz at code 0 (slow) and 24 MHz at code 63 (fast) has a largest step of
       about 4% at code 0, against the 2.5% step limit.
     - one binding row unmet
     - Both range rows are met on transistors. The model's step row stays unmet at the top codes and is
       carried with its best figure.
     - range_code0, range_code63, model_steps
     - Code 0 gives 50.6 MHz at slow and code 63 gives 23.4 MHz at fast. Steps run 1.8% to 4.3% of frequency. The model's step row is not built yet.
   * - R4
     - A diode-connected pfet_01v8 mirror reference needs 1.0 to 1.29 V at ss, -40 C, which leaves the
       follower no headroom at 1.62 V.
     - breaks function at slow
     - The reference device is not diode-connected. A regulation stage holds its drain and drives the common
       gate (see S1).
     - ``make review`` (dr_headroom at slow and tt_low)
     - Smallest vds - vdsat of any saturated device is 0.064 V at slow, 0.097 V at tt and 1.62 V and 0.027 V at ff, 125 C and 1.62 V, so every stack has headroom. The headroom deck's own arithmetic has no known-answer test, because its figures are device quantities that a stand-in cannot give.
   * - R5
     - A pfet_01v8 input pair at 0.45 V leaves its tail 0.2 V or less at ss, -40 C.
     - breaks function at slow
     - Comparator and OTA pairs are pfet_01v8_lvt with wells tied to their sources.
     - ``make review`` (dr_headroom)
     - As R4. The OTA pair keeps 0.22 V at slow, and the comparator tail node sits near 1.15 V.
   * - R6
     - A pfet steering switch needs its source near 1.0 V, so the charging mirror loses its cascode and its
       output current follows vdd.
     - breaks hold at 1.62 V
     - nfet_01v8 steering switches driven make-before-break, and a wide-swing cascode biased from a
       vdd-referred replica.
     - ``make review`` (dr_supply); hold row
     - Charging current rises 0.69% (tt), 0.83% (slow) and 0.85% (fast) from 1.62 V to 1.98 V.
   * - R7
     - With en high during a supply ramp and vref still low, both comparators read high, q = qb = 0 releases
       both nodes, and no clock starts.
     - breaks function
     - Set and reset are gated by en, and each node's reset is the complement of its charge enable, so
       q = qb = 0 resets both nodes.
     - startup row (enable step, supply ramp with en high, late vref)
     - Oscillation in every case at every corner, the last case starting 0.44 us after its event at slow.
   * - R8
     - A window of whole oscillator periods counts an even number of edges and resolves one period (3.1%).
     - breaks hold, risks lock
     - clk_ref is synchronised on both oscillator edges with a counter each (half-period resolution), a tie
       keeps the searched code, and the hold bench trims by period measurement.
     - lock row; hold row
     - Lock met at every corner (+0.75%, +0.56% and -0.72%). Hold met at every corner, worst -2.28% at fast.
   * - R9
     - A rail-to-rail comparator first stage at 30 uA a side gives 2 t_d near 2.7 ns, so code 0 at slow
       falls to about 41.3 MHz.
     - breaks range or power
     - Low-swing first stage with clamped loads and a second stage biased at its trip point.
     - ``make review`` (dr_comp_delay at slow); range_code0
     - Not met. t_d of comparator and latch is 1.47 ns (tt), 1.78 ns (slow) and 1.36 ns (fast), so 2 t_d is 3.6 ns at slow. C0 was cut instead, and range_code0 is met. Attempts are in the design notes.
   * - R10
     - The plan's numbers left no margin at code 0 (slow) and put code 0 at fast near 79 MHz, past the logic's
       timing budget.
     - degrades margin
     - C0 and the unit sized from both extreme corners, ct_cal timed at 85 MHz, code reset to 32, saturating
       counters.
     - range rows; flow_setup (not built yet)
     - Extracted core: code 0 gives 43.14 MHz at slow and code 63 gives 23.37 MHz at fast, so both range rows
       are met (see the design notes for the margin). The code resets to 32 in ct_cal. ct_cal's timing at
       85 MHz and the counter's saturation are not shown yet, because the flow and the logic bench are not
       built.
   * - R11
     - If en falls during the search, the open window closes short and a wrong bit is dropped, and done then
       holds that code.
     - breaks function
     - en enters ct_cal, and a fall before done restarts the search from bit 5.
     - logic bench (not built yet)
     - Not run. The restart is in ct_cal's RTL, but the logic bench that would show it is not built yet.
   * - R12
     - The benches as first planned came to about 310 us of whole-circuit transient, near the CI budget.
     - degrades the CI aim
     - Oscillating benches start from an operating point with the latch set, codes are stepped inside one
       run, and hold trims by period measurement.
     - CI run time, recorded in the README
     - Met. The final CI run in a fresh clone took 982 s and 109.2 CPU-minutes on 8 cores (README).
   * - S1
     - A single nfet common-source stage that senses the mirror's reference drain and drives the common gate
       inverts twice around the loop, so the loop is positive and latches.
     - breaks function
     - The path from the reference drain to the common gate is made non-inverting.
     - stability row, regulation-loop injection; ``make review`` (dr_headroom)
     - Met. The regulation stage is an nfet source follower from the reference drain to the common gate. The return ratio's phase is 0 degrees at low frequency at every corner, and the mirror loop keeps 58.6 degrees at slow.
   * - S2
     - Range, hold and agreement rows run on the schematic core can pass while layout parasitics push code 0
       at slow below 42 MHz.
     - hides a miss
     - These rows are to use the core netlist extracted in the same CI run, and fail where it is missing. Until
       the core is drawn they run on the schematic and are recorded as schematic results.
     - range and hold rows on the extracted core
     - Closed. ct_core has its layout in signoff/cold_tick.toml, so every bench that instantiates it
       simulates the netlist extracted in the same run, and a missing or failing extraction fails the run.
       Range, hold, lock, startup and power are extracted results.
   * - S3
     - An injection in the OTA loop alone does not see the regulation loop, whose margin can be poor while
       the row reads about 60 degrees.
     - hides a miss
     - The loop bench injects at the OTA output and at the common pfet gate, with all mirror outputs loaded,
       and prints both margins under the row's figure.
     - stability row
     - Met. OTA loop 86.3, 87.1 and 85.8 degrees and mirror loop 62.7, 58.6 and 67.0 degrees at tt, slow and fast.
   * - D1
     - Benches set ``.ic`` on xdut.xcore.xlatch.q, a net inside a subcell, which names nothing once ct_core is
       extracted as one flat cell.
     - breaks CI
     - The latch outputs are brought up to ct_core as q and qb, and every bench names only nets of ct_core's
       own level (q, qb, node_a, node_b), each labelled on metal in the layout's top cell.
     - every oscillating row on the extracted core
     - Met. trim, startup, power, range and hold all ran on the extracted core at every corner.
   * - D2
     - The faults first suggested cannot be caught once the benches run the extracted core.
     - breaks CI
     - One circuit fault sits outside the drawn core, one layout fault is a connectivity slip that LVS judges,
       and the fault that must move the model sits where the model and the circuit part.
     - the [[fault]] entries
     - ota_miller_on_diode (Miller capacitor on the mirror's diode side) turns stability to fail at every
       corner (-57, -55 and -58 degrees). bank_unit_on_wrong_bit (one bit-4 unit on bit 3's gate line) fails
       LVS. bankdrv_bits_crossed (the drivers of bits 4 and 5 crossed in ct_bankdrv, where the model's gate
       lines and the whole circuit's code part) turns agreement to fail at 31.6%, 32.1% and 30.3% at tt, slow
       and fast, and logic_tie_inverted turns logic_bench to one failure (the tie case). All four were caught
       in the fresh-clone CI run of commit e814f50 (2026-12-23). The first such run, on commit b51f950, did
       not count the model fault: its whole-circuit run at slow ended before code 21 (running as 37) gave a
       figure, so the row gave no value; every code now runs as long as code 63 needs (design notes).
   * - D3
     - A logic bench that reads the model's curves from the same run finds none on a fresh clone.
     - breaks CI
     - The logic bench stands alone on committed cases written by ``make model-records``.
     - logic_bench
     - Met. tests/logic/ct_cal_tb.sv reads only the committed curves in tests/cases/, written by ``make
       model-records`` (2026-12-23) from the model bench run once at each corner, each file naming that run,
       and a hand-made tie curve. In the fresh-clone CI run of commit e814f50, logic_bench gave 0 failures in 13 cases and
       logic_reset 0 unknown outputs.
   * - D4
     - Extraction adds load that the schematic lacks, so code 0 at slow falls and the step at the trim code
       grows.
     - breaks range
     - The units' bottom plates go on the timing node, the schematic's wire loads took in the plates and
       routing before drawing, and C0 and the unit are sized against the extracted core.
     - range rows on the extracted core
     - Met, with less margin than planned. The first extraction gave 39.75 MHz at code 0 at slow, because each
       unit's top plate couples 2.29 fF to the node sheet beside it. With a 3.52 um unit and a 15.05 um C0,
       code 0 gives 43.14 MHz at slow and code 63 gives 23.37 MHz at fast, and the step at the slow trim
       code is 2.6%. About 5% of margin on both rows and a 2.6% step cannot all hold with the present
       comparator delay (design notes).
   * - D5
     - 27 hold runs that each retrim would add about 100 us of transient.
     - degrades the CI aim
     - The hold bench makes no run that its search has already made and measures as few periods as its
       accuracy needs.
     - CI run time
     - Met. Each hold run makes seven short transients (six search steps and the point), each two periods from the first rising edge, 24 to 43 s of CPU with every analog block extracted (``signoff sim`` at -40 C and 125 C, 1.62 V, 2026-12-23), and the whole CI run is recorded in the README.

Review of the landed IP
-----------------------

With the specification built, the landed IP was read by two reviewers who had no part in it, one as an
analog designer and one as an integrator. Their findings L1 to L6, and T1 from the review of the plan for
the drawn reference, are below. The results come from the final CI run recorded in the README (commit e7eadf6,
2026-12-23) with every analog block extracted, except where a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 16 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - L1
     - After an enable step the first periods at fast ran at 80 to 154 MHz against about 32 to 41 MHz
       settled, because ct_ota drove the follower's gate to the rail while the mirror was off and ``top``
       overshot to twice vref.
     - breaks the logic at every start
     - ct_ref limits the follower's gate to one threshold above the mirror's drain, and holds the latch
       until the reference is ready (a current comparison that vref must pass, then about 0.4 us of delay).
       ct_bias's start-up kick, which overshot by up to +275%, now stops as soon as the mirror conducts.
     - startup_overspeed (project row)
     - Met at every corner (figures in the README's results table).
   * - L2
     - The start-up row took the second full-swing edge and passed inside the burst of L1, and with vref at
       0 V the clock free-ran with a 30 mV swing.
     - a row that cannot fail on frequency
     - The start-up time runs to the edge after which every period stays within 4% of the settled period,
       measured by benches/clock_measure.py with known-answer tests (a burst, a late settle, a dead
       oscillator, both orders of two bursts). A case with vref at 0 V counts clk_out's crossings.
     - startup; startup_no_vref (project row); tests/test_clock_measure.py
     - Met at every corner, and clk_out does not move with vref absent (README's results table).
   * - L3
     - ct_ref's 35 um MIM held the mirror's regulated drain, and through its follower the common gate, to
       vss, so 20 mV of ripple at 20 MHz moved single periods by -5.4% to +6.4% at tt.
     - breaks hold under supply noise
     - The capacitor goes to vdd, so the mirror's gate follows the supply above the regulation loop's
       crossover. The loop margins stay above 61 degrees.
     - supply_ripple (project row)
     - Met at every corner under 20 mV at 3 MHz and 20 MHz and +50 mV and -50 mV steps with 1 ns edges
       (README's results table).
   * - L4
     - Hold with ten seeds at 1.62 V has a mean - 3 sigma of -5.1% at fast and 125 C.
     - yield about 97% at the hold limit
     - The cause was traced to the comparators' trip point (design notes, Hold under mismatch). Three
       attempts either missed or cost range_code0, so none is adopted.
     - hold_mismatch (project row)
     - Not met at slow or fast, pending with its figures and its attempts (signoff/pending).
   * - L5
     - A reference clock that never toggles leaves code 32 and done low for ever, and a reference twice too
       fast ends at code 0 with done high.
     - silent failure of a boot clock
     - Supervision in ct_cal: a watchdog, a plausibility check of the final code and count, and the
       fallback code with done and fail (T2 below).
     - watchdog_time (project row); logic_supervision (project row)
     - Met. A reference stuck from reset gives the fallback code, done and fail, and a reference twice too
       fast or too slow gives the same through the plausibility check on the tt curve (logic bench), but not
       at every corner (datasheet, Failure behaviour).
   * - L6
     - ``make test`` imports numpy, scipy, matplotlib and pytest, which only .ci/run installed.
     - a fresh machine fails ``make test``
     - ``make test`` and ``make sim`` install requirements.txt where a package is missing.
     - .ci/run, which calls ``make test`` with an empty HOME
     - Met in the CI run recorded in the README.
   * - T1
     - Once ct_ref is extracted, the stability bench's alter of its break resistor and the jitter bench's
       read of its resistors' noise name nothing, and the stability row fails at every corner.
     - breaks CI
     - pg and sfo are ports of ct_ref, the break resistor sits in cold_tick.spice between them, the loop
       bench injects there, and the string's noise is read on ct_ref's schematic by ``dr_string_noise`` in
       ``make review``.
     - stability with ct_ref extracted; ``make review``
     - Met with every reference block extracted (README's results table). The string's resistors give 0.84% (res_high_po) and 0.15% (res_generic_po) of the
       charging current's noise from 10 kHz to 100 MHz at tt on the schematic, and no flicker noise.

Review of the plan for supervision and tracking
-----------------------------------------------

The plan for supervision and tracking was reviewed in the same way before it was built. T2 to T5 are its
findings, and T6 and T7 later ones. Their runs are the logic bench (Icarus, ct_cal inside the behavioural
view of cold_tick), the watchdog bench on transistors and the model bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 16 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - T2
     - A watchdog on the window's own count never runs with a reference stuck from reset. Counting from the
       arm to twice the target trips falsely at fast, and a 17-bit counter never reaches twice a target of
       131072 or more.
     - supervision silent or false
     - The watchdog counts from the arm in two parts: `window` an oscillator period up to the opening edge,
       then one a period, each part tripping at the target, in a 19-bit counter (design notes, Watchdog
       time at slow). target runs from 32 to 262143 and window from 1 to 255, and anything outside is
       refused at once with the fallback code.
     - watchdog_time (project row); logic bench cases reference stuck, stopping mid-search, target and
       window at 0 and at their maximum
     - Met. fail rises 2.50 µs, 3.32 µs and 1.95 µs after reset at tt, slow and fast (watchdog bench of the
       final CI run), and no case of the logic bench trips falsely.
   * - T3
     - With the logic clock gated between tracking windows, clk_ref is seen only through synchronisers on
       the gated clock, so the interval never ends.
     - tracking dead, or power up 42%
     - ct_cal_interval counts the interval on clk_ref itself and toggles a request that a two-flop
       synchroniser on the free-running clock turns into one window. The interval is counted in windows,
       at least 64 (design notes, Unit of the tracking interval).
     - logic bench tracking cases; power by mode in the datasheet
     - Met in the logic bench. Tracking at the minimum interval adds 0.012 to 0.024 mW to ct_cal's 0.080 mW
       between windows, 2% to 4% of the analog 0.607 mW (``make flow-power`` on the final CI run's routed
       result, datasheet, Power by mode).
   * - T4
     - A fixed dead band dithers at slow, where both codes around the target are about 1.3% away, or lets
       the error ride past ±1.5% at fast.
     - tracking dithers or drifts
     - A code off the target by more than the trigger (about 1.27%) tries its neighbour and keeps it only
       if it is nearer by the hysteresis (about 0.24%).
     - tracking (project row, model); logic bench cases tracking at constant frequency and over a drift
     - Met. The code held over 100 windows at constant frequency at slow and followed a drift of 8%
       (logic bench), and the model's ramps stay within ±1.28% at tt, ±1.43% at slow and +1.28% at fast with
       the trigger raised to about 1.27% (final CI run; design notes, Tracking's trial code at slow).
   * - T5
     - A tracking window that fails would drive the fallback code, -24% at slow and +28% at fast.
     - breaks hold
     - A failed tracking window keeps the last code, reverting a trial, raises fail, and the next window
       that closes clears it. The fallback is driven only after a failed first trim.
     - logic bench case reference stopping during tracking
     - Met in the logic bench. A reference that stops between tracking windows starts no window, so fail
       stays low and the code is held (datasheet, Failure behaviour).
   * - T6
     - clk_ref high at reset release opened the first window on the synchroniser's reset value, so code 32
       counted short (trim +7.73% off at fast).
     - breaks lock
     - A window waits until its synchroniser has sampled.
     - lock_reference_high; logic bench
     - Met (README).
   * - T7
     - Five datasheet statements claimed more than the circuit does (supervision beyond tt, code changes near
       an edge, hold at fs, a slowly ramping vref, re-enable at slow).
     - misleads users
     - Each states its condition, and failing cases read as failing.
     - datasheet
     - Documents only.

Corner crossings
----------------

Each block's shortest run was made once outside CI at the crossings that the ranges allow, with
``make review`` on 2026-12-23. The power runs take the whole circuit (code 22 held) with ct_core extracted in
the same run, and it oscillated at every crossing. The ``dr_`` decks take the leaf cells from their schematics,
because they read devices inside the blocks. These runs were made before the reference blocks were drawn and
were not rerun in this work.

.. list-table::
   :header-rows: 1

   * - crossing
     - run
     - result
   * - ss, -40 C, 1.62 V, passives high
     - power (extracted core); dr_headroom; dr_comp_delay
     - 0.413 mW; smallest headroom 0.064 V; t_d 1.78 ns
   * - tt, 27 C, 1.62 V
     - dr_headroom
     - smallest headroom 0.097 V
   * - ff, 125 C, 1.62 V, passives low
     - power (extracted core); dr_headroom; dr_comp_delay
     - 0.667 mW; smallest headroom 0.027 V; t_d 1.33 ns
   * - ss, -40 C, 1.62 V, passives low
     - power (extracted core)
     - 0.550 mW
   * - ff, 125 C, 1.98 V, passives high
     - power (extracted core)
     - 0.654 mW

No block stopped working at a crossing, so no case was added as a row.
