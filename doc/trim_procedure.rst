Trim procedure
==============

The comparator's offset is cancelled by a sign-magnitude capacitive trim on its first-stage outputs. The code is set once per part at production test, held on TRIM[5:0] by the chip, and never changed in the field. The search finds the code at which the converter's first decision with shorted inputs changes from high to low, which is the code of least offset to within one code.

Conditions
----------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Setting
   * - Temperature
     - 27 C
   * - Supplies
     - VDDA = VDDD = 1.2 V
   * - Reference
     - VREF = 1.0 V
   * - Inputs
     - VINP and VINN shorted together and held at the 0.6 V common mode through the tester's source (1 kohm or less on each pin)
   * - Clock
     - 10 MHz on CLK, conversions running continuously (one every 26 clocks)
   * - Reset
     - RST_N released before the search

Pins and timing
---------------

TRIM[5] is the sign and TRIM[4:0] the magnitude, so codes -31 to +31 are reachable and +0 and -0 are the same code. The offset rises with the code. The search runs in 12-bit mode (RES = 00), and the code it finds serves the 13-bit and 14-bit modes, since they use the same comparator. The decision that the search reads is DOUT[11], the SAR's first decision at the midscale trial: with shorted inputs it is 1 when the comparator's offset is below zero and 0 when it is above.

TRIM must not change during a conversion. The tester changes it right after a DRDY pulse, discards the conversion then in flight, and reads DOUT[11] from each of the conversions that follow, one every 26 clocks (2.6 us). DOUT is read while DRDY is high or at any time before the next DRDY.

Search
------

1. Bisection over the code range. Codes -32 and +32 stand for a high and a low end, so six codes are visited. At each code the tester takes the majority of N decisions (N = 65, odd so that there is no tie) and keeps the half in which the decisions change from mostly high to mostly low. The result is the least code whose decisions are mostly low.
2. Neighbourhood. The codes from that code minus 2 to that code plus 2 (clipped to -31..+31) are measured again with N decisions each.
3. Choice. The code whose share of high decisions is nearest one half is written to the part. The crossing is the least code of the neighbourhood whose share is one half or less. A tie goes to the code next to the crossing (the crossing or the code below it), and then to the code nearer 0.

Because the comparator's noise (about 100 to 120 uV rms) is small against the trim step (0.6 to 1.2 mV), the share of high decisions falls from 1 to 0 within one or two codes. The neighbourhood then holds one code whose decisions split, or two adjacent codes at 1 and 0 with the flip between them. Either of those two is within one code of the code of least offset, which is why a tie is never resolved toward a code further from the crossing.

Each of the eleven codes visited costs one discarded and 65 read conversions, 66 x 2.6 us, so the search takes 1.9 ms of conversion time per part, plus the tester's own settling after each TRIM change.

Log and rejection
-----------------

For every part the tester logs the part's identity, the eleven codes visited with the number of high decisions of 65 at each, and the chosen code. A part is rejected when no code from -31 to +31 gives mostly low decisions, or when every code does, since its offset then lies outside the trim range.

Verification
------------

The procedure is run by two benches of the sign-off.

* On the noiseless transistors (the trim bench, comparator extracted), the search takes one decision per code and the flip code is the least code whose decision is low. The offsets at the flip code and two codes each side are then measured by bisection of the input, which gives the code of least offset (rows trim_landing and offset_trimmed).
* On the real-number model with noise (the trim bench again, on the same sample after the transistors' figures), the search runs as written above with N = 65, on a model whose comparator follows the logarithmic trim law fitted to that sample's offsets at codes 0, +31 and -31 and the five codes around the flip, and takes the measured offsets themselves at those five codes, all measured in the same ngspice session as the transistors' code of least offset (row model_trim_landing).

Results
-------

From the sign-off run of signoff/daltrim.toml in ``.ci/run`` on a clean clone of commit a194843 (2026-12-24), on eight cores, 16 mismatch samples at each of tt, slow and fast, at 27 C and 1.2 V:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Bench
   * - Flip codes found
     - -12 to +14
     - trim (transistors, extracted)
   * - Offset before trim (code 0)
     - -12.42 to +11.95 mV
     - trim (extracted)
   * - Offset after trim, at the flip code
     - at most 1.02 mV
     - trim (extracted)
   * - Flip code against the code of least offset, noiseless transistors
     - 0 in 19 of 48 samples, 1 in 29
     - trim (extracted)
   * - Chosen code against the transistors' code of least offset, model with noise
     - 0 in 33 of 48 samples, 1 in 15
     - trim (model)
   * - Comparator noise at the trim condition
     - 92 to 110 uV rms
     - trim (extracted, estimate from .noise)
   * - Decisions per code, codes visited
     - 65, 11
     - trim (model)

No part was rejected. In 33 of the 48 model searches the chosen code's share of high decisions was exactly 0 or 1, which is the case of two adjacent codes at 1 and 0 described above. The flip code and the least-offset code differ by one code when the least offset lies just below zero, since the flip code is by definition the first code whose decision is low. The row limit is one code in both cases (trim_landing and model_trim_landing).
