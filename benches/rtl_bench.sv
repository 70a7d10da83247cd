// Self-checking testbench of the trim logic around a behavioural model of the divided clock.
`timescale 1ns/1ps

module lucai_osc_model (
  input  logic       enable,
  input  logic [4:0] code,
  output logic       clk_div
);

  // TUNING CURVE
  // Frequency goes as 1/C. The bank adds 2, 4, 7, 14 and 28 units per bit, as on X, and the fixed
  // units put code 31 at 1/1.6 of code 0. Steps then run from 2.2% (code 0 to 1) down to 0.7%.
  localparam real F0_MHZ = 800.0;
  localparam real FIXED_UNITS = 55.0 / 0.6;

  real scale = 1.0;
  real settle_ns = 0.0;   // time constant after a code change, 0 for a step
  real start_ns = 200.0;  // from enable to the first edge

  function automatic int units(input logic [4:0] value);
    units = 2 * value[0] + 4 * value[1] + 7 * value[2] + 14 * value[3] + 28 * value[4];
  endfunction

  function automatic real frequency_mhz(input logic [4:0] value);
    frequency_mhz = scale * F0_MHZ / (1.0 + units(value) / FIXED_UNITS);
  endfunction

  // SETTLING
  real from_mhz, to_mhz, changed_ns;

  function automatic real running_mhz();
    if (settle_ns <= 0.0)
      running_mhz = to_mhz;
    else
      running_mhz = to_mhz + (from_mhz - to_mhz) * $exp(-($realtime - changed_ns) / settle_ns);
  endfunction

  always @(code)
    if (!$isunknown(code)) begin
      from_mhz = running_mhz();
      to_mhz = frequency_mhz(code);
      changed_ns = $realtime;
    end

  // DIVIDED CLOCK
  // The divide-by-8 is taken as ideal, so only its output is modelled. Edges are placed on even
  // picoseconds from a real-valued phase, so the period carries no rounding error from cycle to
  // cycle and never meets a REF edge, which the bench keeps on odd ones.
  real next_ns;

  function automatic real even_ps(input real time_ns);
    even_ps = 0.002 * $rtoi(time_ns * 500.0 + 0.5);
  endfunction

  initial clk_div = 1'b0;

  always begin
    wait (enable === 1'b1);
    #(start_ns);
    from_mhz = frequency_mhz(code);
    to_mhz = from_mhz;
    changed_ns = $realtime;
    next_ns = $realtime;
    while (enable === 1'b1) begin
      next_ns = next_ns + 4.0e3 / running_mhz();
      #(even_ps(next_ns) - $realtime) clk_div = ~clk_div;
    end
    clk_div = 1'b0;
  end

endmodule


module rtl_bench;

  localparam int BITS = 5;
  localparam int CODES = 1 << BITS;
  localparam int TARGET = 192;
  localparam int WAIT = 48;
  localparam int ENABLE_EDGE = 3;     // after the two-stage reset synchroniser
  localparam int SETTLE = 3;
  localparam int WINDOW = 64;
  localparam int STEP = 68;
  localparam int DONE_EDGE = WAIT + BITS * STEP;
  localparam int HOLD = 40;                     // REF cycles checked after done
  localparam real TARGET_MHZ = 600.0;
  localparam real COUNT_MHZ = 3.125;            // one count at the oscillator
  localparam real WINDOW_US = 2.56;
  localparam real REF_HALF_NS = 20.0;
  localparam real SETTLE_NS = 40.0;             // absorbed by the 3 cycles before the window

  // CHECKS
  typedef enum int {RESET_VALUES, EARLY, ENABLE, DONE_TIME, STEP_CODE, PICK, BOUNDS, HOLD_CODE,
                    PREMISE, SETTLED, TIMEOUT, CHECKS} check_t;

  int failures = 0;
  int searches = 0;
  bit flagged [CHECKS];
  string case_name;

  function automatic bit first(input check_t check);
    if (flagged[check])
      return 1'b0;
    flagged[check] = 1'b1;
    failures++;
    return 1'b1;
  endfunction

  // DEVICE AND OSCILLATOR
  logic clk_ref = 1'b0;
  logic ref_on = 1'b1;
  logic rst_n;
  logic clk_div;
  logic osc_en;
  logic [BITS-1:0] code;
  logic done;

  lucai_trim dut (
    .clk_ref(clk_ref),
    .rst_n(rst_n),
    .clk_div(clk_div),
    .osc_en(osc_en),
    .code(code),
    .done(done)
  );

  lucai_osc_model osc (
    .enable(osc_en),
    .code(code),
    .clk_div(clk_div)
  );

  // REFERENCE
  // REF edges sit on odd picoseconds. The bench changes its own inputs 7 ns after a tick.
  event tick;

  initial begin
    #0.001;
    forever begin
      clk_ref = ref_on ? ~clk_ref : 1'b0;
      -> tick;
      #(REF_HALF_NS);
    end
  end

  // EXPECTED SEARCH
  int edges;                                    // REF rising edges since release
  int window_count;
  logic window_open;
  int counts [BITS];
  logic [BITS-1:0] tried [BITS];
  real moving [BITS];                           // relative frequency error as each window opens
  logic [BITS-1:0] kept, expected_code, final_code;

  function automatic logic [BITS-1:0] trial_bit(input int step);
    trial_bit = (BITS'(1) << (BITS - 1)) >> step;
  endfunction

  // Each decision is judged on the code that the logic actually tried, so that one wrong step
  // does not fail the steps after it.
  always @(posedge clk_ref)
    if (rst_n === 1'b1) begin
      edges = edges + 1;
      if (edges == WAIT)
        expected_code = trial_bit(0);

      for (int step = 0; step < BITS; step++) begin
        if (edges == WAIT + SETTLE + step * STEP) begin
          window_open = 1'b1;
          window_count = 0;
          tried[step] = code;
          moving[step] = osc.running_mhz() / osc.to_mhz - 1.0;
        end
        if (edges == WAIT + SETTLE + WINDOW + step * STEP) begin
          window_open = 1'b0;
          counts[step] = window_count;
        end
        if (edges == WAIT + (step + 1) * STEP) begin
          kept = counts[step] > TARGET ? tried[step] : tried[step] & ~trial_bit(step);
          if (step < BITS - 1)
            expected_code = kept | trial_bit(step + 1);
        end
      end
    end

  always @(posedge clk_div)
    if (window_open)
      window_count++;

  // SCOREBOARD
  always @(negedge clk_ref)
    if (rst_n === 1'b0) begin
      if ({osc_en, code, done} !== '0 && first(RESET_VALUES))
        $display("%s: outputs %b %b %b in reset", case_name, osc_en, code, done);
    end else if (rst_n === 1'b1) begin
      if (osc_en !== (edges >= ENABLE_EDGE) && first(ENABLE))
        $display("%s: osc_en %b after REF cycle %0d", case_name, osc_en, edges);
      if (done !== (edges >= DONE_EDGE) && first(DONE_TIME))
        $display("%s: done %b after REF cycle %0d, expected from cycle %0d", case_name, done, edges, DONE_EDGE);

      if (edges < DONE_EDGE) begin
        if (code !== expected_code && first(STEP_CODE))
          $display("%s: code %b after REF cycle %0d, expected %b%s", case_name, code, edges, expected_code,
                   step_history(edges));
      end else if (edges == DONE_EDGE) begin
        final_code = code;
        judge();
      end else if (code !== final_code && first(HOLD_CODE)) begin
        $display("%s: code moved from %b to %b after done, REF cycle %0d", case_name, final_code, code, edges);
      end
    end

  function automatic string step_history(input int edge_count);
    string text = "";
    for (int step = 0; step < BITS; step++)
      if (edge_count >= WAIT + (step + 1) * STEP)
        text = {text, step ? ", " : " after ", $sformatf("%b counted %0d", tried[step], counts[step])};
    return text;
  endfunction

  // PICKED CODE
  // The pick must be one of the two codes that bound the last kept bits, and either the nearest code
  // or within half the local step plus one count of 600 MHz.
  task automatic judge();
    real error, best_error, step_mhz;
    int nearest, lower;

    nearest = 0;
    lower = 0;
    best_error = 1.0e9;
    for (int value = 0; value < CODES; value++) begin
      error = osc.frequency_mhz(value) - TARGET_MHZ;
      if (error < 0.0)
        error = -error;
      if (error < best_error) begin
        best_error = error;
        nearest = value;
      end
      if (osc.frequency_mhz(value) > TARGET_MHZ)
        lower = value;
    end
    if (lower == CODES - 1)
      lower = CODES - 2;
    step_mhz = osc.frequency_mhz(lower) - osc.frequency_mhz(lower + 1);

    if ($isunknown(final_code)) begin
      if (first(PICK))
        $display("%s: unknown code %b at done", case_name, final_code);
      return;
    end

    error = osc.frequency_mhz(final_code) - TARGET_MHZ;
    if (error < 0.0)
      error = -error;
    if (final_code != nearest && error > 0.5 * step_mhz + COUNT_MHZ && first(PICK))
      $display("%s: picked %0d at %.3f MHz, nearest %0d at %.3f MHz, allowed error %.3f MHz", case_name,
               final_code, osc.frequency_mhz(final_code), nearest, osc.frequency_mhz(nearest),
               0.5 * step_mhz + COUNT_MHZ);
    if (final_code != kept && final_code != kept + 1 && first(BOUNDS))
      $display("%s: picked %0d outside the bounding codes %0d and %0d", case_name, final_code, kept, kept + 1);
  endtask

  // ONE SEARCH
  task automatic clear();
    edges = 0;
    window_open = 1'b0;
    window_count = 0;
    kept = '0;
    expected_code = '0;
    final_code = '0;
    for (int step = 0; step < BITS; step++) begin
      counts[step] = -1;
      tried[step] = '0;
      moving[step] = 0.0;
    end
  endtask

  task automatic assert_reset();
    @(tick);
    #7;
    rst_n = 1'b0;
    clear();
    #1;
    if ({osc_en, code, done} !== '0 && first(RESET_VALUES))
      $display("%s: outputs %b %b %b just after reset", case_name, osc_en, code, done);
  endtask

  task automatic release_reset();
    @(tick);
    #7;
    rst_n = 1'b1;
  endtask

  // scale multiplies the tuning curve, ref_delay holds REF off for that many REF periods after release,
  // and a nonzero interrupt asserts reset again after that many REF cycles.
  task automatic search(input real scale, input real settle_ns, input int ref_delay, input int interrupt);
    int limit;

    for (int check = 0; check < CHECKS; check++)
      flagged[check] = 1'b0;
    searches++;

    assert_reset();
    osc.scale = scale;
    osc.settle_ns = settle_ns;
    ref_on = (ref_delay == 0);
    repeat (4) @(tick);
    release_reset();

    if (ref_delay > 0) begin
      repeat (2 * ref_delay) @(tick);
      #7;
      if ({osc_en, code, done} !== '0 && first(EARLY))
        $display("%s: outputs %b %b %b before REF started", case_name, osc_en, code, done);
      ref_on = 1'b1;
    end

    if (interrupt > 0) begin
      wait (edges == interrupt);
      assert_reset();
      repeat (6) @(tick);
      release_reset();
    end

    limit = 2 * (DONE_EDGE + HOLD) + 4;
    while (edges < DONE_EDGE + HOLD && limit > 0) begin
      @(tick);
      limit--;
    end
    if (edges < DONE_EDGE + HOLD && first(TIMEOUT))
      $display("%s: only %0d REF cycles after release", case_name, edges);
  endtask

  // Scale that puts 600 MHz at a fraction of the way from one code to the next, on a log scale
  function automatic real placed(input int value, input real fraction);
    real here, next;
    osc.scale = 1.0;
    here = osc.frequency_mhz(value);
    next = value < CODES - 1 ? osc.frequency_mhz(value + 1) : here;
    placed = TARGET_MHZ / (here ** (1.0 - fraction) * next ** fraction);
  endfunction

  // The step that tried a code, or -1
  function automatic int step_of(input int value);
    step_of = -1;
    for (int step = 0; step < BITS; step++)
      if (counts[step] >= 0 && tried[step] == value)
        step_of = step;
  endfunction

  // CASES
  real fractions [3] = '{0.0, 0.3, 0.7};

  initial begin
    int step, value, target_count;
    real settled;

    // TARGETS ACROSS THE CURVE
    for (value = 0; value < CODES; value++)
      for (int index = 0; index < 3; index++)
        if (value < CODES - 1 || index == 0) begin
          if (index == 0)
            case_name = $sformatf("target at code %0d", value);
          else
            case_name = $sformatf("target at code %0d + %.1f", value, fractions[index]);
          search(placed(value, fractions[index]), 0.0, 0, 0);
        end

    // OUTSIDE THE RANGE
    case_name = "target above code 0";
    search(placed(0, 0.0) / 1.03, 0.0, 0, 0);
    case_name = "target below code 31";
    search(placed(CODES - 1, 0.0) * 1.03, 0.0, 0, 0);

    // DECISION BOUNDARY
    // Exactly 192 and 193 edges of the divided clock fall in a window at 600 and 603.125 MHz, at
    // the MSB step (code 16) and at the LSB step (code 9).
    for (int boundary = 0; boundary < 4; boundary++) begin
      value = boundary < 2 ? 16 : 9;
      target_count = TARGET + boundary % 2;
      case_name = $sformatf("code %0d counting %0d", value, target_count);
      osc.scale = 1.0;
      search(target_count * COUNT_MHZ / osc.frequency_mhz(value), 0.0, 0, 0);
      step = step_of(value);
      if ((step < 0 || counts[step] != target_count) && first(PREMISE))
        $display("%s: code %0d counted %0d", case_name, value, step < 0 ? -1 : counts[step]);
    end

    // FREQUENCY STILL MOVING
    // The frequency still moves when each window opens, yet every window must count within one
    // edge of the settled frequency, with 0.05 of an edge left for the settling itself.
    for (value = 0; value < CODES - 1; value++)
      for (int index = 1; index < 3; index++) begin
        case_name = $sformatf("settling at code %0d + %.1f", value, fractions[index]);
        search(placed(value, fractions[index]), SETTLE_NS, 0, 0);
        if ((moving[0] < 1.0e-3 && moving[0] > -1.0e-3) && first(PREMISE))
          $display("%s: frequency within %.2e of its final value as the first window opened", case_name, moving[0]);
        for (step = 0; step < BITS; step++) begin
          settled = osc.frequency_mhz(tried[step]) / 8.0 * WINDOW_US;
          if ((counts[step] > settled + 1.05 || counts[step] < settled - 1.05) && first(SETTLED))
            $display("%s: code %b counted %0d against %.2f settled", case_name, tried[step], counts[step], settled);
        end
      end

    // LATE REFERENCE
    case_name = "REF 10 us late";
    search(placed(12, 0.3), 0.0, 500, 0);

    // RESET DURING A SEARCH
    case_name = "reset in the third window";
    search(placed(20, 0.7), 0.0, 0, WAIT + SETTLE + 2 * STEP + 30);

    $display("searches: %0d", searches);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
