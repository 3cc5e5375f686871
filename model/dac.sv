`timescale 1ns/1ps

module dac #(
  parameter int SIDE = 0
) (
  input  real         top_sampled,
  input  real         vin,
  input  logic        clk,
  input  logic        sample,
  input  logic [13:0] code,
  output real         top,
  output real         lsb
);

  import analog_pkg::*;

  // the p array carries the complement word, counts down and rests at vref
  localparam logic [13:0] MIDSCALE = (SIDE == P) ? 14'h1fff : 14'h2000;

  // node capacitances
  real c_t;
  real c_l;
  real c_b;
  real determinant;

  // sum of C over the set bits of the msb array, the lsb array and the half and quarter units
  real msb_sum [0:255];
  real lsb_sum [0:15];
  real fraction_sum [0:3];

  // lsb node reset level
  real rest;

  real q_top;
  real q_lsb;

  initial begin
    wait (loaded);
    rest = (SIDE == P) ? vref : 0.0;

    c_b = c_bridge[SIDE];
    c_t = top_node_capacitance(SIDE);
    c_l = c_b + c_lsb_par[SIDE] + c_half[SIDE] + c_quarter[SIDE] + c_term[SIDE];
    for (int j = 0; j < 4; j++)
      c_l += c_bit[SIDE][j];
    determinant = c_t * c_l - c_b * c_b;

    for (int bits = 0; bits < 256; bits++) begin
      msb_sum[bits] = 0.0;
      for (int k = 0; k < 8; k++)
        if (bits[k])
          msb_sum[bits] += c_bit[SIDE][k + 4];
    end
    for (int bits = 0; bits < 16; bits++) begin
      lsb_sum[bits] = 0.0;
      for (int j = 0; j < 4; j++)
        if (bits[j])
          lsb_sum[bits] += c_bit[SIDE][j];
    end
    fraction_sum[0] = 0.0;
    fraction_sum[1] = c_quarter[SIDE];
    fraction_sum[2] = c_half[SIDE];
    fraction_sum[3] = c_half[SIDE] + c_quarter[SIDE];
  end

  // charges fixed at the hold instant, midscale trial on the bottom plates
  //   Q_T = sum C_k (V_T - B_k) + C_bridge (V_T - V_L) + c_top_par V_T
  //   Q_L = sum C_j (V_L - B_j) + C_bridge (V_L - V_T) + c_lsb_par V_L
  // with B = vref on a set bit and the termination at 0
  always @(top_sampled or sample)
    if (sample === 1'b0) begin
      q_top = c_t * top_sampled - c_b * rest - vref * msb_sum[MIDSCALE[13:6]];
      q_lsb = c_l * rest - c_b * top_sampled - vref * lsb_sum[MIDSCALE[5:2]] - vref * fraction_sum[MIDSCALE[1:0]];
    end

  // hold leakage from the input through the open switches, added once a cycle
  // The testbenches change the input at falling edges, so the rising edge reads the input and the
  // plate of the cycle just ended without a race against them.
  realtime last_edge;

  always @(posedge clk) begin
    if (sample === 1'b0 && hold_leak[SIDE] != 0.0)
      q_top = q_top + hold_leak[SIDE] * (vin - top) * ($realtime - last_edge) * 1e-9;
    last_edge = $realtime;
  end

  // both nodes for the applied code
  //   c_t V_T - C_bridge V_L = Q_T + sum C_k B_k
  //   c_l V_L - C_bridge V_T = Q_L + sum C_j B_j
  always @(q_top or q_lsb or code or sample or top_sampled) begin
    real charge_top;
    real charge_lsb;

    if (sample !== 1'b0) begin
      top = top_sampled;
      lsb = rest;
    end else begin
      charge_top = q_top + vref * msb_sum[code[13:6]];
      charge_lsb = q_lsb + vref * lsb_sum[code[5:2]] + vref * fraction_sum[code[1:0]];
      top = (c_l * charge_top + c_b * charge_lsb) / determinant;
      lsb = (c_t * charge_lsb + c_b * charge_top) / determinant;
    end
  end

endmodule
