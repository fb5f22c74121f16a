// trim search on the oscillator clock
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
  output logic [5:0]  code,
  output logic        done
);

  localparam logic [5:0] CODE_START = 6'd32;

  typedef enum logic [2:0] {
    REARM,
    MEASURE,
    SUM,
    COMPARE,
    DECIDE,
    HOLD
  } sequencer_t;

  typedef enum logic [1:0] {
    SEARCH,
    SEARCHED,
    NEIGHBOUR
  } phase_t;

  logic gated_clk;
  logic falling_clk;
  logic reset_meta, reset;
  logic enable_meta, enable_sync;
  logic enable_clear_n;

  sequencer_t state;
  phase_t phase;
  logic [2:0] bit_index;
  logic arm;
  logic toward_lower;
  logic rising_past_low, rising_closed, falling_closed, falling_closed_seen;
  logic [COUNT_WIDTH-1:0] rising_count, falling_count, falling_count_held;
  logic [COUNT_WIDTH:0] sum;
  logic [17:0] searched_distance;
  logic [5:0] code_state;

  // clock stops once done; reset reopens the gate
  ct_cal_clock_gate gate (
    .clk(clk),
    .enable(!done),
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

  ct_cal_window #(.COUNT_WIDTH(COUNT_WIDTH)) rising_window (
    .clk(gated_clk),
    .reset(reset),
    .clk_ref(clk_ref),
    .window(window),
    .arm(arm),
    .follow(1'b0),
    .past_low(rising_past_low),
    .closed(rising_closed),
    .count(rising_count)
  );

  // armed once the rising window has seen the reference low,
  // so both open on the same reference edge
  ct_cal_window #(.COUNT_WIDTH(COUNT_WIDTH)) falling_window (
    .clk(falling_clk),
    .reset(reset),
    .clk_ref(clk_ref),
    .window(window),
    .arm(rising_past_low),
    .follow(1'b1),
    .past_low(),
    .closed(falling_closed),
    .count(falling_count)
  );

  logic [18:0] above;
  logic [17:0] below;
  logic [17:0] distance;
  logic at_least_target;
  logic [5:0] search_code;

  // sum and target both fit 18 bits, so the distance does too
  assign above = 19'(sum) - 19'(target);
  assign below = target - 18'(sum);

  // held as code xor 32, so an all-zero start reads 32
  assign code = code_state ^ CODE_START;

  // short count clears the bit under test
  always_comb begin
    search_code = code;
    if (!at_least_target) search_code[bit_index] = 1'b0;
    if (bit_index != 3'd0) search_code[bit_index - 3'd1] = 1'b1;
  end

  always_ff @(posedge gated_clk or posedge reset) begin
    if (reset) begin
      state <= REARM;
      phase <= SEARCH;
      bit_index <= 3'd5;
      code_state <= '0;
      arm <= 1'b0;
      done <= 1'b0;
      toward_lower <= 1'b0;
      falling_closed_seen <= 1'b0;
      falling_count_held <= '0;
      sum <= '0;
      at_least_target <= 1'b0;
      distance <= '0;
      searched_distance <= '0;
    end else if (!enable_sync) begin
      state <= REARM;
      phase <= SEARCH;
      bit_index <= 3'd5;
      code_state <= '0;
      arm <= 1'b0;
    end else begin
      falling_closed_seen <= falling_closed;
      case (state)
        REARM: begin
          arm <= 1'b1;
          state <= MEASURE;
        end
        MEASURE: begin
          if (rising_closed && falling_closed_seen) begin
            falling_count_held <= falling_count;
            state <= SUM;
          end
        end
        SUM: begin
          sum <= {1'b0, rising_count} + {1'b0, falling_count_held};
          state <= COMPARE;
        end
        COMPARE: begin
          at_least_target <= !above[18];
          // a saturated count only says fast, so it reads as farthest from the target
          if (rising_count == '1 || falling_count_held == '1) distance <= '1;
          else distance <= above[18] ? below : above[17:0];
          state <= DECIDE;
        end
        DECIDE: begin
          arm <= 1'b0;
          state <= REARM;
          case (phase)
            SEARCH: begin
              code_state <= search_code ^ CODE_START;
              if (bit_index == 3'd0) phase <= SEARCHED;
              else bit_index <= bit_index - 3'd1;
            end
            SEARCHED: begin
              searched_distance <= distance;
              if (distance != '0 && at_least_target && code != 6'd63) begin
                code_state <= (code + 6'd1) ^ CODE_START;
                toward_lower <= 1'b1;
                phase <= NEIGHBOUR;
              end else if (!at_least_target && code != 6'd0) begin
                code_state <= (code - 6'd1) ^ CODE_START;
                toward_lower <= 1'b0;
                phase <= NEIGHBOUR;
              end else begin
                done <= 1'b1;
                state <= HOLD;
              end
            end
            default: begin
              // a tie keeps the searched code
              if (distance >= searched_distance) begin
                code_state <= (toward_lower ? code - 6'd1 : code + 6'd1) ^ CODE_START;
              end
              done <= 1'b1;
              state <= HOLD;
            end
          endcase
        end
        default: ;
      endcase
    end
  end

endmodule

// own clock edges over `window` reference periods,
// opening only on a reference edge after the arm
module ct_cal_window #(
  parameter int COUNT_WIDTH = 17
) (
  input  logic                   clk,
  input  logic                   reset,
  input  logic                   clk_ref,
  input  logic [7:0]             window,
  input  logic                   arm,
  input  logic                   follow,
  output logic                   past_low,
  output logic                   closed,
  output logic [COUNT_WIDTH-1:0] count
);

  typedef enum logic [2:0] {
    IDLE,
    WAIT_LOW,
    WAIT_HIGH,
    OPEN,
    CLOSED
  } window_t;

  window_t state;
  logic reference_meta, reference_sync, reference_last;
  logic [7:0] periods_left;

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      reference_meta <= 1'b0;
      reference_sync <= 1'b0;
      reference_last <= 1'b0;
    end else begin
      reference_meta <= clk_ref;
      reference_sync <= reference_meta;
      reference_last <= reference_sync;
    end
  end

  // a follower is armed by the leader's low sample; its own samples half a
  // period either side of it also count as that low
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      state <= IDLE;
      past_low <= 1'b0;
      periods_left <= '0;
      count <= '0;
    end else if (!arm) begin
      state <= IDLE;
      past_low <= 1'b0;
      periods_left <= '0;
      count <= '0;
    end else begin
      case (state)
        IDLE: begin
          if (!follow) state <= WAIT_LOW;
          else if (!reference_sync) begin
            state <= WAIT_HIGH;
            past_low <= 1'b1;
          end else if (!reference_last) begin
            state <= OPEN;
            past_low <= 1'b1;
            periods_left <= window;
          end else state <= WAIT_LOW;
        end
        WAIT_LOW: begin
          if (!reference_sync) begin
            state <= WAIT_HIGH;
            past_low <= 1'b1;
          end
        end
        WAIT_HIGH: begin
          if (reference_sync) begin
            state <= OPEN;
            periods_left <= window;
          end
        end
        OPEN: begin
          if (count != '1) count <= count + 1'b1;
          if (reference_sync && !reference_last) begin
            if (periods_left <= 8'd1) state <= CLOSED;
            else periods_left <= periods_left - 8'd1;
          end
        end
        default: ;
      endcase
    end
  end

  assign closed = state == CLOSED;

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
