// Power-up trim of the LUCAI oscillator by binary search on the divided clock against the reference.
`timescale 1ns/1ps

module lucai_trim #(
  parameter int WAIT_CYCLES = 48,    // bias and amplitude settle, REF possibly late
  parameter int SETTLE_CYCLES = 3,   // after each code change
  parameter int WINDOW_CYCLES = 64,
  parameter int TARGET = 192,        // 75 MHz over 64 cycles of 25 MHz
  parameter int BITS = 5
) (
  input  logic            clk_ref,
  input  logic            rst_n,
  input  logic            clk_div,
  output logic            osc_en,
  output logic [BITS-1:0] code,
  output logic            done
);

  localparam int COUNT_BITS = 9;     // 511 counts is 1.6 GHz at the oscillator
  localparam int RESET_STAGES = 2;
  localparam int STEP_CYCLES = 1 + SETTLE_CYCLES + WINDOW_CYCLES;
  localparam int TIMER_BITS = $clog2(WAIT_CYCLES > STEP_CYCLES ? WAIT_CYCLES : STEP_CYCLES);

  typedef enum logic [1:0] {WAIT, SEARCH, FINISHED} state_t;

  // RESET RELEASE
  // The power-on reset lets go at any time against REF, so its release is synchronised. Its two
  // cycles count towards the wait.
  logic [RESET_STAGES-1:0] reset_sync;
  logic                    ref_rst_n;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[RESET_STAGES-2:0], 1'b1};
  end

  assign ref_rst_n = reset_sync[RESET_STAGES-1];

  // REFERENCE DOMAIN
  state_t                  state;
  logic [TIMER_BITS-1:0]   timer;
  logic [BITS-1:0]         bit_mask;  // bit under trial, one-hot
  logic [BITS-1:0]         kept;
  logic                    window;
  logic [COUNT_BITS-1:0]   count;     // from the divided-clock domain, read while stopped
  logic                    have_fast, have_slow;
  logic [COUNT_BITS-1:0]   count_fast, count_slow;

  logic fast;
  assign fast = count > COUNT_BITS'(TARGET);

  // Nearer of the two bounding codes. The upper one is measured unless the search kept every bit;
  // at code 0 the lower one never was, so code 1 is taken only when its own count is within half
  // the code-0 step (about 3 counts) of the target.
  function automatic logic [BITS-1:0] nearest(input logic [BITS-1:0] lower,
                                              input logic have_lower, input logic [COUNT_BITS-1:0] lower_count,
                                              input logic have_upper, input logic [COUNT_BITS-1:0] upper_count);
    if (!have_upper)
      return lower;
    if (!have_lower)
      return (COUNT_BITS'(TARGET) - upper_count <= 3) ? lower + 1'b1 : lower;
    return (lower_count - COUNT_BITS'(TARGET) <= COUNT_BITS'(TARGET) - upper_count) ? lower : lower + 1'b1;
  endfunction

  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      state      <= WAIT;
      timer      <= '0;
      bit_mask   <= '0;
      kept       <= '0;
      code       <= '0;
      window     <= 1'b0;
      osc_en     <= 1'b0;
      done       <= 1'b0;
      have_fast  <= 1'b0;
      have_slow  <= 1'b0;
      count_fast <= '0;
      count_slow <= '0;
    end else begin
      osc_en <= 1'b1;
      timer  <= timer + 1'b1;

      case (state)
        WAIT:
          if (timer == TIMER_BITS'(WAIT_CYCLES - RESET_STAGES - 1)) begin
            state    <= SEARCH;
            timer    <= '0;
            bit_mask <= BITS'(1) << (BITS - 1);
            code     <= BITS'(1) << (BITS - 1);
          end

        SEARCH: begin
          // The window opens after the settling cycles and closes one cycle before the decision. The
          // counter stops two divided-clock cycles after it closes, and the count must then reach
          // the decision flops within that reference cycle. With the routed delays this needs every
          // code that the search tries to run above about 480 MHz, and at every corner crossing
          // those codes run above 500 MHz.
          if (timer == TIMER_BITS'(SETTLE_CYCLES - 1))
            window <= 1'b1;
          if (timer == TIMER_BITS'(STEP_CYCLES - 2))
            window <= 1'b0;

          if (timer == TIMER_BITS'(STEP_CYCLES - 1)) begin
            timer <= '0;
            if (fast) begin
              kept       <= kept | bit_mask;
              have_fast  <= 1'b1;
              count_fast <= count;
            end else begin
              have_slow  <= 1'b1;
              count_slow <= count;
            end

            bit_mask <= bit_mask >> 1;
            if (bit_mask[0]) begin
              state <= FINISHED;
              done  <= 1'b1;
              if (fast)
                code <= nearest(kept | bit_mask, 1'b1, count, have_slow, count_slow);
              else
                code <= nearest(kept, have_fast, count_fast, 1'b1, count);
            end else begin
              code <= (fast ? kept | bit_mask : kept) | (bit_mask >> 1);
            end
          end
        end

        default:
          timer <= timer;
      endcase
    end
  end

  // DIVIDED-CLOCK DOMAIN
  logic window_meta, window_sync;

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      window_meta <= 1'b0;
      window_sync <= 1'b0;
    end else begin
      window_meta <= window;
      window_sync <= window_meta;
    end
  end

  // The count restarts on the window's first synchronised edge and saturates, so that a runaway
  // clock still reads as too fast.
  logic window_last;

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      window_last <= 1'b0;
      count       <= '0;
    end else begin
      window_last <= window_sync;
      if (window_sync && !window_last)
        count <= COUNT_BITS'(1);
      else if (window_sync && count != '1)
        count <= count + 1'b1;
    end
  end

endmodule
