daltrim 12- to 14-bit SAR and single-slope ADC
==============================================

daltrim is a 12-bit differential analog-to-digital converter macro for biopotential front ends on IHP SG13G2, built from sg13_lv devices only. It converts at 384.6 kS/s from a 10 MHz clock. An 8-bit successive-approximation search resolves bits 11 to 4 on a split-capacitor DAC, and a 4-bit single-slope ramp then steps the DAC's LSB array one LSB per clock until the comparator flips, which gives bits 3 to 0. RES[1:0] selects 13 or 14 bits instead: the SAR takes one or two more bits from the top of the LSB array, and the ramp moves down onto the half- and quarter-unit capacitors. A double-tail dynamic comparator carries a sign-magnitude capacitive trim bank on its first-stage outputs, and the trim code is set once per part at production test (see the trim procedure).

Features
--------

* 12-bit resolution, offset-binary output, one conversion every 26 clocks
* 13-bit and 14-bit modes in 27 and 28 clocks, selected by RES[1:0] at each conversion's start
* Differential input of plus or minus VREF about a 0.6 V common mode (1 LSB = 488.3 uV at VREF = 1.0 V)
* CMOS transmission-gate sampling with boosted gates
* Split-capacitor DAC of 6 x 6 um cap_cmim units with 14 bottom-plate drivers a side switched between VREF and VSSA
* Double-tail comparator with a 63-code capacitive offset trim (about 0.8 mV a step, more than 20 mV each way)
* DRDY at the end of every conversion, repeated codes included
* Control logic in sg13g2_stdcell with clock-gated register groups, timed at the slow and fast corners

Block diagram
-------------

::

   VINP --[sampler]-- TOPP --[dac_array, complement code]--[dac_driver x14]-- VREF/VSSA
                        |  \
                        |   [comparator with trim bank] --CMP--> daltrim_ctrl --> DOUT, DRDY
                        |  /      ^ CLKC    ^ TRIM[5:0]          |  ^  |     |
   VINN --[sampler]-- TOPN --[dac_array, code]----[dac_driver x14]  RES SAMPLE CODE CMP_EN
                                                                      |
   CLK --[clock_gate]---------------------- CLKL to logic <-----------+

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 16 66

   * - Pin
     - Direction
     - Description
   * - VINP, VINN
     - analog input
     - differential input, 0.6 V common mode, sampled for two clocks onto about 14.1 pF a side at typical (15.5 pF with wcs capacitors)
   * - VREF
     - reference
     - 1.0 V, charges the DAC bottom plates
   * - VDDA, VSSA
     - supply
     - analog blocks
   * - VDDD, VSSD
     - supply
     - conversion control
   * - CLK
     - input
     - 10 MHz conversion clock
   * - RST_N
     - input
     - asynchronous reset, active low
   * - TRIM[5:0]
     - input
     - comparator trim, TRIM5 sign and TRIM4 to TRIM0 magnitude, static during conversions
   * - RES[1:0]
     - input
     - resolution: 00 and 01 give 12 bits, 10 gives 13 bits, 11 gives 14 bits; taken at the edge that starts each conversion
   * - DOUT[13:0]
     - output
     - result, offset binary and right-justified: an N-bit code in DOUT[N-1:0], the bits above it low
   * - DRDY
     - output
     - high for one clock at the end of every conversion, low in reset

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDDA, VDDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - VREF
     -
     - 1.0
     -
     - V
   * - Input common mode
     -
     - 0.6
     -
     - V
   * - Source resistance on each input
     -
     -
     - 1
     - kohm
   * - Ambient temperature
     - 0
     - 27
     - 85
     - C
   * - CLK frequency
     -
     - 10
     -
     - MHz

The ideal code in N-bit mode is the integer part of 2^(N-1) + Vdiff / 1 LSB, clipped to 0 and 2^N - 1, with Vdiff = VINP - VINN.

Resolution modes
----------------

