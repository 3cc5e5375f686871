Design notes
============

Each entry records a design failure met while building the macro, its cause and the fix. Figures are schematic simulations at the corner named.

Sampler
-------

Plain transmission gate misses the sampling row
   A transmission gate with L = 0.2 um (NMOS 10 um, PMOS 20 um) gave 2.08 LSB of sampling error on full-scale steps at slow, and -16.4 LSB on a step ending at the 0.6 V common mode. The channel charge depends on the input level and lands almost entirely on the 15.5 pF top plate, because the 1 kohm source is the higher impedance, and at mid-rail both devices are nearly off at 1.08 V and 0 C. The sampler was changed to one bootstrapped NMOS switch per side (10 um / 0.13 um, 14 x 14 um boost capacitor, cascoded gate pull-down), which is the boosted-gate fallback of the daltrim architecture (section Blocks) without the PMOS. The specification names a CMOS transmission gate, which came back with boosted gate rails and input-tracking cancellation (below).

Input-dependent injection of the bootstrapped switch
   The gate falls from the input plus the boost voltage, so its injection still depended on the input: 0.46 LSB at slow and 0.54 LSB at fast. A 2.1 fF MIM capacitor from each top plate to the other side's boosted gate turns that share into common mode. The charge stays on the plate through the conversion, so the fix holds in the converter too. The error became 0.11 LSB at slow.

Boost-capacitor pull-down timing
   At fast the boost capacitor's bottom plate was pulled down in the same instant as the switch gates fell. A slow inverter pair now delays only that edge.

Gate overstress in the bootstrapped switch
   At 1.32 V the boosted gate reached 2.21 V with its bulk at VSSA, and the gate pull-down cascode had that node on its drain. The sg13_lv model cards limit every terminal pair, bulk included, to 1.6 V. The bootstrapped switch was replaced by the transmission gate below.

Transmission gate within the operating area
   Each input now has a CMOS transmission gate (NMOS 6 um, PMOS 16 um, both 0.13 um and two fingers with the top plate on the shared drain). Both gates swing between VSSA and a boosted rail, which is precharged to VDDA and kicked up by a capacitor ratio of about 0.16 VDDA. The NMOS gate sits on its rail while sampling and the PMOS gate on the other rail in hold, so the held PMOS is turned off harder than by VDDA. The large fixed capacitor on each rail keeps the boost at 0.155 to 0.168 VDDA over the corners. At 1.32 V, with the DAC codes held, the worst terminal pair is 1.567 V at slow and 0 C (the PMOS gate pull-down, at the start of a sampling window), against 1.6 V. Three attempts were made, each run at slow with ngspice on copies of the sampling, hold and sampler_switch decks:

   1. The same gate with a small fixed capacitor on each rail. The gate load is charged from the rail before the kick, so the boost fell from 0.19 VDDA at slow to 0.08 VDDA at fast. Sized for the operating area at slow and 1.32 V, the PMOS rail reached only 1.17 V at fast and 1.08 V, and hold_droop was 1.79 LSB.
   2. Complementary dummies on each top plate clocked in opposition. At 0.8 of the main size the sampling error was 0.09 LSB at slow and 0.24 LSB at fast, so the cancellation followed the corner, but the top-plate load was 56.9 fF against 30 fF. One dummy with a return capacitor gave 36 to 49 fF and 0.55 to 0.95 LSB at fast.
   3. The gate with large fixed rail capacitors and a 6 fF return capacitor from each top plate to a node that follows its own input through a small transmission gate while sampling and is pulled to VSSA once the switches open, so it takes back the part of both channel charges that follows the input. This is the design. sampling_error is 0.028 LSB at slow, hold_droop 0.507 LSB at fast and 1.08 V, the on-resistance 120, 950 and 160 ohm at 0.1, 0.6 and 1.1 V at slow, and the top-plate load 22.1 fF.

Injection cancellation across corners
   The return capacitor is a fixed share of the plate, while the channel charge grows with the supply and the faster process, so the cancellation that is exact at slow leaves about 0.62 LSB at typical and 1.17 LSB at fast (runs of the sampling deck at those corners). The row sampling_error_tt_fast records it, and it is open in the pending list. Dummies that follow the corner need about 40 fF of top-plate load.

Step to the common mode
   The reported step that ends at the 0.6 V common mode settles to -3.2 LSB at slow, against -0.13 LSB with the bootstrapped switch, because the mid-rail on-resistance at slow is 950 ohm.

