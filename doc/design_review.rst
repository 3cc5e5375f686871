Design review
=============

The plan was reviewed before design work by reviewers who had only the requirement and the plan, working concrete cases by hand. Each finding below was checked against the plan and the PDK data, and the plan was fixed before any circuit was drawn. No limit of the specification was eased. The last column names the bench, row or test that covers the finding in this repository.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A capacitive trim moves the balance point by n UT ln(1 + m u). With a 2% unit, code 31 gives only 17.2 mV, under the 20 mV range, and the mean step falls under 0.56 mV.
     - fatal
     - Trim unit about 3.2% of the first-stage node, off-state residue counted, for at least 22 mV at code 31 at each process corner. The logarithmic law is used everywhere the trim is modelled.
     - trim_range prints the offset at codes -31, 0 and +31 and the mean step at each process corner (rows trim_range_positive, trim_range_negative, trim_step).
   * - R2
     - LSB nodes sampled at the input swing 0.87 V over the ramp. At -0.95 V the N-side node passes VDDA near count 6 and is clamped, so every residue of 8 or more reads 15.
     - serious
     - Each LSB node is reset during sampling to the rail opposite its travel (VREF for the array that counts down, VSSA for the one that counts up).
     - dc at -0.9475 V (residue 11) at every corner; the dc bench prints the extremes of both LSB nodes (lsbp_max_v, lsbp_min_v, lsbn_max_v, lsbn_min_v).
   * - R3
     - At slow, 1.08 V and 0 C the two minimum-length thresholds exceed the supply, so the transmission gate is nearly off at 0.6 V and a DC input at the common mode settles short. The settling load was also understated.
     - serious
     - Ron at most 200 ohm at 0.1 V and 1.1 V and at most 2 kohm at 0.6 V at slow, with gate lengths chosen for a lower threshold. Load budgeted as 15.5 pF.
     - sampling bench at slow, 1.08 V, 0 C with full-scale steps both ways and a step ending at the common mode (reported); dc at 0 V after -0.475 V.
   * - R4
     - At fast, 1.08 V, 85 C and +0.95 V the held PMOS leaks 20 to 25 nA into the top plate and moves the code by 3 to 8 LSB.
     - serious
     - Hold leakage budgeted at 1 LSB over 24 cycles, with a T-switch as the remedy if the plain gate exceeds it.
     - dc_conversion at fast with 1.08 V and 85 C, +0.9475 V input included.
   * - R5
     - The plan stated two opposite code polarities, so a converter built to the first reads 101 instead of 3994 at +0.95 V.
     - serious
     - One code map: TOPP on the complement array, a trial bit kept when TOPP > TOPN, the N-side LSB array counting up and the P-side one down.
     - conversion_typical with inputs of both signs; the logic testbench.
   * - R6
     - A 3% bridge error makes every 16-code boundary 0.55 LSB wide, so with the MSB mismatch one of 16 seeds reaches DNL -1 with 43% probability.
     - serious
     - Bridge error at most 0.5% at every capacitor corner, with any residue leaving the LSB array under one unit.
     - dac_span prints the LSB array's span in MSB units at each corner (row lsb_span); dnl and missing_codes on the model.
   * - R7
     - The locked rows need about 213 simulation runs, 33 minutes on 8 cores before faults, the flow and the builds.
     - serious
     - CPU budget per bench, drift at 4 seeds, dc and agreement trimmed in a comparator-only deck, planted faults aimed at rows without samples.
     - The CPU time of each bench run is recorded in the README's table of benches.
   * - R8
     - The trim correction scales with absolute temperature but the pair's threshold mismatch does not, so a trimmed 15 mV part moves 2.9 mV at 85 C.
     - minor
     - Drift budgeted as 19% of the trimmed amount and carried by the model. The datasheet gives the DC error of a trimmed 3-sigma part at 85 C as measured.
     - offset_drift (reported); the model scales its trim term by absolute temperature and takes the code-0 offset at the run's own supply and temperature, and agreement compares it with the transistors at each corner.
   * - R9
     - DRDY defined as rising when DOUT changes gives no pulse on a repeated code, so a tester waiting on it hangs during the trim search.
     - serious
     - DRDY pulses for one cycle at the end of every conversion and is low in reset. The trim procedure changes TRIM after a DRDY and reads the conversion after next.
     - The logic bench around the model, on the RTL and on its sg13g2_stdcell netlist, checks one DRDY every 26 clocks with repeated codes, a trim change right after DRDY, and no unknown output after reset (rows logic_bench and logic_reset).
   * - R10
     - With the transistors on the logarithmic trim law and the model on an even step, a seed at 7.66 mV lands 2 codes from the least-offset code.
     - serious
     - The model fits the logarithmic law per seed to offsets measured at codes 0, +31, -31 and the five codes around the flip.
     - model_trim_landing: the model_trim bench fits the law to those offsets from the same ngspice session that gives the transistors' code of least offset.
   * - R11
     - The LSB array, ramp counter, sequence and DOUT have no spare bit, so the 13-bit and 14-bit modes would need a new array.
     - minor
     - Half- and quarter-unit capacitors are in each LSB array now, held at the ramp's zero level in 12-bit mode. The ramp length is a parameter of the logic.
     - dac_span and every converter bench run with the extra capacitors in place, and the model's arrays take them from the same simulation (rows dnl, missing_codes, inl). The modes themselves are not built (bit_shift in signoff/pending).

