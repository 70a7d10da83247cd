// Trim logic stand-in that holds every output at its reset value.
`timescale 1ns/1ps

module lucai_trim (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       clk_div,
  output logic       osc_en,
  output logic [4:0] code,
  output logic       done
);

  assign osc_en = 1'b0;
  assign code = '0;
  assign done = 1'b0;

endmodule
