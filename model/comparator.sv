`timescale 1ns/1ps

module comparator (
  input  real        inp,
  input  real        inn,
  input  logic       clk,
  input  logic       cmp_en,
  input  logic [5:0] trim,
  output logic       cmp
);

  import analog_pkg::*;

  localparam real LATCH_DELAY = 15.0;

  logic clkc;
  real  offset;
  real  residue;

  assign clkc = cmp_en & ~clk;

  // sign-magnitude trim, the offset rising with the code
  function automatic real trim_offset(input logic [5:0] code);
    real unit = code[5] ? cmp_unit_neg : cmp_unit_pos;
    real sign = code[5] ? -1.0 : 1.0;
    real scale = (temp_c + KELVIN) / (cmp_trim_temp_c + KELVIN);
    int  signed_code = code[5] ? -int'(code[4:0]) : int'(code[4:0]);
    real near = 0.0;
    if (signed_code >= cmp_near_code && signed_code < cmp_near_code + NEAR_CODES)
      near = cmp_near_residual[signed_code - cmp_near_code];
    return cmp_offset_v + sign * cmp_slope_v * scale * $ln(1.0 + code[4:0] * unit) + near;
  endfunction

  always @(trim or loaded)
    if (loaded)
      offset = trim_offset(trim);

  // the sr latch powers up low
  initial cmp = 1'b0;

  always @(posedge clkc) begin
    residue = inp - inn - offset;
    if (noise_on)
      residue += cmp_noise_v * gaussian();
    if ($isunknown(trim))
      cmp <= #(LATCH_DELAY) 1'bx;
    else
      cmp <= #(LATCH_DELAY) residue > 0.0;
  end

endmodule
