module daltrim_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cmp,
  input  logic [1:0]  res,
  output logic        sample,
  output logic        cmp_en,
  output logic        drdy,
  output logic [13:0] dout,
  output logic [13:0] dac_p,
  output logic [13:0] dac_n
);

  // one 14-bit word drives both arrays in every mode: the N-bit code sits in
  // its top N bits, so a 12-bit conversion leaves the half and quarter units
  // at the ramp's zero level
  localparam int WIDTH         = 14;
  localparam int RAMP_BITS     = 4;
  localparam int SAMPLE_CYCLES = 2;
  localparam int SAR_FIRST     = SAMPLE_CYCLES;

  localparam logic [4:0]       PARKED   = 5'd31;
  localparam logic [WIDTH-1:0] MIDSCALE = WIDTH'(1) << (WIDTH - 1);
  localparam logic [WIDTH-1:0] COUNT_MASK = WIDTH'(2 ** RAMP_BITS - 1);

  // bits beyond 12 in the conversion under way: 0, 1 or 2
  logic [1:0] extra;
  logic [1:0] extra_requested;

  logic [4:0] cycle;
  logic [4:0] sar_last;
  logic [4:0] ramp_first;
  logic [4:0] last_cycle;
  logic [1:0] shift;
  logic       start;

  logic                  ramp_stopped;
  logic                  conversion_valid;
  logic [WIDTH-1:0]      code_next;
  logic [RAMP_BITS-1:0]  count;
  logic [RAMP_BITS-1:0]  count_next;

  // RES 00 and 01: 12 bits, 10: 13 bits, 11: 14 bits
  assign extra_requested = res[1] ? (res[0] ? 2'd2 : 2'd1) : 2'd0;

  // mode timing: the SAR gains the extra bits and the ramp moves down by as many
  assign sar_last   = 5'(SAR_FIRST + 7) + 5'(extra);
  assign ramp_first = sar_last + 5'd1;
  assign last_cycle = ramp_first + 5'(2 ** RAMP_BITS - 1);
  assign shift      = 2'd2 - extra;
  assign start      = (cycle == PARKED) || (cycle == last_cycle);

  assign count = RAMP_BITS'(dac_n >> shift);

  // the P array carries the complement, taken from inverters
  assign dac_p = ~dac_n;

  // cmp comes from the comparator's SR latch, which settles within the half
  // cycle after each falling edge, so it is sampled here without a synchroniser
  always_comb begin
    code_next  = dac_n;
    count_next = count;

    // cycle c decides bit 15 - c and tries the bit below it
    if (cycle >= 5'(SAR_FIRST) && cycle <= sar_last) begin
      for (int bit_index = WIDTH - 10; bit_index < WIDTH; bit_index++) begin
        if (cycle == 5'(WIDTH + 1 - bit_index)) begin
          if (!cmp)
            code_next[bit_index] = 1'b0;
          if (cycle != sar_last)
            code_next[bit_index-1] = 1'b1;
        end
      end
    end

    // the ramp holds one step below the first low decision, which is its result
    if (cycle >= ramp_first && cycle <= last_cycle && !ramp_stopped) begin
      if (!cmp)
        count_next = (count == '0) ? '0 : count - 1'b1;
      else if (cycle != last_cycle)
        count_next = count + 1'b1;
      code_next = (dac_n & ~(COUNT_MASK << shift)) | (WIDTH'(count_next) << shift);
    end
  end

  // clocks of the register groups, each running only at the edges where a
  // register of its group can change
  logic count_enable, status_enable, sar_enable, low_enable, dout_enable;
  logic count_clk, status_clk, sar_clk, low_clk, dout_clk;

  assign count_enable  = start || cycle[0];

  assign status_enable = start || cycle <= 5'(SAR_FIRST - 1);
  assign sar_enable    = start || (cycle >= 5'(SAR_FIRST) && cycle <= 5'(SAR_FIRST + 7));
  assign low_enable    = start || (cycle >= 5'(SAR_FIRST + 7) && !ramp_stopped);
  assign dout_enable   = start && conversion_valid;

  daltrim_ctrl_clock_gate count_gate  (.clk, .enable(count_enable),  .gated_clk(count_clk));
  daltrim_ctrl_clock_gate status_gate (.clk, .enable(status_enable), .gated_clk(status_clk));
  daltrim_ctrl_clock_gate sar_gate    (.clk, .enable(sar_enable),    .gated_clk(sar_clk));
  daltrim_ctrl_clock_gate low_gate    (.clk, .enable(low_enable),    .gated_clk(low_clk));
  daltrim_ctrl_clock_gate dout_gate   (.clk, .enable(dout_enable),   .gated_clk(dout_clk));

  // reset parks the sequence in a start state shared by every mode, so RES is
  // loaded only by the clock, at the edge that starts each conversion, and
  // conversion_valid keeps the first edge after release from raising drdy or
  // loading dout. Reset holds the sampler open, because its boosted rails
  // precharge only in hold and the first sample after power-up would
  // otherwise run on an uncharged NMOS gate rail.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      cycle[0] <= PARKED[0];
    else if (start)
      cycle[0] <= 1'b0;
    else
      cycle[0] <= ~cycle[0];
  end

  // the upper count bits change only on a carry out of bit 0 or at the start edge
  always_ff @(posedge count_clk or negedge rst_n) begin
    if (!rst_n)
      cycle[4:1] <= PARKED[4:1];
    else if (start)
      cycle[4:1] <= '0;
    else
      cycle[4:1] <= cycle[4:1] + 1'b1;
  end

  // sequence flags, clocked at the start edge and the two edges after it
  always_ff @(posedge status_clk or negedge rst_n) begin
    if (!rst_n) begin
      extra            <= 2'd0;
      conversion_valid <= 1'b0;
      sample           <= 1'b0;
      cmp_en           <= 1'b0;
      drdy             <= 1'b0;
    end else if (start) begin
      extra            <= extra_requested;
      conversion_valid <= 1'b0;
      sample           <= 1'b1;
      cmp_en           <= 1'b0;
      drdy             <= conversion_valid;
    end else begin
      drdy <= 1'b0;
      if (cycle == 5'(SAR_FIRST - 1)) begin
        sample           <= 1'b0;
        cmp_en           <= 1'b1;
        conversion_valid <= 1'b1;
      end
    end
  end

  // bits 13 to 6 are SAR bits in every mode and change only in cycles 2 to 9
  always_ff @(posedge sar_clk or negedge rst_n) begin
    if (!rst_n)
      dac_n[WIDTH-1:6] <= MIDSCALE[WIDTH-1:6];
    else if (start)
      dac_n[WIDTH-1:6] <= MIDSCALE[WIDTH-1:6];
    else
      dac_n[WIDTH-1:6] <= code_next[WIDTH-1:6];
  end

  // bits 5 to 0 take the SAR's last bits from cycle 9 and the ramp until it stops
  always_ff @(posedge low_clk or negedge rst_n) begin
    if (!rst_n) begin
      dac_n[5:0]   <= MIDSCALE[5:0];
      ramp_stopped <= 1'b0;
    end else if (start) begin
      dac_n[5:0]   <= MIDSCALE[5:0];
      ramp_stopped <= 1'b0;
    end else begin
      dac_n[5:0] <= code_next[5:0];
      if (cycle >= ramp_first && !cmp)
        ramp_stopped <= 1'b1;
    end
  end

  // the result is held as its DAC word and justified after the register, so
  // the shifter switches once a conversion instead of following every trial
  logic [WIDTH-1:0] result;
  logic [1:0]       result_shift;

  always_ff @(posedge dout_clk or negedge rst_n) begin
    if (!rst_n) begin
      result       <= '0;
      result_shift <= 2'd0;
    end else begin
      result       <= code_next;
      result_shift <= shift;
    end
  end

  assign dout = result >> result_shift;

endmodule

// Latch-based clock gate: the kit's integrated cell in synthesis, and its
// behaviour in simulation, where the enable is taken while the clock is low
// so the gated clock carries whole pulses of clk only.
module daltrim_ctrl_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sg13g2_slgcp_1 gate_cell (.GCLK(gated_clk), .GATE(enable), .CLK(clk), .SCE(1'b0));
`else
  logic enable_latched;

  always_latch begin
    if (!clk)
      enable_latched = enable;
  end

  assign gated_clk = clk & enable_latched;
`endif

endmodule
