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
set-and-reset switching. Every analog cell is drawn and extracted, and the
wires between the cells are estimates until the cells are placed together.

Figures below name their source: the whole converter on transistors with
every cell extracted, one extracted cell in its own configuration, or the
real-number model with parameters from block runs on the extracted cells at
the same corner. Unless noted, they come from one ``signoff run`` of each
configuration in ``signoff/`` (``.ci/run`` on a fresh clone, the CI run) on
the sources of this document. The seven cell configurations end in SIGNOFF
PASS, and ``borsar`` in SIGNOFF OPEN, because standby_current misses its
limit and stands in ``signoff/pending``. The control's kit cells are
extracted from the kit's own layout wherever they are simulated.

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
   * - 1 to 6
     - tracking
     -
   * - 7
     - tracking, preamplifier tail on
     - tail gate joins NBIAS
   * - 8
     - top-plate switches open (sampling instant)
     - input switches open
   * - 9
     - MSB trial applied
     - latch evaluates bit 9
   * - 10 to 17
     - previous bit decided, next trial applied
     - latch evaluates
   * - 18
     - bit 1 decided, LSB trial applied
     - latch evaluates bit 0, tail gate leaves NBIAS
   * - 19
     - bit 0 decided, DATA and VALID updated, preamplifier tail off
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
     - common mode 0.6 V, ±1.2 V differential full scale, each between VSS and VREF and driven through at most 500 ohm
   * - CLK
     - input
     - 25 MHz, edges of 1 ns
   * - RST_N
     - input
     - asynchronous, active low, released through a two-flop synchroniser
   * - EN
     - input
     - active high, low is standby. Asynchronous, released through the same
       synchroniser. It must come from a register, free of glitches, and stay
       low for at least one clock.
   * - DATA[9:0], VALID
     - output
     - offset-binary code, and a strobe for one clock from the rising edge of
       clock 19. Both read 0 from the moment EN falls or RST_N is asserted, so
       the last code must be read before.
   * - TEST_MODE, TEST_CODE[9:0]
     - input
     - DAC-force mode and its trial code
   * - TEST_DECISION
     - output
     - decision of a DAC-force frame, with VALID in clock 10

Timing
------

- From the rising edge of clock 8 until 5 ns after its falling edge, when the
  input switches have opened, neither input may rise by more than 0.5 V. The
  top plates float in that window and follow their bottom plates at a gain of
  about 0.75, so a larger rise lifts a top plate from VREF above a 1.62 V
  supply, where the top-switch PMOS and its well diode take charge off it
  (review case R1: full steps at the sampling edge put seven of eight frames
  7 to 42 LSB off at ss_cold). A falling input is harmless, and a -0.5 dBFS
  sine at fs/2 moves a side by at most 56 mV in the window.
- Each input must stay between VSS and VREF. The input PMOS sit in a well at
  VREF.
- The first frame starts at the third rising edge of CLK after RST_N is
  released or EN rises. VALID stays low in that frame and in the first frame
  after every change of mode.
- EN low opens every switch, clears VALID and DATA and cuts the preamplifier
  and the bias at once, without a clock. A frame in progress is never
  strobed.
- DATA holds the last normal frame's code until the next normal frame ends.
- In DAC-force mode VALID rises at the rising edge of clock 10, and the next
  frame starts, taking TEST_CODE, at the tenth rising edge after it. TEST_CODE
  for that frame can be applied from the rising edge of VALID until 9 clocks
  after it and must then be held until 11 clocks after it. A change of
  TEST_MODE must come within 8 clocks of the rising edge of VALID to reach
  the same frame.

DAC-force mode
--------------

In DAC-force mode a tester loads a code, and the macro returns one comparator
decision against the held input in every frame:

1. TEST_MODE passes two flops and is taken, together with TEST_CODE, at the
   rising edge that starts clock 0. TEST_CODE must be steady around that edge,
   and TEST_MODE must change at least two clocks before it.
2. The frame samples as usual. In clock 9 the array is set to TEST_CODE on the
   P side and its complement on the N side, and the latch evaluates once. From
   clock 10 the array holds the MSB trial code (512) until it is released.
3. TEST_DECISION and VALID are updated at the rising edge of clock 10.
   TEST_DECISION is 1 when the held input lies at or above the transition of
   TEST_CODE, that is when the input's own code is TEST_CODE or higher.

