# daltrim

daltrim is a 12-bit SAR/single-slope ADC hard macro for a wearable biopotential chip on IHP SG13G2, built from sg13_lv devices at 1.08 to 1.32 V and 0 to 85 C. It converts at 384.6 kS/s from a 10 MHz clock. An 8-bit SAR resolves bits 11 to 4 on a split-capacitor DAC, then a 4-bit ramp steps the DAC's LSB array one LSB a cycle and the comparator's flip latches bits 3 to 0. A double-tail comparator carries a sign-magnitude capacitive trim bank, set once by the tester at 27 C and 1.2 V.

Full scale is plus or minus VREF = 1.0 V differential about a 0.6 V common mode, so 1 LSB is 488.3 uV. DOUT is offset binary: the ideal code is the integer part of 2048 + Vdiff / 1 LSB, clipped to 0 and 4095.

## Block diagram

```
 VINP --[sampler]-- TOPP --[dac_array, complement code]--[dac_driver x12]-- VREF/VSSA
                      |  \
                      |   [comparator with trim bank] --CMP--> daltrim_ctrl --> DOUT, DRDY
                      |  /      ^ CLKC    ^ TRIM[5:0]          |     |     |
 VINN --[sampler]-- TOPN --[dac_array, code]----[dac_driver x12]  SAMPLE CODE CMP_EN
                                                                    |
 CLK --[clock_gate]---------------------- CLKL to logic <-----------+
```

| block | file | function |
|---|---|---|
| sampler | cells/sampler.spice | CMOS transmission gate per side onto the MSB top plate, its gates on two boosted rails at about 1.16 VDDA, an input-tracking injection return, LSB-node resets |
| dac_array | cells/dac_array.spice | one side: MSB caps of 128 to 1 units, bridge, LSB caps of 8 to 1/4 units and a 1/4-unit termination, 6 x 6 um cap_cmim units |
| dac_driver | cells/dac_driver.spice | bottom-plate inverter between VREF and VSSA, sized by the bit |
| comparator | cells/comparator.spice, layout/core.py | double-tail dynamic comparator with an output SR latch, and its trim bank: two 5-bit binary banks of cap_cmim on the first-stage outputs, TRIM5 selects the bank; drawn and extracted |
| clock_gate | cells/clock_gate.spice | logic clock buffer and the comparator clock CLKC = CMP_EN and not CLK |
| daltrim_ctrl | rtl/daltrim_ctrl.sv | sequencer, SAR register, ramp counter and output register |
| top level | cells/daltrim.spice | instantiates the blocks, and the logic view cells/daltrim_logic.spice (d_cosim with the kit's standard cells at its outputs) |

## Pins

| pin | direction | description |
|---|---|---|
| VINP, VINN | analog input | differential input, 0.6 V common mode |
| VREF | reference | 1.0 V, charges the DAC bottom plates |
| VDDA, VSSA | supply | analog blocks, 1.08 to 1.32 V |
| VDDD, VSSD | supply | conversion control |
| CLK | input | 10 MHz conversion clock |
| RST_N | input | asynchronous reset, active low |
| TRIM[5:0] | input | comparator trim, TRIM5 sign, TRIM4 to TRIM0 magnitude, static during conversions |
| DOUT[11:0] | output | result, offset binary |
| DRDY | output | high for one cycle at the end of every conversion, low in reset |

## Results

Every figure below comes from the `signoff run` of signoff/daltrim.toml and signoff/core.toml in `make test` on a clean clone, on 2026-12-23, with 16 mismatch samples at each corner for the trim rows and 4 for the drift row. The comparator with its trim bank is drawn, and every comparator figure, and the comparator inside the dc, sampling, dac_span and hold benches, comes from its extraction (capacitance only). The other blocks are schematics with junction areas and estimated wire loads. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs), and the DC row adds 1.08 and 1.32 V at 0 and 85 C at each of them. The schematic column gives the figure of the same row on the first cut's schematic, with estimated wire loads, from its `make test` run of 2026-12-22.