Sampling time constant
   The drivers' on-resistance (about 150 ohm) is in series with the 1 kohm source during sampling, so the time constant is 20 ns, not 18.6 ns. The sampling row is still met with margin.

DAC
---

Bridge capacitor across capacitor corners
   The kit's MIM model has an area term that follows the corner and a fixed perimeter term, and carries no plate parasitics. The bridge (9.75 x 3.945 um) has both its area and its perimeter set to 1/15 of the LSB node including 4 fF of estimated wiring. Because the kit's wire-load element follows the same corner factor as the MIM area, the span stays at 0.997 units at every capacitor corner.

Top-plate gain error on the drawn array
   On the first drawn array, top_plate_gain_error was 0.441% at typical, 0.406% at slow and 0.487% at fast against 0.4% (dac_span). The extraction put 18.0 fF from each top plate to VSSA and 11.5 fF to the substrate, where the schematic had estimated 8 fF. Runs of the dac_span deck at fast with one load taken out at a time gave the shares of the 0.487% as 0.225% for the array's 29.5 fF, 0.117% for the comparator's input (0.076% on the P side), 0.040% for the sampler's cancellation capacitor, 0.021% for the estimated top-plate wire, and the rest for the switches' junctions and overlaps. Almost all of the array's part was the fringe of the TopMetal1 sheet's outer edge, reaching the dummies' bottom plates and the substrate, and the sheet's area over the 0.24 um gaps between bottom plates. Moving the dummy ring out alone turned most of the VSSA part into substrate (22.8 fF in all at 20 um); bottom plates widened at the array's edge took the fringe but gave it to the edge units' bits, which sit on the edge out of proportion (bit 8 and bit 6 not at all), about 0.65 LSB at the MSB transition.

   The ring now stands 6 um further out, and a Metal5 guard 4.98 um wide runs 0.24 um outside the edge units' plates on the left, top and bottom. It is cut into one segment a bit, tied to that bit's track, with lengths set on the extraction so that each bit's fringe to the top plate is within 0.12 fF of its share of the units (the first array was up to 0.90 fF off, on bit 11). Each unit also shields the gap on its right with a Metal4 strip and the gap above it with a Metal3 strip, both on its own bit. The extraction now has 1.6 fF from the top plate to VSSA and 11.8 fF to the substrate, and the cell grew to 179.0 x 193.8 um. dac_span gives 0.342%, 0.315% and 0.378% at typical, slow and fast, and lsb_span 0.9972, 0.9957 and 0.9990 with the bridge unchanged (signoff sim of dac_span at each corner).

Comparator and trim
-------------------

Regeneration lost to large Gear steps
   With time steps near 0.5 ns, a 0.1 mV input left the latch at balance for good. The comparator benches cap the step at 100 ps, which agrees with 25 ps to within 8 uV. The whole-converter bench does not cap the step, so a decision near balance there can come out unresolved and keep the previous latch state, which the timing of the architecture already counts as at most 1 LSB.

Operating point of the trim decks
   In one mismatch sample at slow, neither gmin nor source stepping found the comparator deck's operating point, and ngspice's transient fallback left the second-stage latch high, so the decision run stopped at its first point. The deck now gives the reset state as a nodeset (first-stage nodes at the supply, latch nodes low). With it no decision run of the 16 samples at slow fell back to source stepping or to the transient operating point.

Trim steps too large at the carries
   With equal switches on every bit, bit 0 was worth only 0.72 of a unit and the carries gave steps of 1.5 to 1.7 mV. Each bit's switch is now as wide as its units (0.15 um a unit), so the off-state residue scales with the bit. The carry steps are 0.67 to 0.80 mV.

Floating off plates
   A disabled trim capacitor with a floating plate was pulled below ground during evaluation and leaked during reset, so its weight depended on history. A PMOS now shorts each disabled plate to its node.

Decision energy
   The second-stage tail conducted through the pull-downs for the whole integration, 1.02 pJ a decision. A weaker tail (0.15 um / 1 um) brought it to 0.31 pJ at a cost of about 3 ns of delay, still within 20 ns at slow with the full trim load.

Trim law slope
   The effective slope of the logarithmic law is about 46 mV, not the 35 mV of n UT, so the unit is 2.1% of an 85 fF node instead of 3.2%. The range is 22.1 mV at slow and the mean step 0.75 mV at typical.