The first frame in DAC-force mode is not strobed. With TEST_MODE already high
when RST_N is released or EN rises, the first frame is a normal one, so the
first strobed TEST_DECISION comes in the third frame. A code far from the
input lifts a top plate above the supply: TEST_CODE 1023 against the centre of code
0 takes TOPP to 2.21 V at ss_cold and 2.15 V at ff, 85 C and 1.62 V, and
TEST_CODE 0 against the centre of code 1023 does the same to TOPN (dac_force
bench, extracted array). The array returns to code 512 at the next clock,
which brings that plate down to the level of a normal MSB trial (1.67 V
against a 1.62 V supply at ss_cold for the centre of code 0). The top-switch
junctions are therefore forward biased by about 0.6 V for one clock only, and
the normal frames that follow convert exactly. The weight routine
(``calibration/weights.py``) therefore keeps TEST_CODE within 512 codes of the
held input's own code, and so should any tester program.

Standby and wake-up
-------------------

EN low puts the macro in standby. The control's reset synchroniser is cleared
at once, so every switch opens, VALID and DATA read 0 and the preamplifier's
tail turns off, and the control's clock gate shuts in the next low half of
CLK. EN also cuts the bias branch through a switch under the bias diode, so
the 10 uA from VREF stops and NBIAS rests at VREF. CLK may keep running.

.. list-table::
   :header-rows: 1

   * - Event
     - Response
   * - EN falls
     - switches open, VALID and DATA 0, tail and bias off, within gate delays
   * - EN rises
     - bias on; the first frame starts at the third rising edge of CLK
   * - first frame
     - converts, not strobed
   * - second frame
     - strobed at clock 19

A frame that EN cuts short is never strobed. In standby the top plates float
at the level that the last trial left, at most 1.44 V (wake bench, EN falling
in clock 10), and the first frame after wake closes the top switches at
clock 0. The first strobed frame after a wake converts exactly at tt, ss_cold
and ff_hot, for a held input and for an input that moved during standby
(wake_error).

Within a frame the preamplifier's tail is on from the rising edge of clock 7
to the rising edge of clock 19. Its gate joins NBIAS only from the falling
edge of clock 7 to the falling edge of clock 18, so the gate holds its own
charge while the tail switch moves and the tail current returns at once.

Performance
-----------

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and
capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low).
A blank cell is a corner at which the row is not judged.

