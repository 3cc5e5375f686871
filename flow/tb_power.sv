`timescale 1ns/1ps

// OpenSTA reads the activity of this bench's VCD under TB/DUT, so the names TB and DUT are fixed
module TB;

  localparam real PERIOD      = 100.0;
  localparam int  CONVERSIONS = 128;
  localparam int  SINE_CYCLES = 13;
  localparam real LEVEL_DBFS  = -1.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        cmp = 1'b0;
  logic [1:0]  res;
  logic        sample;
  logic        cmp_en;
  logic        drdy;
  logic [13:0] dout;
  logic [13:0] dac_p;
  logic [13:0] dac_n;

  daltrim_ctrl DUT (.*);

  always #(PERIOD / 2) clk = ~clk;

  int  bits;
  real amplitude_lsb;
  real frequency_per_ns;
  real held_lsb = 0.0;

  // input held at the end of sampling, in LSB of the mode above code 0
  function automatic real input_lsb(input real time_ns);
    return 2.0 ** (bits - 1) + amplitude_lsb * $sin(2.0 * 3.14159265358979 * frequency_per_ns * time_ns);
  endfunction

  always @(negedge sample)
    if (rst_n === 1'b1)
      held_lsb = input_lsb($realtime);

  // comparator: the held input against the 14-bit DAC word, settled within the low half cycle
  always @(negedge clk)
    if (cmp_en === 1'b1)
      #15 cmp = held_lsb * 2.0 ** (14 - bits) - real'(dac_n) > 0.0;

  // every result is the ideal code of the input held for it, which the next sample replaces only at r2
  int          results = 0;
  int          wrong_codes = 0;
  logic [13:0] expected;

  always @(posedge clk) begin
    #1;
    if (drdy === 1'b1) begin
      expected = $rtoi($floor(held_lsb));
      if (dout !== expected) begin
        wrong_codes++;
        if (wrong_codes <= 10)
          $display("wrong code at %0t: %0d, expected %0d", $realtime, dout, expected);
      end
      results++;
    end
  end

  string vcd;

  initial begin
    if (!$value$plusargs("bits=%d", bits) || (bits < 12 || bits > 14)) begin
      $display("give +bits=12, 13 or 14");
      $finish_and_return(2);
    end
    if (!$value$plusargs("vcd=%s", vcd)) begin
      $display("give +vcd=FILE");
      $finish_and_return(2);
    end
    res = (bits == 12) ? 2'b00 : (bits == 13) ? 2'b10 : 2'b11;
    amplitude_lsb = 10.0 ** (LEVEL_DBFS / 20.0) * 2.0 ** (bits - 1);
    frequency_per_ns = real'(SINE_CYCLES) / (CONVERSIONS * (26 + bits - 12) * PERIOD);

    $dumpfile(vcd);
    $dumpvars(3, TB);

    repeat (3) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;

    while (results < CONVERSIONS)
      @(posedge clk);
    @(negedge clk);
    $dumpflush;

    $display("conversions = %0d", results);
    $display("wrong_codes = %0d", wrong_codes);
    $finish_and_return(wrong_codes != 0);
  end

  initial begin
    #(PERIOD * 28 * (CONVERSIONS + 4));
    $display("time-out after %0d conversions", results);
    $finish_and_return(1);
  end

endmodule
