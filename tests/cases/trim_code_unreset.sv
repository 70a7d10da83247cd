// Trim logic stand-in that resets osc_en and done but never drives code.
`timescale 1ns/1ps

module lucai_trim (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       clk_div,
  output logic       osc_en,
  output logic [4:0] code,
  output logic       done
);

  logic [8:0] cycles;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      cycles <= '0;
      osc_en <= 1'b0;
      done   <= 1'b0;
    end else begin
      osc_en <= 1'b1;
      if (cycles != 9'd388)
        cycles <= cycles + 1'b1;
      done <= cycles == 9'd387 || done;
    end

endmodule