.. list-table::
   :header-rows: 1
   :widths: 34 12 14 12 12 22

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - dc_typical: eight DC inputs, error
     - ±1 LSB at tt
     - 0
     -
     -
     - whole converter, every cell extracted
   * - dc_corners: the same inputs
     - ±1.5 LSB
     - 0
     - 0
     - 0
     - whole converter, every cell extracted
   * - supply_ripple: mid-scale shift, 100 mV pp at fclk/4, nine phases
     - 1 LSB
     - 0
     - 0
     - 0
     - whole converter, every cell extracted
   * - dnl_msb: DNL at the MSB transition, 10 mismatch samples
     - 0.5 LSB
     - 0.183
     -
     -
     - array bench, every cell extracted (0.168 in the cdac configuration)
   * - supply_current: VDD, VREF and clock pin
     - 300 uA
     - 170.5 uA
     -
     -
     - whole converter, every cell extracted, control as extracted kit cells
   * - standby_current (project row): VDD, VREF and clock pin, EN low
     - 2 uA
     - 2.47 uA, missed
     -
     -
     - whole converter, every cell extracted, control as extracted kit cells
   * - wake_error (project row): first strobed frame after EN rises, two wakes
     - 1 LSB
     - 0
     - 0
     - 0
     - whole converter, every cell extracted
   * - Walden figure of merit, 1.8 V x supply_current / (2^ENOB x 1.25 MS/s)
     -
     - 260.4 fJ/step
     -
     -
     - supply_current and sndr_typical
   * - sndr: -0.5 dBFS, fin = 13 fs/1024
     - 55 dB
     - 61.24 dB
     - 61.33 dB
     - 61.10 dB
     - model, parameters from the extracted cells, comparator noise an estimate from .noise
   * - sndr_typical (stretch)
     - 58 dB
     - 61.24 dB
     -
     -
     - model, comparator noise an estimate from .noise
   * - ENOB, (SNDR - 1.76)/6.02
     -
     - 9.88 bits
     - 9.89 bits
     - 9.86 bits
     - model, comparator noise an estimate from .noise
   * - model_agreement: model against transistors, eight inputs
     - 1 LSB
     - 0
     - 0
     - 0
     - model and whole converter
   * - logic_bench: failures
     - 0
     - 0
     -
     -
     - Icarus, control around the model
   * - logic_reset: unknown outputs after reset
     - 0
     - 0
     -
     -
     - Icarus
   * - logic_reset_values (project row): outputs off their reset values, watchdog time-outs
     - 0
     - 0
     -
     -
     - Icarus
   * - flow_setup_slack, slow and fast Liberty, 5 % derate
     - 0 ns
     - 1.622 ns and 1.964 ns
     -
     -
     - routed control
   * - flow_hold_slack, slow and fast Liberty, 5 % derate
     - 0 ns
     - 0.469 ns and 0.168 ns
     -
     -
     - routed control
   * - flow_violations
     - 0
     - 0
     -
     -
     - routed control
   * - comparator_offset (project row), 20 samples
     - 0.3 LSB sigma
     - 0.220
     - 0.195
     - 0.258
     - comparator, extracted cells
   * - sr_overlap (project row), 20 samples
     - 0.05 ns
     - 0
     - 0
     - 0
     - comparator, extracted cells
   * - preamp_overshoot (project row)
     - 100 mV
     - 62.0 mV
     - 65.0 mV
     - 78.5 mV
     - whole converter, every cell extracted
   * - carries (project row): code centres either side of the bit 7, 8, 9 carries
     - 0.5 LSB
     - 0
     - 0
     - 0
     - whole converter, every cell extracted
   * - fullscale (project row): centres of codes 1023 and 0
     - 0.5 LSB
     - 0
     - 0
     - 0
     - whole converter, every cell extracted
   * - fullscale_fast_hot_low (project row), ff, 85 C, 1.62 V
     - 0.5 LSB
     -
     -
     - 0
     - whole converter, every cell extracted
   * - dac_force_decisions (project row): wrong decisions
     - 0
     - 0
     - 0
     - 0
     - whole converter, every cell extracted
   * - dac_force_recovery (project row): frame after a far forced code
     - 1.5 LSB
     -
     - 0
     -
     - whole converter, every cell extracted
   * - dac_force_recovery_fast_hot_low (project row), ff, 85 C, 1.62 V
     - 1.5 LSB
     -
     -
     - 0
     - whole converter, every cell extracted
   * - carry_dnl (project row): largest DNL of the ten carries
     - 0.25 LSB
     - 0.028
     - 0.024
     - 0.034
     - model bench's array run, every cell extracted
   * - tracking (project row): error of the input TGs' lag, less its mean, at the slope of a -0.5 dBFS sine at fs/2
     - 0.5 LSB
     - 0.032
     - 0.226
     - 0.188
     - model bench's sampling-network run, every cell extracted
   * - sndr_nyquist (project row): -0.5 dBFS, fin = 487 fs/1024, each side sampled at v - lag(v) dv/dt
     - 58 dB
     - 61.23 dB
     - 61.08 dB
     - 60.94 dB
     - model, lag from the sampling-network run, comparator noise an estimate from .noise
   * - time_points_dc, _carries, _fullscale, _dac_force, _ripple, _wake (project rows): accepted time points a frame
     - 5000
     - 3560
     - 3657
     - 3516
     - whole-converter decks, largest of the six
   * - cdac: DRC and LVS
     - 0 errors, match
     - 0 errors, 2134 devices matched
     -
     -
     - cdac configuration, drawn array
   * - preamp_offset (project row): input offset sigma, 20 fixed seeds
     - 0.5 mV
     - 0.258 mV
     - 0.248 mV
     - 0.268 mV
     - preamp configuration, extracted preamplifier
   * - latch_decision (project row): CLK to Q from 0.1 mV beyond the latch's own threshold, both signs
     - 5 ns
     - 1.65 ns
     - 3.22 ns
     - 1.19 ns
     - latch configuration, extracted latch, schematic preamplifier
   * - injection_difference (project row): charge left on TOPP less that on TOPN as the switches open
     - 1 fC
     - 0
     - 0
     - 0
     - top_switch configuration, extracted switches on 5.6 pF of MIM
   * - driver_edge (project row): slowest 10 to 90 % edge of 50 outputs
     - 1 ns
     - 0.392 ns
     - 0.620 ns
     - 0.328 ns
     - driver configuration, extracted drivers into the extracted array and the route estimates
   * - tail_current (project row): current in a copy of the preamplifier's tail
     - 80 to 150 uA
     - 116.2 uA
     - 98.8 uA
     - 136.2 uA
     - bias configuration, extracted bias
   * - decoupling_capacitance (project row): VREF to VSS at 1.2 V and 1 MHz
     - 18 pF min
     - 20.31 pF
     - 20.42 pF
     - 20.22 pF
     - decoupling configuration, extracted decoupling
   * - every other cell: DRC and LVS
     - 0 errors, match
     - 0 errors, match in all six
     -
     -
     - each cell's own configuration