| row | limit | worst figure | where | netlist | schematic | status |
|---|---|---|---|---|---|---|
| conversion_typical | at most 20 LSB | 9 LSB | tt | comparator extracted | 6 LSB | met |
| dc_conversion | at most 20 LSB | 10 LSB | fast, 1.08 V, 85 C | comparator extracted | 7 LSB | met |
| analog_power | at most 50 uW | 12.69 uW | tt | comparator extracted | 12.45 uW | met |
| sampling_error | at most 0.5 LSB | 0.029 LSB | slow | comparator extracted | 0.110 LSB | met |
| offset_trimmed | at most 1.5 mV | 1.109 mV | tt, sample 4 of 16 | extracted | 0.879 mV | met |
| trim_landing | at most 1 code | 1 code | every corner | extracted | 1 code | met |
| offset_untrimmed | reported | -9.42 to 7.67 mV, sigma 4.7 mV | 16 samples, each corner | extracted | -6.3 to 12.9 mV | reported |
| trim_range_positive | at least 20 mV | 24.00 mV | slow | extracted | 22.09 mV | met |
| trim_range_negative | at least 20 mV | 24.00 mV | slow | extracted | 22.09 mV | met |
| trim_step | 0.56 to 0.84 mV | 0.801 mV | tt | extracted | 0.751 mV | met |
| offset_drift | reported | -0.66 to +1.36 mV | tt, 4 samples, 1.08 and 1.32 V, 0 and 85 C | extracted | -1.64 to +1.03 mV | reported |
| comparator_noise | at most 250 uV | 121.0 uV, estimate from .noise | slow, 85 C | extracted | 117.8 uV | met |
| core_noise (core) | at most 250 uV | 121.0 uV, estimate from .noise | slow, 85 C | extracted | | met |
| logic_reset | 0 outputs | 0 | Icarus | | | met |
| lsb_span, lsb_span_p | 0.995 to 1.0 units | 0.9971 units | fast, P side | schematic | 0.9971 units | met |
| top_plate_gain_error | at most 0.4% | 0.334% | fast | comparator extracted | 0.262% | met |
| driver_tau | at most 5 ns | 3.00 ns | slow | schematic | 3.00 ns | met |
| sampler_ron_rail | at most 200 ohm | 160.3 ohm | slow | schematic | 135.5 ohm | met |
| sampler_ron_mid | at most 2 kohm | 949.9 ohm | slow | schematic | 111.5 ohm | met |
| sampler_top_load | at most 30 fF | 22.1 fF | slow | schematic | 14.7 fF | met |
| hold_droop | at most 1 LSB | 0.508 LSB | fast, 1.08 V | comparator extracted | 0.278 LSB | met |
| soa_max_v | at most 1.6 V | 1.566 V | slow, 1.32 V, 0 C | schematic | | met |
| sampling_error_tt_fast | at most 0.5 LSB | 1.167 LSB (0.617 at tt) | fast | comparator extracted | | not met, pending |
| clkc_edge, clkc_edge_fall | at most 1 ns | 0.099 ns | slow | comparator extracted | | met |
| clkc_glitch, clkc_missing | 0 pulses | 0 | every corner | comparator extracted | | met |

The drawn core is clean in DRC and matches its schematic in LVS, and signoff/core.toml signs it off (SIGNOFF PASS). The rows of the real-number model (dnl, missing_codes, inl, enob, model_trim_landing, model_agreement), the logic bench around the model and the flow rows are not built yet and stand in signoff/pending. The rows from lsb_span down are the project's own, kept with the blocks that they guard. sampling_error_tt_fast records that the sampler's injection cancellation, sized at slow where the specification judges sampling, leaves 0.62 LSB at typical and 1.17 LSB at fast. It is open in signoff/pending. The sampler's on-resistance at slow is 120, 950 and 160 ohm at 0.1, 0.6 and 1.1 V (ratio 7.9), and the reported step that ends at the common mode settles to -3.2 LSB there.

At typical the five inputs give codes 98, 1069, 2045, 3021 and 3992 against ideal codes of 107, 1075, 2048, 3020 and 3988. The pattern is an offset of about -2 LSB and a gain error of about 0.3%, the top-plate parasitics' share.

The planted faults are a DAC bridge of one MSB unit, which lsb_span catches, and a layout whose trim-bank loop draws every bit one unit short, which LVS of the core catches. Each block's shortest bench was also run at four crossings of process, passives, supply and temperature outside CI (doc/crossings.rst, `make crossings` of 2026-12-23), and every row judged there was met. The mean trim step at the crossing of ff transistors with wcs passives is 0.889 mV, above the 0.84 mV that the specification sets at typical alone, where it is 0.801 mV.

## Drawn core

![comparator layout](doc/comparator_layout.png)

