`timescale 1fs / 1fs

module ct_cal_tb;

  // times in fs
  localparam longint REFERENCE_1MHZ = 64'd1_000_000_000;
  localparam longint REFERENCE_PLUS_2PCT = 64'd980_392_157;
  localparam longint REFERENCE_MINUS_2PCT = 64'd1_020_408_163;
  localparam longint REFERENCE_32KHZ = 64'd30_517_578_125;
  localparam longint REFERENCE_TIE = 64'd999_363_000;

  // the oscillator starts this long after a reference edge; with the tie curve's 244 ps grid
  // no oscillator edge can then meet a reference edge, so its counts are exact
  localparam longint OSCILLATOR_PHASE = 64'd15_250;

  localparam int COUNT_TOP = 131071;  // 2**17 - 1, each counter
  localparam int SUM_TOP = 2 * COUNT_TOP;

  typedef enum int {
    UNDISTURBED,
    ENABLE_DURING_SEARCH,
    ENABLE_AFTER_DONE,
    RESET_DURING_SEARCH
  } disturbance_t;

  logic clk = 1'b0;
  logic clk_ref = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  logic [17:0] target = 18'd2048;
  logic [7:0] window = 8'd32;
  logic [5:0] code;
  logic done;

  longint reference_period = REFERENCE_1MHZ;
  longint period [0:63];
  string cases_dir;
  int failures = 0;

  int history [0:255];
  int history_length = 0;
  int code_changes = 0;

  ct_cal dut (
    .clk(clk),
    .rst_n(rst_n),
    .en(en),
    .clk_ref(clk_ref),
    .target(target),
    .window(window),
    .code(code),
    .done(done)
  );

  // reference clock
  always begin
    #(reference_period - reference_period / 2) clk_ref = 1'b1;
    #(reference_period / 2) clk_ref = 1'b0;
  end

  // oscillator, stopped while en is low as the core is
  always begin
    wait (en === 1'b1);
    #(OSCILLATOR_PHASE);
    while (en === 1'b1) begin
      #(period[code] / 2) clk = 1'b1;
      #(period[code] - period[code] / 2) clk = 1'b0;
    end
  end

  always @(code) begin
    code_changes++;
    if (history_length < 256) begin
      history[history_length] = code;
      history_length++;
    end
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
  // the one still at or above the target. The other neighbour is also accepted where the two
  // distances can come out in either order once each count is rounded to a whole half period.
  task automatic expected_codes(input longint reference, input int periods, input int target_count,
                                output int nearest, output int alternative);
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

    alternative = -1;
    for (int side = -1; side <= 1; side += 2) begin
      neighbour = nearest + side;
      if (neighbour < 0 || neighbour > 63) continue;
      if (distance_low(neighbour, reference, periods, target_count)
            < distance_high(nearest, reference, periods, target_count)
          || (distance_low(neighbour, reference, periods, target_count)
                == distance_high(nearest, reference, periods, target_count)
              && !(exact_count(neighbour, reference, periods) && exact_count(nearest, reference, periods))))
        alternative = neighbour;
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

  task automatic run_case(input string name, input string curve, input longint reference,
                          input int target_count, input int periods, input disturbance_t disturbance);
    int nearest, alternative;
    longint deadline;
    bit pass;
    string note, expected;
    logic [5:0] held;

    en = 1'b0;
    rst_n = 1'b0;
    note = "";

    if (!load_curve(curve)) begin
      failures++;
      $display("%s: fail, cannot read %s/%s", name, cases_dir, curve);
      return;
    end

    // oscillator starts just after a reference edge
    target = target_count[17:0];
    window = periods[7:0];
    reference_period = reference;
    wait_reference(3);
    en = 1'b1;
    wait_reference(2);
    rst_n = 1'b1;
    code_changes = 0;
    deadline = $time + 64'd16 * (periods + 4) * reference;

    expected_codes(reference, periods, target_count, nearest, alternative);
    pass = 1'b1;

    // disturbance partway into the third measurement
    if (disturbance == ENABLE_DURING_SEARCH || disturbance == RESET_DURING_SEARCH) begin
      while (code_changes < 2 && $time < deadline) wait_reference(1);
      wait_reference(periods / 2 + 1);
      if (code === 6'd32 || done !== 1'b0) begin
        pass = 1'b0;
        note = ", search not under way when disturbed";
      end
      history_length = 0;
      if (disturbance == ENABLE_DURING_SEARCH) begin
        en = 1'b0;
        wait_reference(3);
        en = 1'b1;
      end else begin
        rst_n = 1'b0;
        wait_reference(3);
        if (code !== 6'd32 || done !== 1'b0) begin
          pass = 1'b0;
          note = ", not cleared in reset";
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
        note = ", code not held after en fell";
      end
    end

    if (done !== 1'b1) begin
      pass = 1'b0;
      note = {note, ", done never rose"};
    end
    if (!(code === nearest[5:0] || (alternative >= 0 && code === alternative[5:0]))) pass = 1'b0;

    if (alternative < 0) expected = $sformatf("%0d", nearest);
    else if (alternative < nearest) expected = $sformatf("%0d or %0d", alternative, nearest);
    else expected = $sformatf("%0d or %0d", nearest, alternative);

    if (!pass) failures++;
    $display("%s: %s, code %0d, expected %s%s", name, pass ? "pass" : "fail", code, expected, note);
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

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
