daltrim 12-bit 384.6 kS/s SAR and single-slope ADC
===================================================

daltrim is a 12-bit differential analog-to-digital converter macro for biopotential front ends on IHP SG13G2, built from sg13_lv devices only. It converts at 384.6 kS/s from a 10 MHz clock. An 8-bit successive-approximation search resolves bits 11 to 4 on a split-capacitor DAC, and a 4-bit single-slope ramp then steps the DAC's LSB array one LSB per clock until the comparator flips, which gives bits 3 to 0. A double-tail dynamic comparator carries a sign-magnitude capacitive trim bank on its first-stage outputs, and the trim code is set once per part at production test (see the trim procedure).

Features
--------

* 12-bit resolution, offset-binary output, one conversion every 26 clocks
* Differential input of plus or minus VREF about a 0.6 V common mode (1 LSB = 488.3 uV at VREF = 1.0 V)
* CMOS transmission-gate sampling with boosted gates, within the 1.6 V operating area of every sg13_lv device
* Split-capacitor DAC of 6 x 6 um cap_cmim units with bottom-plate drivers switched between VREF and VSSA
* Double-tail comparator with a 63-code capacitive offset trim (about 0.8 mV a step, more than 20 mV each way)
* DRDY at the end of every conversion, repeated codes included
* Control logic in sg13g2_stdcell, timed at the slow and fast corners

Block diagram
-------------

::

   VINP --[sampler]-- TOPP --[dac_array, complement code]--[dac_driver x12]-- VREF/VSSA
                        |  \
                        |   [comparator with trim bank] --CMP--> daltrim_ctrl --> DOUT, DRDY
                        |  /      ^ CLKC    ^ TRIM[5:0]          |     |     |
   VINN --[sampler]-- TOPN --[dac_array, code]----[dac_driver x12]  SAMPLE CODE CMP_EN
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
   * - DOUT[11:0]
     - output
     - result, offset binary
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

The ideal code is the integer part of 2048 + Vdiff / 1 LSB, clipped to 0 and 4095, with Vdiff = VINP - VINN.

Timing
------

A conversion is 26 clock cycles, counted from the rising edge r0 at which DRDY of the previous conversion rises. The logic changes its outputs on rising edges and the comparator fires on falling edges, so the DAC has half a cycle to settle and the comparator half a cycle to decide.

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
   * - 2 to 9
     - The comparator fires at the falling edges f2 to f9. Each decision is taken at the next rising edge, which also sets the next trial bit.
   * - 10 to 25
     - The last SAR bit is applied at r10 and the ramp starts at count 0. Count k is compared at f(10 + k), and the ramp holds one count below the first low decision.
   * - r26 = r0
     - DOUT takes the result, DRDY pulses for one clock and the next sample starts.

DOUT is stable from one DRDY to the next and can be read at any rising edge while DRDY is high. While RST_N is low, SAMPLE and CMP_EN are low, the DAC holds the midscale trial, DOUT is zero and DRDY is low. The sampler is open in reset, so the boosted gate rails of its switches precharge, and RST_N may be released once the supplies and VREF have settled (the converter benches release it 180 ns after a 1 us ramp of both supplies and VREF from zero). The first conversion starts at the first rising edge after release and is valid, including the first after power-up. TRIM may change only in the cycle after DRDY, and the conversion then in flight must be discarded.

Electrical characteristics
--------------------------

Every figure comes from the sign-off run of signoff/daltrim.toml in ``.ci/run`` on a clean clone of commit 3d30808 (2026-12-23), unless a row names another run. The corners are tt (1.2 V, 27 C), slow (ss transistors, 1.08 V, 0 C, wcs passives) and fast (ff transistors, 1.32 V, 85 C, bcs passives). The DC rows add 1.08 and 1.32 V at 0 and 85 C at each of them. Rows with mismatch use 16 fixed samples at each corner (4 for drift). Min and max are over every corner and sample of the row, and typ is the tt figure or, for sampled rows, the mean. The source column says what was simulated: *model* is the real-number model fed by block simulations of the same run, *extracted* is the drawn comparator's extraction (capacitance only), and *schematic* is a schematic with junction areas and estimated wire loads. The converter benches simulate every block but the comparator as schematic, with the comparator extracted.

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
     -
     -
     - 12
     -
     - bits
     -
   * - Conversion rate
     - CLK 10 MHz, 26 clocks
     -
     - 384.6
     -
     - kS/s
     -
   * - DC code error, five inputs from -0.9475 to +0.9475 V
     - after trim, every corner, supply and temperature
     - 0
     - 9 (tt)
     - 10
     - LSB
     - schematic, comparator extracted
   * - Gain error from top-plate parasitics
     - array weight lost, worse side
     - 0.29
     - 0.31
     - 0.33
     - %
     - schematic, comparator extracted
   * - DNL, least over codes 1 to 4094
     - noise-off code-density ramp, 65 hits a code
     - -0.51
     - -0.12
     - -0.02
     - LSB
     - model
   * - INL, largest magnitude, endpoint fit
     - same ramp
     - 0.29
     - 0.46
     - 0.72
     - LSB
     - model
   * - Missing codes
     - same ramp
     -
     - 0
     -
     - codes
     - model
   * - ENOB
     - 986.0 Hz at -1 dBFS, 8192 samples, slow corner
     - 11.24
     - 11.43
     - 11.51
     - bits
     - model
   * - Comparator input-referred noise
     - slow, 85 C, estimate from .noise
     -
     - 119
     -
     - uV rms
     - extracted
   * - Sampled kT/C noise
     - each side, slow
     -
     - 15.6
     -
     - uV rms
     - model (array capacitances simulated)
   * - Comparator offset before trim
     - trim code 0, 27 C, 1.2 V, 48 samples (sigma 5.7 mV)
     - -10.67
     - -0.82
     - 7.30
     - mV
     - extracted
   * - Comparator offset after trim
     - flip code of the search, 27 C, 1.2 V, 48 samples
     - 0.02
     - 0.52
     - 1.30
     - mV
     - extracted
   * - Trim range, each direction
     - code 0 to +31 and to -31, 27 C, 1.2 V
     - 23.8
     - 25.0
     - 25.2
     - mV
     - extracted
   * - Mean trim step
     - tt, 27 C, 1.2 V
     -
     - 0.81
     -
     - mV
     - extracted
   * - Drift of the trimmed offset
     - tt, 1.08 and 1.32 V, 0 and 85 C, 4 samples
     - -0.89
     - -0.01
     - 0.80
     - mV
     - extracted
   * - Sampling error, full-scale step through 1 kohm
     - slow, 1.08 V, 0 C
     -
     - 0.029
     -
     - LSB
     - schematic, comparator extracted
   * - Sampling error at tt and fast
     - as above (project row, not met)
     -
     - 0.62 (tt)
     - 1.17
     - LSB
     - schematic, comparator extracted
   * - Hold droop over 24 cycles
     - fast, 1.08 V, 85 C, +0.95 V in
     -
     -
     - 0.51
     - LSB
     - schematic, comparator extracted
   * - Input switch on-resistance
     - slow, at 0.1 and 1.1 V / at 0.6 V
     -
     -
     - 160 / 950
     - ohm
     - schematic
   * - Analog power, VDDA and VREF
     - whole conversions, every corner, supply and temperature
     - 10.3
     - 12.0
     - 14.0
     - uW
     - schematic, comparator extracted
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
     - model and schematic

