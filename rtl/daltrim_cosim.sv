`timescale 1ns/1ps

// d_cosim's Icarus interface carries at most 32 bits a port and hangs on a
// wider one, so the outputs are split over two ports. The instance in
// cells/daltrim_logic.spice lists them as one vector, ports in declaration
// order and each most significant bit first.
module daltrim_cosim (
  input  logic [4:0]  in_bits,
  output logic [16:0] status_bits,
  output logic [27:0] dac_bits
);

  logic        sample;
  logic        cmp_en;
  logic        drdy;
  logic [13:0] dout;
  logic [13:0] dac_p;
  logic [13:0] dac_n;

  daltrim_ctrl ctrl (
    .clk    (in_bits[4]),
    .rst_n  (in_bits[3]),
    .cmp    (in_bits[2]),
    .res    (in_bits[1:0]),
    .sample (sample),
    .cmp_en (cmp_en),
    .drdy   (drdy),
    .dout   (dout),
    .dac_p  (dac_p),
    .dac_n  (dac_n)
  );

  assign status_bits = {sample, cmp_en, drdy, dout};
  assign dac_bits    = {dac_p, dac_n};

endmodule
