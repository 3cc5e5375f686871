`timescale 1ns/1ps

module tb_daltrim_ctrl;

  localparam int  WIDTH     = 14;
  localparam int  SAR_FIRST = 2;
  localparam real PERIOD    = 100.0;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        cmp = 1'b0;
  logic [1:0]  res = 2'b00;
  logic        sample;
  logic        cmp_en;
  logic        drdy;
  logic [13:0] dout;
  logic [13:0] dac_p;
  logic [13:0] dac_n;

  daltrim_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;

  task automatic check(input bit condition, input string message);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %0t: %s", $realtime, message);
    end
  endtask

  // mode timing, from the resolution in bits
  function automatic int cycles_of(input int bits);
    return 26 + bits - 12;
  endfunction

  function automatic int ramp_first_of(input int bits);
    return 10 + bits - 12;
  endfunction

  function automatic int shift_of(input int bits);
    return WIDTH - bits;
  endfunction

  // scripted comparator
  // the input is in LSB of the conversion's mode from midscale, so the ideal
  // code is the integer part of 2^(N-1) + vdiff_lsb; ramp_shift_lsb moves the
  // held input when the ramp starts, as droop would, and tie_high sets the
  // decision at exactly zero. The residue is taken against the whole 14-bit
  // word, so a stray bit below the mode's LSB moves the decision.
  int          current_bits = 12;
  real         current_vdiff_lsb = 0.0;
  real         current_ramp_shift_lsb = 0.0;
  bit          current_tie_high = 1'b0;
  int          cycle_index = -1;
  int          fired_edges = 0;

  always @(negedge clk) begin
    real x;
    real residue;
    if (cmp_en === 1'b1) begin
      fired_edges++;
      x = 2.0 ** (current_bits - 1) + current_vdiff_lsb
          + ((cycle_index >= ramp_first_of(current_bits)) ? current_ramp_shift_lsb : 0.0);
      residue = x * 2.0 ** shift_of(current_bits) - real'(dac_n);
      // the SR latch settles well inside the low half cycle
      #15 cmp = (residue > 0.0) || (residue == 0.0 && current_tie_high);
    end
  end

  // no unknown outputs once reset has been applied
  // Icarus returns 1 for $isunknown of any concatenation, so the xor reduction is used
  bit reset_seen = 1'b0;

  always @(posedge clk or negedge clk) begin
    if (reset_seen && (^{sample, cmp_en, drdy, dout, dac_p, dac_n}) === 1'bx) begin
      unknown_outputs++;
      failed++;
      $display("FAIL %0t: unknown output %b %b %b %h %h %h", $realtime, sample, cmp_en, drdy, dout, dac_p, dac_n);
    end
  end

  // comparator clock gating relies on cmp_en moving only while clk is high
  always @(cmp_en) begin
    if (reset_seen && rst_n === 1'b1 && clk !== 1'b1) begin
      failed++;
      $display("FAIL %0t: cmp_en changed while clk low", $realtime);
    end
  end

  // each gated clock carries whole pulses of clk, which the netlist keeps under the same net names
  realtime clk_rise = -1.0;
  realtime clk_fall = -1.0;
  int      clock_glitches = 0;

  always @(posedge clk) clk_rise = $realtime;
  always @(negedge clk) clk_fall = $realtime;

  task automatic check_gated_edge(input logic gated, input string name);
    #0;
    if ((gated === 1'b1 && (clk !== 1'b1 || $realtime != clk_rise))
        || (gated === 1'b0 && (clk !== 1'b0 || $realtime != clk_fall))
        || (gated !== 1'b0 && gated !== 1'b1 && reset_seen)) begin
      clock_glitches++;
      failed++;
      $display("FAIL %0t: %s moved to %b away from an edge of clk", $realtime, name, gated);
    end
  endtask

  always @(dut.count_clk)  check_gated_edge(dut.count_clk, "count_clk");
  always @(dut.status_clk) check_gated_edge(dut.status_clk, "status_clk");
  always @(dut.sar_clk)    check_gated_edge(dut.sar_clk, "sar_clk");
  always @(dut.low_clk)    check_gated_edge(dut.low_clk, "low_clk");
  always @(dut.dout_clk)   check_gated_edge(dut.dout_clk, "dout_clk");

  task automatic check_reset_state(input string where);
    check(sample === 1'b0, {where, ": sample low in reset"});
    check(cmp_en === 1'b0, {where, ": cmp_en low in reset"});
    check(drdy === 1'b0, {where, ": drdy low in reset"});
    check(dout === 14'h0000, {where, ": dout zero in reset"});
    check(dac_n === 14'h2000, {where, ": dac_n midscale in reset"});
    check(dac_p === 14'h1fff, {where, ": dac_p midscale in reset"});
  endtask

  // RES moves in reset or between release and the first edge when these are 0 to 3
  int res_in_reset = -1;
  int res_after_release = -1;

  task automatic apply_reset(input string where);
    @(negedge clk);
    #20 rst_n = 1'b0;
    #1 check_reset_state({where, " (reset)"});
    repeat (2) @(posedge clk);
    #1 check_reset_state({where, " (held in reset)"});
    if (res_in_reset >= 0) begin
      res = 2'(res_in_reset);
      repeat (2) @(posedge clk);
      #1 check_reset_state({where, " (RES changed in reset)"});
    end
    @(negedge clk);
    rst_n = 1'b1;
    if (res_after_release >= 0)
      #20 res = 2'(res_after_release);
    res_in_reset = -1;
    res_after_release = -1;
  endtask

  // RES moves at this cycle of the next conversion when res_change_cycle is 0 or more
  int         res_change_cycle = -1;
  logic [1:0] res_change_to;

  // one conversion, checked at every rising edge
  string       previous_name;
  int          previous_expected;
  int          previous_bits;
  bit          previous_valid = 1'b0;
  logic [13:0] held_dout = 14'h0000;
  int          edges_since_drdy = -1;

  task automatic run_conversion(input string name, input int bits, input real vdiff_lsb,
                                input real ramp_shift_lsb, input bit tie_high,
                                input int reset_cycle, input int expected);
    int          cycles = cycles_of(bits);
    int          ramp_first = ramp_first_of(bits);
    int          shift = shift_of(bits);
    int          sar_low = 4 + shift;
    bit          ramp_stopped = 1'b0;
    int          ramp_hold = 0;
    logic [13:0] sar_bits = 14'h0000;
    logic [13:0] sar_mask = 14'h3fff << sar_low;
    logic [13:0] low_mask = (14'h1 << shift) - 1'b1;
    logic        decision;

    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(posedge clk);
      decision = cmp;
      #1;
      cycle_index = cycle;
      if (edges_since_drdy >= 0)
        edges_since_drdy++;

      if (cycle == 0) begin
        current_bits = bits;
        current_vdiff_lsb = vdiff_lsb;
        current_ramp_shift_lsb = ramp_shift_lsb;
        current_tie_high = tie_high;
        if (previous_valid) begin
          check(drdy === 1'b1, $sformatf("%s: drdy at the end of the conversion", previous_name));
          check(dout === 14'(previous_expected),
                $sformatf("%s: dout %0d, expected %0d", previous_name, dout, previous_expected));
          check((dout >> previous_bits) === 14'h0000,
                $sformatf("%s: dout %h has bits above %0d", previous_name, dout, previous_bits));
          check(fired_edges == cycles_of(previous_bits) - SAR_FIRST,
                $sformatf("%s: %0d comparator edges", previous_name, fired_edges));
          if (edges_since_drdy >= 0)
            check(edges_since_drdy == cycles_of(previous_bits),
                  $sformatf("%s: %0d clocks between drdy pulses", previous_name, edges_since_drdy));
          edges_since_drdy = 0;
          held_dout = dout;
        end else begin
          check(drdy === 1'b0, {name, ": no drdy after reset"});
        end
        fired_edges = 0;
      end else begin
        check(drdy === 1'b0, $sformatf("%s: drdy low in cycle %0d", name, cycle));
      end

      check(dout === held_dout, $sformatf("%s: dout held in cycle %0d", name, cycle));
      check(sample === (cycle < SAR_FIRST), $sformatf("%s: sample in cycle %0d", name, cycle));
      check(cmp_en === (cycle >= SAR_FIRST), $sformatf("%s: cmp_en in cycle %0d", name, cycle));
      check(dac_p === ~dac_n, $sformatf("%s: dac_p complements dac_n in cycle %0d", name, cycle));
      check((dac_n & low_mask) === 14'h0000,
            $sformatf("%s: bits below the %0d-bit LSB at zero in cycle %0d", name, bits, cycle));

      // sampling holds the midscale trial
      if (cycle < SAR_FIRST)
        check(dac_n === 14'h2000, $sformatf("%s: midscale in cycle %0d", name, cycle));

      // decision from the previous falling edge, then the next trial bit
      if (cycle > SAR_FIRST && cycle <= ramp_first) begin
        int decided = WIDTH + 2 - cycle;
        sar_bits[decided] = decision;
        check(dac_n[decided] === decision,
              $sformatf("%s: bit %0d takes decision %0b", name, decided, decision));
      end
      if (cycle >= SAR_FIRST && cycle < ramp_first) begin
        int trial = WIDTH + 1 - cycle;
        check(dac_n[trial] === 1'b1 && (dac_n & ((14'h1 << trial) - 1'b1)) === 14'h0000,
              $sformatf("%s: trial of bit %0d is %h", name, trial, dac_n));
      end

      // ramp counts from zero and holds one step below the first low decision,
      // which this edge takes for the count of the previous cycle
      if (cycle >= ramp_first) begin
        int step = cycle - ramp_first;
        if (!ramp_stopped && cycle > ramp_first && decision == 1'b0) begin
          ramp_stopped = 1'b1;
          ramp_hold = (step >= 2) ? step - 2 : 0;
        end
        check((dac_n & sar_mask) === sar_bits,
              $sformatf("%s: sar bits held in cycle %0d", name, cycle));
        check(4'(dac_n >> shift) === 4'(ramp_stopped ? ramp_hold : step),
              $sformatf("%s: ramp count %0d in cycle %0d", name, 4'(dac_n >> shift), cycle));
      end

      if (res_change_cycle == cycle) begin
        res = res_change_to;
        res_change_cycle = -1;
      end

      if (reset_cycle == cycle) begin
        apply_reset({name, ", mid-conversion"});
        previous_valid = 1'b0;
        held_dout = 14'h0000;
        edges_since_drdy = -1;
        return;
      end
    end

    previous_name = name;
    previous_expected = expected;
    previous_bits = bits;
    previous_valid = 1'b1;
  endtask

  task automatic change_res(input int cycle, input logic [1:0] value);
    res_change_cycle = cycle;
    res_change_to = value;
  endtask

  initial begin
    // power-on reset, then release between edges
    $timeformat(-9, 1, " ns", 0);
    rst_n = 1'b0;
    #1 reset_seen = 1'b1;
    check_reset_state("power-on");
    repeat (3) @(posedge clk);
    #1 check_reset_state("power-on, clocked");
    @(negedge clk);
    rst_n = 1'b1;

    // 12 bits: both signs and the architecture's five dc inputs
    run_conversion("12 bits, +0.9475 V",              12,  1940.48,  0.0, 1'b0, -1,  3988);
    run_conversion("12 bits, +0.9475 V repeated",     12,  1940.48,  0.0, 1'b0, -1,  3988);
    run_conversion("12 bits, -0.9475 V, residue 11",  12, -1940.48,  0.0, 1'b0, -1,   107);
    run_conversion("12 bits, -0.475 V",               12,  -972.80,  0.0, 1'b0, -1,  1075);
    run_conversion("12 bits, 0 V, exact residue 16",  12,     0.00,  0.0, 1'b0, -1,  2047);
    run_conversion("12 bits, 0 V repeated",           12,     0.00,  0.0, 1'b0, -1,  2047);
    run_conversion("12 bits, 0 V, exact residue 0",   12,     0.00,  0.0, 1'b1, -1,  2048);
    run_conversion("12 bits, +0.475 V",               12,   972.80,  0.0, 1'b0, -1,  3020);

    // 12 bits: codes at the midscale and range ends
    run_conversion("12 bits, just below midscale",    12,    -0.50,  0.0, 1'b0, -1,  2047);
    run_conversion("12 bits, just above midscale",    12,     0.50,  0.0, 1'b0, -1,  2048);
    run_conversion("12 bits, code 0",                 12, -2047.60,  0.0, 1'b0, -1,     0);
    run_conversion("12 bits, code 1",                 12, -2046.50,  0.0, 1'b0, -1,     1);
    run_conversion("12 bits, under range",            12, -2100.00,  0.0, 1'b0, -1,     0);
    run_conversion("12 bits, code 4094",              12,  2046.30,  0.0, 1'b0, -1,  4094);
    run_conversion("12 bits, code 4095",              12,  2047.50,  0.0, 1'b0, -1,  4095);
    run_conversion("12 bits, over range",             12,  2100.00,  0.0, 1'b0, -1,  4095);

    // 12 bits: ramp residues
    run_conversion("12 bits, residue 0",              12,  -447.30,  0.0, 1'b0, -1,  1600);
    run_conversion("12 bits, residue 15",             12,   959.90,  0.0, 1'b0, -1,  3007);
    run_conversion("12 bits, exact residue 16",       12,  -448.00,  0.0, 1'b0, -1,  1599);
    run_conversion("12 bits, exact residue 0",        12,  -448.00,  0.0, 1'b1, -1,  1600);
    run_conversion("12 bits, ramp stops at step 0",   12,  -447.50, -1.0, 1'b0, -1,  1600);

    // 12 bits: reset in each phase
    run_conversion("12 bits, reset in the ramp",      12,  1940.48,  0.0, 1'b0, 14,     0);
    run_conversion("12 bits, after reset",            12,     0.50,  0.0, 1'b0, -1,  2048);
    run_conversion("12 bits, reset in the sar",       12,  -972.80,  0.0, 1'b0,  5,     0);
    run_conversion("12 bits, reset in sampling",      12,  -972.80,  0.0, 1'b0,  1,     0);
    run_conversion("12 bits, after second reset",     12, -1940.48,  0.0, 1'b0, -1,   107);

    // 13 bits, RES set in the last cycle before the start edge
    change_res(25, 2'b10);
    run_conversion("12 bits before 13",               12,     0.50,  0.0, 1'b0, -1,  2048);
    run_conversion("13 bits, +0.9475 V",              13,  3880.96,  0.0, 1'b0, -1,  7976);
    run_conversion("13 bits, -0.9475 V",              13, -3880.96,  0.0, 1'b0, -1,   215);
    run_conversion("13 bits, -0.475 V",               13, -1945.60,  0.0, 1'b0, -1,  2150);
    run_conversion("13 bits, 0 V, exact residue 16",  13,     0.00,  0.0, 1'b0, -1,  4095);
    run_conversion("13 bits, 0 V, exact residue 0",   13,     0.00,  0.0, 1'b1, -1,  4096);
    run_conversion("13 bits, just below midscale",    13,    -0.50,  0.0, 1'b0, -1,  4095);
    run_conversion("13 bits, just above midscale",    13,     0.50,  0.0, 1'b0, -1,  4096);
    run_conversion("13 bits, code 0",                 13, -4095.60,  0.0, 1'b0, -1,     0);
    run_conversion("13 bits, code 1",                 13, -4094.50,  0.0, 1'b0, -1,     1);
    run_conversion("13 bits, under range",            13, -4200.00,  0.0, 1'b0, -1,     0);
    run_conversion("13 bits, code 8190",              13,  4094.30,  0.0, 1'b0, -1,  8190);
    run_conversion("13 bits, code 8191",              13,  4095.50,  0.0, 1'b0, -1,  8191);
    run_conversion("13 bits, over range",             13,  4200.00,  0.0, 1'b0, -1,  8191);
    run_conversion("13 bits, over range repeated",    13,  4200.00,  0.0, 1'b0, -1,  8191);
    run_conversion("13 bits, residue 0",              13,  -895.70,  0.0, 1'b0, -1,  3200);
    run_conversion("13 bits, residue 15",             13,  1919.60,  0.0, 1'b0, -1,  6015);
    run_conversion("13 bits, exact residue 16",       13,  -896.00,  0.0, 1'b0, -1,  3199);
    run_conversion("13 bits, exact residue 0",        13,  -896.00,  0.0, 1'b1, -1,  3200);
    run_conversion("13 bits, ramp stops at step 0",   13,  -895.50, -1.0, 1'b0, -1,  3200);

    // 14 bits
    change_res(26, 2'b11);
    run_conversion("13 bits before 14",               13,     0.50,  0.0, 1'b0, -1,  4096);
    run_conversion("14 bits, +0.9475 V",              14,  7761.92,  0.0, 1'b0, -1, 15953);
    run_conversion("14 bits, -0.9475 V",              14, -7761.92,  0.0, 1'b0, -1,   430);
    run_conversion("14 bits, -0.475 V",               14, -3891.20,  0.0, 1'b0, -1,  4300);
    run_conversion("14 bits, 0 V, exact residue 16",  14,     0.00,  0.0, 1'b0, -1,  8191);
    run_conversion("14 bits, 0 V, exact residue 0",   14,     0.00,  0.0, 1'b1, -1,  8192);
    run_conversion("14 bits, just below midscale",    14,    -0.50,  0.0, 1'b0, -1,  8191);
    run_conversion("14 bits, just above midscale",    14,     0.50,  0.0, 1'b0, -1,  8192);
    run_conversion("14 bits, code 0",                 14, -8191.60,  0.0, 1'b0, -1,     0);
    run_conversion("14 bits, code 0 repeated",        14, -8191.60,  0.0, 1'b0, -1,     0);
    run_conversion("14 bits, code 1",                 14, -8190.50,  0.0, 1'b0, -1,     1);
    run_conversion("14 bits, under range",            14, -8400.00,  0.0, 1'b0, -1,     0);
    run_conversion("14 bits, code 16382",             14,  8190.30,  0.0, 1'b0, -1, 16382);
    run_conversion("14 bits, code 16383",             14,  8191.50,  0.0, 1'b0, -1, 16383);
    run_conversion("14 bits, over range",             14,  8400.00,  0.0, 1'b0, -1, 16383);
    run_conversion("14 bits, residue 0",              14, -1791.70,  0.0, 1'b0, -1,  6400);
    run_conversion("14 bits, residue 15",             14,  3839.60,  0.0, 1'b0, -1, 12031);
    run_conversion("14 bits, exact residue 16",       14, -1792.00,  0.0, 1'b0, -1,  6399);
    run_conversion("14 bits, exact residue 0",        14, -1792.00,  0.0, 1'b1, -1,  6400);
    run_conversion("14 bits, ramp stops at step 0",   14, -1791.50, -1.0, 1'b0, -1,  6400);

    // reserved code 01 converts at 12 bits
    change_res(27, 2'b01);
    run_conversion("14 bits before RES 01",           14,  8400.00,  0.0, 1'b0, -1, 16383);
    run_conversion("RES 01, +0.9475 V",               12,  1940.48,  0.0, 1'b0, -1,  3988);
    run_conversion("RES 01, code 4095",               12,  2047.50,  0.0, 1'b0, -1,  4095);
    run_conversion("RES 01, residue 0",               12,  -447.30,  0.0, 1'b0, -1,  1600);

    // RES changed in the middle of conversions: each ends in its own mode and none is lost
    change_res(5, 2'b11);
    run_conversion("12 bits, RES to 14 in the sar",   12, -2047.60,  0.0, 1'b0, -1,     0);
    change_res(20, 2'b10);
    run_conversion("14 bits, RES to 13 in the ramp",  14,  8190.30,  0.0, 1'b0, -1, 16382);
    change_res(0, 2'b00);
    run_conversion("13 bits, RES to 12 after start",  13,  1919.60,  0.0, 1'b0, -1,  6015);
    change_res(1, 2'b11);
    run_conversion("12 bits, RES to 14 in sampling",  12,   959.90,  0.0, 1'b0, -1,  3007);
    change_res(27, 2'b10);
    run_conversion("14 bits, RES to 13 at the end",   14, -7761.92,  0.0, 1'b0, -1,   430);
    change_res(13, 2'b11);
    run_conversion("13 bits, RES to 14 at cycle 13",  13, -3880.96,  0.0, 1'b0, -1,   215);

    // reset in the middle of a 14-bit conversion, past the end of a 12-bit one
    run_conversion("14 bits, reset in cycle 26",      14,  7761.92,  0.0, 1'b0, 26,     0);
    run_conversion("14 bits, after reset",            14,     0.50,  0.0, 1'b0, -1,  8192);
    run_conversion("14 bits, reset in the sar",       14,  7761.92,  0.0, 1'b0, 10,     0);
    run_conversion("14 bits, after second reset",     14, -1791.70,  0.0, 1'b0, -1,  6400);

    // RES changed in reset: the first edge after release takes the RES it sees
    change_res(3, 2'b00);
    res_in_reset = 2'b11;
    run_conversion("14 bits, RES 00 to 11 in reset",  14,  7761.92,  0.0, 1'b0, 12,     0);
    run_conversion("14 bits, first after reset",      14,  7761.92,  0.0, 1'b0, -1, 15953);
    run_conversion("14 bits, second after reset",     14, -7761.92,  0.0, 1'b0, -1,   430);
    res_in_reset = 2'b00;
    run_conversion("14 bits, RES 11 to 00 in reset",  14,  7761.92,  0.0, 1'b0, 20,     0);
    run_conversion("12 bits, first after reset",      12,  1940.48,  0.0, 1'b0, -1,  3988);
    res_in_reset = 2'b10;
    res_after_release = 2'b11;
    run_conversion("12 bits, RES moved by release",   12,  1940.48,  0.0, 1'b0,  8,     0);
    run_conversion("14 bits, first after release",    14, -8190.50,  0.0, 1'b0, -1,     1);
    change_res(4, 2'b00);
    run_conversion("14 bits before flush",            14,  3839.60,  0.0, 1'b0, -1, 12031);
    run_conversion("12 bits, flush",                  12,     0.00,  0.0, 1'b0, -1,  2047);

    $display("gated_clock_glitches = %0d", clock_glitches);
    $display("scripted_failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0 || passed == 0)
      $finish_and_return(1);
    $finish_and_return(0);
  end

  initial begin
    #(PERIOD * 28 * 140);
    $display("FAIL: time-out");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish_and_return(1);
  end

endmodule