The comparator with its trim bank is one cell of 88.1 x 27.9 um (2456.6 um2), drawn by layout/core.py with the PDK's PCells and mirrored about its vertical axis. The input pair is one row A-B-B-A with dummies and a substrate ring. Each first-stage node carries its integration capacitor and its bank of 31 trim units under one TopMetal1 sheet, each unit its own cap_cmim with its own switch finger and each bit on its own Metal5 bottom plate. The latch nodes lp and ln are labelled for the benches that probe them.

## Use

A conversion of the five DC inputs at typical, printing each code beside its ideal code:

    make convert

The drawn comparator, written to build/gds/comparator.gds by layout/core.py in KLayout with the PDK's PCells:

    make layout

The tests, as CI runs them (builds the co-simulation model and the layout, runs the logic testbench, synthesis, the co-simulation smoke test, the measurement code's unit tests, and the whole sign-off run of signoff/daltrim.toml and then of signoff/core.toml):

    make test

Each block's shortest bench at the crossings of process, passives, supply and temperature that the three sign-off corners leave out, outside CI, written to doc/crossings.rst:

    make crossings

`make test` needs the `signoff` command, the project's sign-off tool, installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is in signoff/pending with its reason. The other tools are ngspice 45 with d_cosim and the Icarus library, Icarus Verilog 13, Yosys with read_slang, KLayout 0.30 with the IHP SG13G2 PDK under $PDK_ROOT, and /usr/bin/python3 with NumPy and pytest (Debian's python3-pytest and python3-numpy, which .ci/run installs). `make plots` redraws doc/comparator_layout.png from the layout with layout/render.py and the klayout module of $PYTHON_EXE.

## Benches

CPU time is the wall time of one single-threaded run, read from the run folders of the `make test` run above, with eight runs sharing the eight cores. The budget is the CPU table of the daltrim architecture (section Budgets).

| bench | kind | runs | CPU a run | budget a run | rows |
|---|---|---|---|---|---|
| trim | command: trim search, then offsets at the flip code and two codes each side | 48 | 33 s (51 s at most) | 30 s | offset_trimmed, trim_landing, offset_untrimmed |
| trim_range | command: offsets at codes -31, 0 and +31 | 3 | 24 s | 1 min | trim_range_positive, trim_range_negative, trim_step |
| drift | command: trim at 27 C and 1.2 V, offset at the condition | 16 | 14 s | 30 s | offset_drift |
| noise | command: .noise at the first stage's integration point | 1 | 9 s | 1 min | comparator_noise, and core_noise in signoff/core.toml |
| dc | command: trim search, then the whole converter with the logic co-simulated, one unjudged conversion and the five inputs | 13 | 599 s (655 s at most) | 5 min | conversion_typical, dc_conversion, analog_power |
| sampling | deck: full-scale steps both ways and a step ending at the common mode | 3 | 27 s | 1 min | sampling_error, sampling_error_tt_fast |
| dac_span | deck: LSB array span, gain error and driver time constant | 3 | 14 s | | lsb_span, lsb_span_p, top_plate_gain_error, driver_tau |
| sampler_switch | deck: switch on-resistance at 0.1, 0.6 and 1.1 V and top-plate load | 3 | 1 s | | sampler_ron_rail, sampler_ron_mid, sampler_top_load |
| hold | deck: top-plate drift over 24 cycles of hold | 1 | 12 s | | hold_droop |
| soa | deck: worst voltage across any terminal pair of every sampler device over sampling and hold with full-scale inputs of both signs | 4 | 74 s | | soa_max_v |
| clock_gate | deck: CLKC and CLKL edges and every CLKC pulse over a conversion and the start of the next | 3 | 100 s | | clkc_edge, clkc_edge_fall, clkc_glitch, clkc_missing |
| logic | command: Icarus testbench with a scripted comparator | 1 | under 1 s | | logic_reset |

The dc and trim benches are over their CPU lines, which are listed in signoff/pending. On the extraction, Magic gives every switch finger of the trim bank as its own transistor (214 MOS against 102 in the schematic), which makes every comparator run about 1.7 times slower than on the schematic. The whole `make test` took 25.7 minutes on 8 cores (176 CPU-minutes), of which the sign-off of signoff/daltrim.toml took 24.4. The dc bench weighs most, 13 runs of about 10 minutes.

## Documents

- doc/design_review.rst: the design review of the architecture and of the first cut, each finding with its fix and the test that covers it.
- doc/design_notes.rst: design failures met, with cause and fix.
- doc/crossings.rst: each block's shortest bench at the crossings, generated by crossings/run_crossings.py.
- signoff/pending: every figure not yet met and every part not yet built.