The supply current is taken over two whole frames (988 and 330) at tt. Of it,
the preamplifier draws 64.6 uA, the control's kit cells 46.7 uA and the clock
pin 0.5 uA (see Budgets). The standby current is taken over eight clocks with
EN low and CLK running, and at 2.47 uA it misses the 2 uA of standby_current
(see Budgets). The peak top plate in normal frames is 1.68 V at the worst crossing, and 2.21 V
after a forced far code at ss_cold, 2.14 V at ff, 85 C, 1.62 V (see DAC-force
mode).

Every planted fault but one is caught, those on the cells on the drawing. A
copied input on the bit-3 driver chain, drawn onto the D_HI2 track, drops the
model's SNDR to 44.29 to 44.40 dB, a standard-threshold shorting pfet reads
the full-scale centres 1 LSB off at ff, 85 C and 1.62 V,
the P side's MSB input pfet typed 14 um wide reads 1.437 LSB of tracking error
at ss_cold, TOPP's lead drawn beside STB without its shield leaves 6.62 to
8.04 fC more on TOPP than on TOPN, a forced code taken from the pins fails 776
checks of the logic bench, a DAC-force frame whose references are not
released at clock 19 fails 924, the first trial code loaded at the edge where
conv turns the buses on fails 1789, and joined bit-1 and bit-0 plates and a
latch output gate drawn on the wrong node fail LVS. A bias enable switch
drawn in the filter leg instead of under the diode leaves 12.36 uA in
standby, but standby_current fails without it too, so sign-off does not count
it caught (``signoff/pending``). Each fault is a patch under ``tests/faults/``
that ``signoff run`` applies to a copy.

SNDR against input frequency
----------------------------

The input TGs are sized for a full-scale sine at fs/2 at 1.62 V, where a side
passing 0.9 V leaves only the PMOS on. Their lag is read at every corner by
the model bench's run of the sampling network, and the model takes each
sample at v - lag(v) dv/dt on each side. The plot gives the model's SNDR from
13 to 507 fs/1024 at -0.5 dBFS with the parameters and lag table of the model
bench at each corner of ``make sine``, and the whole converter's SINAD at
31 fs/64 (``scripts/plot_sndr_frequency.py``). Every model point is within
0.4 dB of its value at 13 fs/1024.

.. image:: plots/sndr_frequency.png

``make sine`` converts a 64-point coherent sine at 31 fs/64 (605 kHz) and
-0.5 dBFS on the whole converter (extracted array, control in Icarus, 500 ohm
sources) at four corners side by side. The SINAD comes from a three-parameter
sine fit at the known frequency (``analysis/sndr.py``). The model converts the
same 64 samples with its lag table, and an ideal quantiser gives the record's
own floor. A 64-point record spreads by about 0.8 dB over phases on its own.

.. list-table::
   :header-rows: 1

   * - Corner
     - Whole converter, SINAD (ENOB)
     - Model on the same samples
     - Ideal quantiser
   * - tt (1.8 V, 27 C)
     - 61.37 dB (9.90 bits)
     - 62.78 dB
     - 63.13 dB
   * - ss_cold (1.62 V, -40 C)
     - 60.68 dB (9.79 bits)
     - 62.58 dB
     - 63.13 dB
   * - ff_hot (1.98 V, 85 C)
     - 62.35 dB (10.07 bits)
     - 63.05 dB
     - 63.13 dB
   * - ff, 85 C, 1.62 V
     - 61.57 dB (9.94 bits)
     - 63.05 dB
     - 63.13 dB