Cases that were worked and held: an exact residue of 0 or 16 LSB at 0 V gives 2047 or 2048; an unresolved comparator leaves the SR latch at its previous decision and costs at most 1 LSB; an off driver PMOS keeps 80 mV of gate drive against VREF at 1.08 V; trim codes +0 and -0 give the same offset; a reset that cuts a CLKC pulse only disturbs the conversion it discards; the DC, ENOB, power and SAR step budgets close.

Review of the first cut
-----------------------

The first transistor-level cut was read as a designer would (netlists, benches, design notes and the figures of a clean sign-off run) and converted on a held-out set of inputs.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The bootstrapped input switch lifts its gate to 2.21 V at 1.32 V with its bulk at VSSA, and its gate pull-down cascode carries that node on its drain. The sg13_lv model cards limit every terminal pair, bulk included, to 1.6 V.
     - serious
     - No device past 1.6 V across any terminal pair at 1.32 V. A boosted gate stays at or under 1.6 V.
     - soa_max_v from the soa deck at slow and fast, 1.32 V, 0 and 85 C.
   * - R13
     - The sampler is one bootstrapped NMOS per side, while the specification names CMOS transmission-gate sampling.
     - serious
     - A CMOS transmission gate per input, its NMOS gate boosted within the operating area, with sampling_error and hold_droop kept.
     - sampler_switch prints the on-resistance at 0.1, 0.6 and 1.1 V and their ratio. sampling_error at slow.

Review of the plan for the drawn core and the model
---------------------------------------------------

The revised plan was read with short hand-level decks of the sampler (ideal gate drive, ideal 15.5 pF load).

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - A transmission gate with fixed gate swings (NMOS 10 um at 1.55 V, PMOS 17 um) injects +0.30 mV on the 1.1 V plate and -0.48 mV on the 0.1 V plate at slow, 1.6 LSB against 0.5, because both channel charges follow the input. Cross-coupled capacitors cancel only a gate swing that carries the input.
     - serious
     - Injection cancellation that tracks the input. If a gate within the operating area cannot meet sampling_error, the best sampler that keeps both ships and the transmission gate stays open.
     - sampling_error at slow, sampler_switch on-resistances.
   * - R15
     - In hold at fast, 1.08 V, 85 C with +0.95 V in, a 17 um PMOS with its gate at VDDA has 5 mV of gate drive and leaks 15.7 nA, 5 LSB over 24 cycles. A T-switch doubles either the series resistance or the injection.
     - serious
     - The PMOS gate rises to the boosted level (at most 1.6 V) in hold.
     - hold_droop at fast, 1.08 V.
   * - R16
     - The operating-area check ran only at fast, where the capacitors are at bcs and the boost is smallest. The largest gate voltage (1.32 V, wcs) was never simulated.
     - serious
     - soa_max_v at slow and fast, each at 1.32 V, 0 and 85 C.
     - soa_max_v.
   * - R17
     - With every model run doing its own comparator fit and sampler run, the CPU budget is 300 to 320 CPU-minutes, 47 to 50 minutes of CI at the first cut's packing, and a planted model fault on the 48-run linearity rows adds more.
     - serious
     - Model runs budgeted at 60 s. The model fault aimed at enob (16 runs). CI's time recorded, with the heaviest benches named past 45 minutes.
     - CI time in the README.
   * - R18
     - With the comparator and the trim bank as two leaf cells, the wiring between the first-stage nodes and the trim capacitors sits only in an unlisted cell, with no DRC, LVS or extraction. That wiring loads the node that sets the trim unit, and trim_range has 10% of margin at slow.
     - serious
     - One leaf cell, comparator, holding the trim bank and the TRIM pins, drawn and extracted as one.
     - core configuration (DRC, LVS, core_noise on the extraction) and every comparator row on the extraction.

