`timescale 1ns/1ps

module tb_model;

  import analog_pkg::stop;
  import analog_pkg::chomp;
  import analog_pkg::word;
  import analog_pkg::is_real;
  import analog_pkg::is_integer;

  localparam real PERIOD = 100.0;
  localparam real VCM    = 0.6;
  localparam real PI     = 3.14159265358979323846;

  real         vinp = VCM;
  real         vinn = VCM;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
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

  int output_file;
  int results = 0;

  // resolution, 12 to 14 bits, and the conversion length that goes with it
  int bits = 12;
  int cycles = 26;

  // command-line arguments
  function automatic string text_arg(input string name);
    string text;
    if (!$value$plusargs({name, "=%s"}, text) || text.len() == 0)
      stop($sformatf("+%s= is required", name));
    return text;
  endfunction

  function automatic real real_arg(input string name);
    string text = text_arg(name);
    real   value;
    if (!is_real(text) || $sscanf(text, "%f", value) != 1)
      stop($sformatf("+%s=%s is not a number", name, text));
    return value;
  endfunction

  function automatic int int_arg(input string name, input int least, input int most);
    string  text = text_arg(name);
    longint value;
    if (!is_integer(text) || $sscanf(text, "%d", value) != 1 || value < least || value > most)
      stop($sformatf("+%s=%s is not an integer from %0d to %0d", name, text, least, most));
    return value;
  endfunction

  function automatic logic [5:0] trim_pins(input int code);
    return {code < 0, 5'(code < 0 ? -code : code)};
  endfunction

  task automatic apply(input real vd);
    vinp = VCM + vd / 2.0;
    vinn = VCM - vd / 2.0;
  endtask

  // next result, read half a cycle after DRDY rises
  task automatic next_result(output logic [13:0] code);
    @(posedge drdy);
    @(negedge clk);
    code = dout;
    results++;
    if ($isunknown(code))
      stop($sformatf("DOUT is unknown at result %0d", results));
    if ((code >> bits) != 0)
      stop($sformatf("DOUT %0d at result %0d does not fit %0d bits", code, results, bits));
  endtask

  task automatic record(input logic [13:0] code);
    $fdisplay(output_file, "%0d", code);
  endtask

  // input list of the dc mode
  real inputs[$];

  task automatic read_inputs(input string path);
    int    handle;
    int    line_number = 0;
    string line;
    string first;
    real   value;

    handle = $fopen(path, "r");
    if (handle == 0)
      stop($sformatf("cannot open input list %s", path));
    while ($fgets(line, handle) > 0) begin
      line_number++;
      first = word(line, 0);
      if (first.len() == 0 || first[0] == "#")
        continue;
      if (!is_real(first) || $sscanf(first, "%f", value) != 1 || word(line, 1) != "")
        stop($sformatf("%s:%0d: expected one input in volts, read '%s'", path, line_number, chomp(line)));
      inputs.push_back(value);
    end
    $fclose(handle);
    if (inputs.size() == 0)
      stop($sformatf("%s lists no inputs", path));
  endtask

  // tester's trim search
  // every trim change comes right after DRDY, and the conversion in flight is discarded
  int decisions;

  task automatic visit(input int code, output int highs);
    logic [13:0] result;
    trim = trim_pins(code);
    next_result(result);
    highs = 0;
    repeat (decisions) begin
      next_result(result);
      highs += result[bits - 1];
    end
    $fdisplay(output_file, "visited %0d %0d %0d", code, highs, decisions);
  endtask

  // order of the neighbourhood: distance of the share from one half, then distance from the
  // crossing (between crossing - 1 and crossing), then |code|, then the code itself
  function automatic bit ranks_before(input int code, input int other, input int highs, input int other_highs,
                                      input int crossing);
    int split = 2 * highs - decisions;
    int other_split = 2 * other_highs - decisions;
    int side = 2 * (code - crossing) + 1;
    int other_side = 2 * (other - crossing) + 1;
    split = split < 0 ? -split : split;
    other_split = other_split < 0 ? -other_split : other_split;
    side = side < 0 ? -side : side;
    other_side = other_side < 0 ? -other_side : other_side;
    if (split != other_split)
      return split < other_split;
    if (side != other_side)
      return side < other_side;
    if ((code < 0 ? -code : code) != (other < 0 ? -other : other))
      return (code < 0 ? -code : code) < (other < 0 ? -other : other);
    return code < other;
  endfunction

  task automatic trim_search();
    int below = -32;
    int above = 32;
    int middle;
    int highs;
    int chosen;
    int first;
    int last;
    int crossing;
    int shares [0:4];

    // least code whose decisions are mostly low
    while (above - below > 1) begin
      middle = (below + above) >>> 1;
      visit(middle, highs);
      if (2 * highs > decisions)
        below = middle;
      else
        above = middle;
    end

    if (above > 31 || above == -31) begin
      $fdisplay(output_file, "chosen none");
      return;
    end

    // code nearest an even split
    // With noise well under the trim step the shares of two adjacent codes are often 1 and 0, so
    // a tie goes to the code next to the neighbourhood's own crossing, then to the code nearer 0.
    first = above - 2 < -31 ? -31 : above - 2;
    last = above + 2 > 31 ? 31 : above + 2;
    crossing = last + 1;
    for (int code = first; code <= last; code++) begin
      visit(code, highs);
      shares[code - first] = highs;
      if (crossing > last && 2 * highs <= decisions)
        crossing = code;
    end
    chosen = first;
    for (int code = first; code <= last; code++) begin
      if (ranks_before(code, chosen, shares[code - first], shares[chosen - first], crossing))
        chosen = code;
    end
    $fdisplay(output_file, "chosen %0d", chosen);
  endtask

  // no result for a whole conversion means the run is stuck
  int seen;

  initial forever begin
    seen = results;
    #(PERIOD * 28 * 2);
    if (results == seen)
      stop("no DRDY for two conversion times");
  end

  initial begin
    string       mode;
    string       path;
    int          conversions;
    real         start;
    real         stop_v;
    real         amplitude;
    real         frequency;
    logic [13:0] result;

    mode = text_arg("mode");
    path = text_arg("out");
    bits = int_arg("bits", 12, 14);
    cycles = 26 + bits - 12;
    res = (bits == 12) ? 2'b00 : (bits == 13) ? 2'b10 : 2'b11;

    if (mode == "ramp") begin
      start = real_arg("start");
      stop_v = real_arg("stop");
      conversions = int_arg("conversions", 1, 100000000);
    end else if (mode == "sine") begin
      amplitude = real_arg("amplitude");
      frequency = real_arg("frequency");
      conversions = int_arg("conversions", 1, 100000000);
    end else if (mode == "dc") begin
      read_inputs(text_arg("inputs"));
    end else if (mode == "trim") begin
      decisions = int_arg("decisions", 1, 100000);
    end else begin
      stop($sformatf("+mode=%s is not ramp, sine, dc or trim", mode));
    end

    if (mode != "trim")
      trim = trim_pins(int_arg("trim", -31, 31));
    else if ($test$plusargs("trim="))
      trim = trim_pins(int_arg("trim", -31, 31));

    output_file = $fopen(path, "w");
    if (output_file == 0)
      stop($sformatf("cannot write %s", path));

    // reset on the first input, whose conversion is the first recorded
    if (mode == "ramp")
      apply(start);
    else if (mode == "dc")
      apply(inputs[0]);
    else
      apply(0.0);
    repeat (3) @(posedge clk);
    @(negedge clk);
    #10 rst_n = 1'b1;

    // each input is applied while its conversion samples
    if (mode == "ramp") begin
      for (int k = 0; k < conversions; k++) begin
        apply(conversions > 1 ? start + (stop_v - start) * k / (conversions - 1) : start);
        next_result(result);
        record(result);
      end
    end else if (mode == "sine") begin
      for (int k = 0; k < conversions; k++) begin
        apply(amplitude * $sin(2.0 * PI * frequency * k * cycles * PERIOD * 1e-9));
        next_result(result);
        record(result);
      end
    end else if (mode == "dc") begin
      foreach (inputs[k]) begin
        apply(inputs[k]);
        next_result(result);
        record(result);
      end
    end else begin
      trim_search();
    end

    $fclose(output_file);
    $finish;
  end

endmodule
