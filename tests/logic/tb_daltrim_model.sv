`timescale 1ns/1ps

module tb_daltrim_model;

  import analog_pkg::*;

  localparam real PERIOD = 100.0;
  localparam real VCM = 0.6;
  localparam int  TOP = 16383;

  // sweep step in each mode's LSB and the least distance kept from a transition
  localparam real SWEEP_STEP_12 = 0.3;
  localparam real SWEEP_STEP_MORE = 0.8;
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

  // modes, RES and the conversion length of each
  function automatic logic [1:0] res_pins(input int bits);
    return (bits == 12) ? 2'b00 : (bits == 13) ? 2'b10 : 2'b11;
  endfunction

  function automatic int mode_cycles(input logic [1:0] pins);
    return pins[1] ? (pins[0] ? 28 : 27) : 26;
  endfunction

  function automatic int top_code(input int bits);
    return (1 << bits) - 1;
  endfunction

  // reference transfer from the charge equations of the nominal arrays
  // word bits 13 to 2 weigh the units of bits 11 to 0, bit 1 the half unit and bit 0 the quarter unit
  real lsb [12:14];
  real residue_at_zero [12:14][1:TOP];
  real residue_slope   [12:14][1:TOP];

  function automatic real reference_top(input int side, input real sampled, input logic [13:0] word);
    logic [13:0] midscale = (side == P) ? 14'h1fff : 14'h2000;
    real rest = (side == P) ? vref : 0.0;
    real c_top = c_bridge[side] + c_top_par[side];
    real c_lsb = c_bridge[side] + c_lsb_par[side] + c_half[side] + c_quarter[side] + c_term[side];
    real q_top;
    real q_lsb;

    // hold charges, the termination at 0
    q_top = c_bridge[side] * (sampled - rest) + c_top_par[side] * sampled;
    q_lsb = c_bridge[side] * (rest - sampled) + c_lsb_par[side] * rest + c_term[side] * rest
            + c_half[side] * (rest - (midscale[1] ? vref : 0.0)) + c_quarter[side] * (rest - (midscale[0] ? vref : 0.0));
    for (int k = 4; k < 12; k++) begin
      c_top += c_bit[side][k];
      q_top += c_bit[side][k] * (sampled - (midscale[k + 2] ? vref : 0.0));
    end
    for (int j = 0; j < 4; j++) begin
      c_lsb += c_bit[side][j];
      q_lsb += c_bit[side][j] * (rest - (midscale[j + 2] ? vref : 0.0));
    end

    // applied word
    q_lsb += c_half[side] * (word[1] ? vref : 0.0) + c_quarter[side] * (word[0] ? vref : 0.0);
    for (int k = 4; k < 12; k++)
      q_top += c_bit[side][k] * (word[k + 2] ? vref : 0.0);
    for (int j = 0; j < 4; j++)
      q_lsb += c_bit[side][j] * (word[j + 2] ? vref : 0.0);

    return (c_lsb * q_top + c_bridge[side] * q_lsb) / (c_top * c_lsb - c_bridge[side] * c_bridge[side]);
  endfunction

  function automatic real reference_residue(input real vd, input logic [13:0] word);
    return reference_top(P, VCM + vd / 2.0, ~word) - reference_top(N, VCM - vd / 2.0, word);
  endfunction

  function automatic real law_offset(input int code);
    real unit = (code < 0) ? cmp_unit_neg : cmp_unit_pos;
    real sign = (code < 0) ? -1.0 : 1.0;
    real magnitude = (code < 0) ? -code : code;
    return cmp_offset_v + sign * cmp_slope_v * ((temp_c + KELVIN) / (cmp_trim_temp_c + KELVIN))
           * $ln(1.0 + magnitude * unit);
  endfunction

  // input at which the decision on a trial code changes
  function automatic real transition(input int bits, input int code, input real offset);
    return (offset - residue_at_zero[bits][code]) / residue_slope[bits][code];
  endfunction

  // largest code whose transition lies below the input
  function automatic int expected_code(input int bits, input real vd, input real offset);
    int low = 0;
    int high = top_code(bits);
    int middle;
    while (low < high) begin
      middle = (low + high + 1) / 2;
      if (transition(bits, middle, offset) < vd)
        low = middle;
      else
        high = middle - 1;
    end
    return low;
  endfunction

  function automatic real clearance(input int bits, input real vd, input real offset);
    int  code = expected_code(bits, vd, offset);
    real nearest = 1.0;
    if (code > 0)
      nearest = vd - transition(bits, code, offset);
    if (code < top_code(bits) && transition(bits, code + 1, offset) - vd < nearest)
      nearest = transition(bits, code + 1, offset) - vd;
    return nearest / lsb[bits];
  endfunction

  task automatic build_reference();
    real previous;
    int  disorders;
    for (int bits = 12; bits <= 14; bits++) begin
      disorders = 0;
      lsb[bits] = vref / real'(1 << (bits - 1));
      for (int code = 1; code <= top_code(bits); code++) begin
        residue_at_zero[bits][code] = reference_residue(0.0, 14'(code << (14 - bits)));
        residue_slope[bits][code] = reference_residue(1.0, 14'(code << (14 - bits))) - residue_at_zero[bits][code];
      end
      previous = transition(bits, 1, 0.0);
      for (int code = 2; code <= top_code(bits); code++) begin
        if (transition(bits, code, 0.0) <= previous)
          disorders++;
        previous = transition(bits, code, 0.0);
      end
      check(disorders == 0, $sformatf("%0d-bit reference transfer is not monotonic at %0d codes", bits, disorders));
    end
  endtask

  function automatic logic [5:0] trim_pins(input int code);
    return {code < 0, 5'(code < 0 ? -code : code)};
  endfunction

  // monitors
  bit reset_seen = 1'b0;
  bit first_after_reset = 1'b1;
  int rising_edges = 0;
  int fired_edges = 0;
  logic [13:0] last_dout = 14'h0000;

  // length of the conversion that a drdy closes, from RES at the edge that started it, which is
  // the edge that raises SAMPLE
  int started_cycles = 26;
  int finished_cycles = 26;

  always @(posedge dut.sample) begin
    finished_cycles = started_cycles;
    started_cycles = mode_cycles(res);
  end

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
          check(rising_edges == finished_cycles + 1,
                $sformatf("first drdy %0d rising edges after reset release, %0d-cycle mode", rising_edges,
                          finished_cycles));
        else
          check(rising_edges == finished_cycles,
                $sformatf("%0d clocks between drdy pulses, %0d-cycle mode", rising_edges, finished_cycles));
        check(fired_edges == finished_cycles - 2,
              $sformatf("%0d comparator edges in a %0d-cycle conversion", fired_edges, finished_cycles));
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
    check(dout === 14'h0000, {where, ": dout zero in reset"});
    check(dut.dac_n === 14'h2000, {where, ": dac_n midscale in reset"});
    check(dut.dac_p === 14'h1fff, {where, ": dac_p midscale in reset"});
  endtask

  // conversions
  // bits is the mode on the RES pins, in_flight the mode of the conversion whose result comes next
  int trim_code = 0;
  int results = 0;
  int bits = 12;
  int in_flight = 12;
  bit seen_codes [0:TOP];
  int sweep_points = 0;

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
    int expected = expected_code(in_flight, vd, law_offset(trim_code));
    int alternative = (either_offset < 1.0e8) ? expected_code(in_flight, vd, either_offset) : expected;
    bit arrived;

    apply(vd);
    wait_result(first_after_reset ? 28 + 4 : 28 + 2, arrived);
    check(arrived, {name, ": drdy"});
    if (!arrived)
      return;
    results++;
    check(dout === 14'(expected) || dout === 14'(alternative),
          $sformatf("%s: %0d bits, vd %.6f V, dout %0d, expected %0d", name, in_flight, vd, dout, expected));
    if (dout === 14'(expected))
      seen_codes[expected] = 1'b1;
    in_flight = bits;
  endtask

  // RES changes right after a drdy, so the conversion in flight keeps the mode before
  task automatic set_mode(input int new_bits);
    bits = new_bits;
    res = res_pins(bits);
  endtask

  // fine sweep over the whole range of a mode, every code expected, then past both ends
  task automatic sweep(input int sweep_bits);
    real vd = -1.02;
    real step = (sweep_bits == 12 ? SWEEP_STEP_12 : SWEEP_STEP_MORE) * lsb[sweep_bits];
    int  points = 0;
    int  nudged = 0;
    int  missing = 0;

    set_mode(sweep_bits);
    convert($sformatf("in flight at the change to %0d bits", sweep_bits), 0.0);
    foreach (seen_codes[code])
      seen_codes[code] = 1'b0;
    while (vd < 1.02) begin
      if (clearance(sweep_bits, vd, law_offset(0)) < CLEARANCE) begin
        vd += 2.0 * CLEARANCE * lsb[sweep_bits];
        nudged++;
      end
      convert($sformatf("%0d-bit sweep %0d", sweep_bits, points), vd);
      points++;
      vd += step;
    end
    for (int code = 0; code <= top_code(sweep_bits); code++)
      if (!seen_codes[code])
        missing++;
    check(missing == 0, $sformatf("%0d codes never produced by the %0d-bit sweep", missing, sweep_bits));

    convert("below range, -1.2 V", -1.2);
    convert("below range, -1.05 V", -1.05);
    convert("just below code 1", transition(sweep_bits, 1, 0.0) - 0.2 * lsb[sweep_bits]);
    convert("just above the top code", transition(sweep_bits, top_code(sweep_bits), 0.0) + 0.2 * lsb[sweep_bits]);
    convert("above range, +1.05 V", 1.05);
    convert("above range, +1.2 V", 1.2);
    check(expected_code(sweep_bits, -1.05, 0.0) == 0 && expected_code(sweep_bits, 1.05, 0.0) == top_code(sweep_bits),
          $sformatf("range ends of the %0d-bit reference", sweep_bits));
    $display("%0d-bit sweep: %0d points, %0d moved clear of a transition", sweep_bits, points, nudged);
    sweep_points += points;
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
    check_reset_state("power-on");
    repeat (3) @(posedge clk);
    #1 check_reset_state("power-on, clocked");
    @(negedge clk);
    #10 rst_n = 1'b1;
    rising_edges = 0;

    // every mode, then back to 12 bits for the rest
    sweep(12);
    sweep(13);
    sweep(14);
    set_mode(12);
    convert("in flight at the return to 12 bits", 0.3);

    // repeated codes
    repeat (5) convert("repeated midscale", 0.37 * lsb[12]);
    repeat (3) convert("repeated top", 0.5);

    // RES changed in the middle of a conversion takes effect at the next one; the conversion in
    // flight has already sampled the last input
    repeat (10) @(posedge clk);
    #7 set_mode(14);
    convert("12 bits in flight at a change in the sar", 0.5);
    repeat (17) @(posedge clk);
    #7 set_mode(13);
    convert("14 bits in flight at a change in the ramp", 0.5);
    convert("13 bits after a change in the ramp", -0.6173);
    set_mode(12);
    convert("13 bits in flight at the return to 12 bits", 0.0917);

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
    check(expected_code(12, 0.2113, law_offset(31)) < expected_code(12, 0.2113, law_offset(0)) - 40,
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

    $display("sweeps: %0d points, %0d results in all", sweep_points, results);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  end

  initial begin
    #(PERIOD * 28 * 80000);
    $display("FAIL: time-out");
    $finish_and_return(2);
  end

endmodule