Review of the drawn core, the model and the flow
------------------------------------------------

The landings with the drawn core, the model and the flow were read as a designer would, with a clean CI run, runs of the whole-converter deck at different step caps and model runs with noise on and off.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - The first conversion after power-up read -0.9475 V as 116 instead of 99 at slow, 1.08 V and 0 C, and the benches hid it behind a discarded first conversion. Reset held SAMPLE high, so the NMOS gate rail, which precharges only in hold, stood at 0.72 V through the first sampling phase.
     - serious
     - Reset holds SAMPLE low, so both boosted rails precharge before the first sample. The dc and agreement benches start from a 1 us ramp of VDDA, VDDD and VREF with RST_N low, judge every conversion from the first, and have no warm-up conversion. The datasheet no longer asks for the first conversion to be discarded.
     - dc at all 13 conditions, whose first conversion (-0.9475 V) reads 97 to 99; agreement at each process corner from the same ramp; the logic bench checks SAMPLE low in reset on the RTL and the netlist.
   * - R20
     - dnl, missing_codes and inl came from a noisy ramp of about 17 hits a code, where the estimator alone spreads about 0.13 LSB a code, so the judged figures were mostly the estimator's.
     - serious
     - The rows are judged on a noise-off ramp of 270,000 conversions (65 hits a code) on the model compiled by Verilator from the same sources, and the noisy ramp's figures are printed beside them.
     - dnl, missing_codes and inl; tests/test_model_compiled.py (the same codes in Icarus and the compiled model on a ramp, a sine, the trim search and the DC inputs, and a bit 11 made 1.3 LSB light found missing on the judged ramp); a unit test in which a code of zero width is found missing.
   * - R21
     - CI took 271 CPU-minutes, more than the 200 that a 2-core machine allows within CI's 120 minutes.
     - serious
     - The trim switches drawn one finger a bit (extracted comparator 206 MOS to 102), the warm-up conversion dropped after R19, the whole-converter step capped at 0.5 ns after a check of decisions near the trip point, and the model's records compiled.
     - The README's CPU-minutes of the clean-clone .ci/run (148.1 for 3d30808) and each bench's CPU a run.
   * - R22
     - The model scaled its trim term by absolute temperature and had no supply term, while the drift bench showed the trimmed offset moving by different amounts at 1.08 and 1.32 V, and nothing compared the two.
     - minor
     - After the search at 27 C and 1.2 V, the comparator session measures the offsets at the flip code and at codes +31 and -31 at the run's supply and temperature, and the law is fitted again there. model_trim, run at the drift bench's conditions, prints the model's shift of the trimmed offset beside its own run of the drift bench's measurement, and the shift that the law held from 27 C would give.
     - model_offset_drift (stretch) beside offset_drift; the law's refit and the shift in tests/test_model_blocks.py.
   * - R23
     - The trim-law fit could miss a measured offset by 1 mV, more than one 0.80 mV step, which with the tie rule allows a landing two codes off.
     - minor
     - The model takes the measured offsets at the flip code and two codes each side in place of the law there, and the law's worst residual is printed.
     - model_trim_landing; law_worst_residual_mv; tests of the window in tests/test_model_blocks.py and of its codes in both simulators.
   * - R24
     - The model had no hold leakage, while hold_droop is 0.51 LSB at fast and 1.08 V, and inl at fast was judged without it.
     - minor
     - The front-end block run holds for 400 ns after its steps and reads each top node's leakage as a conductance from its input, which the model adds to the top node's charge once a cycle in hold.
     - inl at fast; leak_droop_lsb, the model's figure for the hold bench's case; tests of the reading and of the model in both simulators.
   * - R25
     - The logic drew 38.9 uW at 10 MHz over a simulated sine, 78% of it in the clock, three times the analog blocks, while the flow reported a default-activity estimate. dac_p was always the complement of dac_n, in 12 flip-flops of its own.
     - serious
     - The flow bench simulates the routed netlist over 128 conversions of a -1 dBFS sine in each mode and reads the VCD with read_vcd. dac_p comes from inverters, the register groups are clocked through the kit's clock gate by phase (the count's upper bits, the sequence flags, the SAR bits, the low bits and the result), and the clock tree is removed.
     - logic_power (own row, at most 15 uW at 12 bits) on flow.logic_power_uw, 14.3 uW; the 13-bit and 14-bit figures beside it; the logic bench's check that each gated clock carries only whole pulses of CLK, on the RTL and the netlist.
   * - R26
     - The drawn trim bank's steps ran from 1.13 fF (codes 5 to 6, 13 to 14, 21 to 22 and 29 to 30) to 2.30 fF (7 to 8) in an AC run of the extraction at every code (tt, CLKC high, first-stage nodes at 0.8 V), DNL -0.35/+0.32 of a step and INL 0.82. The TopMetal1 sheet's fixed share over each plate's margins and 0.6 um gaps between adjacent bits' plates made the weights not binary.
     - serious
     - Every unit has its own plate cell under the sheet, adjacent bits' plates stand 1.82 um apart with a Metal5 strip in each gap (its lower part on the node, its upper part on VSSA), two dummy units close each end of the bank and one sits above bit 0, and the units of bits 0 to 4 were set again on the extraction (1.24, 1.195, 1.18, 1.165 and 1.155 um long). The design notes carry the new weights.
     - trim_bank_steps (own row in signoff/core.toml, ratio of the largest to the least step at most 1.3) from benches/trim_bank.sp, which measures the same AC case at every code: ratio 1.121 at tt (steps 1.798 to 2.016 fF), 1.137 at slow and 1.126 at fast in the two-core clean-clone run of 55ed7d6; offset_trimmed, trim_step and trim_range on the new extraction.
   * - R27
     - The second stage's clock inverter sat on the DIN side only: 0.112 fF from DIN to clkb against none from DIP, and 0.058 fF from ln to clkb against 0.005 fF, about 0.1 mV at the input (an estimate).
     - minor
     - A dummy inverter driven by CLKC, mirrored on the DIP side, gives DIP its own clock node (clkd).
     - The extraction's couplings, read from the netlist that the converter benches simulate: DIP to clkd 0.106 fF against DIN to clkb 0.111 fF, and INP to clkd 0.059 fF against INN to clkb 0.061 fF; offset_trimmed on that extraction: at most 0.98 mV at tt, 1.02 mV at slow and 0.77 mV at fast over 16 samples in the two-core clean-clone run of 55ed7d6.
   * - R28
     - The input pair's drain exits were not mirror images: DIP left straight and DIN jogged.
     - minor
     - Both exits are drawn as mirror images about the cell's axis.
     - The first-stage node capacitances that benches/trim_bank.sp prints (node_p_ff and node_n_ff): 75.58 fF on DIP and 75.53 fF on DIN at tt in the two-core clean-clone run of 55ed7d6. The node balance is printed, not judged by a row.
   * - R29
     - The INP and INN pins ran over the lp and ln risers (0.16 fF each).
     - minor
     - The INP and INN columns moved to 2.0 um each side of the axis, off the risers.
     - The extraction's couplings: INP to lp 0.076 fF (was 0.159) and INN to ln 0.061 fF (was 0.143). INP to DIN (0.137 fF) and INN to DIP (0.034 fF) are still unequal; no row covers that difference.
   * - R30
     - INP and INN reached the input gates through Metal1 to Metal4 with no diode, and at the top level they join about 9,000 um2 of DAC plate.
     - minor
     - A matched pair of antenna diodes, one on each input, in the cell: the kit's p+ to n-well diode (dpantenna, 0.78 x 0.78 um) in a bay of the latch's n-well on VDDA. The kit's n+ to substrate diode (dantenna) was drawn first and made every whole-converter run about eight times slower (design notes).
     - The drawn cell and its LVS match in core.toml. The sign-off's DRC runs no antenna rules, so the ratio of gate to plate area is not checked by a tool here.