Smallest MIM capacitor
   A 1.14 x 1.14 um cap_cmim is 1.2996 um2, under the 1.3 um2 area rule. The trim unit is 1.14 x 1.15 um.

First-stage node over its estimate
   The drawn wiring of each first-stage node and of the trim bank's off bottom plates came to 22.3 fF, against 11.65 fF of estimated wiring in the schematic. The main parts are the 30 um Metal1 strap over the switch drains beside the VDDA tap row, the fringe of the TopMetal1 sheet that joins a bank's top plates, and the Metal5 bottom plates to substrate. The integration capacitors went from 4.85 to 4.085 um square. The noise bench's integration time at slow and 85 C is 7.86 ns on the extraction against 7.99 ns on the schematic before the layout, so the node is within 2%.

TopMetal1 over the bit-0 plate
   A TopMetal1 tab from the bank's sheet out to a riser lay over the whole bit-0 bottom plate and added a third of a unit to bit 0. The riser was moved under the sheet, and now rises through the node part of the gap strip beside bit 0 (see the trim bank weights below). The extracted unit weights are 1.90, 1.96, 1.93, 1.91 and 1.90 fF for bits 0 to 4 at typical.

Trim step above the schematic
   The sheet couples onto each unit's bottom plate, so with the node matched the extracted trim step and range are 5 to 8% above the schematic (trim_step 0.798 mV at typical, trim_range_positive 23.91 mV at slow, each from one signoff sim run of trim_range on the extraction). The node was kept matched.

Trim bench time on the extraction
   Magic extracts every finger of a multi-finger device as its own transistor, and the trim bank's switches were drawn with one 0.15 um finger a unit, so the extracted comparator held 206 MOS against 102 in the schematic. A trim run took 27 to 35 s on the extraction against the 30 s line of the architecture's CPU budget, and a whole-converter conversion with the fingers merged into one device a bit in the extracted netlist took 80 s of analysis against 140 s, with the same codes. Each bit's NMOS and PMOS switch is now one finger of 0.15 um a unit (2.4 um for bit 4), turned a quarter and placed under the middle of its own plate, so the extraction holds 102 MOS. A trim run at typical took 18.1 s against 35.0 s on the earlier layout (signoff sim of trim, 16 samples each).

Trim step after the switch redraw
   With the switches redrawn alone, trim_step rose from 0.801 to 0.902 mV at typical, over its 0.84 mV limit. The shorter switch wiring cut the drawn capacitance of the first-stage node and the disabled bits' bottom plates from 22.3 to 16.9 fF, and the single fingers roughly halved the junction perimeter on the bottom plates, so both the node and the off-state residue fell. The integration capacitors went from 4.085 to 4.8 um square to restore the node. trim_step is 0.806 mV at typical and trim_range 23.84 mV at slow (signoff sim of trim_range), offset_trimmed at most 1.016 mV over 16 samples at typical (signoff sim of trim), and the first stage integrates for 8.25 ns at slow and 85 C against 7.86 ns before.

Bit 0 of the trim bank light on the extraction
   On the first drawn bank the trim steps at the carries were 1.31 to 1.41 mV at typical (steps of 0.89 to 1.03 mV elsewhere), in one mismatch sample and again with the MOS mismatch taken out, so the error was systematic. Bit 0 sits alone on its own bottom plate, whose fixed share of plate parasitics to VSSA and VDDA (0.70 fF against 0.40 fF a unit on bit 1) made it about 14% light against the other bits. The worst offset after trim was 1.39 mV at typical and fast over 16 samples, against 1.5 mV. The bit-0 unit of each bank was made 1.14 x 1.33 um in the schematic and the layout. The worst offset after trim at typical over the same 16 samples fell to 1.11 mV (signoff sim of trim and trim_range at tt, 16 samples), with trim_step 0.801 mV.

