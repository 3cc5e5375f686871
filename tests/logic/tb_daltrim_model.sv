`timescale 1ns/1ps

module tb_daltrim_model;

  import analog_pkg::*;

  localparam real PERIOD = 100.0;
  localparam int  CYCLES = 26;
  localparam int  DECISIONS = 24;
  localparam real VCM = 0.6;

  // sweep step and the least distance kept from a transition, in LSB
  localparam real SWEEP_STEP = 0.3;
  localparam real CLEARANCE = 0.02;

  real         vinp = VCM;
  real         vinn = VCM;
  logic        clk = 1'b0;
  logic        rst_n;
  logic [5:0]  trim = 6'b000000;
  logic [1:0]  res = 2'b00;
  logic [13:0] dout;
  logic        drdy;

  daltrim_model dut (
    .vinp  (vinp),
    .vinn  (vinn),
    .clk   (clk),
    .rst_n (rst_n),
    .trim  (trim),
    .res   (res),
    .dout  (dout),
    .drdy  (drdy)
  );

  always #(PERIOD / 2) clk = ~clk;

  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;

  task automatic check(input bit condition, input string message);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      if (failed <= 50)
        $display("FAIL %0t: %s", $realtime, message);
    end
  endtask

  // reference transfer from the charge equations of the nominal arrays
  real lsb;
  real residue_at_zero [1:4095];
  real residue_slope   [1:4095];

  function automatic real reference_top(input int side, input real sampled, input logic [11:0] bits);
    logic [11:0] midscale = (side == P) ? 12'h7ff : 12'h800;
    real rest = (side == P) ? vref : 0.0;
    real c_top = c_bridge[side] + c_top_par[side];
    real c_lsb = c_bridge[side] + c_lsb_par[side] + c_half[side] + c_quarter[side] + c_term[side];
    real q_top;
    real q_lsb;

    // hold charges, the half and quarter units at rest and the termination at 0
    q_top = c_bridge[side] * (sampled - rest) + c_top_par[side] * sampled;
    q_lsb = c_bridge[side] * (rest - sampled) + c_lsb_par[side] * rest + c_term[side] * rest;
    for (int k = 4; k < 12; k++) begin
      c_top += c_bit[side][k];
      q_top += c_bit[side][k] * (sampled - (midscale[k] ? vref : 0.0));
    end
    for (int j = 0; j < 4; j++) begin
      c_lsb += c_bit[side][j];
      q_lsb += c_bit[side][j] * (rest - (midscale[j] ? vref : 0.0));
    end

    // applied code
    q_lsb += (c_half[side] + c_quarter[side]) * rest;
    for (int k = 4; k < 12; k++)
      q_top += c_bit[side][k] * (bits[k] ? vref : 0.0);
    for (int j = 0; j < 4; j++)
      q_lsb += c_bit[side][j] * (bits[j] ? vref : 0.0);

    return (c_lsb * q_top + c_bridge[side] * q_lsb) / (c_top * c_lsb - c_bridge[side] * c_bridge[side]);
  endfunction

  function automatic real reference_residue(input real vd, input logic [11:0] code);
    return reference_top(P, VCM + vd / 2.0, ~code) - reference_top(N, VCM - vd / 2.0, code);
  endfunction

  function automatic real law_offset(input int code);
    real unit = (code < 0) ? cmp_unit_neg : cmp_unit_pos;
    real sign = (code < 0) ? -1.0 : 1.0;
    real magnitude = (code < 0) ? -code : code;
    return cmp_offset_v + sign * cmp_slope_v * ((temp_c + KELVIN) / (cmp_trim_temp_c + KELVIN))
           * $ln(1.0 + magnitude * unit);
  endfunction

  // input at which the decision on a trial code changes
  function automatic real transition(input int code, input real offset);
    return (offset - residue_at_zero[code]) / residue_slope[code];
  endfunction

  // largest code whose transition lies below the input
  function automatic int expected_code(input real vd, input real offset);
    int low = 0;
    int high = 4095;
    int middle;
    while (low < high) begin
      middle = (low + high + 1) / 2;
      if (transition(middle, offset) < vd)
        low = middle;
      else
        high = middle - 1;
    end
    return low;
  endfunction

  function automatic real clearance(input real vd, input real offset);
    int  code = expected_code(vd, offset);
    real nearest = 1.0;
    if (code > 0)
      nearest = vd - transition(code, offset);
    if (code < 4095 && transition(code + 1, offset) - vd < nearest)
      nearest = transition(code + 1, offset) - vd;
    return nearest / lsb;
  endfunction

  task automatic build_reference();
    real previous;
    int  disorders = 0;
    lsb = vref / 2048.0;
    for (int code = 1; code < 4096; code++) begin
      residue_at_zero[code] = reference_residue(0.0, 12'(code));
      residue_slope[code] = reference_residue(1.0, 12'(code)) - residue_at_zero[code];
    end
    previous = transition(1, 0.0);
    for (int code = 2; code < 4096; code++) begin
      if (transition(code, 0.0) <= previous)
        disorders++;
      previous = transition(code, 0.0);
    end
    check(disorders == 0, $sformatf("reference transfer is not monotonic at %0d codes", disorders));
  endtask

  function automatic logic [5:0] trim_pins(input int code);
    return {code < 0, 5'(code < 0 ? -code : code)};
  endfunction

  // monitors
  bit reset_seen = 1'b0;
  bit first_after_reset = 1'b1;
  int rising_edges = 0;
  int fired_edges = 0;
  logic [11:0] last_dout = 12'h000;

  // no unknown outputs once reset has been applied
  // Icarus returns 1 for $isunknown of any concatenation, so the xor reduction is used
  always @(posedge clk or negedge clk)
    if (reset_seen && (^{dut.sample, dut.cmp_en, drdy, dout, dut.dac_p, dut.dac_n}) === 1'bx) begin
      unknown_outputs++;
      check(1'b0, $sformatf("unknown output %b %b %b %h %h %h", dut.sample, dut.cmp_en, drdy, dout,
                            dut.dac_p, dut.dac_n));
    end

  // comparator clock gating relies on cmp_en moving only while clk is high
  always @(dut.cmp_en)
    if (reset_seen && rst_n === 1'b1 && clk !== 1'b1)
      check(1'b0, "cmp_en changed while clk low");

  always @(posedge clk)
    rising_edges++;

  always @(posedge dut.latch.clkc)
    fired_edges++;

  // drdy spacing, comparator edges, dout held between results, complement codes
  always @(negedge clk) begin
    if (reset_seen && rst_n === 1'b1) begin
      if (drdy === 1'b1) begin
        if (first_after_reset)
          check(rising_edges == CYCLES + 1,
                $sformatf("first drdy %0d rising edges after reset release", rising_edges));
        else
          check(rising_edges == CYCLES, $sformatf("%0d clocks between drdy pulses", rising_edges));
        check(fired_edges == DECISIONS, $sformatf("%0d comparator edges in the conversion", fired_edges));
        rising_edges = 0;
        fired_edges = 0;
        first_after_reset = 1'b0;
      end else begin
        check(dout === last_dout, $sformatf("dout moved to %0d without drdy", dout));
      end
      check(dut.dac_p === ~dut.dac_n, "dac_p complements dac_n");
    end else if (reset_seen) begin
      check(drdy === 1'b0, "drdy low in reset");
    end
    last_dout = dout;
  end

  task automatic check_reset_state(input string where);
    check(dut.sample === 1'b0, {where, ": sample low in reset"});
    check(dut.cmp_en === 1'b0, {where, ": cmp_en low in reset"});
    check(drdy === 1'b0, {where, ": drdy low in reset"});
    check(dout === 12'h000, {where, ": dout zero in reset"});
    check(dut.dac_n === 12'h800, {where, ": dac_n midscale in reset"});
    check(dut.dac_p === 12'h7ff, {where, ": dac_p midscale in reset"});
  endtask

  // conversions
  int trim_code = 0;
  int results = 0;
  bit seen_codes [0:4095];

  task automatic apply(input real vd);
    vinp = VCM + vd / 2.0;
    vinn = VCM - vd / 2.0;
  endtask

  // next drdy, then half a cycle for dout; 0 if none came in time
  task automatic wait_result(input int cycles, output bit arrived);
    arrived = 1'b0;
    fork
      begin
        @(posedge drdy);
        arrived = 1'b1;
      end
      #(PERIOD * cycles);
    join_any
    disable fork;
    @(negedge clk);
  endtask

  // one conversion, applied while it samples; either_offset also accepts the previous trim's code
  task automatic convert(input string name, input real vd, input real either_offset = 1.0e9);
    int expected = expected_code(vd, law_offset(trim_code));
    int alternative = (either_offset < 1.0e8) ? expected_code(vd, either_offset) : expected;
    bit arrived;

    apply(vd);
    wait_result(first_after_reset ? CYCLES + 4 : CYCLES + 2, arrived);
    check(arrived, {name, ": drdy"});
    if (!arrived)
      return;
    results++;
    check(dout === 12'(expected) || dout === 12'(alternative),
          $sformatf("%s: vd %.6f V, dout %0d, expected %0d", name, vd, dout, expected));
    if (dout === 12'(expected))
      seen_codes[expected] = 1'b1;
  endtask

  // asynchronous reset a little after the falling edge of a conversion cycle
  task automatic reset_in_cycle(input string name, input int cycle);
    repeat (cycle) @(posedge clk);
    @(negedge clk);
    #20 rst_n = 1'b0;
    first_after_reset = 1'b1;
    #1 check_reset_state({name, ", at assertion"});
    repeat (2) @(posedge clk);
    #1 check_reset_state({name, ", held"});
    @(negedge clk);
    #10 rst_n = 1'b1;
    rising_edges = 0;
    fired_edges = 0;
  endtask

  real vd;
  int  sweep_points = 0;
  int  nudged = 0;
  int  missing = 0;

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // power-on reset, with the parameters loaded at time zero
    rst_n = 1'b0;
    #1 reset_seen = 1'b1;
    if (!loaded || noise_on) begin
      $display("error: the logic bench needs +params and +noise=0");
      $finish_and_return(2);
    end
    foreach (track[order])
      if (track[order] != 0.0) begin
        $display("error: the logic bench needs a sampler without tracking error");
        $finish_and_return(2);
      end
    build_reference();
    foreach (seen_codes[code])
      seen_codes[code] = 1'b0;
    check_reset_state("power-on");
    repeat (3) @(posedge clk);
    #1 check_reset_state("power-on, clocked");
    @(negedge clk);
    #10 rst_n = 1'b1;
    rising_edges = 0;

    // fine sweep over the whole range, every code expected
    vd = -1.02;
    while (vd < 1.02) begin
      if (clearance(vd, law_offset(0)) < CLEARANCE) begin
        vd += 2.0 * CLEARANCE * lsb;
        nudged++;
      end
      convert($sformatf("sweep %0d", sweep_points), vd);
      sweep_points++;
      vd += SWEEP_STEP * lsb;
    end
    foreach (seen_codes[code])
      if (!seen_codes[code])
        missing++;
    check(missing == 0, $sformatf("%0d codes never produced by the sweep", missing));

    // repeated codes
    repeat (5) convert("repeated midscale", 0.37 * lsb);
    repeat (3) convert("repeated top", 0.5);

    // past full scale at both ends
    convert("below range, -1.2 V", -1.2);
    convert("below range, -1.05 V", -1.05);
    convert("just below code 1", transition(1, 0.0) - 0.2 * lsb);
    convert("just above code 4095", transition(4095, 0.0) + 0.2 * lsb);
    convert("above range, +1.05 V", 1.05);
    convert("above range, +1.2 V", 1.2);
    check(expected_code(-1.05, 0.0) == 0 && expected_code(1.05, 0.0) == 4095, "range ends of the reference");

    // trim changes right after drdy, the conversion in flight may show either offset
    convert("trim 0 before change", 0.2113);
    trim_code = 31;
    trim = trim_pins(trim_code);
    convert("in flight at the change to +31", 0.2113, law_offset(0));
    convert("after the change to +31", 0.2113);
    trim_code = -31;
    trim = trim_pins(trim_code);
    convert("in flight at the change to -31", -0.3719, law_offset(31));
    convert("after the change to -31", -0.3719);
    check(expected_code(0.2113, law_offset(31)) < expected_code(0.2113, law_offset(0)) - 40,
          "trim +31 moves the reference code down");
    trim_code = 0;
    trim = trim_pins(trim_code);
    convert("in flight at the change to 0", 0.6043, law_offset(-31));
    convert("after the change to 0", 0.6043);

    // reset in each phase of a conversion, and the conversions that follow
    reset_in_cycle("reset in sampling", 1);
    convert("after reset in sampling", 0.9475);
    convert("second after reset in sampling", -0.9475);
    reset_in_cycle("reset in the sar", 5);
    convert("after reset in the sar", -0.475);
    reset_in_cycle("reset in the ramp", 14);
    convert("after reset in the ramp", 0.475);
    reset_in_cycle("reset in the last cycle", 25);
    convert("after reset in the last cycle", 0.0003);
    convert("flush", -0.0003);

    $display("sweep: %0d points, %0d moved clear of a transition, %0d results in all", sweep_points, nudged,
             results);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  end

  initial begin
    #(PERIOD * CYCLES * 16000);
    $display("FAIL: time-out");
    $finish_and_return(2);
  end

endmodule
