`timescale 1ns/1ps

module tb_daltrim_ctrl;

  localparam int  CYCLES     = 26;
  localparam int  SAR_FIRST  = 2;
  localparam int  RAMP_FIRST = 10;
  localparam real PERIOD     = 100.0;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        cmp = 1'b0;
  logic        sample;
  logic        cmp_en;
  logic        drdy;
  logic [11:0] dout;
  logic [11:0] dac_p;
  logic [11:0] dac_n;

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

  // scripted comparator
  // the input is in LSB from midscale, so the ideal code is the integer part
  // of 2048 + vdiff_lsb; ramp_shift_lsb moves the held input when the ramp
  // starts, as droop would, and tie_high sets the decision at exactly zero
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
      x = 2048.0 + current_vdiff_lsb
          + ((cycle_index >= RAMP_FIRST) ? current_ramp_shift_lsb : 0.0);
      residue = x - real'(dac_n);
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

  task automatic check_reset_state(input string where);
    check(sample === 1'b0, {where, ": sample low in reset"});
    check(cmp_en === 1'b0, {where, ": cmp_en low in reset"});
    check(drdy === 1'b0, {where, ": drdy low in reset"});
    check(dout === 12'h000, {where, ": dout zero in reset"});
    check(dac_n === 12'h800, {where, ": dac_n midscale in reset"});
    check(dac_p === 12'h7ff, {where, ": dac_p midscale in reset"});
  endtask

  // one conversion, checked at every rising edge
  string       previous_name;
  int          previous_expected;
  bit          previous_valid = 1'b0;
  logic [11:0] held_dout = 12'h000;
  int          edges_since_drdy = -1;

  task automatic run_conversion(input string name, input real vdiff_lsb,
                                input real ramp_shift_lsb, input bit tie_high,
                                input int reset_cycle, input int expected);
    bit          ramp_stopped = 1'b0;
    int          ramp_hold = 0;
    logic [7:0]  sar_bits = 8'h00;
    logic        decision;

    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(posedge clk);
      decision = cmp;
      #1;
      cycle_index = cycle;
      if (edges_since_drdy >= 0)
        edges_since_drdy++;

      if (cycle == 0) begin
        current_vdiff_lsb = vdiff_lsb;
        current_ramp_shift_lsb = ramp_shift_lsb;
        current_tie_high = tie_high;
        if (previous_valid) begin
          check(drdy === 1'b1, $sformatf("%s: drdy at the end of the conversion", previous_name));
          check(dout === 12'(previous_expected),
                $sformatf("%s: dout %0d, expected %0d", previous_name, dout, previous_expected));
          check(fired_edges == CYCLES - SAR_FIRST,
                $sformatf("%s: %0d comparator edges", previous_name, fired_edges));
          if (edges_since_drdy >= 0)
            check(edges_since_drdy == CYCLES,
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

      // sampling holds the midscale trial
      if (cycle < SAR_FIRST)
        check(dac_n === 12'h800, $sformatf("%s: midscale in cycle %0d", name, cycle));

      // decision from the previous falling edge, then the next trial bit
      if (cycle > SAR_FIRST && cycle <= RAMP_FIRST) begin
        int decided = 11 - (cycle - SAR_FIRST - 1);
        sar_bits[decided - 4] = decision;
        check(dac_n[decided] === decision,
              $sformatf("%s: bit %0d takes decision %0b", name, decided, decision));
      end
      if (cycle >= SAR_FIRST && cycle < RAMP_FIRST) begin
        int trial = 11 - (cycle - SAR_FIRST);
        check(dac_n[trial] === 1'b1 && (dac_n & ((12'h1 << trial) - 1'b1)) === 12'h000,
              $sformatf("%s: trial of bit %0d is %h", name, trial, dac_n));
      end

      // ramp counts from zero and holds one step below the first low decision,
      // which this edge takes for the count of the previous cycle
      if (cycle >= RAMP_FIRST) begin
        int step = cycle - RAMP_FIRST;
        if (!ramp_stopped && cycle > RAMP_FIRST && decision == 1'b0) begin
          ramp_stopped = 1'b1;
          ramp_hold = (step >= 2) ? step - 2 : 0;
        end
        check(dac_n[11:4] === sar_bits,
              $sformatf("%s: sar bits held in cycle %0d", name, cycle));
        check(dac_n[3:0] === 4'(ramp_stopped ? ramp_hold : step),
              $sformatf("%s: ramp count %0d in cycle %0d", name, dac_n[3:0], cycle));
      end

      if (reset_cycle == cycle) begin
        @(negedge clk);
        #20 rst_n = 1'b0;
        #1 check_reset_state({name, " (mid-conversion reset)"});
        repeat (2) @(posedge clk);
        #1 check_reset_state({name, " (held in reset)"});
        @(negedge clk);
        rst_n = 1'b1;
        previous_valid = 1'b0;
        held_dout = 12'h000;
        edges_since_drdy = -1;
        return;
      end
    end

    previous_name = name;
    previous_expected = expected;
    previous_valid = 1'b1;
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

    // both signs and the architecture's five dc inputs
    run_conversion("+0.9475 V",                 1940.48,  0.0, 1'b0, -1, 3988);
    run_conversion("+0.9475 V repeated",        1940.48,  0.0, 1'b0, -1, 3988);
    run_conversion("-0.9475 V, residue 11",    -1940.48,  0.0, 1'b0, -1,  107);
    run_conversion("-0.475 V",                  -972.80,  0.0, 1'b0, -1, 1075);
    run_conversion("0 V, exact residue 16",        0.00,  0.0, 1'b0, -1, 2047);
    run_conversion("0 V repeated",                 0.00,  0.0, 1'b0, -1, 2047);
    run_conversion("0 V, exact residue 0",         0.00,  0.0, 1'b1, -1, 2048);
    run_conversion("+0.475 V",                   972.80,  0.0, 1'b0, -1, 3020);

    // codes at the midscale and range ends
    run_conversion("just below midscale",         -0.50,  0.0, 1'b0, -1, 2047);
    run_conversion("just above midscale",          0.50,  0.0, 1'b0, -1, 2048);
    run_conversion("code 0",                   -2047.60,  0.0, 1'b0, -1,    0);
    run_conversion("code 1",                   -2046.50,  0.0, 1'b0, -1,    1);
    run_conversion("under range",              -2100.00,  0.0, 1'b0, -1,    0);
    run_conversion("code 4094",                 2046.30,  0.0, 1'b0, -1, 4094);
    run_conversion("code 4095",                 2047.50,  0.0, 1'b0, -1, 4095);
    run_conversion("over range",                2100.00,  0.0, 1'b0, -1, 4095);

    // ramp residues
    run_conversion("residue 0",                 -447.30,  0.0, 1'b0, -1, 1600);
    run_conversion("residue 15",                 959.90,  0.0, 1'b0, -1, 3007);
    run_conversion("1600, exact residue 16",    -448.00,  0.0, 1'b0, -1, 1599);
    run_conversion("1600, exact residue 0",     -448.00,  0.0, 1'b1, -1, 1600);
    run_conversion("ramp stops at step 0",      -447.50, -1.0, 1'b0, -1, 1600);

    // reset in each phase
    run_conversion("reset in the ramp",         1940.48,  0.0, 1'b0, 14,    0);
    run_conversion("after reset",                  0.50,  0.0, 1'b0, -1, 2048);
    run_conversion("reset in the sar",          -972.80,  0.0, 1'b0,  5,    0);
    run_conversion("reset in sampling",         -972.80,  0.0, 1'b0,  1,    0);
    run_conversion("after second reset",       -1940.48,  0.0, 1'b0, -1,  107);
    run_conversion("flush",                        0.00,  0.0, 1'b0, -1, 2047);

    $display("scripted_failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0 || passed == 0)
      $finish_and_return(1);
    $finish_and_return(0);
  end

  initial begin
    #(PERIOD * CYCLES * 40);
    $display("FAIL: time-out");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish_and_return(1);
  end

endmodule
