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

  // reset parks the sequence in a start state shared by every mode, so RES is
  // loaded only by the clock, at the edge that starts each conversion, and
  // conversion_valid keeps the first edge after release from raising drdy or
  // loading dout. Reset holds the sampler open, because its boosted rails
  // precharge only in hold and the first sample after power-up would
  // otherwise run on an uncharged NMOS gate rail.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle            <= PARKED;
      extra            <= 2'd0;
      ramp_stopped     <= 1'b0;
      conversion_valid <= 1'b0;
      sample           <= 1'b0;
      cmp_en           <= 1'b0;
      drdy             <= 1'b0;
      dout             <= '0;
      dac_n            <= MIDSCALE;
    end else if (start) begin
      cycle            <= '0;
      extra            <= extra_requested;
      ramp_stopped     <= 1'b0;
      conversion_valid <= 1'b0;
      sample           <= 1'b1;
      cmp_en           <= 1'b0;
      drdy             <= conversion_valid;
      // right-justified in the mode that ends here
      if (conversion_valid)
        dout <= code_next >> shift;
      dac_n            <= MIDSCALE;
    end else begin
      cycle <= cycle + 1'b1;
      drdy  <= 1'b0;

      if (cycle == 5'(SAR_FIRST - 1)) begin
        sample           <= 1'b0;
        cmp_en           <= 1'b1;
        conversion_valid <= 1'b1;
      end

      if (cycle >= ramp_first && !cmp)
        ramp_stopped <= 1'b1;

      dac_n <= code_next;
    end
  end

endmodule