Review of the plan for the modes, the CPU budget and the drawn DAC
------------------------------------------------------------------

The plan for the 13-bit and 14-bit modes was read with the specification, and the modes, their limits, mode changes and the budgets were worked by hand. The word map, the P side's complement and rest level, the LSB node's swing at the 14-bit full count, the conversion lengths and DRDY, over-range at 14 bits, a decision at a quarter of a 12-bit LSB and the bridge window at 14 bits held.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - The CPU levers named did not reach 200 CPU-minutes once the modes were added. Recomputed from the slower of two runs, with the modes and agreement at their own lengths, the budget came to about 230 to 270 CPU-minutes.
     - serious
     - Budget from the slower run with 10% of margin, and measured levers only. The best figure stands in the pending list if 200 is not reached.
     - The README's CPU-minutes of the clean-clone .ci/run (186.6 for e518684; 231.4 for 55ed7d6, over 200 and pending) and each bench's CPU a run.
   * - R32
     - One merged model bench would make the planted fault on enob rerun 16 long runs, and would leave the compiled model a rate that had never been measured.
     - serious
     - model_enob stays its own bench without the transistors' search, and the 13-bit and 14-bit DNL and INL come from a deterministic noise-off ramp of about 8 hits a code at slow.
     - model_enob's CPU a run in the README; the faults' time in the clean-clone run.
   * - R33
     - The DNL sigma per mode counted one array. With 255 units on each of two arrays it is 0.30, 0.60 and 1.2 LSB at 12, 13 and 14 bits.
     - minor
     - The modes' DNL is expected at those sigmas, and missing codes at 14 bits are reported, not hidden.
     - dnl_13bit, dnl_14bit, missing_codes_13bit and missing_codes_14bit (stretch) from the model at slow, 16 samples.
   * - R34
     - The ENOB budget per mode used a middle seed and a smaller mismatch term, while the rows take the worst of 16 seeds. The recorded worst 12-bit seed gives about 11.5 bits at 13 bits and 11.6 at 14.
     - minor
     - The budget is taken from the recorded worst seed, and the seed design's 11.4 and 11.9 bits stand as the bars.
     - enob_13bit and enob_14bit (stretch) from the model at slow, 16 samples.
   * - R35
     - With reset parking the sequence in the mode's last cycle, the mode register would have to load RES asynchronously, and RES changed from 00 to 11 during reset would start the netlist's first conversion two edges after the RTL's.
     - minor
     - Reset parks the sequence in a start state common to every mode, RES is taken only at the edge that starts a conversion, the first after release included, and the datasheet gives RES a window of 40 ns before that edge to 50 ns after it.
     - The logic bench's RES changes during reset, at release and in each phase of a conversion, on the RTL and the netlist; the planted fault res_every_edge, in which the mode register loads RES at every edge, fails logic_bench.

