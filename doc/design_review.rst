Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. They worked concrete cases through it and
reported the faults below, each with its failing case. A second reading of
the plan added cases R1 to R4. The plan carries every fix, and no limit was
eased.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - Sampling budgeted as two RCs at the nominal 5.6 pF. At ss_cold with
       cap high a side is 6.95 pF, and source, input TG, array and top-plate
       TGs form one series path with a time constant of 50 to 80 ns. A
       1.53 V step onto VINP = 0.81 V leaves 1.2 LSB, and 988 to 330 up to
       3.2 LSB.
     - serious
     - One series path with a time constant of at most 35 ns at ss_cold:
       top-plate TGs at most 2.5 kohm a side, input TGs at most 2 kohm over
       0 to 1.2 V with low-threshold devices, their off current bounded at
       ff_hot.
     - The dc bench visits the inputs in the order 988, 330, 37, 690, 181,
       843, 466, 555 at every corner, and converts all eight exactly at tt,
       ss_cold and ff_hot (``signoff run``, extracted array). The sampling
       bench steps full scale onto 0.81 V and prints the residual against a
       settled run (bound 0.25 LSB). With the extracted array and the 384/1
       preamplifier pair the residual is at most 0.0023 LSB at ss_cold, with
       a fitted time constant of 8.2 ns, and at most 0.012 LSB at the worst
       crossing (``make crossings``). With every cell drawn it is at most
       0.011 LSB at ss_cold (7.6 ns) and 0.125 LSB at the worst crossing (ff,
       85 C, res and cap high), still inside the bound. Which drawn cell
       moved it was not run down.
   * - 2
     - No CPU budget. A nine-frame run at a 10 ps maximum step is about
       720 k time points, some 24 minutes at ss_cold, and CI near
       95 minutes.
     - serious
     - A nine-frame run takes at most 8 minutes on one core at ss_cold. No
       deck sets a maximum step finer than 50 ps (the converter decks use
       0.5 ns and let the error control refine the edges).
     - User CPU time of one run on one core at its slowest corner, the
       extracted array in every converter deck, each rerun under
       ``/usr/bin/time`` beside other simulations:

       - dc 294 s at ss_cold (nine frames), carries 331 s and ripple 349 s
         at ss_cold (eleven frames), fullscale 122 s at ff, 85 C, 1.62 V
         (four frames), one array sample 29 s, one comparator sample 23 s;
       - dac_force 118 s at ss_cold (eight frames, most of them forced);
       - model 138 s at ff_hot and agreement 364 s at ss_cold, each with its
         own block runs (about 130 s), the agreement with the nine-frame dc
         deck;
       - logic 3.3 s, and the flow 2 min 9 s of wall time on 3 cores;
       - ``signoff extract`` of the drawn array 2.8 s.

       Every whole-converter deck stays under 8 minutes. The decks with
       the control as kit cells (176 cells, 2289 MOSFETs) run at a 0.1 ns
       maximum step and reltol 5e-4 (finding E) and have budgets of their
       own:

       - power at tt, two whole frames: 26 min of CPU in the CI run, with
         ``minutes = 90``;
       - power_half at tt, at half the step and reltol, outside CI: about
         45 min, with ``minutes = 120``;
       - ripple_gates, eleven frames, outside CI: 92, 95 and 90 min at tt,
         ss_cold and ff_hot, with ``minutes = 240``.

       These kit-cell times were taken with every core busy. The model's
       block runs now bisect the ripple shift and fit three more carries,
       so the model and agreement benches take about 40 % longer than
       above. On this machine today, with at most two other simulations
       running, the dc deck took 8.0 to 8.5 min of CPU at ss_cold and the
       carries deck 9.5 min, against the 294 s and 331 s above. The dc
       deck took 7.8 to 8.3 min with the array or the control of the
       earlier sources put back, and 9.1 to 9.5 min with the earlier
       sources whole (beside a CI run), so the machine is slower than
       when the figures above were taken, and these changes do not
       account for it. At today's speed the dc deck sits at the 8-minute
       budget, and the pending list says so.

       A whole ``.ci/run`` on a fresh clone took 77 min on 8 cores (363
       min of user CPU) beside the three ripple_gates runs, which held
       three cores throughout. Its decks read up to 1.6 times their CPU
       time alone (carries 15 min against 9.5 min). The last ``.ci/run``,
       alone on the machine, took 55 min on 8 cores (345 min of user
       CPU), of which the converter's spec runs took 2575 s and its four
       planted faults 539 s, inside the 60-minute bound and over the
       30-minute aim. The power deck is the longest single run in it.
       Review finding L restates this budget in accepted time points a
       frame, and the rows that hold it are met.

       With all seven cells drawn, ``signoff extract`` takes 5.0 s for the
       array, 4.2 s for the drivers, 2.5 s for the preamplifier and the
       decoupling, 1.8 s for the latch and 1.7 s for the top-plate switches
       and the bias (wall time, one core, the machine otherwise idle). The
       nine-frame dc deck at ss_cold with every cell extracted takes 3601
       accepted time points a frame (3485 with the array alone) and 583 s
       of CPU with KLU, 747 s without, both beside four to six other
       simulations. The first sign-off run with every cell extracted took
       60 min for borsar's rows alone (458 min of CPU), because Magic
       extracts every finger as a device of its own. The decoupling and the
       preamplifier's pair are now drawn in fewer, longer fingers, and
       every transient deck without .noise solves with KLU
       (``doc/failures.rst``). The CI run of commit 71bc7f1 took 46 min on
       8 cores, with borsar's spec runs at 2128 s (the dc deck 6.5 to 9.6 min,
       the power deck 20 min, the agreement bench 9 to 11 min a corner) and
       its planted faults at 618 s (the model bench 2.5 to 3 min a corner,
       its block decks three at a time). The first run with those decks side
       by side took 102 min (4587 s and 1483 s) on the machine at about half
       that speed, so the 60-minute bound holds only at the faster speed, and
       it stands in ``signoff/pending``. Every whole-converter deck keeps
       the budget of finding L: at most 3657 accepted time points a frame
       (dc at ss_cold).
   * - 3
     - In DAC-force mode, TEST_CODE 1023 against a negative full-scale input
       lifts the P top plate to about 2.36 V at 1.62 V supply, which
       forward-biases the top-switch PMOS junction.
     - minor
     - The weight routine keeps TEST_CODE within 512 codes of the held
       input's own code. Lower switch resistance cuts the tracking kick to
       about 1.7 V.
     - ``calibration/weights.py`` refuses any forced frame whose TEST_CODE
       is more than 512 codes from the held input's code, and its tests
       check every frame of a run against the bound. The ``dac_force``
       bench forces 1023 against the centre of code 0 and 0 against the
       centre of code 1023, prints the peak top plate, and converts a normal
       frame after each: 2.21 V at ss_cold and 2.15 V at ff, 85 C, 1.62 V,
       and both following frames exact (rows ``dac_force_recovery`` and
       ``dac_force_recovery_fast_hot_low``, 1.5 LSB, extracted array). The
       forced code holds for its trial in clock 9 only, and the array then
       returns to code 512, the level of a normal MSB trial, so the plate is
       0.6 V above the supply for one clock and about 50 mV above it for the
       rest of the frame at ss_cold.
   * - 4
     - TEST_MODE, TEST_CODE and RST_N were sampled at no defined time, so a
       mode change inside a frame strobes a code that belongs to neither
       mode.
     - minor
     - TEST_MODE passes two flops and is taken with TEST_CODE at a frame
       boundary. RST_N is released through a synchroniser, and VALID stays
       low in the first frame after reset.
     - The logic bench (``tests/logic_tb.sv`` around the model) toggles
       TEST_MODE, changes TEST_CODE and releases RST_N in the middle of every
       half clock of a frame, asserts RST_N in every half clock, and checks
       every VALID, DATA, TEST_DECISION and drive output against a reference
       that takes the mode and code at the frame boundary: 0 failures in
       807604 checks (``signoff sim signoff/borsar.toml logic --out
       build/logic_runs/logic``).
   * - 5
     - The ripple phases were whole-clock shifts of a 160 ns period, so no
       supply edge fell in or just before the latch's regeneration. The
       clean frame at 1.62 V against a 1.67 V ripple mean added a 50 mV DC
       step.
     - minor
     - Eight phases in 20 ns steps, one more with an edge 2 ns before the
       latch fires, and the clean frame at the clamped mean.
     - The ripple bench prints code_shift_lsb for every phase at every
       corner: 0 LSB at all nine phases at tt, ss_cold and ff_hot
       (``signoff run``, extracted array).
   * - 6
     - supply_ua left out the control logic, and the budget counted the CDAC
       switching at 30 uA and a top-plate recharge that cancels.
     - minor
     - Budget corrected to 132 uA. The power bench is to simulate the
       control as kit standard cells.
     - The power bench simulates the whole converter with the control
       synthesised by Yosys into 176 ``sky130_fd_sc_hd`` cells (2289
       MOSFETs, the kit's own SPICE, which carries no junction areas) and
       prints VDD, VREF, the control's own current and the clock pins'
       charge: 175.4 uA at tt over two whole frames (VDD 139.0, of which the
       control 15.9, VREF 33.5 and the clock pins 3.0), against 300 uA
       (``signoff run`` in CI, extracted array). The ripple bench with the
       kit cells reads 0 LSB at every phase and corner outside CI (``make
       ripple-gates``).
   * - 7
     - A latch clocked in every clock sits metastable during sampling, where
       its input is exactly zero.
     - minor
     - The latch is clocked only in clocks 9 to 18 and held in reset
       otherwise. Decisions are captured only at the rising edges of
       clocks 10 to 19.
     - The converter benches print unknown_decisions for every frame: none
       in any frame at tt, ss_cold and ff_hot (``signoff run``, extracted
       array) or at any crossing (``make crossings``). The reset test of
       the logic bench (``tests/logic_reset_tb.sv``) drives the decision
       unknown outside the evaluation windows from an unknown power-up
       state through normal and DAC-force frames and five resets, with
       TEST_CODE unknown in normal mode, and counts 0 unknown outputs.
   * - R1
     - The input may change at the sampling instant, but the input switches
       stay closed for another 20 ns. At 1.62 V a step of VINP from 0 to
       1.2 V lifts the floating TOPP towards 2.4 V, and the top-switch PMOS
       and its well diode take charge off it.
     - serious
     - The inputs must hold from the rising edge of clock 8 until 5 ns
       after its falling edge (the input switches are open by then). The
       pin table in the README gives the hold time.
     - The dc and power benches step their inputs 5 ns after clock 8's
       falling edge of the frame before. The case held: with the steps moved
       to the rising edge of clock 8 (``signoff sim signoff/borsar.toml dc
       --corner ss_cold --at thold=-20n``, schematic), seven of the eight
       frames converted 7 to 42 LSB off.
   * - R2
     - The SNDR is measured with a quiet supply. A frame-to-frame varying
       ripple error of 1 LSB is 2.34 mV rms, which would take the 59 dB
       budget to 50 dB.
     - minor
     - The model's SNDR run is to apply the ripple error measured on the
       transistors against phase, at mid-scale and near full scale, and the
       noise budget gets a supply term.
     - The model takes the comparator threshold at eight ripple phases,
       20 ns apart, from a block run under the 100 mV pp ripple, and its SNDR
       run draws the phase afresh for every frame. The plates are at balance
       whenever the latch fires, so one table serves every code. Each phase's
       flip is bisected to 72 nV and less the clean flip of the same firing.
       The largest shift is 0.00013 LSB (model bench, ``signoff sim`` at tt,
       ss_cold and ff_hot), at the simulator's accuracy, so the supply term
       of the noise budget is negligible. The whole-converter ripple bench
       reads 0 LSB at mid-scale. Near full scale no ripple run on transistors
       was made.
   * - R3
     - Random comparator offset had no budget and no mismatch run. A 10 mV
       sigma latch offset behind a gain of 5 and 2 mV sigma on the pair
       give 1.2 LSB, so about one input in five at a code centre is off by
       two codes.
     - serious
     - Input-referred random offset of preamplifier and latch budgeted at
       0.3 LSB sigma, load mismatch included, and sized for it.
     - The comparator bench and its project row comparator_offset
       (20 fixed-seed samples, sigma at most 0.3 LSB, judged at tt, ss_cold
       and ff_hot). The first comparator read 0.273 LSB at tt and 0.313 LSB
       at ff_hot. With the 120 uA preamplifier it reads 0.177, 0.166 and
       0.210 LSB on the schematic (``signoff run``).
   * - R4
     - No configuration ran DRC and LVS on the drawn array, so a spacing
       error that leaves the extracted circuit unchanged would pass every
       row.
     - serious
     - The drawn cdac gets a configuration of kind analog with DRC, LVS and
       the array bench, and the converter benches use that same extracted
       netlist, built from source in CI.
     - ``signoff/cdac.toml`` (kind analog) runs DRC in KLayout and Magic,
       LVS and the array bench on the extracted ``cdac``: 0 DRC errors, an
       LVS match and dnl_msb of 0.170 LSB worst of 10 samples
       (``signoff run signoff/cdac.toml`` in the CI run of the review of the
       repairs). The converter configuration
       simulates the same extraction, built from ``layout/cdac.tcl`` in CI.
       The planted fault ``bridged_lsb_plates`` joins the bit-1 and bit-0
       plates and is caught by LVS.

Checked and found sound
-----------------------

The transfer function and its sign, the constant top-plate common mode, both
20 ns break-before-make gaps, preamplifier headroom at ss_cold, the VREF
droop with 20 pF behind 10 ohm, latch regeneration at ss_cold, the noise sum,
the MSB DNL from mismatch, top-plate leakage at ff_hot and the ripple paths at
mid-scale.

Faults found in the first build
-------------------------------

Runs of the whole converter on the schematic at the review of the first build,
with inputs and crossings that the benches did not use, found two faults, and
a reading of the latch found a third risk.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - A
     - At ff, 85 C and 1.62 V, 988 converted to 986 and 37 to 39, and the
       centres of codes 1023 and 0 to 1019 and 4. Near full scale the first
       trials lift a top plate to 1.75 V, above the VDD gates of the off
       top-plate and shorting pfets, which leaked 0.2 and 0.67 uA each at
       85 C and bled the sampled charge.
     - serious
     - The three pfets of ``top_switch`` are ``pfet_01v8_hvt`` of 48/0.15
       (2.6 and 4.9 nA in the same state, 940 ohm at ss_cold). The top-plate
       common mode, the preamplifier and the switching scheme are unchanged,
       so the architecture did not change.
     - The ``fullscale`` bench converts the centres of codes 1023, 0 and
       1023 after full-scale steps. Row ``fullscale`` at every corner and row
       ``fullscale_fast_hot_low`` at ff, 85 C, 1.62 V, each holding the
       centres to their own codes (``signoff run``, extracted array). With
       the first preamplifier the old switches read 4 LSB off there
       (``signoff sim signoff/borsar.toml fullscale --corner ff_hot --at
       vdd=1.62`` on a copy with the old ``top_switch``). The 384/1
       preamplifier pair adopted for finding R3 lowers the top-plate peak to
       1.68 V, and the same copy then converts exactly, so the high-threshold
       switches now give margin. The planted fault ``shorting_pfet_standard``
       makes the 48 um shorting pfet standard and reads 1 LSB off, which this
       row catches.
   * - B
     - At ss_cold the centre of code 255 converted to 256. After the MSB is
       rejected, bit 9 falls through its nfet and bit 8 rises through its
       pfet, whose gate drive is only VREF. The bit-8 plate was dragged to
       -0.54 V, reached only 1.1973 V when the latch fired, and the top
       plates dipped to 0.4 V and cut off the preamplifier tail.
     - serious
     - The reference pfets are 80 um at the MSB (196 ohm at ss_cold), scaled
       by weight, and their drivers are sized for the larger gates. The
       bit-8 plate now settles within 10 ns and dips to -0.35 V.
     - The ``carries`` bench converts the centres on both sides of the
       carries of bits 7, 8 and 9 in both halves of the range (127, 128,
       255, 256, 511, 512, 767, 768, 895, 896). Row ``carries`` holds every
       centre to its own code at every corner (``signoff run``). With the old
       32 um pfets the bench reads 255 as 256 at ss_cold.
   * - C
     - The SR-input inverters of the latch trip by a weak pfet against a
       strong nfet, so their trip point follows the N/P ratio and may rise
       toward the common dip of both StrongARM outputs, where set and reset
       are active together. The comparator bench could not see it, because
       it read the decision 2 ns before reset.
     - minor
     - No change to the latch. In this kit the sf models lower the nfet
       threshold and raise the pfet's, so the trip point rises at fs rather
       than sf: 0.70 V at fs and 85 C against a common dip of 0.74 V near
       zero input. That leaves 40 mV, which the bench at 0.1 LSB cannot see
       and no row holds.
     - The comparator bench prints ``sr_overlap_ns``, the time both SR inputs
       sit above 0.4 VDD at 0.1 LSB either side of the threshold, and the
       project row ``sr_overlap`` holds it to 0.05 ns (half the NOR gate's
       shortest delay) over 20 samples at tt, ss_cold and ff_hot. It reads
       0 ns there and at every crossing, sf and fs at -40 C and 85 C and at
       1.62 and 1.98 V included (``doc/crossings.rst``).

Faults found at the review of the whole specification
-----------------------------------------------------

With every row met, the review ran 128 whole-converter conversions that no
bench uses, reran the ripple bench with the control as kit cells, and read the
extraction of the drawn array, the model, its measurement code and the
control. It found faults D to H.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - D
     - At ff_hot and at ff, 85 C, 1.62 V, 255.25 LSB converted to 254,
       255.75 to 256 and 191.3 to 190. On the drawn array the Metal4 straps
       stopped at the edge of the core and the top-plate bus in the centre
       gap coupled more to the two centre rows, so bit 8, with 23 % edge
       units and no centre-row unit, was 2.7 fF light. Its carry read
       -0.45 LSB at tt and -0.56 LSB at ff_hot.
     - serious
     - The straps run into the dummy ring, a grounded Metal3 strip lies
       under the centre-gap bus on the Metal2 shield, and four quad
       exchanges give bits 9, 8 and 7 their share of outer-column and
       centre-row units. Nothing is drawn in Metal5 over the array.
     - Project row ``carry_dnl``: the DNL of every carry from the model
       bench's block run of the extracted array, at most 0.25 LSB at every
       corner. It reads at most 0.028, 0.021 and 0.034 LSB at tt,
       ss_cold and ff_hot, with the carry into bit 8 at 0.017, 0.021 and
       0.021 LSB (CI run of the review of the repairs, extracted array,
       with the array PMOS in a well at VREF). The
       ``offcentre`` deck converts 255.25,
       767.75, 255.75, 767.25, 191.3 and 831.3 LSB exactly at tt, ff_hot and
       ff, 85 C, 1.62 V (``signoff sim``, extracted array).
   * - E
     - With the control as kit cells under the ripple, tt read 7 and 3 for
       512 and ff_hot started its first frame 40 ns early. A kit flop output
       fell through the whole supply in one time step at a clock edge, and
       the control reset or skipped clocks.
     - serious
     - The kit flops need several steps on every 1 ns clock edge. At ff_hot
       a 0.65 ns step across the falling edge at 60 ns let the second
       synchroniser flop pass its input, and a 0.1 or 0.2 ns maximum step
       released it at the right edge. At a 0.2 ns step and the default
       reltol the power deck read 330 as 331. Every deck with the kit cells
       runs at a 0.1 ns maximum step and reltol 5e-4.
     - ``make ripple-gates`` reads 512 at all nine phases at tt, ss_cold and
       ff_hot. The power deck of the CI run reads 988 and 330 exactly and
       175.43 uA, and the same deck at half the step and reltol
       (``power_half``, ``make convergence``) the same codes and 175.55 uA.
       Their CPU times are under finding 2.
   * - F
     - The model's ripple shifts were the ramp's own class stagger
       (±0.5 and ±1.5 ramp steps, the same with no ripple) filed 40 ns early.
       kT/C was drawn from a typed-in capacitance, a repeated parameter name
       left another at zero, and the gain was fitted to one half of the range.
     - moderate
     - Each firing's flip is bisected to 72 nV with and without ripple and
       filed at its own phase. kT/C is drawn on the top node's capacitance
       from the block run (8.304, 9.755 and 7.112 pF at tt, ss_cold and
       ff_hot in the CI run of the review of the repairs, as in the README). The reader stops on a repeated or missing name, and the gain
       is fitted to carries in both halves.
     - The model bench prints ``ripple_shift_max_lsb``, at most 0.00025 LSB
       with each class bisected on its own decision (finding J), so the
       supply term of the noise budget is negligible, and
       ``top_capacitance_pf``. ``tests/test_model.py`` feeds a repeated and a
       missing name. The SNDR is 61.19, 61.28 and 61.09 dB at tt,
       ss_cold and ff_hot (``signoff run`` in CI), with the comparator
       noise an estimate from .noise. With every cell drawn the shift is at
       most 0.013 LSB (tt), from the drawn latch's own small threshold, and
       the SNDR 61.24, 61.33 and 61.10 dB (CI run).
   * - G
     - Six slips in the control's switch phases left logic_bench and
       logic_reset at zero, the reset test hung on a stuck VALID, and
       ``tests/run_logic.sh`` exited 0 on failures.
     - serious
     - The logic bench checks every drive output in the middle of every half
       clock, in normal and DAC-force frames, and that sample_in is never
       high with a hi or lo bit. The reset test checks the outputs' values in
       reset and has a 40-clock watchdog. The script exits non-zero only when
       a bench cannot compile, run or print its figure.
     - The six slips give 675, 1537, 1514, 3017, 6152 and 4607 failures of
       the logic bench, on copies of the control. The first is the planted
       fault ``forced_frame_unreleased``, and row ``logic_reset_values`` holds
       the reset test's value errors and time-outs. In the CI run
       logic_bench, logic_reset and logic_reset_values read 0, and the
       faults check catches both logic faults (675 and 776 failures).
   * - H
     - The decision reached 31 flops through different logic, 1.8 ns apart
       at the slow corner, so a late decision could set hi[k] and lo[k]
       together and join VREF to VSS. Its hold was checked against the wrong
       edge.
     - moderate
     - One flop a bit holds the array code, and hi and lo are formed from it
       and conv, so both switches of a bit can never be on together. The
       decision counts from latch_clk, its hold is checked against the
       capturing edge, and latch_clk is bounded to 2 ns of insertion delay.
     - The logic bench moves the decision 1 ps before, at and 1 ps after
       every capturing edge and flips the decided bit at random; the earlier
       control fails it with 1079 failures. The flow bench of the CI run
       gives setup slack 1.489 and 1.760 ns and hold slack 0.161 and
       0.123 ns at the slow and fast corners, 0 violations. The
       decision's hold against its capturing edge is 0.71 and 0.19 ns
       (``signoff sim signoff/borsar.toml flow``, read with OpenSTA).

Smaller findings of the same review are repaired too. ``analysis/sndr.py``
refuses a bin that shares a factor with 1024, NaN, infinite and constant
records, and prints the codes at 0 and 1023. ``calibration/weights.py`` tells a
stuck decision from an offset beyond its search and exits non-zero on a carry
that no weights can calibrate. Each has its tests. The datasheet labels the
comparator noise an estimate in every SNDR row, and gives TEST_CODE's window
counted from VALID.

Review of the standby mode and the duty-cycled preamplifier
-----------------------------------------------------------

The EN pin, the clock gate, the bias cut and the duty-cycled preamplifier
with its held tail gate change the architecture, so they were reviewed by a
reviewer who had only the specification, the plan and a description of the
change. The reviewer worked the wake-up, the held gate, the standby leakage
paths and the control's timing by hand and with block decks of its own (not
kept in the project), and found no serious fault.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - M
     - EN falls in clock 10 of a frame at ss_cold. The reference switches
       open in the middle of a trial, the top plates float where it left
       them and rise as the tail turns off (TOPN from 1.38 to 1.60 V in
       300 ns against a 1.62 V supply). In a DAC-force frame with a code at
       the far end of the range a top plate would stay near 2.4 V for the
       whole standby instead of one clock.
     - minor
     - Standby keeps every switch open, so no path draws current and the
       first frame after wake closes the top switches at clock 0. A forced
       code within 512 codes of the input, which the weight routine and the
       datasheet already require, lifts a plate no further than a normal
       MSB trial.
     - The wake bench drops EN in clock 10 of its fourth frame, moves the
       input during the standby, wakes a second time and converts the new
       input. It prints the top plates' peak in that standby.
   * - N
     - EN is a second asynchronous clear of about 50 flops. A runt on EN
       that leaves the synchroniser's output half way could reset some flops
       and not others, and a frame could end with a wrong code.
     - minor
     - EN stays asynchronous, because the chip may stop CLK in standby and
       the switches must still open. The datasheet asks for EN from a
       register, free of glitches and low for at least one clock, as for
       RST_N.
     - The reset test drops EN for 3 ns while sampling and in a DAC-force
       frame, and counts unknown outputs and wrong values.
   * - O
     - The reset clears DATA, so DATA reads 0 from the moment EN falls, and
       a host that drops EN before it reads DATA loses the last code.
     - minor
     - The datasheet says so in its pin table.
     - The logic bench checks DATA against its reset value in standby.