Antenna diodes that stall the whole-converter transient
   The first antenna diodes on INP and INN were the kit's n+ to substrate diode (dantenna, 0.78 x 0.78 um). With them in the extraction, a dc run at typical took about 25 minutes of CPU against about 5 before, and the first 3 us of the dc deck took more than 8 minutes against 57 s with the diodes taken out. The model of dantenna puts a series resistance of 0.2 to 1.7 Mohm in each of its three diodes (area, perimeter, corners), and the corner diode has no junction capacitance, so the input nodes carry internal nodes with little or no capacitance, on which the transient's step control stalls at every edge of the top plates. The same deck with the three series resistances removed from a copy of the model took 64 s, which names the cause. The diodes are now the kit's p+ to n-well diode (dpantenna, same size) in a bay of the latch's n-well on VDDA; the first 3 us took 63 s with them (ngspice runs of the dc deck's first 3 us at typical, one thread each). An off NMOS as a tie-down was also tried at the same speed, but it leaks 1.2 nA at fast and 85 C, against femtoamperes for a reverse diode.

Trim bank weights not binary on the extraction
   In an AC run of the extraction at every trim code (typical, CLKC high, both first-stage nodes at 0.8 V), the bank's steps ran from 1.13 fF at codes 5 to 6 to 2.30 fF at 7 to 8, or DNL -0.35/+0.32 of a step and INL 0.82. The TopMetal1 sheet over each bit plate's margins gave every bit a fixed share (0.51 fF a unit on bit 0, 0.18 fF on bit 4), and the 0.6 um gaps between adjacent bits' plates coupled them by about 0.4 fF, which the node sees only while one bit of the two is enabled. The bank was redrawn:

   - Every unit owns a plate cell of 2.34 x 2.65 um, its MIM with the 0.6 um enclosure, and one TopMetal1 sheet covers every cell, so a bit's plate and its share of the sheet grow exactly with its units. Separate TopMetal1 patches a unit do not fit at this pitch, because the layer's width and space rules are both 1.64 um.
   - Adjacent bits' plates are 1.82 um apart, with a 0.62 um Metal5 strip in the middle of each gap. A strip wholly on VSSA took about 1.0 fF from every bit through its two plate edges (0.5 fF a unit on bit 1, 0.06 fF on bit 4). The lower part of each strip is therefore tied to the node through the sheet and the upper part to VSSA, split 0.5 um above the rows' middle, which leaves a fixed share of about 0.02 fF a bit.
   - Two dummy units sit at each end of the bank and one above the bit-0 unit, on VSSA plates. The node rises through the strip beside bit 0.
   - With every unit of bits 1 to 4 at 1.14 x 1.15 um, the units agreed within 0.7%, but couplings of 0.01 to 0.05 fF left between neighbouring bits' bottom plates made the carry into bit 4 2.22 fF against 1.77 fF at codes 5 to 6 (ratio 1.26 at typical, 1.28 at fast). The units of bits 0 to 4 are now 1.24, 1.195, 1.18, 1.165 and 1.155 um long.

   The integration capacitors went from 4.8 to 3.4 um square, because the dummies and strips raised the node. The trim_bank deck gives on the new extraction:

   ========  ===============================  =============  ============  =====  ==============
   corner    unit weight, bits 0 to 4 (fF)    largest step   least step    ratio  INL (steps)
   ========  ===============================  =============  ============  =====  ==============
   tt        1.90, 1.96, 1.93, 1.91, 1.90     2.016 fF       1.798 fF      1.121  0.083
   slow      2.10, 2.16, 2.12, 2.10, 2.09     2.217 fF       1.950 fF      1.137  0.081
   fast      1.70, 1.76, 1.73, 1.71, 1.70     1.814 fF       1.611 fF      1.126  0.087
   ========  ===============================  =============  ============  =====  ==============

   trim_step is 0.789 mV at typical and trim_range 23.53 mV each way at slow (signoff sim of trim_range at each corner), and offset_trimmed at most 0.98 mV at typical and 0.77 mV at fast over 16 samples (signoff sim of trim).

Logic and co-simulation
-----------------------

Wide ports stall d_cosim
   ngspice's Icarus interface passes at most 32 bits a port and stalls at time zero on a wider one. The co-simulation wrapper has one input port and two output ports (15 and 24 bits). The ngspice instance still has one input and one output vector, joined in port order.

Power-on reset in Icarus
   An initialised reset register gives no falling edge, so the asynchronous reset never reached the flip-flops. The testbench drives rst_n from x to 0.

Whole converter
---------------

Operating point of the whole converter
   With every block connected, ngspice finds no operating point (gmin and source stepping both fail), although each block converges on its own bench. The sampler alone in hold, with ideal sources and 15 pF plates, fails the same way and converges once the two rail-side gate pull-ups are removed, so the failure follows the loop of a boosted rail, its precharge PMOS and its gate output, which has no DC path but subthreshold current. The dc and agreement benches start their transient from zero (uic) and ramp the supplies and the reference with RST_N low.

First conversion after power-up
   With RST_N low the logic held SAMPLE high, so the sampler stayed in its sampling phase through reset and into the first conversion. The NMOS gate rail is precharged to VDDA only in hold, through a PMOS gated by the switch gate it feeds, so after power-up it reached only VDDA less a threshold through that device's well junction. Saved waveforms of a copy of the dc deck cut to that one conversion, at slow, 1.08 V and 0 C with -0.9475 V in (VINP at 0.126 V) showed the rail and the NMOS gate at 0.72 V during the first sampling phase, against 1.25 V in every later one, and TOPP 5.2 mV above VINP at the end of it. That conversion read 116 instead of 99. The benches hid it behind a discarded first conversion at 0 V, which precharged the rail. Reset now holds SAMPLE low, so both rails precharge in hold before the first sampling phase. The same deck then gave the NMOS gate 1.25 V, TOPP within 2 uV of VINP and the code 99. The dc and agreement benches start from a 1 us ramp of VDDA, VDDD and VREF with RST_N low and judge every conversion from the first one after release.

Step cap of the whole-converter transient
   The whole-converter deck took 0.2 ns as its largest step, because ngspice caps the step at TSTEP when no TMAX is given. A larger cap saves Newton iterations, but with large Gear steps the second-stage latch can stay at balance. Decisions of the extracted comparator near its trip point (trip found with a 100 ps cap, then inputs 5, 20 and 100 uV each side of it) were all correct with a 500 ps cap at slow, 1.08 V and 0 C, and only the 5 uV pair was swapped at fast, 1.32 V and 85 C. With a 1 ns cap the decision 20 uV above the trip was wrong at slow, with 700 ps the 5 and 20 uV decisions above the trip were wrong at fast, and with 2 ns every decision at slow was inverted. The whole-converter benches cap the step at 0.5 ns, where the error is a few microvolts against the 488 uV LSB.

Real-number model
-----------------

Static tracking error taken from a settling step
   The first front-end deck sampled its five levels once each, in order from -0.9475 to +0.9475 V and then 0 V. At slow the 0 V level read 1.0 mV of differential error where the levels around it read under 0.2 mV. That sample started from the +0.9475 V plates, and at the common mode the transmission gate's 950 ohm and the 1 kohm source leave 1.4e-3 of a step after 200 ns, about 0.6 mV a side. The deck now samples every level twice. The second window gives the static error and the first, starting from the level before, gives the residue, which the model applies to each sample from the plate that the previous hold left (ln of the residue, interpolated over the five input voltages).

Agreement at the common mode after a step
   Without the residue the model read 2045 at 0 V after -0.475 V at slow, against 2043 on the transistors, with the other four codes equal (signoff sim of agreement at slow). With the residue taken from the same front-end deck the model reads 2044.

Shares of 0 and 1 at two adjacent codes
   The comparator's noise at the trim condition is about 110 uV rms and the trim step near code 0 is about 1.2 mV, so with 65 decisions a code the share of high decisions usually falls from 1 to 0 between two adjacent codes, and every code of the neighbourhood is then half a share from one half. The first search broke that tie toward the code nearer 0 over the whole neighbourhood. At fast sample 2 (signoff sim of model_trim) the shares were 1, 1, 0, 0, 0 at codes 1 to 5 and it chose code 1, two codes below the flip, where the transistors' code of least offset was 2. A tie now goes first to the two codes beside the crossing, and the same record gives code 2. Between those two the search still cannot tell which has the smaller offset, so it can land one code from the code of least offset (tt sample 1: least offset at -1, choice 0), which the row allows.

Linearity estimate spread by noise
   dnl, missing_codes and inl were read from a code-density ramp of 70,000 conversions with noise on, about 17 hits a code, where about 0.25 LSB of decision noise spreads the estimate itself by about 0.13 LSB a code. At typical, sample 1, that ramp gave DNL -0.407 to +0.542 LSB and INL 0.737 LSB, and a noise-off ramp of 270,000 conversions (65 hits a code) on the same parameters -0.093 to +0.322 and 0.454 LSB (signoff sim of model_linearity at tt, samples 1 and 2, before the trim switch redraw). The rows are now judged on the noise-off ramp, run on the model compiled by Verilator (about 59,000 conversions a CPU-second against 2,300 to 3,400 in Icarus), and the noisy figures are printed beside them.

Number parsing under Verilator
   Verilator's $sscanf returns -1, not the count of fields matched, when a line ends before its format does, so the compiled model stopped at once with a parameter reported missing. The model now splits each line of the parameter file and each plusarg into words itself, checks the form of each number, and hands $sscanf only a single word known to hold one.

Hold after power-up in two simulators
   Icarus is four-state and took SAMPLE going from unknown to low in reset as a falling edge, so its sampler held (and drew noise) once before the first conversion, while two-state Verilator did not. The sampler now holds only after a window in which it tracked. Both simulators then give the same codes with noise on (the ramp, sine, dc and trim tests of the compiled model).

Trim law away from the trim condition
   The model kept the law fitted at 27 C and 1.2 V, moved its intercept as the offset at code 0 moved and scaled its trim term by absolute temperature. At 85 C and 1.08 V (tt, samples 1 and 2) that gave shifts of the trimmed offset of 1.21 and 0.02 mV where the transistors moved 0.77 and -0.06 mV, because the trim term follows the supply as well. The comparator session now measures the offsets at the flip code and at codes +31 and -31 at the run's own condition, and the law is fitted again there.

Hold leakage in two simulators
   The hold leakage was first added to the top node's charge at every clock edge, with the input and the plate read at that edge. The testbench changes the input at a falling edge, so each simulator could read the old or the new input in that time step, and with 20 nS on each side Icarus gave 98 and the compiled model 99 at -0.9475 V. The leakage is now added once a cycle at the rising edge, and both give the same codes.

Leakage taken as a conductance
   The front-end run reads the leakage over 400 ns of hold with each plate about 0.25 V from its input, and the model applies it as a conductance from the input. At fast, 1.08 V and 85 C this gives 3.1 to 3.2 nS on the p side and 0.41 to 0.58 nS on the n side (samples 1 and 2), or 0.67 to 0.68 LSB in the hold bench's case of plates 0.475 V from their inputs for 24 cycles, where the hold bench itself gives 0.51 LSB with the n side drooping more. The switches' currents do not scale with the voltage across them, so the model splits the leakage between the sides differently from the transistors, and overstates the total by about 30% in that case. At fast and 1.32 V, where inl is judged, the leakage is 0.08 to 0.11 LSB in the same case and raises the INL of samples 1 and 2 from 0.43 and 0.38 LSB to 0.48 and 0.39 LSB (the same parameter files run with the leakage set to zero). At 1.08 V it raises them from 0.37 and 0.39 LSB to 0.85 and 0.70 LSB.

Logic power over its aim
   With the P word taken from inverters, the clock tree removed and the kit's clock gate on the sequence flags, the SAR bits, the low bits and the result, the routed logic still drew 15.7 uW at 12 bits over the flow bench's sine (`make flow`, typical Liberty), against an aim of 15 uW. The five bits of the cycle count, clocked at every edge, drew 4.0 uW of it, mostly at their clock pins. The count's upper four bits now sit behind a fifth gate that opens only on a carry out of bit 0 or at the start edge, and the same run gave 14.3 uW. Placement without timing drive was tried before that and gave 16.9 uW with 364 cells against 344, so it was not kept.

Whole-converter runs over their CPU line
   In the two-core clean-clone run of e518684 the dc bench's runs took 296 s on average, within its line of 330 s, but its slowest (slow, 1.08 V, 0 C) took 358 s, and the dc run at tt took 348 s when run alone the same day against a mean of 254 s in the run of 3d30808. The top level gained four drivers, two DOUT pins and the RES pins since then, and the logic's clock gates add events, but neither was timed alone, so the cause is not known. The total stays within 200 CPU-minutes in that run (186.6), and the next cut to measure is the whole-converter deck's device count. In the two-core clean-clone run of 55ed7d6, with the comparator and both arrays drawn, the dc runs took 354 s on average and 411 s at most, and the whole .ci/run 231.4 CPU-minutes. In the same run the benches whose netlists had not changed (sampler_switch, logic, flow) took 37% longer than in the run of e518684, which points to a slower host; the antenna diodes cost about 8% of a whole-converter run and about 20% of an soa run (Antenna diodes that stall the whole-converter transient). The total stands in signoff/pending. In the eight-core clean-clone run of a194843, on a slower host, the dc runs took 775 s on average and 829 s at most, and the unchanged modes runs 644 s against 319 s, so that run gives no two-core figure. The sign-off runs model_agreement's runs at slow and fast apart from dc_conversion's runs at the same conditions, so the dc bench now runs 15 times.
