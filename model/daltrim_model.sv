`timescale 1ns/1ps

module daltrim_model (
  input  real         vinp,
  input  real         vinn,
  input  logic        clk,
  input  logic        rst_n,
  input  logic [5:0]  trim,
  input  logic [1:0]  res,
  output logic [13:0] dout,
  output logic        drdy
);

  import analog_pkg::*;

  logic        sample;
  logic        cmp_en;
  logic        cmp;
  logic [13:0] dac_p;
  logic [13:0] dac_n;

  real sampled_p;
  real sampled_n;
  real top_p;
  real top_n;
  real lsb_p;
  real lsb_n;

  // parameters and noise from the command line
  initial begin
    string  path;
    string  text;
    longint noise;
    longint seed;

    if (!$value$plusargs("params=%s", path))
      stop("+params=PATH is required");
    load_params(path);

    if ($value$plusargs("noise=%s", text)) begin
      if (!is_integer(text) || $sscanf(text, "%d", noise) != 1 || (noise != 0 && noise != 1))
        stop($sformatf("+noise=%s is neither 0 nor 1", text));
      noise_on = (noise == 1);
    end

    if ($value$plusargs("seed=%s", text)) begin
      if (!is_integer(text) || $sscanf(text, "%d", seed) != 1)
        stop($sformatf("+seed=%s is not an integer", text));
      seed_noise(seed);
    end else if (noise_on) begin
      stop("+seed=N is required with noise on");
    end
  end

  sampler switches (
    .vinp   (vinp),
    .vinn   (vinn),
    .sample (sample),
    .top_p  (sampled_p),
    .top_n  (sampled_n)
  );

  dac #(.SIDE(P)) array_p (
    .top_sampled (sampled_p),
    .vin         (vinp),
    .clk         (clk),
    .sample      (sample),
    .code        (dac_p),
    .top         (top_p),
    .lsb         (lsb_p)
  );

  dac #(.SIDE(N)) array_n (
    .top_sampled (sampled_n),
    .vin         (vinn),
    .clk         (clk),
    .sample      (sample),
    .code        (dac_n),
    .top         (top_n),
    .lsb         (lsb_n)
  );

  comparator latch (
    .inp    (top_p),
    .inn    (top_n),
    .clk    (clk),
    .cmp_en (cmp_en),
    .trim   (trim),
    .cmp    (cmp)
  );

  daltrim_ctrl control (
    .clk    (clk),
    .rst_n  (rst_n),
    .cmp    (cmp),
    .res    (res),
    .sample (sample),
    .cmp_en (cmp_en),
    .drdy   (drdy),
    .dout   (dout),
    .dac_p  (dac_p),
    .dac_n  (dac_n)
  );

endmodule