Power by block
--------------

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - Supply and blocks
     - Power (uW)
     - Source
   * - VREF: DAC reference charge
     - 8.21
     - dc bench at tt
   * - VDDA: sampler with its boosted rails, bottom-plate drivers, comparator, clock gate
     - 3.75
     - dc bench at tt (analog power less VREF)
   * - VDDD: the kit cells between the logic and the analog blocks
     - 0.17
     - dc bench at tt
   * - VDDD: conversion control
     - 36.9
     - estimate, OpenROAD report_power on the routed block with the typical Liberty at 10 MHz and an input activity of 0.1
   * - Whole macro
     - 49.0
     -

The logic's figure is a static estimate with an assumed activity and dominates the sum, so it should be taken as an upper guide. The specification's analog power row (at most 50 uW) covers VDDA and VREF only.

Figure of merit
---------------

The Walden figure of merit P / (2^ENOB x fs), with the least ENOB at slow (11.24 bits) and fs = 384.6 kS/s, is 12.9 fJ per conversion step for the analog power alone (11.96 uW) and 52.7 fJ per conversion step for the whole macro with the logic's estimate (49.0 uW).

Area
----

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Part
     - Size
     - Note
   * - Comparator with its trim bank
     - 88.1 x 27.9 um (2456.6 um2)
     - drawn, clean in DRC and LVS
   * - Conversion control
     - 4162 um2 of cells (271 cells) in a 140 x 140 um block
     - routed by the stock OpenROAD flow, no violation
   * - Sampler, DAC arrays, drivers, clock gate
     - not drawn
     - each DAC side holds 270 cap_cmim units of 6 x 6 um, the half, quarter and termination units and the bridge

Trim transfer
-------------

The trim moves the offset by n UT ln(1 + m u) for code m, with n UT from 30 to 40 mV and the unit u from 2.8 to 4.0% of the first-stage node in the fits to the extraction (48 samples of model_trim). The step is about 1.2 mV near code 0 and 0.6 mV near code 31, with a mean of 0.81 mV at typical. The curve below is the law fitted to one sample's offsets at each process corner, with the transistor offsets it was fitted to. The tester's procedure is in the trim procedure.

.. image:: trim_transfer.png

Curves
------

DNL and INL over codes of one sample at tt, from the noise-off ramp (model):

.. image:: dnl_inl.png

Spectrum of the -1 dBFS sine of one sample at slow (model):

.. image:: spectrum.png

The drawn comparator with its trim bank, and the routed conversion control:

.. image:: comparator_layout.png

.. image:: logic_layout.png

Each plot names the run folder that made it at its foot. They are drawn by ``make plots`` (doc/plots.py for the curves, layout/render.py and flow/render.py for the layouts).

Limitations
-----------

* The sampler's injection cancellation is sized at slow, where the specification judges sampling. At tt and fast a full-scale step leaves 0.62 and 1.17 LSB against the project's own 0.5 LSB row, which stays open.
* Only the comparator with its trim bank is drawn. The sampler, the DAC arrays, the drivers and the clock gate are schematics with estimated wire loads, and there is no layout or abstract of the whole macro yet.
* The 13-bit and 14-bit modes are not built. The half- and quarter-unit capacitors are in place in each LSB array.
* The comparator noise is an estimate from .noise at the first stage's integration point, since ngspice has no periodic noise analysis.
* The logic's power is an estimate from OpenROAD, not a simulation.