The DAC always receives a 14-bit word, the N-bit code shifted left by 14 - N. Bits 13 to 6 drive the MSB array, bits 5 to 2 the LSB array's 8, 4, 2 and 1-unit capacitors, and bits 1 and 0 its half and quarter units. The P array carries the complement word, so its unused low units rest at VREF and the N array's at VSSA.

.. list-table::
   :header-rows: 1
   :widths: 11 7 9 17 17 9 14 16

   * - RES[1:0]
     - Bits
     - SAR bits
     - SAR drives
     - Ramp drives (units)
     - Cycles
     - Rate at 10 MHz
     - LSB at VREF = 1.0 V
   * - 00, 01
     - 12
     - 8
     - MSB array
     - 8, 4, 2, 1
     - 26
     - 384.6 kS/s
     - 488.3 uV
   * - 10
     - 13
     - 9
     - MSB array, 8
     - 4, 2, 1, 1/2
     - 27
     - 370.4 kS/s
     - 244.1 uV
   * - 11
     - 14
     - 10
     - MSB array, 8, 4
     - 2, 1, 1/2, 1/4
     - 28
     - 357.1 kS/s
     - 122.1 uV

The trim code is found once, in 12-bit mode, and serves every mode, because the comparator is the same. The added bits resolve the input more finely but do not improve matching: the capacitor mismatch that sets INL is the same in volts in every mode.

Timing
------

A 12-bit conversion is 26 clock cycles, counted from the rising edge r0 at which DRDY of the previous conversion rises. The 13-bit and 14-bit modes add one or two SAR cycles and take 27 and 28. The logic changes its outputs on rising edges and the comparator fires on falling edges, so the DAC has half a cycle to settle and the comparator half a cycle to decide.

::

   CLK     _|~|_|~|_|~|_|~|_ ... _|~|_|~|_ ... _|~|_|~|_|~|_
            r0  r1  r2  r3        r10 r11       r25 r0' r1'
   SAMPLE  ~~~~~~~~|_______________________________|~~~~~~~~
   CMP_EN  ________|~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~|_______
   phase   sample  | SAR bits 11..4 | ramp counts 0..15    |
   DRDY    ~~~|_____________________________________|~~~|___
   DOUT    ==X=====================================X========
             previous result                       new result

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cycles
     - Operation
   * - 0 and 1
     - SAMPLE is high from r0 to r2. The DAC holds the midscale trial and the LSB nodes are reset.
   * - 2 to 9 + E
     - The comparator fires at the falling edges f2 to f(9 + E), where E is 0, 1 or 2 extra bits. Each decision is taken at the next rising edge, which also sets the next trial bit.
   * - 10 + E to 25 + E
     - The last SAR bit is applied at r(10 + E) and the ramp starts at count 0. Count k is compared at f(10 + E + k), and the ramp holds one count below the first low decision.
   * - r(26 + E) = r0
     - DOUT takes the result, DRDY pulses for one clock and the next sample starts.

DOUT is stable from one DRDY to the next and can be read at any rising edge while DRDY is high. While RST_N is low, SAMPLE and CMP_EN are low, the DAC holds the midscale trial, DOUT is zero and DRDY is low. The sampler is open in reset, so the boosted gate rails of its switches precharge, and RST_N may be released once the supplies and VREF have settled (the converter benches release it 180 ns after a 1 us ramp of both supplies and VREF from zero). The first conversion starts at the first rising edge after release and is valid, including the first after power-up. TRIM may change only in the cycle after DRDY, and the conversion then in flight must be discarded.

RES is registered only at the rising edge that starts a conversion: the edge at which DRDY rises, or the first rising edge after RST_N is released. It must be stable from 40 ns before that edge to 50 ns after it, which the flow times as a change settled within 10 ns of a falling edge. A change at any other time takes effect at the next start edge, so the conversion in flight ends in its old mode and none is lost. RES may change while RST_N is low. Reset parks the sequence in a start state that is the same in every mode.

Electrical characteristics
--------------------------

