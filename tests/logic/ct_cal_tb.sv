`timescale 1fs / 1fs

module ct_cal_tb;

  // times in fs
  localparam longint REFERENCE_1MHZ = 64'd1_000_000_000;
  localparam longint REFERENCE_PLUS_2PCT = 64'd980_392_157;
  localparam longint REFERENCE_MINUS_2PCT = 64'd1_020_408_163;
  localparam longint REFERENCE_32KHZ = 64'd30_517_578_125;
  localparam longint REFERENCE_TIE = 64'd999_363_000;
  localparam longint REFERENCE_4MHZ = 64'd250_000_000;
  localparam longint RELEASE_DELAY = 64'd50_000_000;

  // the oscillator starts this long after a reference edge; with the tie curve's 244 ps grid
  // no oscillator edge can then meet a reference edge, so its counts are exact
  localparam longint OSCILLATOR_PHASE = 64'd15_250;

  localparam int COUNT_TOP = 131071;  // 2**17 - 1, each counter
  localparam int SUM_TOP = 2 * COUNT_TOP;
  localparam int TARGET_MAX = 262143;  // 2**18 - 1
  localparam int INTERVAL_LEAST = 64;  // windows, also for an interval of 0
  localparam int TRIM_FALLBACK = 45;  // no trim case lands on it
  localparam longint TIME_LIMIT = 64'd1_000_000_000_000_000;  // about twice the whole run

  typedef enum int {
    UNDISTURBED,
    ENABLE_DURING_SEARCH,
    ENABLE_AFTER_DONE,
    RESET_DURING_SEARCH
  } disturbance_t;

  logic clk;
  logic clk_ref = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  logic [17:0] target = 18'd2048;
  logic [7:0] window = 8'd32;
  logic [5:0] fallback = TRIM_FALLBACK[5:0];
  logic track = 1'b0;
  logic [7:0] interval = 8'd0;
  logic [5:0] code;
  logic done;
  logic fail;

  longint reference_period = REFERENCE_1MHZ;
  bit reference_stopped = 1'b0;
  longint period [0:63];
  string cases_dir;
  int failures = 0;
  int supervision_failures = 0;

  int history [0:255];
  int history_length = 0;
  int code_changes = 0;
  longint last_change = 0;

  int requests = 0;
  int request_code [$];
  real request_scale [$];
  int fail_rises = 0;

  cold_tick #(
    .CORNER("tt"),
    .START_DELAY(OSCILLATOR_PHASE)
  ) dut (
    .en(en),
    .rst_n(rst_n),
    .clk_ref(clk_ref),
    .target(target),
    .window(window),
    .fallback(fallback),
    .track(track),
    .interval(interval),
    .clk_out(clk),
    .code(code),
    .done(done),
    .fail(fail)
  );

  // reference clock, held at its level while stopped
  always begin
    #(reference_period - reference_period / 2) if (!reference_stopped) clk_ref = 1'b1;
    #(reference_period / 2) if (!reference_stopped) clk_ref = 1'b0;
  end

  always @(code) begin
    code_changes++;
    last_change = $time;
    if (history_length < 256) begin
      history[history_length] = code;
      history_length++;
    end
  end

  // tracking requests after done, each with the code held from the window before
  always @(dut.calibration.tracking_request) begin
    if (done === 1'b1 && !$isunknown(dut.calibration.tracking_request)) begin
      requests++;
      request_code.push_back(code);
      request_scale.push_back(dut.frequency_scale);
    end
  end

  always @(posedge fail) fail_rises++;

  // a hung case ends the run before the figures are printed
  initial begin
    #(TIME_LIMIT);
    $display("ct_cal_tb: stopped at the time limit of %0d fs", TIME_LIMIT);
    $finish;
  end

  // curve file
  function automatic bit load_curve(input string name);
    string line;
    int file, entry, found, fields;
    real period_ps;
    bit seen [0:63];

    file = $fopen({cases_dir, "/", name}, "r");
    if (file == 0) return 1'b0;
    foreach (seen[c]) seen[c] = 1'b0;
    found = 0;
    while ($fgets(line, file)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      fields = $sscanf(line, "%d %f", entry, period_ps);
      if (fields != 2 || entry < 0 || entry > 63 || period_ps <= 0.0 || seen[entry]) begin
        $fclose(file);
        return 1'b0;
      end
      period[entry] = longint'(period_ps * 1000.0);
      seen[entry] = 1'b1;
      found++;
    end
    $fclose(file);
    return found == 64;
  endfunction

  // the view's own table for a corner's curve, which must equal the file, or else the file's periods
  task automatic use_curve(input string name, output bit same);
    string corner;
    corner = "";
    if (name == "curve_tt.txt") corner = "tt";
    if (name == "curve_slow.txt") corner = "slow";
    if (name == "curve_fast.txt") corner = "fast";
    same = 1'b1;
    if (corner != "") begin
      dut.use_corner(corner);
      foreach (period[c]) if (longint'(dut.period_ps[c] * 1000.0) != period[c]) same = 1'b0;
    end else begin
      foreach (period[c]) dut.period_ps[c] = real'(period[c]) / 1000.0;
    end
  endtask

  // expected code, from the curve alone
  function automatic longint half_periods(input int code_value, input longint reference, input int periods);
    return 2 * periods * reference / period[code_value];
  endfunction

  function automatic bit exact_count(input int code_value, input longint reference, input int periods);
    return (2 * periods * reference) % period[code_value] == 0;
  endfunction

  // a measured count is the whole count either side of the ideal one, and exact when that is whole
  function automatic longint distance_low(input int code_value, input longint reference, input int periods,
                                          input longint target_count);
    longint count, low;
    count = half_periods(code_value, reference, periods);
    low = count >= target_count ? count - target_count : target_count - count;
    if (!exact_count(code_value, reference, periods) && count + 1 <= target_count) low = low - 1;
    return low;
  endfunction

  function automatic longint distance_high(input int code_value, input longint reference, input int periods,
                                           input longint target_count);
    longint count, high;
    count = half_periods(code_value, reference, periods);
    high = count >= target_count ? count - target_count : target_count - count;
    if (!exact_count(code_value, reference, periods) && count >= target_count) high = high + 1;
    return high;
  endfunction

  // nearest code in frequency (counts scale with it), a tie going to the searched code, which is
  // the one still at or above the target. Each neighbour is also accepted where the two distances
  // can come out in either order once each count is rounded to a whole half period.
  task automatic expected_codes(input longint reference, input int periods, input int target_count,
                                output int nearest, output logic [63:0] accepted);
    real count, distance, best;
    int neighbour;

    nearest = 0;
    best = 1.0e30;
    for (int c = 0; c < 64; c++) begin
      count = 2.0 * periods * reference / period[c];
      distance = count >= target_count ? count - target_count : target_count - count;
      if (distance < best - 1.0e-6 || (distance <= best + 1.0e-6 && count >= target_count)) begin
        best = distance;
        nearest = c;
      end
    end

    accepted = '0;
    accepted[nearest] = 1'b1;
    for (int side = -1; side <= 1; side += 2) begin
      neighbour = nearest + side;
      if (neighbour < 0 || neighbour > 63) continue;
      if (distance_low(neighbour, reference, periods, target_count)
            < distance_high(nearest, reference, periods, target_count)
          || (distance_low(neighbour, reference, periods, target_count)
                == distance_high(nearest, reference, periods, target_count)
              && !(exact_count(neighbour, reference, periods) && exact_count(nearest, reference, periods))))
        accepted[neighbour] = 1'b1;
    end
  endtask

  // saturation setting: the shortest window in which code 0 overflows one counter by 1%, and a
  // target just above the first code that does not. The search then ends on a saturated code and
  // the neighbour check must move off it, where a wrapping counter would land on code 0.
  task automatic saturation_setting(input longint reference, output int periods, output int target_count,
                                    output int near_top_count);
    longint span, count, gap;
    int first_clear;
    bit clear_of_top;

    periods = 0;
    target_count = 0;
    near_top_count = 0;
    for (int w = 1; w <= 255; w++) begin
      span = w * reference;
      if (span / period[0] <= COUNT_TOP + COUNT_TOP / 100) continue;
      first_clear = -1;
      clear_of_top = 1'b1;
      for (int c = 0; c < 64; c++) begin
        count = span / period[c];
        if (count < COUNT_TOP - 8) begin
          first_clear = c;
          break;
        end
        if (count <= COUNT_TOP + 8) clear_of_top = 1'b0;
      end
      if (!clear_of_top || first_clear <= 0) continue;
      gap = SUM_TOP - half_periods(first_clear, reference, w);
      if (gap < 16) continue;
      periods = w;
      target_count = half_periods(first_clear, reference, w) + 1 + gap / 4;
      near_top_count = half_periods(first_clear, reference, w) + (gap * 7) / 8;
      break;
    end
  endtask

  // restart check: the code passes through 32 and then moves to 16 or 48 on the bit 5 decision
  function automatic bit restarted_from_bit_5();
    for (int i = 0; i < history_length - 1; i++)
      if (history[i] == 32) return history[i + 1] == 16 || history[i + 1] == 48;
    return 1'b0;
  endfunction

  task automatic wait_reference(input int count);
    repeat (count) @(posedge clk_ref);
  endtask

  // rst_n rises release_delay after a rising reference edge, at the start and after a reset pulse
  task automatic run_case(input string name, input string curve, input longint reference,
                          input int target_count, input int periods, input disturbance_t disturbance,
                          input longint release_delay = 0);
    int nearest;
    logic [63:0] accepted;
    longint deadline;
    bit pass, same;
    string note;
    logic [5:0] held;

    en = 1'b0;
    rst_n = 1'b0;
    note = "";
    reference_stopped = 1'b0;
    track = 1'b0;
    interval = 8'd0;
    fallback = TRIM_FALLBACK[5:0];
    dut.frequency_scale = 1.0;

    if (!load_curve(curve)) begin
      failures++;
      $display("%s: fail, cannot read %s/%s", name, cases_dir, curve);
      return;
    end
    use_curve(curve, same);

    // oscillator starts just after a reference edge
    target = target_count[17:0];
    window = periods[7:0];
    reference_period = reference;
    wait_reference(3);
    en = 1'b1;
    wait_reference(2);
    #(release_delay);
    rst_n = 1'b1;
    code_changes = 0;
    deadline = $time + 64'd16 * (periods + 4) * reference;

    expected_codes(reference, periods, target_count, nearest, accepted);
    pass = 1'b1;
    if (!same) begin
      pass = 1'b0;
      note = ", the view's table differs from the file";
    end

    // disturbance partway into the third measurement
    if (disturbance == ENABLE_DURING_SEARCH || disturbance == RESET_DURING_SEARCH) begin
      while (code_changes < 2 && $time < deadline) wait_reference(1);
      wait_reference(periods / 2 + 1);
      if (code === 6'd32 || done !== 1'b0) begin
        pass = 1'b0;
        note = {note, ", search not under way when disturbed"};
      end
      history_length = 0;
      if (disturbance == ENABLE_DURING_SEARCH) begin
        en = 1'b0;
        wait_reference(3);
        en = 1'b1;
      end else begin
        rst_n = 1'b0;
        wait_reference(3);
        #(release_delay);
        if (code !== 6'd32 || done !== 1'b0) begin
          pass = 1'b0;
          note = {note, ", not cleared in reset"};
        end
        rst_n = 1'b1;
      end
    end

    while (done !== 1'b1 && $time < deadline) wait_reference(1);

    if (disturbance == ENABLE_DURING_SEARCH || disturbance == RESET_DURING_SEARCH) begin
      if (!restarted_from_bit_5()) begin
        pass = 1'b0;
        note = {note, ", no restart from code 32"};
      end
    end

    // en falling after done must leave the code held
    if (disturbance == ENABLE_AFTER_DONE && done === 1'b1) begin
      held = code;
      en = 1'b0;
      wait_reference(3);
      en = 1'b1;
      wait_reference(periods + 4);
      if (code !== held || done !== 1'b1) begin
        pass = 1'b0;
        note = {note, ", code not held after en fell"};
      end
    end

    if (done !== 1'b1) begin
      pass = 1'b0;
      note = {note, ", done never rose"};
    end
    if (fail !== 1'b0) begin
      pass = 1'b0;
      note = {note, ", fail high"};
    end
    if (!is_expected(accepted)) pass = 1'b0;

    if (!pass) failures++;
    $display("%s: %s, code %0d, expected %s%s", name, pass ? "pass" : "fail", code, expected_text(accepted), note);
  endtask

  // supervision cases

  function automatic string outputs();
    return $sformatf("code %0d, done %b, fail %b", code, done, fail);
  endfunction

  function automatic string microseconds(input longint time_fs);
    return $sformatf("%.2f us", real'(time_fs) / 1.0e9);
  endfunction

  function automatic string span(input longint earliest, input longint latest);
    if (earliest == 0) return $sformatf("within %s", microseconds(latest));
    return $sformatf("after %s to %s", microseconds(earliest), microseconds(latest));
  endfunction

  function automatic string expected_text(input logic [63:0] accepted);
    string text;
    int left;
    text = "";
    left = $countones(accepted);
    for (int c = 0; c < 64; c++) begin
      if (!accepted[c]) continue;
      left--;
      text = {text, $sformatf("%0d", c), left > 1 ? ", " : left == 1 ? " or " : ""};
    end
    return text;
  endfunction

  function automatic bit is_expected(input logic [63:0] accepted);
    return !$isunknown(code) && accepted[code] === 1'b1;
  endfunction

  task automatic report(input string name, input bit pass, input string found, input string expected);
    if (!pass) supervision_failures++;
    $display("%s: %s, %s, expected %s", name, pass ? "pass" : "fail", found, expected);
  endtask

  // waits by time, as a stopped reference has no edges
  task automatic start_trim(input string curve, input longint reference, input int target_count, input int periods,
                            input int fallback_code, input bit tracking, input bit stuck, output bit ready);
    en = 1'b0;
    rst_n = 1'b0;
    reference_stopped = 1'b0;
    track = tracking;
    interval = 8'd0;
    fallback = fallback_code[5:0];
    target = target_count[17:0];
    window = periods[7:0];
    reference_period = reference;
    dut.frequency_scale = 1.0;
    ready = load_curve(curve);
    if (ready) use_curve(curve, ready);
    #(3 * reference);
    if (stuck) begin
      if (clk_ref !== 1'b0) @(negedge clk_ref);
      reference_stopped = 1'b1;
    end
    en = 1'b1;
    #(2 * reference);
    rst_n = 1'b1;
    code_changes = 0;
    fail_rises = 0;
  endtask

  // code follows done through an assign, so it is read a step later
  task automatic wait_done(input longint limit);
    fork
      wait (done === 1'b1);
      #(limit);
    join_any
    disable fork;
    #1;
  endtask

  task automatic wait_fail(input logic level, input longint limit);
    fork
      wait (fail === level);
      #(limit);
    join_any
    disable fork;
  endtask

  task automatic wait_code(input int value, input bit equal, input longint limit);
    fork
      wait ((code === value[5:0]) == equal);
      #(limit);
    join_any
    disable fork;
  endtask

  task automatic wait_request(input longint limit, output bit seen);
    int counted;
    counted = requests;
    fork
      wait (requests != counted);
      #(limit);
    join_any
    disable fork;
    seen = requests != counted;
  endtask

  function automatic longint search_time(input longint reference, input int periods);
    return 64'd16 * (periods + 4) * reference;
  endfunction

  function automatic longint interval_time(input longint reference, input int periods);
    return longint'(INTERVAL_LEAST) * periods * reference;
  endfunction

  function automatic int trigger_of(input int target_count);
    return (target_count >> 7) + (target_count >> 8) + (target_count >> 10);
  endfunction

  function automatic int hysteresis_of(input int target_count);
    return (target_count >> 9) + (target_count >> 11);
  endfunction

  // nearest code with the frequency scaled, for the tracking checks
  function automatic int nearest_scaled(input longint reference, input int periods, input int target_count,
                                        input real scale);
    real count, distance, best;
    int nearest;
    nearest = 0;
    best = 1.0e30;
    for (int c = 0; c < 64; c++) begin
      count = 2.0 * periods * reference * scale / period[c];
      distance = count >= target_count ? count - target_count : target_count - count;
      if (distance < best) begin
        best = distance;
        nearest = c;
      end
    end
    return nearest;
  endfunction

  function automatic longint scaled_period(input int code_value);
    return longint'(real'(period[code_value]) / dut.frequency_scale);
  endfunction

  localparam int SEARCH_TARGET = 2048;
  localparam int SEARCH_PERIODS = 32;

  // fallback, done and fail, a span after reset release given in cycles of code 32, or else within a search
  task automatic fallback_case(input string name, input string curve, input longint reference, input int target_count,
                               input int periods, input int fallback_code, input bit stuck, input int earliest_cycles,
                               input int latest_cycles);
    bit ready, pass;
    longint released, taken, earliest, latest;
    string note;

    start_trim(curve, reference, target_count, periods, fallback_code, 1'b0, stuck, ready);
    earliest = earliest_cycles * period[32];
    latest = latest_cycles > 0 ? latest_cycles * period[32] : search_time(reference, periods);
    released = $time;
    wait_done(latest);
    taken = $time - released;
    #(reference);
    pass = ready && code === fallback_code[5:0] && done === 1'b1 && fail === 1'b1
           && taken >= earliest && taken <= latest;
    note = "";
    if (!ready) note = ", curve unreadable or the view's table differs";
    report(name, pass, $sformatf("%s after %s%s", outputs(), microseconds(taken), note),
           $sformatf("code %0d, done 1, fail 1 %s", fallback_code, span(earliest, latest)));
  endtask

  task automatic reference_stops_mid_search(input string name, input int fallback_code);
    bit ready, pass;
    longint armed, earliest, latest, taken;
    int measured;

    start_trim("curve_tt.txt", REFERENCE_1MHZ, SEARCH_TARGET, SEARCH_PERIODS, fallback_code, 1'b0, 1'b0, ready);
    fork
      wait (code_changes >= 2 || done === 1'b1);
      #(search_time(REFERENCE_1MHZ, SEARCH_PERIODS));
    join_any
    disable fork;
    armed = last_change;
    measured = code;
    #((SEARCH_PERIODS / 2 + 1) * REFERENCE_1MHZ);
    pass = ready && done === 1'b0;
    @(posedge clk_ref);
    reference_stopped = 1'b1;

    // the window opens within half a reference period and a few cycles of the arm, then counts 2 target half periods
    earliest = SEARCH_TARGET * period[measured];
    latest = REFERENCE_1MHZ / 2 + (SEARCH_TARGET + 16) * period[measured];
    wait_done(armed + latest - $time + REFERENCE_1MHZ);
    taken = $time - armed;
    pass = pass && code === fallback_code[5:0] && done === 1'b1 && fail === 1'b1
           && taken >= earliest && taken <= latest;
    report(name, pass, $sformatf("%s, %s after code %0d was armed", outputs(), microseconds(taken), measured),
           $sformatf("code %0d, done 1, fail 1 %s", fallback_code, span(earliest, latest)));
  endtask

  task automatic trim_case(input string name, input string curve, input longint reference, input int target_count,
                           input int periods);
    bit ready, pass;
    int nearest;
    logic [63:0] accepted;

    start_trim(curve, reference, target_count, periods, TRIM_FALLBACK, 1'b0, 1'b0, ready);
    wait_done(search_time(reference, periods));
    expected_codes(reference, periods, target_count, nearest, accepted);
    pass = ready && is_expected(accepted) && done === 1'b1 && fail === 1'b0;
    report(name, pass, outputs(), $sformatf("code %s, done 1, fail 0", expected_text(accepted)));
  endtask

  // plausibility at the ends of the range, with the target matched by the end code itself
  task automatic range_end_case(input string name, input int end_code, input int fallback_code);
    if (!load_curve("curve_tt.txt")) begin
      report(name, 1'b0, "no curve", $sformatf("curve_tt.txt in %s", cases_dir));
      return;
    end
    fallback_case(name, "curve_tt.txt", REFERENCE_1MHZ, int'(half_periods(end_code, REFERENCE_1MHZ, SEARCH_PERIODS)),
                  SEARCH_PERIODS, fallback_code, 1'b0, 0, 0);
  endtask

  // plausibility in the gap curve's jump: a target between its codes is 6.6% from both, and one
  // 3% below the faster side's count keeps that code
  localparam int GAP_CODE = 32;

  task automatic gap_case(input string name, input bit between, input int fallback_code);
    longint faster, slower;
    if (!load_curve("curve_gap.txt")) begin
      report(name, 1'b0, "no curve", $sformatf("curve_gap.txt in %s", cases_dir));
      return;
    end
    faster = half_periods(GAP_CODE - 1, REFERENCE_1MHZ, SEARCH_PERIODS);
    slower = half_periods(GAP_CODE, REFERENCE_1MHZ, SEARCH_PERIODS);
    if (between)
      fallback_case(name, "curve_gap.txt", REFERENCE_1MHZ, int'((faster + slower) / 2), SEARCH_PERIODS, fallback_code,
                    1'b0, 0, 0);
    else
      trim_case(name, "curve_gap.txt", REFERENCE_1MHZ, int'(real'(faster) / 1.03), SEARCH_PERIODS);
  endtask

  // trim with tracking on; the code found, or -1 when the trim missed
  task automatic trim_for_tracking(input string curve, input longint reference, input int target_count,
                                   input int periods, input int fallback_code, output int trimmed, output string note);
    bit ready;
    int nearest;
    logic [63:0] accepted;

    start_trim(curve, reference, target_count, periods, fallback_code, 1'b1, 1'b0, ready);
    wait_done(search_time(reference, periods));
    expected_codes(reference, periods, target_count, nearest, accepted);
    trimmed = code;
    note = "";
    if (!ready) note = ", curve unreadable or the view's table differs";
    else if (done !== 1'b1 || fail !== 1'b0 || !is_expected(accepted))
      note = $sformatf(", trim gave %s against %s", outputs(), expected_text(accepted));
    if (note != "") trimmed = -1;
    requests = 0;
    request_code.delete();
    request_scale.delete();
    fail_rises = 0;
  endtask

  // tracking cases run with a 16 us window, so that a tracking window comes every 1 ms
  localparam int TRACK_TARGET = 1024;
  localparam int TRACK_PERIODS = 16;

  // the frequency rises by one code's step, so the next slower code becomes the nearest
  task automatic reference_stops_in_tracking(input string name, input int fallback_code);
    int trimmed;
    string note;
    bit seen, pass;
    longint tried, taken, earliest, latest, step_period;

    trim_for_tracking("curve_tt.txt", REFERENCE_1MHZ, TRACK_TARGET, TRACK_PERIODS, fallback_code, trimmed, note);
    if (trimmed < 0 || trimmed >= 63) begin
      report(name, 1'b0, outputs(), {"a trim to start from", note});
      return;
    end
    dut.frequency_scale = real'(period[trimmed + 1]) / real'(period[trimmed]);
    step_period = scaled_period(trimmed + 1);

    wait_request(2 * interval_time(REFERENCE_1MHZ, TRACK_PERIODS), seen);
    wait_code(trimmed, 1'b0, 4 * TRACK_PERIODS * REFERENCE_1MHZ);
    tried = $time;
    pass = seen && code === 6'(trimmed + 1);
    if (!pass) note = {note, $sformatf(", no trial of code %0d", trimmed + 1)};

    // stopped high, halfway into the trial window
    #((TRACK_PERIODS / 2) * REFERENCE_1MHZ);
    @(posedge clk_ref);
    reference_stopped = 1'b1;
    earliest = TRACK_TARGET * step_period;
    latest = REFERENCE_1MHZ / 2 + (TRACK_TARGET + 16) * step_period;
    wait_fail(1'b1, tried + latest - $time + REFERENCE_1MHZ);
    taken = $time - tried;
    if (!(fail === 1'b1 && taken >= earliest && taken <= latest)) begin
      pass = 1'b0;
      note = {note, $sformatf(", fail %b after %s", fail, microseconds(taken))};
    end
    #(REFERENCE_1MHZ);
    if (!(code === 6'(trimmed) && done === 1'b1 && fail === 1'b1)) begin
      pass = 1'b0;
      note = {note, $sformatf(", after the trip %s", outputs())};
    end

    // restart: the next tracking window clears fail and moves to the nearer code
    reference_stopped = 1'b0;
    wait_fail(1'b0, 3 * interval_time(REFERENCE_1MHZ, TRACK_PERIODS));
    if (fail !== 1'b0) begin
      pass = 1'b0;
      note = {note, ", fail not cleared after the restart"};
    end
    wait_code(trimmed + 1, 1'b1, 4 * TRACK_PERIODS * REFERENCE_1MHZ);
    #(4 * TRACK_PERIODS * REFERENCE_1MHZ);
    if (!(code === 6'(trimmed + 1) && done === 1'b1 && fail === 1'b0)) pass = 1'b0;

    report(name, pass, $sformatf("trim %0d, trip %s after the trial began, then %s%s", trimmed, microseconds(taken),
                                 outputs(), note),
           $sformatf("code %0d, done 1, fail 1 %s, then code %0d, done 1, fail 0", trimmed, span(earliest, latest),
                     trimmed + 1));
  endtask

  task automatic reset_during_tracking(input string name, input int fallback_code);
    int trimmed, nearest;
    logic [63:0] accepted;
    string note;
    bit seen, pass;

    trim_for_tracking("curve_tt.txt", REFERENCE_1MHZ, TRACK_TARGET, TRACK_PERIODS, fallback_code, trimmed, note);
    expected_codes(REFERENCE_1MHZ, TRACK_PERIODS, TRACK_TARGET, nearest, accepted);
    pass = trimmed >= 0;

    wait_request(2 * interval_time(REFERENCE_1MHZ, TRACK_PERIODS), seen);
    #((TRACK_PERIODS / 2 + 2) * REFERENCE_1MHZ);
    if (!seen || dut.calibration.arm !== 1'b1) begin
      pass = 1'b0;
      note = {note, ", no tracking window under way when reset"};
    end
    rst_n = 1'b0;
    #(3 * REFERENCE_1MHZ);
    if (!(code === 6'd32 && done === 1'b0 && fail === 1'b0)) begin
      pass = 1'b0;
      note = {note, $sformatf(", in reset %s", outputs())};
    end
    rst_n = 1'b1;
    wait_done(search_time(REFERENCE_1MHZ, TRACK_PERIODS));
    if (!(is_expected(accepted) && done === 1'b1 && fail === 1'b0)) begin
      pass = 1'b0;
      note = {note, $sformatf(", trim after reset gave %s", outputs())};
    end

    // tracking again, and the code held
    trimmed = code;
    requests = 0;
    wait_request(2 * interval_time(REFERENCE_1MHZ, TRACK_PERIODS), seen);
    #(4 * TRACK_PERIODS * REFERENCE_1MHZ);
    if (!(seen && code === 6'(trimmed) && fail === 1'b0)) begin
      pass = 1'b0;
      note = {note, ", no tracking window after the new trim"};
    end
    report(name, pass, {outputs(), note},
           $sformatf("code 32, done 0, fail 0 in reset, then code %s, done 1, fail 0 and tracking",
                     expected_text(accepted)));
  endtask

  task automatic enable_during_tracking(input string name, input int fallback_code);
    int trimmed;
    string note;
    bit seen, pass;

    trim_for_tracking("curve_tt.txt", REFERENCE_1MHZ, TRACK_TARGET, TRACK_PERIODS, fallback_code, trimmed, note);
    if (trimmed < 0 || trimmed >= 63) begin
      report(name, 1'b0, outputs(), {"a trim to start from", note});
      return;
    end
    dut.frequency_scale = real'(period[trimmed + 1]) / real'(period[trimmed]);

    wait_request(2 * interval_time(REFERENCE_1MHZ, TRACK_PERIODS), seen);
    wait_code(trimmed, 1'b0, 4 * TRACK_PERIODS * REFERENCE_1MHZ);
    pass = seen && code === 6'(trimmed + 1);
    if (!pass) note = {note, $sformatf(", no trial of code %0d", trimmed + 1)};

    // en low halfway into the trial window; the trial is undone once the clock runs again
    #((TRACK_PERIODS / 2) * REFERENCE_1MHZ);
    en = 1'b0;
    #(3 * REFERENCE_1MHZ);
    en = 1'b1;
    #(3 * REFERENCE_1MHZ);
    if (!(code === 6'(trimmed) && done === 1'b1 && fail === 1'b0)) begin
      pass = 1'b0;
      note = {note, $sformatf(", after en returned %s", outputs())};
    end

    // the next tracking window moves to the nearer code
    wait_request(2 * interval_time(REFERENCE_1MHZ, TRACK_PERIODS), seen);
    wait_code(trimmed + 1, 1'b1, 4 * TRACK_PERIODS * REFERENCE_1MHZ);
    #(4 * TRACK_PERIODS * REFERENCE_1MHZ);
    if (!(seen && code === 6'(trimmed + 1) && done === 1'b1 && fail === 1'b0 && fail_rises == 0)) pass = 1'b0;
    report(name, pass, $sformatf("trim %0d, then %s%s", trimmed, outputs(), note),
           $sformatf("code %0d, done 1, fail 0 after en returned, then code %0d, done 1, fail 0", trimmed,
                     trimmed + 1));
  endtask

  // the target sits between the trimmed code and the next slower one, past the trigger from the
  // trimmed code, and the neighbour is not nearer by the hysteresis with three counts to spare, so
  // every window tries the neighbour and goes back
  task automatic tracking_constant(input string name, input string curve, input int periods, input int windows,
                                   input int fallback_code);
    int trimmed, nearest, target_count, trials, held, lowest, highest;
    logic [63:0] accepted;
    real above, below;
    string note;
    bit seen, pass;

    if (!load_curve(curve)) begin
      report(name, 1'b0, "no curve", $sformatf("%s in %s", curve, cases_dir));
      return;
    end
    // from the code nearest 32 MHz
    expected_codes(REFERENCE_1MHZ, periods, 2 * 32 * periods, nearest, accepted);
    target_count = int'(half_periods(nearest, REFERENCE_1MHZ, periods));
    repeat (3) target_count = int'(half_periods(nearest, REFERENCE_1MHZ, periods)) - trigger_of(target_count) - 2;
    above = 2.0 * periods * REFERENCE_1MHZ / period[nearest] - target_count;
    below = target_count - 2.0 * periods * REFERENCE_1MHZ / period[nearest + 1];
    if (above < trigger_of(target_count) + 1.5 || below + hysteresis_of(target_count) < above + 3.0) begin
      report(name, 1'b0, $sformatf("target %0d, %.1f and %.1f from codes %0d and %0d", target_count, above, below,
                                   nearest, nearest + 1),
             "a target 1.5 counts past the trigger from the trimmed code, the neighbour not nearer by the hysteresis less 3 counts");
      return;
    end

    trim_for_tracking(curve, REFERENCE_1MHZ, target_count, periods, fallback_code, trimmed, note);
    pass = trimmed == nearest;
    held = trimmed;
    code_changes = 0;
    while (requests <= windows) begin
      wait_request(2 * interval_time(REFERENCE_1MHZ, periods), seen);
      if (!seen) break;
    end
    trials = code_changes / 2;
    lowest = 63;
    highest = 0;
    foreach (request_code[i]) begin
      if (request_code[i] != held) pass = 1'b0;
      if (request_code[i] < lowest) lowest = request_code[i];
      if (request_code[i] > highest) highest = request_code[i];
    end
    if (requests <= windows || fail_rises != 0 || trials < windows) pass = 1'b0;
    report(name, pass, $sformatf("target %0d, trim %0d, %0d windows, %0d trials, held codes %0d to %0d, %0d fail rises%s",
                                 target_count, trimmed, requests - 1, trials, lowest, highest, fail_rises, note),
           $sformatf("code %0d held over %0d windows, each with a trial, fail 0", nearest, windows));
  endtask

  // the frequency falls by DRIFT over DRIFT_WINDOWS tracking windows, rises back over as many, then stays
  localparam real DRIFT = 0.08;
  localparam int DRIFT_WINDOWS = 16;
  localparam int SETTLE_WINDOWS = 4;

  task automatic tracking_drift(input string name, input int target_count, input int periods, input int fallback_code);
    int trimmed, nearest, steps, lowest, worst, worst_index, offset, bottom;
    logic [63:0] accepted;
    real scale;
    string note, where;
    bit pass;

    trim_for_tracking("curve_tt.txt", REFERENCE_1MHZ, target_count, periods, fallback_code, trimmed, note);
    expected_codes(REFERENCE_1MHZ, periods, target_count, nearest, accepted);
    pass = trimmed >= 0;

    // the scale moves once a measurement window
    steps = DRIFT_WINDOWS * INTERVAL_LEAST;
    for (int k = 1; k <= 2 * steps + SETTLE_WINDOWS * INTERVAL_LEAST; k++) begin
      if (k <= steps) scale = 1.0 - DRIFT * k / steps;
      else if (k <= 2 * steps) scale = 1.0 - DRIFT * (2 * steps - k) / steps;
      else scale = 1.0;
      dut.frequency_scale = scale;
      #(periods * REFERENCE_1MHZ);
    end

    lowest = 63;
    worst = 0;
    worst_index = -1;
    foreach (request_code[i]) begin
      offset = request_code[i] - nearest_scaled(REFERENCE_1MHZ, periods, target_count, request_scale[i]);
      if (offset < 0) offset = -offset;
      if (offset > worst) begin
        worst = offset;
        worst_index = i;
      end
      if (request_code[i] < lowest) lowest = request_code[i];
    end
    bottom = nearest_scaled(REFERENCE_1MHZ, periods, target_count, 1.0 - DRIFT);
    if (worst > 1 || lowest > bottom + 1 || request_code.size() < 2 * DRIFT_WINDOWS || fail_rises != 0) pass = 1'b0;
    if (!(is_expected(accepted) && done === 1'b1 && fail === 1'b0)) pass = 1'b0;
    where = "";
    if (worst_index >= 0) where = $sformatf(" (window %0d)", worst_index);
    report(name, pass,
           $sformatf("trim %0d, %0d windows, lowest code %0d, worst %0d from the nearest%s, end %s, %0d fail rises%s",
                     trimmed, request_code.size(), lowest, worst, where, outputs(), fail_rises, note),
           $sformatf("every window within 1 of the nearest, lowest code %0d or %0d, end code %s, fail 0",
                     bottom, bottom + 1, expected_text(accepted)));
  endtask

  initial begin
    int saturation_window, saturation_target, saturation_near_top;

    if (!$value$plusargs("cases=%s", cases_dir)) cases_dir = "tests/cases";

    // use case, 1 ms window
    run_case("nominal", "curve_tt.txt", REFERENCE_32KHZ, 62500, 32, UNDISTURBED);

    // 1 MHz reference, 32 us window, 32 MHz
    run_case("corner_tt", "curve_tt.txt", REFERENCE_1MHZ, 2048, 32, UNDISTURBED);
    run_case("corner_slow", "curve_slow.txt", REFERENCE_1MHZ, 2048, 32, UNDISTURBED);
    run_case("corner_fast", "curve_fast.txt", REFERENCE_1MHZ, 2048, 32, UNDISTURBED);
    run_case("reference_plus_2pct", "curve_tt.txt", REFERENCE_PLUS_2PCT, 2048, 32, UNDISTURBED);
    run_case("reference_minus_2pct", "curve_tt.txt", REFERENCE_MINUS_2PCT, 2048, 32, UNDISTURBED);
    run_case("enable_during_search", "curve_tt.txt", REFERENCE_1MHZ, 2048, 32, ENABLE_DURING_SEARCH);
    run_case("enable_after_done", "curve_tt.txt", REFERENCE_1MHZ, 2048, 32, ENABLE_AFTER_DONE);
    run_case("reset_during_search", "curve_tt.txt", REFERENCE_1MHZ, 2048, 32, RESET_DURING_SEARCH);

    // 1 us window on the fast curve, where code 32 runs above 32 MHz, with the reference high for
    // 50 ns when rst_n rises, as in the transistor bench of that case
    run_case("fast_reference_high_at_release", "curve_fast.txt", REFERENCE_1MHZ, 64, 1, UNDISTURBED, RELEASE_DELAY);
    run_case("fast_reset_during_search", "curve_fast.txt", REFERENCE_1MHZ, 64, 1, RESET_DURING_SEARCH, RELEASE_DELAY);

    // 28 MHz in a 50 us window
    run_case("other_target_window", "curve_slow.txt", REFERENCE_1MHZ, 2800, 50, UNDISTURBED);

    // fast curve with one counter past its top at code 0
    if (load_curve("curve_fast.txt")) saturation_setting(REFERENCE_32KHZ, saturation_window, saturation_target, saturation_near_top);
    else saturation_window = 0;
    if (saturation_window == 0) begin
      failures++;
      $display("saturation: fail, no window from the fast curve puts code 0 past the counter's top");
    end else begin
      run_case($sformatf("saturation (window %0d, target %0d)", saturation_window, saturation_target),
               "curve_fast.txt", REFERENCE_32KHZ, saturation_target, saturation_window, UNDISTURBED);
      // a target near the top, where the saturated count reads nearer than the neighbour's
      run_case($sformatf("saturation near the top (window %0d, target %0d)", saturation_window, saturation_near_top),
               "curve_fast.txt", REFERENCE_32KHZ, saturation_near_top, saturation_window, UNDISTURBED);
    end

    // exact tie, both counts whole
    run_case("tie", "curve_tie.txt", REFERENCE_TIE, 2048, 32, UNDISTURBED);

    // watchdog from reset: window per cycle until the opening edge, which never comes
    fallback_case("reference_stuck_low", "curve_tt.txt", REFERENCE_1MHZ, 2048, 32, 41, 1'b1, 2048 / 32, 2048 / 32 + 8);
    reference_stops_mid_search("reference_stops_mid_search", 13);

    // plausibility: every bit dropped, then every bit kept
    fallback_case("reference_twice_fast", "curve_tt.txt", REFERENCE_1MHZ / 2, 2048, 32, 50, 1'b0, 0, 0);
    fallback_case("reference_twice_slow", "curve_tt.txt", 2 * REFERENCE_1MHZ, 2048, 32, 7, 1'b0, 0, 0);

    // configuration check at once; the largest target is past the counters' sum, so the search ends at code 0
    fallback_case("target_zero", "curve_tt.txt", REFERENCE_1MHZ, 0, 32, 41, 1'b0, 0, 8);
    fallback_case("target_max", "curve_tt.txt", REFERENCE_1MHZ, TARGET_MAX, 32, 13, 1'b0, 0, 0);
    fallback_case("window_zero", "curve_tt.txt", REFERENCE_1MHZ, 2048, 0, 50, 1'b0, 0, 8);
    trim_case("window_max", "curve_tt.txt", REFERENCE_4MHZ, 4080, 255);
    range_end_case("search_ends_at_code_0", 0, 7);
    range_end_case("search_ends_at_code_63", 63, 41);
    gap_case("distance_past_4pct", 1'b1, 13);
    gap_case("distance_within_4pct", 1'b0, 0);

    reference_stops_in_tracking("reference_stops_in_tracking", 41);
    reset_during_tracking("reset_during_tracking", 13);
    enable_during_tracking("enable_during_tracking", 50);
    tracking_constant("tracking_constant", "curve_slow.txt", 64, 100, 7);
    tracking_drift("tracking_drift", 512, 8, 41);

    $display("failures = %0d", failures);
    $display("supervision_failures = %0d", supervision_failures);
    $finish;
  end

endmodule