With the earlier 12 and 20 um input TGs the same kind of sine read 50.8 dB at
ss_cold and 58.0 dB at tt and 1.62 V (review finding I, not rerun here). Each
corner's deck took about 3.45 k accepted time points a frame. The transistor
decks have no device noise, yet the model, which draws comparator and kT/C
noise, reads 0.7 to 1.9 dB above the converter on the same samples. The
converter's fit residual holds odd harmonics of up to 0.25 LSB (the fifth at
tt, the fifth and seventh at ss_cold), while the tracking run reads at most
0.23 LSB of lag error at these corners and 0.03 LSB at tt. So part of the
converter's distortion near fs/2 is not in the model, and its cause is not
found. ``signoff/pending`` lists it.

Linearity and spectrum
----------------------

The model bench's record at ff_hot, its worst corner, and the DNL and INL of
a slow ramp through the model with the same parameters (64 samples a code)
come from ``scripts/plot_spectrum.py`` and ``scripts/model_ramp.py`` on a
model bench run at ff_hot on these sources (``signoff sim``), whose SNDR is
the CI run's to 0.001 dB (``make linearity`` runs the same steps on a fresh
model bench run). The parameters come from block runs on the extracted array,
and the comparator noise is an estimate from .noise.

.. image:: plots/spectrum_ff_hot.png

.. image:: plots/linearity_ff_hot.png

The ramp gives a largest DNL of 0.126 LSB and INL within 0.144 LSB at ff_hot,
with no missing code. Most of that DNL is the comparator noise, which adds
about 0.1 LSB. The block run reads every carry within 0.034 LSB at every
corner (carry_dnl).

The frame below is the waveform bench at tt (``make plots`` on these sources,
every cell extracted): the reset frame, then inputs 988 and 330.

.. image:: plots/frames_tt.png

The drawn array, 269.5 x 150.1 um (``make layout-plot``). Nothing is drawn in
Metal5 over the array, and a chip must route no Metal5 across it, because the
top plates are strapped in Metal4 without a shield above:

.. image:: plots/cdac_layout.png

The other six cells, each drawn by its own script and extracted with
capacitance only (``make layout-plot``): the preamplifier (46.4 x 123.5 um),
the latch (24.0 x 53.9 um), the top-plate switches (24.8 x 62.8 um), the
drivers (480.9 x 42.6 um), the bias (36.7 x 49.3 um) and the decoupling
(34.5 x 135.1 um). They are not yet placed together, and the wires between
them are estimates (``spice/wires.inc``).

.. image:: plots/preamp_layout.png
.. image:: plots/latch_layout.png
.. image:: plots/top_switch_layout.png
.. image:: plots/driver_layout.png
.. image:: plots/bias_layout.png
.. image:: plots/decoupling_layout.png

Budgets
-------

Supply current at tt, 1.8 V and 27 C, over two whole frames (power bench,
every cell extracted, control as 188 kit cells extracted from the kit's
layout, CI run). The power bench reads the preamplifier and the bias through
kit-device copies of their resistors, each driven with its original's drop,
and the preamplifier again over clocks 10 to 17, while it is on. The latch
and drivers are VDD less the preamplifier and the control, and the array's
switching is VREF less the bias.

.. list-table::
   :header-rows: 1

   * - Item
     - Supply
     - Plan
     - CI run
   * - Preamplifier
     - VDD
     - 80 uA
     - 64.6 uA (106.3 uA while on)
   * - Latch and drivers
     - VDD
     - 10 uA
     - 25.2 uA
   * - Control as kit cells, with the gated clock tree
     - VDD
     - 20 uA
     - 46.7 uA
   * - Clock pin
     - CLK
     - included above
     - 0.5 uA
   * - Bias branch
     - VREF
     - 10 uA
     - 9.8 uA
   * - Array switching
     - VREF
     - 12 uA
     - 23.7 uA
   * - Total
     -
     - 132 uA
     - 170.5 uA