Every figure comes from the sign-off run of signoff/daltrim.toml in ``.ci/run`` on a clean clone of commit 55ed7d6 (2026-12-24), held to two cores, unless a row names another run. The clean-clone run of a194843 on eight cores, after the model's agreement and trim landing moved into the dc and trim benches, gave the same figure in every row of the sign-off. The corners are tt (1.2 V, 27 C), slow (ss transistors, 1.08 V, 0 C, wcs passives) and fast (ff transistors, 1.32 V, 85 C, bcs passives). The DC rows add 1.08 and 1.32 V at 0 and 85 C at each of them. Rows with mismatch use 16 fixed samples at each corner (4 for drift). Min and max are over every corner and sample of the row, and typ is the tt figure or, for sampled rows, the mean. The source column says what was simulated: *model* is the real-number model fed by block simulations of the same run, *extracted* is the extraction of a drawn block, the comparator or the DAC array (capacitance only), and *schematic* is a schematic with junction areas and estimated wire loads. The converter benches simulate the sampler, the drivers and the clock gate as schematics, with the comparator and both arrays extracted.

.. list-table::
   :header-rows: 1
   :widths: 28 24 8 8 8 7 17

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Resolution
     - RES 00, 10, 11
     - 12
     -
     - 14
     - bits
     -
   * - Conversion rate
     - CLK 10 MHz, 26, 27 and 28 clocks
     - 357.1
     - 384.6
     - 384.6
     - kS/s
     -
   * - DC code error, five inputs from -0.9475 to +0.9475 V
     - after trim, every corner, supply and temperature
     - 1
     - 7 (tt)
     - 8
     - LSB
     - schematic, array and comparator extracted
   * - DC code error at 13 bits, -0.8 and +0.3 V
     - after trim, every corner at its own supply and temperature
     - 11
     - 12 (tt)
     - 14
     - LSB of 13 bits
     - schematic, array and comparator extracted
   * - DC code error at 14 bits, -0.3 and +0.9 V
     - after trim, every corner at its own supply and temperature
     - 23
     - 26 (tt)
     - 30
     - LSB of 14 bits
     - schematic, array and comparator extracted
   * - Gain error from top-plate parasitics
     - array weight lost, worse side
     - 0.32
     - 0.34
     - 0.38
     - %
     - schematic, array and comparator extracted
   * - DNL, least over codes 1 to 4094
     - noise-off code-density ramp, 65 hits a code
     - -0.431
     - -0.20
     - -0.08
     - LSB
     - model, array extracted
   * - INL, largest magnitude, endpoint fit
     - same ramp
     - 0.30
     - 0.48
     - 0.707
     - LSB
     - model, array extracted
   * - Missing codes
     - same ramp
     -
     - 0
     -
     - codes
     - model, array extracted
   * - ENOB
     - 986.0 Hz at -1 dBFS, 8192 samples, slow corner
     - 11.35
     - 11.44
     - 11.50
     - bits
     - model, array extracted
   * - DNL at 13 and 14 bits, least
     - noise-off ramp of about 8 hits a code, slow
     - -0.756 / -1.000
     - -0.413 / -0.733
     -
     - LSB
     - model, array extracted
   * - INL at 13 and 14 bits, largest magnitude
     - same ramp
     -
     - 1.110 / 2.163
     - 1.466 / 2.858
     - LSB
     - model, array extracted
   * - Missing codes at 13 and 14 bits
     - same ramp, 16 samples (0 of 16 samples / 6 of 16 samples with any)
     - 0
     -
     - 0 / 2
     - codes
     - model, array extracted
   * - ENOB at 13 and 14 bits
     - as ENOB, 370.4 and 357.1 kS/s, slow corner
     - 11.76 / 11.94
     - 11.86 / 12.09
     - 11.98 / 12.23
     - bits
     - model, array extracted
   * - Comparator input-referred noise
     - slow, 85 C, estimate from .noise
     -
     - 116
     -
     - uV rms
     - extracted
   * - Sampled kT/C noise
     - each side, slow
     -
     - 15.4
     -
     - uV rms
     - model (array capacitances as extracted)
   * - Comparator offset before trim
     - trim code 0, 27 C, 1.2 V, 48 samples (sigma 5.5 mV)
     - -12.42
     - -0.35
     - 11.95
     - mV
     - extracted
   * - Comparator offset after trim
     - flip code of the search, 27 C, 1.2 V, 48 samples
     - 0.02
     - 0.55
     - 1.02
     - mV
     - extracted
   * - Trim range, each direction
     - code 0 to +31 and to -31, 27 C, 1.2 V
     - 23.5
     - 24.5
     - 24.5
     - mV
     - extracted
   * - Mean trim step
     - tt, 27 C, 1.2 V
     -
     - 0.79
     -
     - mV
     - extracted
   * - Drift of the trimmed offset
     - tt, 1.08 and 1.32 V, 0 and 85 C, 4 samples
     - -1.27
     - -0.07
     - 0.94
     - mV
     - extracted
   * - Sampling error, full-scale step through 1 kohm
     - slow, 1.08 V, 0 C, sampler deck, DAC codes held
     -
     - 0.069
     -
     - LSB
     - schematic, array and comparator extracted
   * - Sampling error at tt and fast
     - as above, sampler deck, DAC codes held (project row, not met)
     -
     - 0.63 (tt)
     - 1.20
     - LSB
     - schematic, array and comparator extracted
   * - Hold droop over 24 cycles
     - fast, 1.08 V, 85 C, +0.95 V in
     -
     -
     - 0.49
     - LSB
     - schematic, array and comparator extracted
   * - Input switch on-resistance
     - slow, at 0.1 and 1.1 V / at 0.6 V
     -
     -
     - 160 / 950
     - ohm
     - schematic
   * - Analog power, VDDA and VREF
     - whole conversions, every corner, supply and temperature
     - 14.8
     - 16.5
     - 18.7
     - uW
     - schematic, array and comparator extracted
   * - Trim landing, search against least-offset code
     - 27 C, 1.2 V, 48 samples, transistors and model
     - 0
     -
     - 1
     - codes
     - extracted / model
   * - Model against transistors, five DC codes
     - noise off, tt, slow, fast
     - 0
     - 1
     - 1
     - LSB
     - model and schematic, array and comparator extracted

