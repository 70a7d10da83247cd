// Reset test of the trim logic in Icarus.
`timescale 1ns/1ps

module rtl_reset;

  localparam int DONE_EDGE = 388;
  localparam int WINDOW_MIDDLE = 48 + 3 + 32;   // first window, halfway
  localparam int STEP = 68;
  localparam real REF_HALF_NS = 20.0;
  localparam real DIV_HALF_NS = 6.666;          // 75 MHz on even picoseconds
  localparam int REPORTED = 20;                 // unknown samples printed

  logic clk_ref = 1'b0;
  logic ref_on = 1'b0;
  logic rst_n;                                  // unknown until the first assertion
  logic clk_div = 1'b0;
  logic div_on = 1'b0;

  logic running_osc_en, stopped_osc_en;
  logic [4:0] running_code, stopped_code;
  logic running_done, stopped_done;

  lucai_trim running (
    .clk_ref(clk_ref),
    .rst_n(rst_n),
    .clk_div(clk_div),
    .osc_en(running_osc_en),
    .code(running_code),
    .done(running_done)
  );

  lucai_trim stopped (
    .clk_ref(clk_ref),
    .rst_n(rst_n),
    .clk_div(1'b0),
    .osc_en(stopped_osc_en),
    .code(stopped_code),
    .done(stopped_done)
  );

  // CLOCKS
  // REF edges sit on odd picoseconds and the divided clock's on even ones.
  initial begin
    #0.001;
    forever begin
      clk_ref = ref_on ? ~clk_ref : 1'b0;
      #(REF_HALF_NS);
    end
  end

  initial
    forever begin
      #(DIV_HALF_NS);
      clk_div = div_on ? ~clk_div : 1'b0;
    end

  // SAMPLING
  int unknowns = 0;
  int samples = 0;
  logic sampling = 1'b0;

  // Icarus 13 finds every concatenation unknown in $isunknown, so the outputs go through a vector.
  function automatic bit unknown(input logic [6:0] outputs);
    return $isunknown(outputs);
  endfunction

  task automatic sample(input string moment);
    samples++;
    if (unknown({running_osc_en, running_code, running_done})) begin
      if (unknowns < REPORTED)
        $display("unknown output with clk_div running, %s at %.3f ns: osc_en %b code %b done %b", moment, $realtime,
                 running_osc_en, running_code, running_done);
      unknowns++;
    end
    if (unknown({stopped_osc_en, stopped_code, stopped_done})) begin
      if (unknowns < REPORTED)
        $display("unknown output with clk_div stopped, %s at %.3f ns: osc_en %b code %b done %b", moment, $realtime,
                 stopped_osc_en, stopped_code, stopped_done);
      unknowns++;
    end
  endtask

  always @(clk_ref)
    if (sampling) begin
      #1;
      sample(rst_n === 1'b1 ? "after release" : "in reset");
    end

  // RESET SEQUENCE
  task automatic assert_reset(input string moment);
    rst_n = 1'b0;
    sampling = 1'b1;
    #1;
    sample(moment);
  endtask

  task automatic after_edges(input int count);
    repeat (count) @(posedge clk_ref);
    #7;
  endtask

  initial begin
    // BEFORE THE CLOCKS START
    #5;
    assert_reset("at reset before the clocks");
    #95;
    div_on = 1'b1;
    #100;
    ref_on = 1'b1;
    after_edges(5);
    rst_n = 1'b1;

    // IN THE FIRST WINDOW, FOR THREE REF CYCLES
    after_edges(WINDOW_MIDDLE);
    assert_reset("at reset in a window");
    after_edges(3);
    rst_n = 1'b1;

    // IN THE SECOND WINDOW, BETWEEN TWO REF EDGES
    after_edges(WINDOW_MIDDLE + STEP);
    assert_reset("at a short reset in a window");
    #5;
    rst_n = 1'b1;

    // AFTER DONE
    after_edges(DONE_EDGE + 10);
    if (running_done !== 1'b1 || stopped_done !== 1'b1)
      $fatal(1, "done is %b with clk_div running and %b stopped, so the reset after done cannot be tested",
             running_done, stopped_done);
    assert_reset("at reset after done");
    after_edges(3);
    rst_n = 1'b1;
    after_edges(DONE_EDGE + 10);

    $display("samples: %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
