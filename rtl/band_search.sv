// Band search: successive approximation of the bank code, a neighbour check and a reach check.

module band_search #(
  parameter int SHORT_WINDOW = 64,     // SAR windows, reference cycles
  parameter int LONG_WINDOW  = 128,    // neighbour and reach windows
  parameter int READ_DELAY   = 3,      // gate closed this long before cal_count is read
  parameter int CODE_SETTLE  = 4,      // after a code change
  parameter int HOLD_SETTLE  = 32      // after a change of hold level
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        cancel,
  input  logic [22:0] ratio,           // requested N in units of 2^-17
  input  logic [10:0] cal_count,
  output logic [5:0]  band,
  output logic [1:0]  hold,
  output logic        cal_gate,
  output logic        done,            // one-cycle pulse, band holds the result
  output logic        failed,          // one-cycle pulse, out of reach, band parked
  output logic [10:0] last_count
);

  typedef enum logic [1:0] {IDLE, SETTLE, GATE, CLOSED} state_t;
  typedef enum logic [1:0] {SAR, NEAR_SELF, NEAR_OTHER, REACH} phase_t;

  localparam int TIMER_WIDTH = $clog2(LONG_WINDOW + HOLD_SETTLE);

  state_t                 state;
  phase_t                 phase;
  logic [TIMER_WIDTH-1:0] timer;
  logic [5:0]             code;           // bits accepted so far, then the SAR result
  logic [2:0]             bit_index;
  logic                   long_window;
  logic [23:0]            self_count;     // long window, scaled as count

  // COMPARISONS
  // A count is scaled to N in units of 2^-17 (16 N counts in a short window, 32 N
  // in a long one), so the targets keep the whole fraction. The comparisons are
  // registered, so they follow cal_count by one cycle; READ_DELAY leaves room for it.
  logic [23:0] count, target, self_error, other_error;
  logic        above_now, below_now, closer_now, self_above_now, self_below_now;
  logic        above, below, closer, self_above, self_below;

  assign count          = long_window ? {1'b0, cal_count, 12'd0} : {cal_count, 13'd0};
  assign target         = {1'b0, ratio};
  assign above_now      = count > target;
  assign below_now      = count < target;
  assign self_above_now = self_count > target;
  assign self_below_now = self_count < target;
  assign self_error     = self_above_now ? self_count - target : target - self_count;
  assign other_error    = above_now ? count - target : target - count;
  assign closer_now     = other_error < self_error;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {above, below, closer, self_above, self_below} <= '0;
    end else begin
      {above, below, closer, self_above, self_below} <=
        {above_now, below_now, closer_now, self_above_now, self_below_now};
    end
  end

  logic [5:0] sar_code, chosen_code;
  logic       chosen_above, chosen_below;

  assign sar_code     = above ? band : code;
  assign chosen_code  = closer ? band : code;
  assign chosen_above = closer ? above : self_above;
  assign chosen_below = closer ? below : self_below;

  // SEQUENCE
  task automatic open_window(input logic [5:0] next_band, input logic long_next,
                             input int settle);
    band        <= next_band;
    long_window <= long_next;
    timer       <= TIMER_WIDTH'(settle - 1);
    state       <= SETTLE;
  endtask

  // Code 0 is the highest frequency and code 63 the lowest. Reach is judged at
  // the hold level that moves the end code furthest towards the request.
  task automatic finish(input logic [5:0] final_code, input logic final_below, input logic final_above);
    if (final_code == 6'd0 && final_below) begin
      phase <= REACH;
      hold  <= 2'd2;
      open_window(final_code, 1'b1, HOLD_SETTLE);
    end else if (final_code == 6'd63 && final_above) begin
      phase <= REACH;
      hold  <= 2'd3;
      open_window(final_code, 1'b1, HOLD_SETTLE);
    end else begin
      band  <= final_code;
      done  <= 1'b1;
      state <= IDLE;
    end
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      phase       <= SAR;
      timer       <= '0;
      code        <= '0;
      bit_index   <= '0;
      long_window <= 1'b0;
      self_count  <= '0;
      band        <= 6'd32;
      hold        <= 2'd1;
      cal_gate    <= 1'b0;
      done        <= 1'b0;
      failed      <= 1'b0;
      last_count  <= '0;
    end else begin
      done   <= 1'b0;
      failed <= 1'b0;

      if (cancel) begin
        state    <= IDLE;
        hold     <= 2'd1;
        cal_gate <= 1'b0;
      end else begin
        case (state)
          IDLE: begin
            if (start) begin
              phase     <= SAR;
              code      <= '0;
              bit_index <= 3'd5;
              hold      <= 2'd1;
              open_window(6'd32, 1'b0, CODE_SETTLE);
            end
          end

          SETTLE: begin
            if (timer == '0) begin
              cal_gate <= 1'b1;
              timer    <= TIMER_WIDTH'((long_window ? LONG_WINDOW : SHORT_WINDOW) - 1);
              state    <= GATE;
            end else begin
              timer <= timer - 1'b1;
            end
          end

          GATE: begin
            if (timer == '0) begin
              cal_gate <= 1'b0;
              timer    <= TIMER_WIDTH'(READ_DELAY - 1);
              state    <= CLOSED;
            end else begin
              timer <= timer - 1'b1;
            end
          end

          CLOSED: begin
            if (timer != '0) begin
              timer <= timer - 1'b1;
            end else begin
              last_count <= cal_count;
              case (phase)
                SAR: begin
                  code <= sar_code;
                  if (bit_index == 3'd0) begin
                    phase <= NEAR_SELF;
                    open_window(sar_code, 1'b1, CODE_SETTLE);
                  end else begin
                    bit_index <= bit_index - 1'b1;
                    open_window(sar_code | (6'd1 << (bit_index - 1'b1)), 1'b0, CODE_SETTLE);
                  end
                end

                NEAR_SELF: begin
                  self_count <= count;
                  if (above && code != 6'd63) begin
                    phase <= NEAR_OTHER;
                    open_window(code + 1'b1, 1'b1, CODE_SETTLE);
                  end else if (below && code != 6'd0) begin
                    phase <= NEAR_OTHER;
                    open_window(code - 1'b1, 1'b1, CODE_SETTLE);
                  end else begin
                    finish(code, below, above);
                  end
                end

                NEAR_OTHER: begin
                  finish(chosen_code, chosen_below, chosen_above);
                end

                REACH: begin
                  hold <= 2'd1;
                  if ((hold == 2'd2 && !below) || (hold == 2'd3 && !above)) begin
                    done  <= 1'b1;
                    state <= IDLE;
                  end else begin
                    failed <= 1'b1;
                    state  <= IDLE;
                  end
                end
              endcase
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