Review of the drawn array's landing and of the plan after it
------------------------------------------------------------

The landing of the drawn array was run as CI runs it on a clean clone, and the plan for CI on two cores was read against the run folders.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R36
     - The faults check's two DAC faults build the array at once, and the kit's PCell library writes and removes one fixed file in the temp folder, so one build in about twelve stopped with a missing file and CI ended SIGNOFF FAIL.
     - serious
     - Each KLayout build in the Makefile runs in a temp folder of its own, and the layouts are written without timestamps.
     - tests/test_layout_builds.py builds both layouts four at a time, twice, and fails on any build error or on two builds of one script that differ. The race is random, so a pass does not prove its absence.
   * - R43
     - Moving the agreement row into every dc run would add the model's comparator session and front end to all 13 runs, and a model failure at any condition would take that run's dc figures with it.
     - serious
     - Only the three dc runs at each corner's own supply and temperature run the model. They take the comparator session's flip code for their own conversions and print the model's figures after the transistors'. The agreement bench is gone.
     - model_agreement on dc.model_code_difference_lsb at tt, slow and fast; tests/test_dc.py for the choice of runs.
   * - R44
     - The trim bench's plain deck measures only the flip code, its neighbours and code 0, while the model also needs the +-31 trips, the input capacitance, the noise and the front end.
     - serious
     - The trim bench opens the characterising deck, prints the transistors' figures, then runs the front end and the model's noisy search. A model failure leaves only model_trim_code_error unprinted. The model_trim bench keeps its drift runs alone.
     - model_trim_landing on trim.model_trim_code_error at 16 samples of each corner; offset_trimmed, trim_landing and offset_untrimmed from the same session.

Review of the converter at 1.32 V
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R49
     - In the converter at 1.32 V the DAC's return to midscale as the switches close takes the sampler's NMOS past 1.6 V gate to drain. The soa deck holds the DAC codes.
     - minor
     - Open, a datasheet limitation.
     - No row.
