borsar datasheet
================

borsar is a 10-bit, 1.25 MS/s differential SAR ADC hard macro in SKY130 for an
image-sensor companion chip. It converts column readout and temperature
channels beside a busy digital core, from one 1.62 to 1.98 V supply, a 1.2 V
reference and a 25 MHz clock, over -40 to 85 C.

The input is sampled on the bottom plates of a binary-weighted differential
array of ``cap_mim_m3_1`` units while the top plates are held at VREF. The
top-plate switches open first and the input switches half a clock later, so
the charge that the input switches inject never reaches the sampled top
plates. A resistively loaded preamplifier and a StrongARM latch compare the
two top plates, and a synchronous control resolves one bit per clock with
set-and-reset switching. The array is drawn and extracted, and every other
analog block is a schematic with estimated wire loads.

Figures below name their source: the extracted array inside the whole
converter on transistors, a schematic block, or the real-number model with
parameters from block runs at the same corner. Unless noted, they come from
one ``signoff run signoff/borsar.toml`` and one ``signoff run
signoff/cdac.toml`` on the sources of this document (RUN_PLACEHOLDER).

Operation
---------

A frame is 20 clocks of 40 ns, so the macro converts at 1.25 MS/s.

.. list-table::
   :header-rows: 1

   * - Clock
     - Rising edge
     - Falling edge
   * - 0
     - top-plate and input switches close
     -
   * - 1 to 7
     - tracking
     -
   * - 8
     - top-plate switches open (sampling instant)
     - input switches open
   * - 9
     - MSB trial applied
     - latch evaluates bit 9
   * - 10 to 18
     - previous bit decided, next trial applied
     - latch evaluates
   * - 19
     - bit 0 decided, DATA and VALID updated
     - reference switches released

Code k covers VINP - VINN from -1.2 V + k LSB to -1.2 V + (k + 1) LSB, with
LSB = 2.344 mV. The input common mode is 0.6 V.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V. VSS is also the negative reference.
   * - VREF
     - input
     - 1.2 V, driven through at most 10 ohm
   * - VINP, VINN
     - input
     - common mode 0.6 V, ±1.2 V differential full scale, each driven through at most 500 ohm
   * - CLK
     - input
     - 25 MHz, edges of 1 ns
   * - RST_N
     - input
     - asynchronous, active low, released through a two-flop synchroniser
   * - DATA[9:0], VALID
     - output
     - offset-binary code, and a strobe for one clock from the rising edge of clock 19
   * - TEST_MODE, TEST_CODE[9:0]
     - input
     - DAC-force mode and its trial code
   * - TEST_DECISION
     - output
     - decision of a DAC-force frame, with VALID in clock 10

Timing
------

- The inputs must hold from the rising edge of clock 8 until 5 ns after its
  falling edge, when the input switches have opened. A step at the sampling
  edge lifts a floating top plate above the supply and loses charge through
  the top-switch junctions (review case R1: seven of eight frames 7 to 42 LSB
  off at ss_cold).
- The first frame starts at the third rising edge of CLK after RST_N is
  released. VALID stays low in that frame and in the first frame after every
  change of mode.
- DATA holds the last normal frame's code until the next normal frame ends.

DAC-force mode
--------------

In DAC-force mode a tester loads a code, and the macro returns one comparator
decision against the held input in every frame:

1. TEST_MODE passes two flops and is taken, together with TEST_CODE, at the
   rising edge that starts clock 0. TEST_CODE must be steady around that edge,
   and TEST_MODE must change at least two clocks before it.
2. The frame samples as usual. In clock 9 the array is set to TEST_CODE on the
   P side and its complement on the N side, and the latch evaluates once.
3. TEST_DECISION and VALID are updated at the rising edge of clock 10.
   TEST_DECISION is 1 when the held input lies at or above the transition of
   TEST_CODE, that is when the input's own code is TEST_CODE or higher.

The first frame in DAC-force mode is not strobed. A code far from the input
lifts a top plate above the supply: TEST_CODE 1023 against the centre of code
0 takes TOPP to TOP_PEAK_PLACEHOLDER, and TEST_CODE 0 against the centre of
code 1023 does the same to TOPN (dac_force bench, extracted array). The normal
frames that follow still convert exactly, but the switch junctions are forward
biased for the rest of that frame. The weight routine
(``calibration/weights.py``) therefore keeps TEST_CODE within 512 codes of the
held input's own code, and so should any tester program.

Performance
-----------

ROWS_PLACEHOLDER

Linearity and spectrum
----------------------

PLOTS_PLACEHOLDER

Budgets
-------

BUDGETS_PLACEHOLDER

Crossings and mismatch
----------------------

CROSSINGS_PLACEHOLDER