Power by block
--------------

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - Supply and blocks
     - Power (uW)
     - Source
   * - VREF: DAC reference charge, the drawn arrays' bottom-plate couplings included
     - 12.59
     - dc bench at tt
   * - VDDA: sampler with its boosted rails, bottom-plate drivers, comparator, clock gate
     - 3.91
     - dc bench at tt (analog power less VREF)
   * - VDDD: the kit cells between the logic and the analog blocks
     - 0.16
     - dc bench at tt
   * - VDDD: conversion control
     - 14.3
     - flow bench, the routed netlist's activity over 128 conversions of a -1 dBFS sine in 12-bit mode, read by OpenSTA at the typical Liberty
   * - Whole macro
     - 31.0
     -

The specification's analog power row (at most 50 uW) covers VDDA and VREF only. The logic's figure is simulated with the kit's cell models and their typical Liberty, and it leaves out the wiring to the analog blocks, which is not drawn. OpenROAD's report_power at its usual input activity of 0.1 gives 20.6 uW for the same block.

Modes
-----

Each figure is the worst over the corners or samples that its run covers, as in the table above. The analog power at 12 bits is the dc bench's at tt over whole conversions, and at 13 and 14 bits the modes bench's at tt, over two 13-bit and two 14-bit conversions together. ENOB, DNL and INL come from the model at slow, 16 samples, and the logic's power from the flow bench's sine in each mode.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Parameter
     - 12 bits
     - 13 bits
     - 14 bits
   * - Conversion rate (kS/s)
     - 384.6
     - 370.4
     - 357.1
   * - LSB (uV)
     - 488.3
     - 244.1
     - 122.1
   * - ENOB, least (bits)
     - 11.35
     - 11.76
     - 11.94
   * - DNL, least (LSB)
     - -0.370
     - -0.756
     - -1.000
   * - INL, largest (LSB)
     - 0.707
     - 1.466
     - 2.858
   * - Missing codes, samples with any
     - 0 of 16 samples
     - 0 of 16 samples
     - 6 of 16 samples
   * - Analog power (uW)
     - 16.50
     - 14.74
     - 14.74
   * - Logic power (uW)
     - 14.3
     - 14.5
     - 14.3
   * - Figure of merit, analog (fJ per step)
     - 16.4
     - 11.5
     - 10.5
   * - Figure of merit, with logic (fJ per step)
     - 30.8
     - 22.9
     - 20.8