Checked and found sound: the held tail gate returns the tail current to
within 0.13 % of an always-on tail at the MSB decision at tt, ss_cold, ff_hot,
ff 85 C 1.62 V and ss 85 C 1.62 V, so neither leakage nor the gate switch's
injection matters; the tail's channel charge drawn from the top plates at
clock 7 has settled to 0.5 mV of common mode by the sampling instant at
ss_cold; the stale gate after reset or wake costs the unstrobed first frame
only; the clock gate cannot glitch when EN falls and opens only at the third
rising edge; the standby leakage paths of the array, the top switches, the
preamplifier and the latch are below 0.1 uA at tt.

Review of the repairs
---------------------

A review of the repairs reran ``.ci/run`` on a clean clone and every figure of
the README, converted points that no bench uses at five corners (all exact),
and read the circuit, the model's measurement, the logic bench and the
budgets. It found faults I to L.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - I
     - A coherent sine near fs/2 at -0.5 dBFS on the whole converter read
       about 61 dB at tt and 1.8 V, 58.0 dB at tt and 1.62 V and 50.8 dB at
       ss_cold. The residual followed the input's slope and peaked where a
       side passed about 0.9 V, where both devices of the 12/20 um input TGs
       are weak at 1.62 V. The DC rows and the model's 15.9 kHz sine held
       inputs or moved them slowly.
     - serious
     - The input pfet is 140 um at the MSB in a well at VREF, the nfet
       20 um (``doc/failures.rst``). The inputs must stay between VSS and
       VREF. The hold rule became a bound: neither input may rise by more
       than 0.5 V between the rising edge of clock 8 and 5 ns after its
       falling edge, which keeps the lifted top plate below a 1.62 V supply.
     - Project row ``tracking``: the error of the lag, less its mean, at the
       slope of a -0.5 dBFS sine at fs/2 at nine levels, from the model
       bench's run of the sampling network, at most 0.5 LSB. It reads 0.033,
       0.230 and 0.188 LSB at tt, ss_cold and ff_hot (CI run, extracted
       array), and the planted fault ``input_pfet_width`` (the P side's MSB
       pfet typed 14 um wide) reads 1.442 LSB at ss_cold. Project row
       ``sndr_nyquist`` reads the model with each side sampled at
       v - lag(v) dv/dt for a sine at 487 fs/1024: 61.19, 61.05 and 60.97 dB.
       ``make sine`` converts a 64-point sine at 31 fs/64 on the whole
       converter at 60.68 to 62.35 dB at tt, ss_cold, ff_hot and ff, 85 C,
       1.62 V (datasheet). There the model reads 0.7 to 1.9 dB higher on the
       same samples, which ``signoff/pending`` lists.
   * - J
     - The model's ripple bisection compared the decision of the last class
       for all four, so all four brackets ended on class 3's flip. On a
       stand-in comparator whose classes flip at 0.5, -0.8, 1.2 and 0.2 mV the
       deck printed 0.200 mV for all four.
     - moderate
     - Each class's bracket moves on its own decision.
     - ``tests/test_ripple_bisection.py`` runs the generated control on that
       stand-in (``tests/cases/comparator_classes.sp``) and reads each flip
       within 72 nV. It fails on the earlier control. The model bench now
       reads a largest ripple shift of 0.00025, 0.00004 and 0.00013 LSB at tt,
       ss_cold and ff_hot (CI run), so the supply term of the noise budget
       stays negligible. With every cell drawn it reads 0.0132, 0.0038 and
       0.0055 LSB, 0.021 mV rms at most in the noise budget.
   * - K
     - Loading the first trial code at the edge where conv rises left
       logic_bench, logic_reset and logic_reset_values at zero, because
       Icarus updates both flops in one time step. In silicon hi[8:0] can
       pulse there.
     - moderate
     - The logic bench reads the array code a picosecond after every edge of
       conv outside reset and fails if it changed at that edge.
     - The slip gives 1789 failures of the logic bench on a copy, and it is
       the planted fault ``code_at_conv_edge``.
   * - L
     - Finding 2's budget was minutes of CPU, which move from machine to
       machine: the nine-frame dc deck took 4 min 41 s beside six other
       simulations on one machine and 8.0 to 8.5 min on this one.
     - minor
     - The budget is counted: at most 5 k accepted time points a converter
       frame of 800 ns, which is the eight minutes of finding 2 at the
       294 s and 3.4 k points a frame that the dc deck took when it was set.
       CPU times stay as records with the machine's load beside them.
     - Project rows ``time_points_dc``, ``time_points_carries``,
       ``time_points_fullscale``, ``time_points_dac_force``,
       ``time_points_ripple`` and ``time_points_wake`` read each deck's
       ``time_points_per_frame`` at every corner: at most 3485, the dc deck at ss_cold (CI run).

