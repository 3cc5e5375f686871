module daltrim_ctrl #(
  parameter int SAR_BITS  = 8,
  parameter int RAMP_BITS = 4,
  localparam int WIDTH    = SAR_BITS + RAMP_BITS
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             cmp,
  output logic             sample,
  output logic             cmp_en,
  output logic             drdy,
  output logic [WIDTH-1:0] dout,
  output logic [WIDTH-1:0] dac_p,
  output logic [WIDTH-1:0] dac_n
);

  // conversion sequence
  localparam int SAMPLE_CYCLES = 2;
  localparam int RAMP_STEPS    = 2 ** RAMP_BITS;
  localparam int SAR_FIRST     = SAMPLE_CYCLES;
  localparam int SAR_LAST      = SAR_FIRST + SAR_BITS - 1;
  localparam int RAMP_FIRST    = SAR_LAST + 1;
  localparam int LAST_CYCLE    = RAMP_FIRST + RAMP_STEPS - 1;
  localparam int CYCLE_BITS    = $clog2(LAST_CYCLE + 1);

  localparam logic [WIDTH-1:0] MIDSCALE = WIDTH'(1) << (WIDTH - 1);

  logic [CYCLE_BITS-1:0] cycle;
  logic                  ramp_stopped;
  logic                  conversion_valid;

  logic [WIDTH-1:0]      code;
  logic [WIDTH-1:0]      code_next;
  logic [RAMP_BITS-1:0]  count;

  // cmp comes from the comparator's SR latch, which settles within the half
  // cycle after each falling edge, so it is sampled here without a synchroniser
  assign code = dac_n;
  assign count = code[RAMP_BITS-1:0];

  // trial code for the next cycle
  always_comb begin
    code_next = code;

    if (cycle >= CYCLE_BITS'(SAR_FIRST) && cycle <= CYCLE_BITS'(SAR_LAST)) begin
      for (int bit_index = RAMP_BITS; bit_index < WIDTH; bit_index++) begin
        if (cycle == CYCLE_BITS'(SAR_LAST + RAMP_BITS - bit_index)) begin
          if (!cmp)
            code_next[bit_index] = 1'b0;
          if (bit_index > RAMP_BITS)
            code_next[bit_index-1] = 1'b1;
        end
      end
    end

    // the ramp holds one step below the first low decision, which is its result
    if (cycle >= CYCLE_BITS'(RAMP_FIRST) && !ramp_stopped) begin
      if (!cmp)
        code_next[RAMP_BITS-1:0] = (count == '0) ? '0 : count - 1'b1;
      else if (cycle != CYCLE_BITS'(LAST_CYCLE))
        code_next[RAMP_BITS-1:0] = count + 1'b1;
    end
  end

  // reset parks the sequence in its last cycle, so the first edge after
  // release starts a conversion, and conversion_valid keeps that edge from
  // raising drdy or loading dout. Reset holds the sampler open, because its
  // boosted rails precharge only in hold and the first sample after power-up
  // would otherwise run on an uncharged NMOS gate rail.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle            <= CYCLE_BITS'(LAST_CYCLE);
      ramp_stopped     <= 1'b0;
      conversion_valid <= 1'b0;
      sample           <= 1'b0;
      cmp_en           <= 1'b0;
      drdy             <= 1'b0;
      dout             <= '0;
      dac_n            <= MIDSCALE;
      dac_p            <= ~MIDSCALE;
    end else if (cycle == CYCLE_BITS'(LAST_CYCLE)) begin
      cycle            <= '0;
      ramp_stopped     <= 1'b0;
      conversion_valid <= 1'b0;
      sample           <= 1'b1;
      cmp_en           <= 1'b0;
      drdy             <= conversion_valid;
      if (conversion_valid)
        dout <= code_next;
      dac_n            <= MIDSCALE;
      dac_p            <= ~MIDSCALE;
    end else begin
      cycle <= cycle + 1'b1;
      drdy  <= 1'b0;

      if (cycle == CYCLE_BITS'(SAR_FIRST - 1)) begin
        sample           <= 1'b0;
        cmp_en           <= 1'b1;
        conversion_valid <= 1'b1;
      end

      if (cycle >= CYCLE_BITS'(RAMP_FIRST) && !cmp)
        ramp_stopped <= 1'b1;

      dac_n <= code_next;
      dac_p <= ~code_next;
    end
  end

endmodule
