# daltrim

daltrim is a 12-bit SAR/single-slope ADC hard macro for a wearable biopotential chip on IHP SG13G2, built from sg13_lv devices at 1.08 to 1.32 V and 0 to 85 C. It converts at 384.6 kS/s from a 10 MHz clock. An 8-bit SAR resolves bits 11 to 4 on a split-capacitor DAC, then a 4-bit ramp steps the DAC's LSB array one LSB a cycle and the comparator's flip latches bits 3 to 0. A double-tail comparator carries a sign-magnitude capacitive trim bank, set once by the tester at 27 C and 1.2 V. RES[1:0] selects 13 or 14 bits instead of 12: the SAR takes one or two more bits from the top of the LSB array and the ramp moves down onto the half- and quarter-unit capacitors, so a conversion takes 27 or 28 cycles.

Full scale is plus or minus VREF = 1.0 V differential about a 0.6 V common mode, so 1 LSB is 488.3 uV at 12 bits, 244.1 uV at 13 and 122.1 uV at 14. DOUT is offset binary and right-justified: the ideal N-bit code is the integer part of 2^(N-1) + Vdiff / 1 LSB, clipped to 0 and 2^N - 1, in DOUT[N-1:0] with the bits above it low.

## Block diagram

```
 VINP --[sampler]-- TOPP --[dac_array, complement code]--[dac_driver x14]-- VREF/VSSA
                      |  \
                      |   [comparator with trim bank] --CMP--> daltrim_ctrl --> DOUT, DRDY
                      |  /      ^ CLKC    ^ TRIM[5:0]          |  ^  |     |
 VINN --[sampler]-- TOPN --[dac_array, code]----[dac_driver x14]  RES SAMPLE CODE CMP_EN
                                                                    |
 CLK --[clock_gate]---------------------- CLKL to logic <-----------+
```