The model bench's sampling-network run is held to nine levels both ways and
two held inputs: 20 transients of 110 ns, 23.0 k accepted time points and
117 s of CPU at ss_cold (``tracking`` bench, beside five other simulations).
It adds about 110 s of CPU to each model bench run, which CI makes three times
for the rows and up to three times for each of the two planted faults that
rerun the model (bit3_driver_input and input_pfet_width). That projects about
15 min more CPU than the last recorded run alone, 68 min on 8 cores, or about
4 min of wall time. The CI run of these sources took 66 min, beside the four
sine decks of ``make sine`` for most of it (borsar's spec runs 2874 s, its
planted faults 1060 s). A second one on a fresh clone, alone on the machine,
took 44 min (1623 s and 1012 s), inside the 60-minute bound of finding 2.
The last run of the earlier sources took 68 min alone, so the machine is
faster today, and the projection above is the figure that carries over.

The README and this table quote the top node's capacitance from one run. With
every cell drawn, the CI run gives 8.452, 9.900 and 7.263 pF at tt, ss_cold
and ff_hot (8.304, 9.755 and 7.112 pF with the array alone drawn).

Found after every cell was drawn
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - P
     - The power and standby benches simulated the control's kit cells
       without junctions or internal wiring, so both currents read low.
     - moderate
     - Every kit cell is extracted from the kit's layout.
     - Power and standby benches. standby_current misses
       (``signoff/pending``).
   * - Q
     - With the machine slower than when the budget was set, the model
       bench's block decks, run in turn, passed its 15-minute time-out, and
       each model-bench fault reran three corners in turn, so CI passed two
       hours.
     - serious
     - The block decks run side by side, three at a time; long benches set
       ``minutes = 45``.
     - CI's wall time in its log.
