// trim search, supervision and tracking on the oscillator clock
// count = rising plus falling edges in one window, in half periods
// a higher code gives a lower frequency
module ct_cal #(
  parameter int COUNT_WIDTH = 17  // at most 17
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        clk_ref,
  input  logic [17:0] target,
  input  logic [7:0]  window,
  input  logic [5:0]  fallback,
  input  logic        track,
  input  logic [7:0]  interval,
  output logic [5:0]  code,
  output logic        done,
  output logic        fail
);

  localparam logic [5:0] CODE_START = 6'd32;
  localparam logic [17:0] TARGET_MIN = 18'd32;
  localparam logic [7:0] INTERVAL_MIN = 8'd64;

  typedef enum logic [2:0] {
    IDLE,
    FLUSH,
    MEASURE,
    SUM,
    DIFFER,
    COMPARE,
    DECIDE
  } step_t;

  typedef enum logic [2:0] {
    SEARCH,
    CODE_ZERO,
    HOLD,
    TRACK_CURRENT,
    TRACK_TRIAL
  } task_t;

  logic gated_clk;
  logic falling_clk;
  logic reset_meta, reset;
  logic enable_meta, enable_sync;
  logic enable_clear_n;

  step_t step;
  task_t job;
  logic [2:0] bit_index;
  logic [1:0] flush_left;
  logic arm;
  logic trimmed;
  logic trial_up;
  logic kept_any, dropped_any;
  logic [17:0] kept_distance, dropped_distance;
  logic rising_waiting, rising_level, rising_open, rising_closed;
  logic falling_closed, falling_closed_seen;
  logic open_seen;
  logic [COUNT_WIDTH-1:0] rising_count, falling_count, falling_held;
  logic saturated;
  logic [COUNT_WIDTH:0] sum;
  logic [17:0] distance_held;
  logic at_least_held;
  logic beyond_trigger, not_nearer;
  logic [18:0] margin;
  logic [18:0] watch;
  logic [5:0] code_state;

  logic wake_meta, wake_sync, wake_last, wake;
  logic serve;

  // the clock runs through a search or a tracking window and stops in between
  ct_cal_clock_gate gate (
    .clk(clk),
    .enable(job != HOLD || !done || wake),
    .gated_clk(gated_clk)
  );

  assign falling_clk = !gated_clk;

  // active high inside: a two-state simulator starts it released, and an
  // rst_n fall, or a clk rise while rst_n is low, resets everything
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b1;
      reset <= 1'b1;
    end else begin
      reset_meta <= 1'b0;
      reset <= reset_meta;
    end
  end

  // en low clears at once, as the clock stops with it
  assign enable_clear_n = en & rst_n;

  always_ff @(posedge gated_clk or negedge enable_clear_n) begin
    if (!enable_clear_n) begin
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
    end else begin
      enable_meta <= 1'b1;
      enable_sync <= enable_meta;
    end
  end

  // tracking interval, counted on the reference itself
  logic tracking_on;
  logic tracking_request;

  assign tracking_on = done && trimmed && track;

  ct_cal_interval interval_timer (
    .clk_ref(clk_ref),
    .rst_n(rst_n),
    .tracking_on(tracking_on),
    .window(window),
    .interval(interval < INTERVAL_MIN ? INTERVAL_MIN : interval),
    .request(tracking_request)
  );

  // wake request on the free-running clock, which opens the gate until the request is served
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      wake_meta <= 1'b0;
      wake_sync <= 1'b0;
      wake_last <= 1'b0;
      wake <= 1'b0;
    end else begin
      wake_meta <= tracking_request;
      wake_sync <= wake_meta;
      wake_last <= wake_sync;
      if (wake_sync != wake_last) wake <= 1'b1;
      else if (serve) wake <= 1'b0;
    end
  end

  assign serve = job == HOLD && wake;

  ct_cal_window #(.COUNT_WIDTH(COUNT_WIDTH)) rising_window (
    .clk(gated_clk),
    .reset(reset),
    .clk_ref(clk_ref),
    .window(window),
    .arm(arm),
    .follow(1'b0),
    .level_in(1'b0),
    .waiting(rising_waiting),
    .level(rising_level),
    .open(rising_open),
    .closed(rising_closed),
    .count(rising_count)
  );

  // armed once the rising window has sampled the reference,
  // so both open on the same reference edge
  ct_cal_window #(.COUNT_WIDTH(COUNT_WIDTH)) falling_window (
    .clk(falling_clk),
    .reset(reset),
    .clk_ref(clk_ref),
    .window(window),
    .arm(rising_waiting),
    .follow(1'b1),
    .level_in(rising_level),
    .waiting(),
    .level(),
    .open(),
    .closed(falling_closed),
    .count(falling_count)
  );

  // distances
  logic [18:0] above;
  logic [17:0] below;
  logic [17:0] distance;
  logic at_least_target;
  logic [22:0] distance_times_25;
  logic [17:0] trigger;
  logic [17:0] hysteresis;
  logic configured;
  logic tripped;

  // sum and target both fit 18 bits, so the distance does too
  assign above = 19'(sum) - 19'(target);
  assign below = target - 18'(sum);
  assign at_least_target = !above[18];

  // a saturated count only says fast, so it reads as farthest from the target
  assign distance = saturated ? '1 : above[18] ? below : above[17:0];

  // about 1.27%, so that a trial code at slow, one step of 2.6% away, stays within 1.5% of the target
  assign trigger = (target >> 7) + (target >> 8) + (target >> 10);
  assign hysteresis = (target >> 9) + (target >> 11);

  // while tracking, kept_distance holds the current code's distance less the hysteresis, so that a
  // neighbour is kept only when nearer by the hysteresis
  assign margin = 19'(distance_held) - 19'(hysteresis);
  assign configured = target >= TARGET_MIN && window != 8'd0;

  // watchdog: 2 target / window half periods to the opening edge, then 2 target in the window
  assign tripped = watch >= 19'(target);

  // final code of the search, from the distances that the search itself measured
  logic [5:0] searched_code;
  logic [17:0] searched_distance;
  logic neighbour_nearer;
  logic chosen;

  assign neighbour_nearer = dropped_any && dropped_distance < kept_distance;
  assign searched_code = neighbour_nearer ? code + 6'd1 : code;
  assign searched_distance = neighbour_nearer ? dropped_distance : kept_distance;
  assign distance_times_25 = (23'(kept_distance) << 4) + (23'(kept_distance) << 3) + 23'(kept_distance);

  // held as code xor 32, so an all-zero start reads 32
  assign code = code_state ^ CODE_START;

  // short count clears the bit under test
  logic [5:0] search_next;

  always_comb begin
    search_next = code;
    if (!at_least_held) search_next[bit_index] = 1'b0;
    if (bit_index != 3'd0) search_next[bit_index - 3'd1] = 1'b1;
  end

  always_ff @(posedge gated_clk or posedge reset) begin
    if (reset) begin
      step <= IDLE;
      job <= SEARCH;
      bit_index <= 3'd5;
      flush_left <= '0;
      code_state <= '0;
      arm <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
      trimmed <= 1'b0;
      trial_up <= 1'b0;
      kept_any <= 1'b0;
      dropped_any <= 1'b0;
      kept_distance <= '0;
      dropped_distance <= '0;
      falling_closed_seen <= 1'b0;
      open_seen <= 1'b0;
      falling_held <= '0;
      saturated <= 1'b0;
      sum <= '0;
      distance_held <= '0;
      at_least_held <= 1'b0;
      beyond_trigger <= 1'b0;
      not_nearer <= 1'b0;
      chosen <= 1'b0;
      watch <= '0;
    end else if (!enable_sync && (job == SEARCH || job == CODE_ZERO)) begin
      // en fell before done: the search starts again from bit 5
      step <= IDLE;
      job <= SEARCH;
      bit_index <= 3'd5;
      code_state <= '0;
      arm <= 1'b0;
      kept_any <= 1'b0;
      dropped_any <= 1'b0;
      watch <= '0;
    end else if (!enable_sync && step != FLUSH && (job == TRACK_CURRENT || job == TRACK_TRIAL)) begin
      // en fell in a tracking window: back to the last code, and wait for the next window
      if (job == TRACK_TRIAL) code_state <= (trial_up ? code - 6'd1 : code + 6'd1) ^ CODE_START;
      step <= IDLE;
      job <= HOLD;
      arm <= 1'b0;
      watch <= '0;
    end else begin
      falling_closed_seen <= falling_closed;
      open_seen <= rising_open;
      case (step)
        IDLE: begin
          if (job == SEARCH) begin
            if (configured) begin
              arm <= 1'b1;
              watch <= '0;
              step <= MEASURE;
            end else begin
              code_state <= fallback ^ CODE_START;
              done <= 1'b1;
              fail <= 1'b1;
              job <= HOLD;
            end
          end else if (serve) begin
            if (trimmed && track) begin
              flush_left <= 2'd3;
              job <= TRACK_CURRENT;
              step <= FLUSH;
            end
          end
        end

        // the synchronisers hold samples from before the gate closed
        FLUSH: begin
          if (flush_left != 2'd0) flush_left <= flush_left - 2'd1;
          else begin
            arm <= 1'b1;
            watch <= '0;
            step <= MEASURE;
          end
        end

        MEASURE: begin
          if (rising_closed && falling_closed_seen) begin
            falling_held <= falling_count;
            step <= SUM;
          end else if (tripped) begin
            arm <= 1'b0;
            step <= IDLE;
            case (job)
              SEARCH, CODE_ZERO: begin
                code_state <= fallback ^ CODE_START;
                done <= 1'b1;
                fail <= 1'b1;
                job <= HOLD;
              end
              default: begin
                if (job == TRACK_TRIAL) code_state <= (trial_up ? code - 6'd1 : code + 6'd1) ^ CODE_START;
                fail <= 1'b1;
                job <= HOLD;
              end
            endcase
          end else begin
            // the count restarts at the opening edge
            if (rising_open && !open_seen) watch <= '0;
            else watch <= watch + (rising_open ? 19'd1 : 19'(window));
          end
        end

        // a closed window holds its count until it is disarmed
        SUM: begin
          sum <= {1'b0, rising_count} + {1'b0, falling_held};
          saturated <= rising_count == '1 || falling_held == '1;
          arm <= 1'b0;
          step <= DIFFER;
        end

        // the distance is held for a cycle, to keep the subtraction out of the decision's path
        DIFFER: begin
          distance_held <= distance;
          at_least_held <= at_least_target;
          step <= COMPARE;
        end

        // tracking's comparisons, also held for a cycle before the code moves
        COMPARE: begin
          beyond_trigger <= distance_held > trigger;
          not_nearer <= distance_held >= kept_distance;
          step <= DECIDE;
        end

        default: begin
          step <= MEASURE;
          arm <= 1'b1;
          watch <= '0;
          case (job)
            SEARCH: begin
              if (at_least_held) begin
                kept_any <= 1'b1;
                kept_distance <= distance_held;
              end else begin
                dropped_any <= 1'b1;
                dropped_distance <= distance_held;
              end
              code_state <= search_next ^ CODE_START;
              if (bit_index != 3'd0) bit_index <= bit_index - 3'd1;
              else if (!(kept_any || at_least_held)) job <= CODE_ZERO;
              else begin
                step <= IDLE;
                arm <= 1'b0;
                job <= HOLD;
              end
            end
            CODE_ZERO: begin
              kept_any <= 1'b1;
              kept_distance <= distance_held;
              step <= IDLE;
              arm <= 1'b0;
              job <= HOLD;
            end
            TRACK_CURRENT: begin
              fail <= 1'b0;
              kept_distance <= margin[18] ? '0 : margin[17:0];
              if (beyond_trigger && (at_least_held ? code != 6'd63 : code != 6'd0)) begin
                code_state <= (at_least_held ? code + 6'd1 : code - 6'd1) ^ CODE_START;
                trial_up <= at_least_held;
                job <= TRACK_TRIAL;
              end else begin
                step <= IDLE;
                arm <= 1'b0;
                job <= HOLD;
              end
            end
            default: begin
              // the neighbour is kept only when nearer by the hysteresis
              if (not_nearer)
                code_state <= (trial_up ? code - 6'd1 : code + 6'd1) ^ CODE_START;
              step <= IDLE;
              arm <= 1'b0;
              job <= HOLD;
            end
          endcase
        end
      endcase

      // the search's last choice, then its plausibility a cycle later
      if (step == IDLE && job == HOLD && !done && !chosen) begin
        chosen <= 1'b1;
        code_state <= searched_code ^ CODE_START;
        kept_distance <= searched_distance;
      end
      if (step == IDLE && job == HOLD && !done && chosen) begin
        done <= 1'b1;
        if (code == 6'd0 || code == 6'd63 || distance_times_25 > 23'(target)) begin
          code_state <= fallback ^ CODE_START;
          fail <= 1'b1;
        end else begin
          trimmed <= 1'b1;
        end
      end
    end
  end

endmodule

// own clock edges over `window` reference periods, opening on the first reference
// edge of either kind after the arm and closing on the same kind
module ct_cal_window #(
  parameter int COUNT_WIDTH = 17
) (
  input  logic                   clk,
  input  logic                   reset,
  input  logic                   clk_ref,
  input  logic [7:0]             window,
  input  logic                   arm,
  input  logic                   follow,
  input  logic                   level_in,
  output logic                   waiting,
  output logic                   level,
  output logic                   open,
  output logic                   closed,
  output logic [COUNT_WIDTH-1:0] count
);

  typedef enum logic [2:0] {
    IDLE,
    WAIT_LEVEL,
    WAIT_EDGE,
    OPEN,
    CLOSED
  } window_t;

  window_t state;
  logic reference_meta, reference_sync, reference_last;
  logic [2:0] sampled;
  logic [7:0] periods_left;

  // sampled marks the stages that hold the reference rather than their reset value
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      reference_meta <= 1'b0;
      reference_sync <= 1'b0;
      reference_last <= 1'b0;
      sampled <= '0;
    end else begin
      reference_meta <= clk_ref;
      reference_sync <= reference_meta;
      reference_last <= reference_sync;
      sampled <= {sampled[1:0], 1'b1};
    end
  end

  // a follower is armed by the leader's sample of the level before the edge; its own
  // samples half a period either side of it also count as that level
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      state <= IDLE;
      waiting <= 1'b0;
      level <= 1'b0;
      periods_left <= '0;
      count <= '0;
    end else if (!arm) begin
      state <= IDLE;
      waiting <= 1'b0;
      level <= 1'b0;
      periods_left <= '0;
      count <= '0;
    end else begin
      case (state)
        // A reference already high at reset release would read as a rising edge against the reset
        // value and open a short window, so the window waits until every stage holds a sample.
        IDLE: begin
          if (sampled[2] && !follow) begin
            state <= WAIT_EDGE;
            waiting <= 1'b1;
            level <= reference_sync;
          end else if (sampled[2]) begin
            level <= level_in;
            if (reference_sync == level_in) begin
              state <= WAIT_EDGE;
              waiting <= 1'b1;
            end else if (reference_last == level_in) begin
              state <= OPEN;
              waiting <= 1'b1;
              periods_left <= window;
            end else state <= WAIT_LEVEL;
          end
        end
        WAIT_LEVEL: begin
          if (reference_sync == level) begin
            state <= WAIT_EDGE;
            waiting <= 1'b1;
          end
        end
        WAIT_EDGE: begin
          if (reference_sync != level) begin
            state <= OPEN;
            periods_left <= window;
          end
        end
        OPEN: begin
          if (count != '1) count <= count + 1'b1;
          if (reference_sync != level && reference_last == level) begin
            if (periods_left <= 8'd1) state <= CLOSED;
            else periods_left <= periods_left - 8'd1;
          end
        end
        default: ;
      endcase
    end
  end

  assign open = state == OPEN || state == CLOSED;
  assign closed = state == CLOSED;

endmodule

// tracking interval on the reference clock: a toggle every `interval` windows while tracking is on
module ct_cal_interval (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       tracking_on,
  input  logic [7:0] window,
  input  logic [7:0] interval,
  output logic       request
);

  logic reset_meta, reset;
  logic on_meta, on_sync;
  logic [7:0] periods, windows;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b1;
      reset <= 1'b1;
    end else begin
      reset_meta <= 1'b0;
      reset <= reset_meta;
    end
  end

  always_ff @(posedge clk_ref or posedge reset) begin
    if (reset) begin
      on_meta <= 1'b0;
      on_sync <= 1'b0;
      periods <= '0;
      windows <= '0;
      request <= 1'b0;
    end else begin
      on_meta <= tracking_on;
      on_sync <= on_meta;
      if (!on_sync) begin
        periods <= '0;
        windows <= '0;
      end else if (periods + 8'd1 < window) begin
        periods <= periods + 8'd1;
      end else begin
        periods <= '0;
        if (windows + 8'd1 < interval) windows <= windows + 8'd1;
        else begin
          windows <= '0;
          request <= !request;
        end
      end
    end
  end

endmodule

// latch and and gate, so a flow can map it to an integrated clock gate
module ct_cal_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gated_clk = clk & enable_latched;

endmodule