| block | file | function |
|---|---|---|
| sampler | cells/sampler.spice | CMOS transmission gate per side onto the MSB top plate, its gates on two boosted rails at about 1.16 VDDA, an input-tracking injection return, LSB-node resets |
| dac_array | cells/dac_array.spice, layout/dac.py | one side: MSB caps of 128 to 1 units, bridge, LSB caps of 8 to 1/4 units and a 1/4-unit termination, 6 x 6 um cap_cmim units; drawn and extracted |
| dac_driver | cells/dac_driver.spice | bottom-plate inverter between VREF and VSSA, sized by the bit |
| comparator | cells/comparator.spice, layout/core.py | double-tail dynamic comparator with an output SR latch, and its trim bank: two 5-bit binary banks of cap_cmim on the first-stage outputs, TRIM5 selects the bank; drawn and extracted |
| clock_gate | cells/clock_gate.spice | logic clock buffer and the comparator clock CLKC = CMP_EN and not CLK |
| daltrim_ctrl | rtl/daltrim_ctrl.sv | sequencer, one 14-bit code register for the SAR and the ramp in every mode, the output register, and the kit's clock gate on each register group |
| top level | cells/daltrim.spice | instantiates the blocks, and the logic view cells/daltrim_logic.spice (d_cosim with the kit's standard cells at its outputs) |
| model | model/*.sv | real-number SystemVerilog model of the sampler, both DAC sides and the comparator around the unchanged rtl/daltrim_ctrl.sv, compiled by Verilator for the benches and run in Icarus for the logic bench |
| flow | flow/ | the control logic through the stock OpenROAD flow on sg13g2_stdcell, its slack at the slow and fast corners, and its power from a simulated workload of the routed netlist |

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
| RES[1:0] | input | resolution, 00 and 01: 12 bits, 10: 13 bits, 11: 14 bits; taken at the edge that starts each conversion, stable from 40 ns before it to 50 ns after |
| DOUT[13:0] | output | result, offset binary, right-justified |
| DRDY | output | high for one cycle at the end of every conversion, low in reset |

## Results

Every figure below comes from the `signoff run` of signoff/daltrim.toml, signoff/core.toml and signoff/dac.toml in `.ci/run` (which runs `make test`) on a clean clone of commit a194843 with an empty HOME, on 2026-12-24, on eight cores (61.1 minutes and 404.5 CPU-minutes; see CPU below and signoff/pending). The two-core clean-clone run of 55ed7d6, before the agreement and the model's trim landing moved into the dc and trim benches, gave the same figure in every row. Later commits change documents, with two exceptions. After d2a49a6 a comparator whose noise is not the transistors' stops the model and not the comparator's session, and the clean-clone `.ci/run` of bf4de5f, which includes it, on eight cores (57.4 minutes, 371.5 CPU-minutes) gave the same figure in every row of all three sign-off runs. 7659b7d removes a trim-search helper that no bench calls, checked by the unit tests alone. doc/crossings.rst was made outside CI. Rows with mismatch use 16 fixed samples at each corner (4 for the drift row). The comparator with its trim bank and both DAC arrays are drawn: every comparator figure, the comparator and arrays inside the converter benches and the figures of the model, which reads the capacitors as drawn, come from their extractions (capacitance only). The sampler, the drivers and the clock gate are schematics with junction areas and estimated wire loads. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs), and the DC rows add 1.08 and 1.32 V at 0 and 85 C at each of them. The whole-converter benches start from a 1 us ramp of the supplies and VREF with RST_N low and judge every conversion from the first one after release.

The schematic column gives, for each row that the DAC array feeds (netlist "array extracted"), the same row with the array as its schematic and estimated wire loads, from the two-core clean-clone run of e518684 (2026-12-23). For the comparator's own rows it gives the first cut's schematic comparator, from its `make test` run of 2026-12-22.

| row | limit | worst figure | where | netlist | schematic | status |
|---|---|---|---|---|---|---|
| conversion_typical | at most 20 LSB | 7 LSB | tt | array and comparator extracted | 9 LSB | met |
| dc_conversion | at most 20 LSB | 8 LSB | fast, 1.08 V, 0 C | array and comparator extracted | 10 LSB | met |
| conversion_13bit_typical | at most 40 LSB of 13 bits | 12 LSB | tt | array and comparator extracted | 15 LSB | met |
| conversion_14bit_typical | at most 80 LSB of 14 bits | 26 LSB | tt | array and comparator extracted | 16 LSB | met |
| modes_13bit | at most 40 LSB of 13 bits | 14 LSB (12 at tt, 11 at slow, 14 at fast) | fast | array and comparator extracted | 17 LSB | met |
| modes_14bit | at most 80 LSB of 14 bits | 30 LSB (26 at tt, 23 at slow, 30 at fast) | fast | array and comparator extracted | 18 LSB | met |
| analog_power | at most 50 uW | 16.50 uW (12.59 uW from VREF) | tt | array and comparator extracted | 11.96 uW (8.21 uW from VREF) | met |
| sampling_error | at most 0.5 LSB | 0.069 LSB | slow, sampler deck, DAC codes held | array and comparator extracted | 0.029 LSB | met |
| offset_trimmed | at most 1.5 mV | 1.016 mV | slow, sample 1 of 16 | extracted | 0.879 mV | met |
| trim_landing | at most 1 code | 1 code | every corner | extracted | 1 code | met |
| offset_untrimmed | reported | -12.42 to 11.95 mV, sigma 5.5 mV | 16 samples, each corner | extracted | -6.3 to 12.9 mV | reported |
| trim_range_positive | at least 20 mV | 23.53 mV | slow | extracted | 22.09 mV | met |
| trim_range_negative | at least 20 mV | 23.53 mV | slow | extracted | 22.09 mV | met |
| trim_step | 0.56 to 0.84 mV | 0.789 mV | tt | extracted | 0.751 mV | met |
| offset_drift | reported | -1.27 to +0.94 mV | tt, 4 samples, 1.08 and 1.32 V, 0 and 85 C | extracted | -1.64 to +1.03 mV | reported |
| comparator_noise | at most 250 uV | 115.9 uV, estimate from .noise | slow, 85 C | extracted | 117.8 uV | met |
| core_noise (core) | at most 250 uV | 115.9 uV, estimate from .noise | slow, 85 C | extracted | | met |
| trim_bank_steps (core, own) | at most 1.3 | 1.137 (1.121 at tt, 1.126 at fast) | slow | extracted | | met |
| dac_lsb_span (dac, own) | 0.995 to 1.0 units | 0.99595 units (0.99752 at tt, 0.99941 at fast) | slow | array extracted, alone | | met |
| dnl | at least -1 LSB | -0.431 LSB | fast, sample 6 | model, array extracted, noise-off ramp of 65 hits a code | -0.508 LSB | met |
| missing_codes | 0 codes | 0 | every sample | model, array extracted, noise-off ramp | 0 | met |
| inl | at most 2 LSB | 0.707 LSB | slow, sample 2 | model, array extracted, noise-off ramp | 0.716 LSB | met |
| enob | at least 10.3 bits | 11.35 bits (11.35 to 11.50) | slow, sample 2 | model, array extracted | 11.24 bits | met |
| enob_stretch | at least 11 bits | 11.35 bits | slow, sample 2 | model, array extracted | 11.24 bits | met (stretch) |
| model_trim_landing | at most 1 code | 1 code | every corner | model, comparator extracted | | met |
| model_agreement | at most 2 LSB | 1 LSB | tt and slow (0 at fast) | model against transistors, array extracted | 1 LSB | met |
| enob_13bit (own) | at least 11.4 bits | 11.76 bits (11.76 to 11.98) | slow, sample 2 | model, array extracted | 11.56 bits | met (stretch) |
| enob_14bit (own) | at least 11.9 bits | 11.94 bits (11.94 to 12.23) | slow, sample 2 | model, array extracted | 11.73 bits | met (stretch) |
| dnl_13bit, dnl_14bit (own) | at least -1 LSB | -0.756, -1.000 LSB | slow, sample 6 / slow, sample 1 | model, array extracted, noise-off ramp of about 8 hits a code | -1.000, -1.000 LSB | met (stretch) |
| missing_codes_13bit, missing_codes_14bit (own) | 0 codes | 0, 2 codes | every sample / slow, sample 1 (6 of 16 samples miss) | model, array extracted, same ramp | 1, 2 codes | missed at 14 bits (stretch) |
| inl_13bit, inl_14bit (own) | at most 4 and 8 LSB | 1.466, 2.858 LSB | slow, sample 2 / slow, sample 13 | model, array extracted, same ramp | 1.470, 2.894 LSB | met (stretch) |
| model_offset_drift (own) | at most 0.2 mV | 0.000 mV | tt, 4 samples, 1.08 and 1.32 V, 0 and 85 C | model against its own run of the drift bench's measurement | | met (stretch) |
| dnl_noise_min_lsb (own) | reported | -0.585 LSB | tt, sample 1 | model, array extracted, noisy ramp of 17 hits a code | -0.763 LSB | reported |
| inl_noise_max_lsb (own) | reported | 0.947 LSB | slow, sample 2 | model, array extracted, noisy ramp | 0.981 LSB | reported |
| logic_bench | 0 checks | 0 | Icarus, RTL and netlist | | | met |
| logic_reset | 0 outputs | 0 | Icarus, RTL and netlist | | | met |
| flow_routing | 0 violations | 0 | stock flow | | | met |
| flow_setup_slow, flow_setup_fast | at least 0 ns | 19.28 ns, 19.70 ns | 5% derate | routed | | met |
| flow_hold_slow, flow_hold_fast | at least 0 ns | 0.273 ns, 0.108 ns | 5% derate | routed | | met |
| logic_power (own) | at most 15 uW | 14.3 uW | 12 bits, typical Liberty | routed, activity of a simulated sine | | met |
| lsb_span, lsb_span_p | 0.995 to 1.0 units | 0.99551 units (P side; N side 0.99568) | slow | array extracted | 0.9971 units | met |
| top_plate_gain_error | at most 0.4% | 0.378% (0.342 at tt, 0.316 at slow) | fast | array and comparator extracted | 0.334% | met |
| driver_tau | at most 5 ns | 4.51 ns | slow | array extracted | 3.00 ns | met |
| sampler_ron_rail | at most 200 ohm | 160.3 ohm | slow | schematic | | met |
| sampler_ron_mid | at most 2 kohm | 949.9 ohm | slow | schematic | | met |
| sampler_top_load | at most 30 fF | 22.1 fF | slow | schematic | | met |
| hold_droop | at most 1 LSB | 0.494 LSB | fast, 1.08 V | array and comparator extracted | 0.508 LSB | met |
| soa_max_v | at most 1.6 V | 1.566 V | slow, 1.32 V, 0 C, sampler deck, DAC codes held | schematic | | met |
| sampling_error_tt_fast | at most 0.5 LSB | 1.200 LSB (0.629 at tt) | fast, sampler deck, DAC codes held | array and comparator extracted | 1.167 LSB | not met, pending |
| clkc_edge, clkc_edge_fall | at most 1 ns | 0.104 ns | slow | comparator extracted | | met |
| clkc_glitch, clkc_missing | 0 pulses | 0 | every corner | comparator extracted | | met |

The drawn core and the drawn array are clean in DRC and match their schematics in LVS, and signoff/core.toml and signoff/dac.toml sign them off (SIGNOFF PASS each). signoff/daltrim.toml ends SIGNOFF OPEN: every locked row is measured and met, the 13-bit and 14-bit modes included. The one failing item is the project's own row sampling_error_tt_fast, listed in signoff/pending, which records that the sampler's injection cancellation, sized at slow where the specification judges sampling, leaves 0.63 LSB at typical and 1.20 LSB at fast. The rows from lsb_span down are the project's own, kept with the blocks that they guard. The sampler's on-resistance at slow is 120, 950 and 160 ohm at 0.1, 0.6 and 1.1 V (ratio 7.9), and the reported step that ends at the common mode settles to -3.2 LSB there. soa_max_v and both sampling-error rows come from sampler decks that hold the DAC codes. In the whole converter at 1.32 V the gate-to-drain voltage of the sampler's NMOS switches exceeds 1.6 V for a short time at the start of a sampling phase that follows a conversion near either end of the range, because the DAC words return to midscale on the edge that closes the switches. That case fails the kit's 1.6 V rating, and no row of the sign-off judges it.

At typical the five inputs give codes 100, 1071, 2047, 3024 and 3995 against ideal codes of 107, 1075, 2048, 3020 and 3988. The pattern is an offset of about -1 LSB and a gain error of about 0.36%, the top-plate parasitics' share. The first conversion after power-up, at -0.9475 V, reads 99 to 101 at all 13 conditions. The model differs from the transistors by 1 LSB at most: at typical at +0.475 V and at slow at -0.475 and 0 V, and gives the same codes at the other inputs and at fast. The analog power at typical rose from 11.96 to 16.50 uW with the drawn arrays, all of it from VREF (8.21 to 12.59 uW): the drawn bottom plates couple to each other by 2.48 pF on each side (of which the guard and the gap shields add 0.49 pF) and to ground by 0.45 pF, which the schematic did not carry. model_offset_drift is zero by construction, because the model's law at the run's condition passes through the measured offset at the flip code; the law held from 27 C, as the model had it before, misses the transistors' shift by 0.06 to 0.63 mV at the same 16 points (assumed_offset_shift_error_mv, printed by model_trim). The noisy ramp's figures (own rows) show what the estimator's spread adds with about 17 hits a code.

The modes bench converts -0.8 and +0.3 V at 13 bits and -0.3 and +0.9 V at 14 bits from a supply ramp, with RES moved from 10 to 11 in the middle of the second 13-bit conversion, and reads DRDY in every cycle (high only in the cycle after each 27-cycle and 28-cycle conversion). At typical it gives 807 against 819 at -0.800 V (13 bits), 5329 against 5325 at +0.300 V (13 bits), 5726 against 5735 at -0.300 V (14 bits), 15591 against 15565 at +0.900 V (14 bits). In 12-bit LSB the errors are at most 7.5 at every corner, about those of the dc bench, and they follow the same gain error of the top-plate parasitics.

The planted faults are a DAC bridge of one MSB unit, which lsb_span catches, a bit-8 array drawn one unit short, which moves the model's arrays and drops its ENOB to about 7 bits so that enob catches it, a ramp that holds at the count whose decision was low instead of one count below, and a mode register that loads RES at every edge instead of at the start edge alone, both of which logic_bench catches, and a layout whose trim-bank loop draws every bit one unit short, which LVS of the core catches. Each block's shortest bench was also run at four crossings of process, passives, supply and temperature outside CI, on the drawn comparator and array of this commit's design (doc/crossings.rst, `make crossings` of 2026-12-24), and every row judged there was met. top_plate_gain_error is highest at ff transistors with bcs passives, 1.08 V and 85 C (0.381%). The mean trim step at the crossing of ff transistors with wcs passives was 0.871 mV, above the 0.84 mV that the specification sets at typical alone, where it was 0.789 mV. The trim bench there runs sample 14, the sample of largest untrimmed offset (-12.42 mV at slow).

## Modes

The figures per mode, from the same clean-clone run. The 12-bit analog power is the dc bench's at tt, and the 13-bit and 14-bit figure the modes bench's at tt over its two 13-bit and two 14-bit conversions together. ENOB, DNL and INL are the worst of 16 samples of the model at slow, and the logic's power is the flow bench's from the routed netlist's activity over a sine in each mode. The figure of merit is P / (2^ENOB x fs) with the least ENOB, for the analog power alone and with the interface cells and the logic added.

| mode | rate | LSB | ENOB | DNL | INL | missing codes | analog power | logic power | figure of merit, analog | with logic |
|---|---|---|---|---|---|---|---|---|---|---|
| 12 bits (RES 00) | 384.6 kS/s | 488.3 uV | 11.35 bits | -0.370 LSB | 0.707 LSB | 0 of 16 samples | 16.50 uW | 14.3 uW | 16.4 fJ | 30.8 fJ |
| 13 bits (RES 10) | 370.4 kS/s | 244.1 uV | 11.76 bits | -0.756 LSB | 1.466 LSB | 0 of 16 samples | 14.74 uW | 14.5 uW | 11.5 fJ | 22.9 fJ |
| 14 bits (RES 11) | 357.1 kS/s | 122.1 uV | 11.94 bits | -1.000 LSB | 2.858 LSB | 6 of 16 samples | 14.74 uW | 14.3 uW | 10.5 fJ | 20.8 fJ |

The plan expected 11.5 and 11.6 bits on the worst seed at 13 and 14 bits, and the seed design reports 11.4 and 11.9 bits; on the drawn array both bars are met. The MSB transition's DNL from unit mismatch has a sigma of about 0.60 LSB at 13 bits and 1.2 LSB at 14 bits, so some samples lose a code there. These rows gate nothing.

## Model

The real-number model in model/ runs around the unchanged rtl/daltrim_ctrl.sv, compiled by Verilator from the same sources into build/model/daltrim_model (`make model`) for the benches' records, and in Icarus for the logic bench, which must see unknown values. Both give the same codes on a ramp, a sine, the trim search and the DC inputs with noise on (tests/test_model_compiled.py). Reset holds the sampler open, and every record starts at the first conversion after reset. The sampler holds each input with its static tracking error, a cubic in the differential level, plus the residue of the step from the previous sample, and a kT/C draw on each side. Each DAC side solves the charge on its top node and its LSB node with every bit's capacitance as simulated, the bridge, and both nodes' parasitics, and adds to the top node's charge, once a cycle in hold, the leakage through the open switches as a conductance from its input. The comparator decides on each falling clock edge with its offset on the logarithmic trim law, fitted at the run's own supply and temperature, with the measured offsets in place of the law at the five codes around the flip, and a gaussian draw of its .noise estimate. Every model bench, the trim bench and the dc bench's runs at each corner's own supply and temperature first simulate the blocks at their own corner and sample (benches/model_blocks.py): one front-end transient of the sampler, both arrays and the drivers that switch, which samples five levels twice each, steps one MSB bit and the LSB count on each side, holds for 400 ns for the leakage of each top node, and lists every array capacitor as drawn for the sample, and one ngspice session of the extracted comparator, which gives the tester's search, the offsets at codes 0, +31, -31 and the five codes around the flip (fitted to the law), the offset at code 0 at the run's supply and temperature (and, after a search, at the flip code and codes +31 and -31, where the law is fitted again), its input capacitance and its noise. model/nominal.params holds the nominal parameters that the logic bench uses.

## Drawn core

![comparator layout](doc/comparator_layout.png)

The comparator with its trim bank is one cell of 123.5 x 27.9 um (3443.9 um2), drawn by layout/core.py with the PDK's PCells and mirrored about its vertical axis. The input pair is one row A-B-B-A with dummies and a substrate ring, its drain exits drawn as mirror images, and the INP and INN columns run 2.0 um each side of the axis, clear of the latch nodes' risers. Each input has an antenna diode, the kit's p+ to n-well diode (dpantenna, 0.78 x 0.78 um) in a bay of the latch's n-well on VDDA, since at the top level the inputs join the DAC's plates. The second stage's clock inverter has a dummy inverter mirrored on the DIP side. Each first-stage node carries its integration capacitor (3.4 um square) and its bank of 31 trim units under one TopMetal1 sheet. Every unit owns a plate cell with its own cap_cmim, adjacent bits' plates stand 1.82 um apart with a Metal5 strip in each gap (split between the node and VSSA), and dummy units close each end of the bank. The units of bits 0 to 4 are 1.24, 1.195, 1.18, 1.165 and 1.155 um long, set on the extraction so that the largest trim step is within 1.3 times the least (row trim_bank_steps in signoff/core.toml, from benches/trim_bank.sp). Each bit's NMOS and PMOS switch is one finger of 0.15 um a unit, turned a quarter under the middle of its plate, because the extraction would split a multi-finger switch into one transistor a finger. The latch nodes lp and ln are labelled for the benches that probe them.

## Drawn DAC

![dac array layout](doc/dac_layout.png)

One side of the split array is one cell, dac_array, of 179.0 x 193.8 um (34690 um2), drawn by layout/dac.py with the PDK's cmim PCell and instantiated for both sides at the top level. The 255 MSB units sit in a grid of 15 columns and 17 rows, each 6 x 6 um at an 8 um pitch. Bit 11 takes the even squares of a checkerboard and bit 10 the odd squares of the even columns. The remaining cells form a grid of half the size that splits the same way for bits 9 and 8, and again for bits 7, 6 and 5, so every bit is symmetric about the centre cell, which holds bit 4. A ring of 88 dummy units surrounds the array, 6 um further out than the pitch, their plates tied to VSSA by a frame outside the ring. The bridge and the LSB array fill two columns beside the centre row, 4 um off the MSB array, with the half unit (6 x 3 um) and the quarter unit and quarter termination (6 x 1.5 um each) kept at the unit's width. The bridge is 6 x 6.26 um, sized on the extraction so that the LSB array spans just under one unit at every capacitor corner.

The MSB top plates are joined by one TopMetal1 sheet that covers every bottom plate to its edge, so every unit, the edge units included, has the same TopMetal1 over its plate. Bottom plates run 0.88 um past each MIM and leave gaps of 0.24 um. Each unit shields the gap on its right with a Metal4 strip and the gap above it with a Metal3 strip, both on its own bit, so the sheet sees a bottom plate and not the substrate through the gaps. Outside the edge units, on the left, top and bottom, a Metal5 guard 4.98 um wide takes the fringe of the sheet's edge. It is cut into one segment a bit, with lengths set on the extraction so that each bit's fringe to the top plate is within 0.12 fF of its share of the units. The side that faces the LSB columns has no guard, which would couple to the LSB node. The LSB units are joined by 1.64 um straps. Each bit reaches its plates by one Metal4 track in each column that it occupies, under the plates and, in the LSB columns, clear of every strap, and a Metal3 bus below the ring carries it to its pin. A dummy's top plate is tied by a small patch on its outer side, because the PCell's full patch beside an edge unit would couple the two top plates by their sidewalls.

The extraction has 1.6 fF from each top plate to VSSA and 11.8 fF to the substrate. The first drawn array, without the guard and the gap shields, had 18.0 and 11.5 fF, and its top_plate_gain_error missed 0.4% at every corner (0.441%, 0.406% and 0.487%); the design notes give the shares and the variants tried.

| figure, extracted | tt | slow | fast |
|---|---|---|---|
| lsb_span (N side, dac_span) | 0.9972 | 0.9957 | 0.9991 |
| lsb_span_p (P side, dac_span) | 0.9970 | 0.9955 | 0.9989 |
| dac_lsb_span (array alone, signoff/dac.toml) | 0.9975 | 0.9960 | 0.9994 |
| top_plate_gain_error, % (dac_span) | 0.342 | 0.316 | 0.378 |

The figures are those of the clean-clone run named under Results. The gain error shows in the DC codes: at typical the five inputs read 100, 1071, 2047, 3024 and 3995 (at most 7 LSB off), against 98, 1069, 2045, 3021 and 3992 (at most 9 LSB) on the schematic array with its wire estimates and 96, 1068, 2046, 3023 and 3995 (at most 11 LSB) on the first drawn array (a dc run at tt, 1.2 V, 27 C on the first drawn array). The guard's segments keep each bit's fringe in proportion, and the model's DNL at 12 bits is -0.43 LSB at worst against -0.51 on the schematic array.

## Routed logic

![routed conversion control](doc/logic_layout.png)

The conversion control goes through the stock OpenROAD flow on sg13g2_stdcell by flow/run_flow.py: 326 cells (5004 um2 of cells, 41 flip-flops and 5 clock gates) in a 140 x 140 um block, with the kit's slow and fast Liberty as the flow's two corners. The constraints in flow/constraint.sdc come from the analog side: the comparator's decision arrives 20 ns after the falling edge, the DAC codes must arrive within 20 ns of the rising edge so that the drivers settle before the next falling edge, SAMPLE and CMP_EN must change while CLK is high, and RES settles within 10 ns of a falling edge. OpenSTA times the routed block one corner at a time with a 5% derate.

The logic's power is taken from activity, not estimated. The flow bench simulates the routed netlist with the kit's cell models in Icarus over 128 conversions of a -1 dBFS sine in each mode (flow/tb_power.sv, which checks every code), and OpenSTA reads each VCD with read_vcd at the typical Liberty, every pin annotated. The register groups are clocked through the kit's integrated clock gate (sg13g2_slgcp_1), each only at the edges where one of its registers can change: the count's upper bits on a carry out of bit 0, the sequence flags at the start and the two sampling edges, the SAR bits in the SAR cycles, the low bits until the ramp stops, and the result once a conversion. The P array's word is the complement of the N array's, taken from inverters, and the flow removes the clock tree that CTS builds, because at 10 MHz each register and gate can hang on CLK or on its gate's output with 19 ns of setup slack. The result is held as its 14-bit DAC word and justified after the register. At the typical Liberty the logic draws 14.3 uW at 12 bits, 14.5 uW at 13 and 14.3 uW at 14, and report_power's estimate at an input activity of 0.1 is 20.6 uW.

## Use

One dc bench run at typical, 1.2 V and 27 C: the trim search, then the whole converter from power-up through the five DC inputs, printing each code beside its ideal code:

    make convert

The model compiled by Verilator, which the model benches and the unit tests run:

    make model

The drawn comparator and DAC array, written to build/gds/comparator.gds and build/gds/dac_array.gds by layout/core.py and layout/dac.py in KLayout with the PDK's PCells, and the control logic through the stock flow into build/flow:

    make layout
    make flow

The logic bench around the model, on the RTL and on its sg13g2_stdcell netlist:

    make logic

The tests, as CI runs them (builds the co-simulation model, the compiled real-number model and the layout, runs the logic bench, synthesis, the co-simulation smoke test, the measurement code's unit tests, and the whole sign-off run of signoff/daltrim.toml, then of signoff/core.toml and signoff/dac.toml):

    make test

The committed pictures (the drawn core and DAC array, the routed logic, DNL and INL, the sine's spectrum and the trim transfer), from the run folders of the last `make signoff` (PLOT_RUN and PLOT_SAMPLE choose another run and sample):

    make plots

Each block's shortest bench at the crossings of process, passives, supply and temperature that the three sign-off corners leave out, outside CI, written to doc/crossings.rst:

    make crossings

`make test` needs the `signoff` command, the project's sign-off tool, installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is in signoff/pending with its reason. The other tools are ngspice 45 with d_cosim and the Icarus library, Icarus Verilog 13, Yosys with read_slang, OpenROAD with the stock OpenROAD-flow-scripts under $FLOW_HOME, KLayout 0.30 with the IHP SG13G2 PDK under $PDK_ROOT, Verilator 5 for the compiled model, and /usr/bin/python3 with NumPy and pytest (Debian's python3-pytest and python3-numpy, which .ci/run installs). `make plots` also needs Debian's python3-matplotlib for /usr/bin/python3 and the klayout module of $PYTHON_EXE.

## Benches

CPU time is the wall time of one single-threaded run, read from the run folders of the clean-clone `.ci/run` of commit a194843 on eight cores (a mean and the slowest run); the figures of the two-core run of 55ed7d6 stand in brackets. The budget is the CPU table of the daltrim architecture (section Budgets).

| bench | kind | runs | CPU a run | budget a run | rows |
|---|---|---|---|---|---|
| trim | command: the comparator's characterising session with the trim search and the offsets at the flip code and two codes each side, then block runs and the noisy search on the compiled model, 65 decisions a code | 48 | 68.3 s (85.7 s at most) [18.3 s for the search, 36.8 s for model_trim's landing] | 37 s | offset_trimmed, trim_landing, offset_untrimmed, model_trim_landing |
| trim_range | command: offsets at codes -31, 0 and +31 | 3 | 29.8 s [16.1 s] | 1 min | trim_range_positive, trim_range_negative, trim_step |
| drift | command: trim at 27 C and 1.2 V, offset at the condition | 16 | 18.1 s [9.1 s] | 30 s | offset_drift |
| noise | command: .noise at the first stage's integration point | 1 | 13.6 s [5.4 s] | 1 min | comparator_noise, and core_noise in signoff/core.toml |
| dc | command: trim search, then the whole converter with the logic co-simulated from a supply ramp through the five inputs; at each corner's own supply and temperature the characterising session's search, and after the conversions the model on the same inputs with noise off | 15 | 775 s (829 s at most) [354 s] | 330 s | conversion_typical, dc_conversion, analog_power, model_agreement |
| modes | command: trim search, then the whole converter from a supply ramp through two 13-bit and two 14-bit conversions with RES changed within the second | 3 | 644 s (658 s at most) [319 s] | 380 s | conversion_13bit_typical, conversion_14bit_typical, modes_13bit, modes_14bit |
| model_linearity | command: block runs, then a noise-off code-density ramp of 270000 conversions and a noisy one of 70000 on the compiled model, and at slow the 13-bit and 14-bit noise-off ramps | 48 | 42.4 s (55.4 s at most) [23.8 s] | 40 s | dnl, missing_codes, inl and the modes' stretch rows |
| model_enob | command: block runs, then an 8192-point sine at -1 dBFS in each mode on the compiled model with noise | 16 | 24.7 s (31.7 s at most) [15.9 s] | 22 s | enob, enob_stretch, enob_13bit, enob_14bit |
| model_trim | command: the comparator's session alone at the drift conditions, the law fitted again at the condition | 16 | 77.7 s (94.9 s at most) [42.3 s] | | model_offset_drift |
| logic | command: synthesis, then the testbenches around the model and the scripted comparator on the RTL and the netlist | 1 | 145 s [99.3 s] | | logic_bench, logic_reset |
| flow | command: the stock OpenROAD flow, one OpenSTA session a corner, and the power workload in each mode | 1 | 272 s (two threads) [243 s] | | flow_routing, flow_setup_*, flow_hold_*, logic_power |
| sampling | deck: full-scale steps both ways and a step ending at the common mode | 3 | 49.7 s [31.2 s] | 1 min | sampling_error, sampling_error_tt_fast |
| dac_span | deck: LSB array span, gain error and driver time constant | 3 | 28.7 s [20.5 s] | | lsb_span, lsb_span_p, top_plate_gain_error, driver_tau |
| sampler_switch | deck: switch on-resistance at 0.1, 0.6 and 1.1 V and top-plate load | 3 | 2.6 s [1.7 s] | | sampler_ron_rail, sampler_ron_mid, sampler_top_load |
| hold | deck: top-plate drift over 24 cycles of hold | 1 | 24.8 s [15.8 s] | | hold_droop |
| soa | deck: worst voltage across any terminal pair of every sampler device over sampling and hold with full-scale inputs of both signs | 4 | 155 s [75.4 s] | | soa_max_v |
| clock_gate | deck: CLKC and CLKL edges and every CLKC pulse over a conversion and the start of the next | 3 | 201 s [96.1 s] | | clkc_edge, clkc_edge_fall, clkc_glitch, clkc_missing |
| trim_bank (core) | deck: AC capacitance of each first-stage node at every trim code | 3 | 6.7 s [10.4 s] | | trim_bank_steps |
| dac_alone (dac) | deck: the drawn array alone, its bottom plates driven through 100 ohm | 3 | 0.8 s [3.6 s] | | dac_lsb_span |

The whole `.ci/run` of a194843 on a clean clone with an empty HOME, on eight cores, took 61.1 minutes and 404.5 CPU-minutes (`time bash .ci/run`, 401.4 user and 3.1 system), and its run folders of signoff/daltrim.toml sum to 380 minutes: dc 193.8 (15 runs), trim 54.6, model_linearity 33.9, modes 32.2 and model_trim 20.7. The agreement bench and the model's trim landing are gone as benches of their own, and the trim runs now carry the landing. The locked row model_agreement names the corners without a supply or temperature, so the sign-off runs the dc bench at slow and at fast for it apart from dc_conversion's runs at the same conditions, which gives 15 dc runs where the agreement bench and dc had 16. That run says little about two cores, because this host is slower. The benches that did not change ran 1.1 to 2.1 times as long as in the two-core run of 55ed7d6 (flow 272 s against 243 s, logic 145 s against 99 s, modes 644 s against 319 s), and a `signoff sim` of the dc bench at slow, 1.08 V and 0 C, alone on this host, took 686 s for its conversions against 411 s for the slowest dc run of 55ed7d6. No two-core run was made after the merges, and the CPU budget stays in signoff/pending.

The whole `.ci/run` of 55ed7d6, held to two cores with `taskset -c 0,1` on a clean clone with an empty HOME, took 119.1 minutes and 231.4 CPU-minutes (`time bash .ci/run`, 229.2 user and 2.2 system), over the 200 CPU-minutes that a 2-core machine allows within CI's 120 minutes, and within a minute of CI's 120 minutes of wall time. This stands in signoff/pending (cpu_dc_run). The run folders of signoff/daltrim.toml's benches sum to 217 minutes, against 175 in the run of e518684: dc 76.8 (64.1), model_trim 40.7 (32.1), agreement 24.3 (17.5), model_linearity 19.0 (16.0), modes 15.9 (13.1) and trim 14.7 (13.6). The benches whose netlists did not change between the two runs (sampler_switch, logic and flow) took 5.8 minutes against 4.2, 37% longer, which points to a slower host during this run; the benches that simulate the drawn blocks grew by 8 to 86% (hold and soa the most). Of what the design adds, the kit's antenna diodes cost about 8% of a whole-converter run (the dc deck's first 3 us at tt took 61.6 s with them and 56.8 s without) and about 20% of an soa run (75.7 s against 63.2 s at slow, 0 C, 1.32 V, both runs at once on two cores, one thread each); the rest of the growth was not split between the host and the drawn blocks. The run of e518684 took 95.9 minutes and 186.6 CPU-minutes. The same content as that run on eight cores (commit 1cef2ca) took 34.8 minutes and 231.7 CPU-minutes: with eight runs at once each run is slower, so the two-core figure is the one that the 2-core budget is judged on.

Cuts, each measured before it was taken:

| change | measured on | effect |
|---|---|---|
| each trim bit's switch drawn as one finger (extraction 206 MOS to 102) | a conversion of the whole converter with the extracted fingers merged, and the trim bench at tt over 16 samples | 140 s to 80 s of analysis for the conversion with the same codes; a trim run 35.0 s to 18.1 s |
| the warm-up conversion dropped, once reset holds the sampler open and the first conversion is right | the dc bench at slow, 1.08 V and 0 C, whose first conversion reads 99 | the transient is 14.3 us with the 1 us supply ramp instead of 15.9 us (not timed alone) |
| the step capped at 0.5 ns instead of 0.2 ns | decisions of the extracted comparator near its trip point at slow and fast (doc/design_notes.rst, Step cap of the whole-converter transient) | a dc run at slow, 1.08 V and 0 C took 431 s on the earlier extraction and 257 s after the switch redraw |
| the model compiled by Verilator for its records | the same ramp, sine, trim search and DC inputs in both simulators, with the same codes | about 59,000 conversions a CPU-second against 2,300 to 3,400 in Icarus, so the 270000-conversion ramp takes under 5 s |
| the front-end block run's step capped at 1 ns instead of 0.2 ns | the front-end deck of model_linearity at fast, sample 1, with both caps | 13.7 s to 6.2 s of ngspice; every held level within 2 uV of the 0.2 ns run, and model_linearity at slow over samples 1 to 3 within 0.04 LSB of INL |

## Documents

- doc/datasheet.rst: the macro's pins, operating conditions, timing, electrical characteristics over the corners, power by block, area, trim transfer and curves.
- doc/trim_procedure.rst: the tester's trim procedure at 27 C and 1.2 V, with its time per part, log and rejection rule.
- doc/design_review.rst: the design review of the architecture, of the first cut and of the later landings, each finding with its fix and the test that covers it.
- doc/design_notes.rst: design failures met, with cause and fix.
- doc/crossings.rst: each block's shortest bench at the crossings, generated by crossings/run_crossings.py.
- signoff/pending: every figure not yet met and every part not yet built.