The figure of merit is the Walden figure P / (2^ENOB x fs) with the least ENOB of the mode, for the analog power alone and with the interface cells and the logic added. The seed design reports 11.4 bits at 13 bits and 11.9 bits at 14, which the model's rows take as their bars.

Area
----

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Part
     - Size
     - Note
   * - Comparator with its trim bank
     - 123.5 x 27.9 um (3443.9 um2)
     - drawn, clean in DRC and LVS (signoff/core.toml)
   * - DAC array, one side (two instances)
     - 179.0 x 193.8 um (34690 um2)
     - drawn, clean in DRC and LVS (signoff/dac.toml); 255 MSB units of 6 x 6 um in a ring of 88 dummies, the bridge and the LSB array
   * - Conversion control
     - 5004 um2 of cells (326 cells) in a 140 x 140 um block
     - routed by the stock OpenROAD flow, no violation
   * - Sampler, DAC drivers, clock gate
     - not drawn
     - schematics with junction areas and estimated wire loads

Trim transfer
-------------

The trim moves the offset by n UT ln(1 + m u) for code m, with n UT from 30 to 40 mV and the unit u from 2.8 to 4.0% of the first-stage node in the fits to the extraction (48 samples of the model's trim landing). The step is about 1.2 mV near code 0 and 0.6 mV near code 31, with a mean of 0.81 mV at typical. The curve below is the law fitted to one sample's offsets at each process corner, with the transistor offsets it was fitted to. The tester's procedure is in the trim procedure.

.. image:: trim_transfer.png

Curves
------

DNL and INL over codes of one sample at tt, from the noise-off ramp (model):

.. image:: dnl_inl.png

Spectrum of the -1 dBFS sine of one sample at slow (model):

.. image:: spectrum.png

The drawn comparator with its trim bank, one side of the drawn DAC array, and the routed conversion control:

.. image:: comparator_layout.png

.. image:: dac_layout.png

.. image:: logic_layout.png

Each plot names the run folder that made it at its foot. They are drawn by ``make plots`` (doc/plots.py for the curves, layout/render.py and flow/render.py for the layouts).

Limitations
-----------

* The sampler's injection cancellation is sized at slow, where the specification judges sampling. At tt and fast a full-scale step leaves 0.63 and 1.20 LSB against the project's own 0.5 LSB row, which stays open.
* At 1.32 V the gate-to-drain voltage of the sampler's NMOS switches exceeds the kit's 1.6 V briefly at the start of a sampling phase that follows a conversion near either end of the range, because the DAC words return to midscale on the edge that closes the switches. soa_max_v is measured with the DAC codes held.
* The comparator with its trim bank and the DAC array are drawn. The sampler, the drivers and the clock gate are schematics with estimated wire loads, the wiring between the blocks is an estimate, and there is no layout or abstract of the whole macro yet.
* The 13-bit and 14-bit modes add resolution, not matching. Their DNL from unit mismatch has a sigma of about 0.60 and 1.2 LSB at the MSB transition, so missing codes can occur, most often at 14 bits.
* The comparator noise is an estimate from .noise at the first stage's integration point, since ngspice has no periodic noise analysis.
* The logic's power is simulated at the typical Liberty only, on the routed block without its wiring to the analog blocks.