The control draws more than twice its plan, and about half of its current
charges the drain and source junctions and the wiring inside its cells. The
routes between its cells are not simulated yet. The power bench does not
split the latch from the drivers. The preamplifier's share is not repeatable
between runs of the same deck (68.6 uA with the kit's plain cell netlists
under sign-off, 63.9 uA without sign-off's start-up file), and the cause is
not traced (``signoff/pending``).

In standby (standby bench, tt, CLK running) the macro draws 2.47 uA, over the
2 uA of standby_current. Of it 1.99 uA comes from VDD, of which the control's
synchroniser, clock gate and leakage take 1.96 uA, and 0.48 uA is clock-pin
charge. VREF carries 0.12 nA. At ff_hot (``make standby``, outside CI) the
standby current is 10.42 uA, of which the analog blocks' leakage takes
7.06 uA, the control 2.81 uA and the clock pin 0.55 uA.

Noise at -0.5 dBFS, referred to the input, from ``scripts/noise_budget.py`` on
the parameters of the CI run's model bench at each corner (``make
noise-budget`` runs the same steps on fresh model bench runs). The
quantisation term is that of an ideal quantiser on the same 1024-point record,
the array term comes from a model run with its noise and ripple off, and the
last row is the model's own SNDR run. The kT/C term is sqrt(2kT/C) of one top
node, 8.45 pF at tt, 9.90 pF at ss_cold and 7.26 pF at ff_hot with the array's
wiring and the preamplifier's gate, referred through the input gain. The
supply term is the rms of the threshold's shift at eight ripple phases, each
bisected to 72 nV against the clean flip of the same firing.

.. list-table::
   :header-rows: 1

   * - Source (mV rms)
     - tt
     - ss_cold
     - ff_hot
   * - Quantisation (ideal quantiser, 61.40 dB on this record)
     - 0.682
     - 0.682
     - 0.682
   * - Array weights and gain
     - 0.000
     - 0.000
     - 0.000
   * - Comparator, estimate from .noise
     - 0.136
     - 0.106
     - 0.167
   * - Sampling kT/C, top node
     - 0.043
     - 0.034
     - 0.054
   * - Supply ripple, 100 mV pp at fclk/4
     - 0.021
     - 0.005
     - 0.005
   * - Root sum of squares
     - 0.697
     - 0.691
     - 0.704
   * - Model SNDR run
     - 0.694 (61.24 dB)
     - 0.688 (61.33 dB)
     - 0.706 (61.10 dB)

Crossings and mismatch
----------------------

The shortest bench of every block was run outside CI at the crossings that
the specification's ranges allow (``make crossings``, ``doc/crossings.rst``,
on these sources, every cell extracted): ss at -40 C, ff at 85 C and ss at
85 C, all at 1.62 V, both passive crossings, and for the comparator and the
tracking run sf and fs at -40 C and 85 C at 1.62 V and 1.98 V. Every block
works and every row that its bench carries is met there. Top plates stay
within 0.62 to 1.68 V in normal frames, and the lowest bottom plate is
-0.13 V at -40 C. The largest comparator offset sigma is 0.259 LSB (sf, 85 C,
1.98 V), the largest tracking error 0.295 LSB (sf, -40 C, 1.62 V) and the
largest sampling residual 0.125 LSB (ff, 85 C, res and cap high). On the
array before the other cells were drawn the offcentre deck converts 255.25,
767.75, 255.75, 767.25, 191.3 and 831.3 LSB to their own codes at tt, ff_hot
and ff, 85 C, 1.62 V (``make offcentre``).

Five fixed mismatch seeds of the whole converter (``make mismatch``, dc bench,
every cell extracted) convert all eight inputs to their own codes at tt and
ss_cold. The comparator's random offset is 0.220, 0.195 and 0.258 LSB sigma
over 20 samples at tt, ss_cold and ff_hot (extracted cells), and the MSB DNL
is 0.183 LSB worst of 10 samples with every cell extracted (CI run).

The ripple bench with the control as kit cells (``make ripple-gates``) runs
outside CI at a 0.1 ns maximum step and reltol 5e-4, the settings of the
power deck. On the control before EN and its clock gate it read 512 at all
nine phases at tt, ss_cold and ff_hot. It has not been run again on this
control.
