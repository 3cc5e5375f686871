`timescale 1ns/1ps

module sampler (
  input  real  vinp,
  input  real  vinn,
  input  logic sample,
  output real  top_p,
  output real  top_n
);

  import analog_pkg::*;

  real vd;
  real error;

  // tracking error at the input level
  function automatic real tracking_error(input real vd);
    return track[0] + track[1] * vd + track[2] * vd * vd + track[3] * vd * vd * vd;
  endfunction

  // share of the step from the previous sample still left when the switch opens,
  // interpolated in ln between the measured input voltages and held at the ends
  function automatic real settling_residue(input real v);
    int point = 1;
    if (v <= settle_v[0])
      return $exp(settle_ln[0]);
    if (v >= settle_v[SETTLE_POINTS - 1])
      return $exp(settle_ln[SETTLE_POINTS - 1]);
    while (v > settle_v[point])
      point++;
    return $exp(settle_ln[point - 1] + (settle_ln[point] - settle_ln[point - 1])
                * (v - settle_v[point - 1]) / (settle_v[point] - settle_v[point - 1]));
  endfunction

  // the lsb node is held by its reset, so the bridge counts in full
  function automatic real ktc_sigma(input int side);
    return $sqrt(BOLTZMANN * (temp_c + KELVIN) / top_node_capacitance(side));
  endfunction

  // track
  bit tracking = 1'b0;

  always @(sample or vinp or vinn)
    if (sample === 1'b1) begin
      top_p = vinp;
      top_n = vinn;
      tracking = 1'b1;
    end

  // hold
  // each plate starts its window where the last hold left it, since the bottom plates return to
  // the midscale trial as sampling starts; the first sample after power-up starts settled
  real held_p;
  real held_n;
  bit  held = 1'b0;

  // SAMPLE going from unknown to low in reset is no hold: a four-state simulator sees a falling
  // edge there and a two-state one does not, so only a window that tracked is held
  always @(negedge sample) if (tracking) begin
    tracking = 1'b0;
    if (!held) begin
      held_p = vinp;
      held_n = vinn;
      held = 1'b1;
    end
    vd = vinp - vinn;
    error = tracking_error(vd);
    top_p = vinp + error / 2.0 + settling_residue(vinp) * (held_p - vinp);
    top_n = vinn - error / 2.0 + settling_residue(vinn) * (held_n - vinn);
    if (noise_on) begin
      top_p += ktc_sigma(P) * gaussian();
      top_n += ktc_sigma(N) * gaussian();
    end
    held_p = top_p;
    held_n = top_n;
  end

endmodule
