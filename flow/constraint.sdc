source /opt/signoff/sdc.tcl

create_clock -name clk -period 100 [get_ports clk]

set inputs  [get_ports {cmp rst_n res[*]}]
set outputs [all_outputs]

# one sg13g2_buf_1 input at each output, from whichever Liberty is read
set buffer_load 0
foreach pin [get_lib_pins */sg13g2_buf_1/A] {
  set buffer_load [expr {max($buffer_load, [get_property $pin capacitance])}]
}
if {$buffer_load <= 0} {
  error "no sg13g2_buf_1/A capacitance in the Liberty read"
}

# edges and loads
set_input_transition 0.2 [concat [get_ports clk] $inputs]
set_load $buffer_load $outputs

# derates, as the figures are judged
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port delays count from the mean clock arrival at the registers once the tree is built
set outside [at_mean_arrival clk]

# the comparator fires on the falling edge and its SR latch settles within 20 ns at slow
set_input_delay {*}$outside -clock_fall -max 20 [get_ports cmp]
set_input_delay {*}$outside -clock_fall -min 1 [get_ports cmp]

# rst_n is released by the tester near the falling edge. It gets a relaxed input delay rather than a false path,
# so recovery and removal stay timed with about half a cycle either side.
set_input_delay {*}$outside -clock_fall -max 10 [get_ports rst_n]
set_input_delay {*}$outside -clock_fall -min 0 [get_ports rst_n]

# RES is taken only at the edge that starts a conversion, and the tester moves it near the falling edge
set_input_delay {*}$outside -clock_fall -max 10 [get_ports res[*]]
set_input_delay {*}$outside -clock_fall -min 0 [get_ports res[*]]

# the DAC drivers settle in five 5 ns time constants before the falling edge, so the codes arrive within 20 ns
set_output_delay {*}$outside -max 80 [get_ports {dac_p[*] dac_n[*]}]

# sample and cmp_en may change only while clk is high
set_output_delay {*}$outside -max 60 [get_ports {sample cmp_en}]

# dout and drdy go to the chip's digital side
set_output_delay {*}$outside -max 50 [get_ports {dout[*] drdy}]

# hold at the pins
set_output_delay {*}$outside -min 0 $outputs
