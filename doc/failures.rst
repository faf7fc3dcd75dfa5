Design failures
===============

Each entry gives what failed, the cause and the fix.

Driver runs stopped at ff_hot
-----------------------------

An nfet_01v8 of 6/0.15 um in two fingers selects a BSIM4 bin that has
negative mobility at ff and 85 C, and ngspice stops on the parameter check.
The driver's device is now 8 um in two 4 um fingers, and every geometry of
the array, top-plate switches and drivers was run through an operating point
at all three corners.

Driver skew at ss_cold
----------------------

The first drivers made the complement of each TG pair with a transmission
gate in place of an inverter and a PMOS twice the NMOS. At -40 C the final
PMOS rose about twice as slowly as the NMOS fell, and the true and complement
gates crossed 100 to 250 ps apart, which makes the switch charge depend on the
signal. The final stages are now three to one, with a weak cross-coupled
pair on the outputs. The worst skew is 75 ps at ss_cold and 58 ps at ff_hot.

False overlap in the control testbench
--------------------------------------

The check that hi and lo are never both high fired inside one zero-delay time
step, between the updates of the two buses. The check now samples 1 ps after
each change.

Bridge latency in the control cosimulation
------------------------------------------

At a 0.1 ns step the control's outputs came 210 ps after the clock instead of
160 ps, because an input bridge sees a crossing only at the first time point
after it and does not interpolate. The pin-mapping deck runs at a 50 ps step
and accepts one step of lateness.

SR latch loading the StrongARM
------------------------------

With the NAND SR latch straight on the StrongARM outputs, the comparator showed
about 15 mV of hysteresis at the latch input, close to 1 LSB at the comparator
input, because the SR latch's input capacitance depends on the state it holds.
Inverters now buffer both StrongARM outputs, and the hysteresis is below
0.02 LSB.

Both SR inputs active near metastability
----------------------------------------

Both StrongARM outputs dip to 0.6 to 0.85 V together before they split, and
plain inverters tripped on both sides, which glitched Q. The comparator bench
then read wrong offsets in 2 of 20 samples. The buffering inverters are skewed
to trip below the common dip, which holds for inputs down to 100 nV at every
corner, and the bench reads the decision just before each reset.

Comparator offset over budget
-----------------------------

The first comparator had 0.4 LSB of offset sigma with a 10/0.5 latch input pair
and 1.41 um wide preamplifier loads. A 32/0.5 latch pair and 2.85 um wide loads
brought it to 0.24 LSB over 20 samples at tt.

Latch kickback above the supply
-------------------------------

In the whole converter the preamplifier outputs rose to 2.4 V at tt, 2.07 V at
ss_cold and 2.79 V at ff_hot each time the latch went back into reset, so the
1.8 V latch input gates saw up to 0.8 V more than the supply. At reset the
input pair's drains and sources rise from 0 to about 1.15 V in under 1 ns, and
the pair's gate capacitance carried that step onto the preamplifier outputs,
which sit behind 8.3 kohm. When the preamplifier is overdriven one output is
already at VDD, which is the worst case. A second path remained once the first
was cancelled: the top plates dip and climb back at each trial edge and couple
through the preamplifier pair's gate-drain capacitance into the output of the
side that is off.

The latch now has a replica NMOS on each input whose channel is driven by a
buffered copy of the latch clock, so it takes up the charge that the input pair
gives back at reset, and its input pair is halved to 16/0.5. The preamplifier
has low-threshold cascodes with their gates on VDD. The outputs now peak 47 to
59 mV above VDD over the three corners. The offset sigma rose from 0.240 to
0.273 LSB, within the 0.3 LSB budget. The dc bench prints the overshoot and the
project row preamp_overshoot holds it to 100 mV at every corner.

Top-plate charge lost at ff, 85 C and 1.62 V
--------------------------------------------

At ff, 85 C and 1.62 V the dc bench converted 988 to 986 and 37 to 39, and the
centres of codes 1023 and 0 came out as 1019 and 4. ff_hot at 1.98 V was exact.
Near full scale the first trials lift a top plate to 1.75 V, above the 1.62 V
gates of the off top-plate and shorting pfets. A standard 16/0.15 pfet then
leaks 0.2 uA to VREF and 0.67 uA across to the other plate at 85 C, which is
about 3 LSB of charge in one clock. The three pfets of `top_switch` are now
`pfet_01v8_hvt` of 48/0.15, which leak 2.6 and 4.9 nA in the same state and
keep 940 ohm at ss_cold. The `fullscale` bench (codes 1023 and 0 after
full-scale steps) converts exactly at that crossing, and with the old switches
and the first preamplifier it read 4 LSB off. Its row `fullscale_fast_hot_low`
holds the case. The larger preamplifier pair adopted later adds gate
capacitance to the top plates, which lowers their peak to 1.68 V, and the old
switches then convert exactly there too, so the high-threshold devices now
give margin. One standard shorting pfet of 48 um still reads 1 LSB off, which
the planted fault `shorting_pfet_standard` uses.

Late settling of the reference pfets at ss_cold
-----------------------------------------------

At ss_cold the centre of code 255 converted to 256. When the MSB is rejected,
bit 9 falls through its fast nfet and bit 8 rises through its pfet, whose
gate drive is only VREF. The floating bit-8 plate was first dragged to
-0.54 V and then reached only 1.1973 V when the latch fired, 3 mV short, which
put the bit-8 decision 0.5 LSB early. The top plates also dipped to 0.4 V and
cut off the preamplifier tail, so its output lagged the plates. The reference
pfets are now 80 um at the MSB (196 ohm at ss_cold), scaled by weight. The bit-8
plate settles within 10 ns, its dip is -0.35 V, and the `carries` bench converts
every carry of bits 7, 8 and 9 exactly.

Gate stubs shorted to the substrate
-----------------------------------

The first drawn array failed LVS with its HI, HIB, LO, LOB and CONV ports on
the substrate. The stubs from the gate bars to the labelled pins were drawn
into the device instead of away from it, because of a wrong direction sign in
`layout/cdac.tcl`. The sign is fixed.

Finger widths truncated in the layout script
--------------------------------------------

LVS found devices of W 10 drawn as 9 and W 5 as 4. Tcl's integer division
truncated W/nf. The finger width is now divided as a floating-point number.

Bit-line coupling to the top plates
-----------------------------------

The first extracted array had 0.28 LSB of DNL at the MSB at nominal, against
0.06 LSB on the schematic. Metal2 bit tracks crossing the gaps between units
coupled about 0.026 fF a gap to the top plates, and that grows with the track
length rather than with the bit's units, so the small bits were over-weighted
(bit 9 less bits 0 to 8 came to -10.5 fF, where one unit's parasitic of about
+0.6 fF is expected). The lanes now run in Metal1 under grounded Metal2 in
every gap, the top-plate bus is kept off the bit trunks, and bits 9 and 8 share
the edge of the core equally. The extracted DNL at the MSB is 0.055 LSB at
nominal.

Bottom-plate parasitics of the drawn array
------------------------------------------

With a 1 um plate surround and the Metal2 shields, each unit carried about
2.3 fF of bottom plate to ground (1.2 pF on the MSB), and the dc bench read 988
as 992 at ss_cold with the 32 um reference pfets of the time. The surround is
now 0.6 um, the ground lane is gone and the ring is tied straight to the
shields, so the MSB plate carries 0.89 pF. With the 80 um reference pfets the
dc bench converts all eight inputs exactly on the extracted array at tt,
ss_cold and ff_hot.

Switch slices overlapping after the pfets were widened
------------------------------------------------------

Widening the reference pfets to 80 um at the MSB made the bit-9 switches run
into the bit-8 slice, which gave 19 DRC rule failures and shorted VINP to VINN
and VREF. Each slice is now as wide as its wider row of switches, and the
script stops if the slices run past the array.

Offset ramp chatter at ff_hot
-----------------------------

At ff_hot the decision on the offset ramp flipped back and forth near the
threshold in 1 or 2 of 20 samples, so the comparator bench printed an offset of
99 LSB. At the default reltol of 1e-3 the integration error is comparable with
one 0.05 LSB step of the ramp (0.12 mV at the top plates). The comparator deck
now runs at reltol 1e-4, and the same sample flips exactly twice.

Comparator offset over budget at ff_hot
---------------------------------------

comparator_offset was judged at tt alone, where it read 0.273 LSB. The same
bench gave 0.257 LSB at ss_cold and 0.313 LSB at ff_hot, over the 0.3 LSB
limit. Splitting the mismatch by device gave about 0.2 LSB from the preamplifier
pair and 0.15 to 0.21 LSB from the latch, which is worse at ff_hot because the
preamplifier gain falls to about 6.5 at 85 C. The preamplifier tail is now
120 uA, its pair 384/1 and its cascodes 20/0.5, which lifts the gain to 10 to
12.4 and gives 0.177, 0.166 and 0.210 LSB at tt, ss_cold and ff_hot. The row is
now judged at all three corners.

Large preamplifier pair slow out of overdrive
---------------------------------------------

A 640/1 pair, alone or with a 24/0.5 latch pair, missed the decision 12 ns
after a 600 mV overdrive was reversed to 0.5 LSB at ss_cold, and a 480/1 pair
also missed at 12 ns. After the overdrive the tail node must slew about 0.35 V
on the pair's capacitance with the tail current alone. The 384/1 pair at 120 uA
decides correctly 10 ns after the reversal.

Latch sizes that upset the kickback neutraliser
-----------------------------------------------

Three latch changes for a lower offset were tried and dropped. Cross-coupled
devices of 16/0.3 raised the kick on the preamplifier outputs from 77 to 115 mV
at tt, a 2/0.15 tail switch raised it from 72 to 110 mV, and a 24/0.5 input pair
with a 21/0.5 replica cut the preamplifier bandwidth at ss_cold from 165 to
118 MHz, because the replica holds its channel during reset.

Model weights read far from balance
-----------------------------------

The first block run for the model read every bit's step against code 0 after
a zero input, with the top plates 0.48 V either side of VREF. Bits 0 to 4 came
out 12.8 to 15.9 mV too large, some eight LSB. The preamplifier pair's gate
capacitance is a third of the plate's and changes with the plate voltage, so a
step read far from balance is not the charge that the comparator weighs. The
model now reads each bit at its own carry, with the input placed on the carry
so that both codes leave the plates within an LSB of balance. There the
nonlinear capacitance holds the charge that it had at sampling, and the steps
come out binary to within 0.06 LSB at tt.

Model ripple shift read from the ramp's steps
---------------------------------------------

The model's supply term, 0.044 to 0.047 mV rms, came from its own
measurement. The comparator run ramped the plates by 1/80 LSB a clock and
took the flip of every fourth firing, so each ripple phase class was resolved
to 1/20 LSB only, and its flips under ripple equalled those without ripple
within 20 nV. The shift subtracted the mean of the four clean classes rather
than the clean flip of the same class, which left exactly ±0.5 and ±1.5 ramp
steps (±14.65 and ±43.94 uV at tt), and every class was filed 40 ns early.
The ripple runs now hold each of the four firings of a ripple period at its
own plate level and bisect it to 72 nV, with and without ripple, and each
phase's shift is its firing's flip under ripple less its own clean flip. The
largest shift is 0.00013 LSB (model bench at ff_hot), at the simulator's
accuracy, and the supply term of the noise budget falls to 0.0003 mV rms or
less.

Model kT/C on the array's capacitance
-------------------------------------

The model drew kT/C from 1024 units of a capacitance typed into
``model/parameters.py``, added at the input before input_gain. The sampled
node is the top plate, with the array's wiring and the preamplifier's gate
on it. The array run now moves a known charge onto the top plates and reads
the top node's capacitance, 8.29 pF at tt, 9.74 pF at ss_cold and 7.10 pF at
ff_hot, and the model draws sqrt(2kT/C) on the plate voltage.

Slow-driver faults that the frame never sees
--------------------------------------------

The planted circuit fault was first to be a weakened bit driver whose step
falls short when the latch fires. None of three slips moved a weight at tt or
ss_cold: every pmos of every driver inverter at 1.5 um length, the bit-9
complement output at 1.5 um, and the second bit-9 stage at 15 um. The plate
settles within a few ns of its trial, and each chain's cross-coupled keepers
pull a slow leg through. We kept the drivers as they are, and the planted
fault is a copied input line on the bit-3 chain, which the model reads as
wrong bit-3 and bit-2 weights (SNDR 43.6 dB at tt).

Kit-cell control too slow for the power bench
---------------------------------------------

The whole converter with the control as 2924 kit MOSFETs took 11 min of CPU
for four frames, over the 8-minute budget of a whole-converter deck. Running
the control alone on the converter's recorded decisions was slower still: its
operating point needs minutes of gmin stepping, a start from zero with uic
needs several times the time points, and either way 400 ns took over 8 min,
because each time point of the kit cells costs about 0.1 s. The power deck
keeps the whole converter with the kit-cell control, and converts two whole
frames after the reset frame (988 and 330, the largest DATA change of the
sequence) in 6.2 min.

Kit-cell control under supply ripple
------------------------------------

The ripple bench with the control as kit cells (``make ripple-gates``, with
the DAC-force mode in the control) read mid-scale as 512 in the clean frame
and the first ripple frame at tt, then 1023, 1023, 7, 3 and 1020 at the next
five phases (20 to 100 ns of ripple shift), and 512 again at the last three.
At ss_cold every phase read 512. The ff_hot run stopped at its first check,
because after a failed operating point (dynamic gmin stepping) its first frame
started 40 ns early. The same bench with the control in Icarus, whose outputs
keep a fixed level, reads 0 LSB at every phase and corner, and the control
without the DAC-force mode read 512 at every phase at tt and ss_cold.

A rerun of the same tt deck to 3.4 us, with more nodes saved, converted the
frame that had read 1023 to 512, with every decision, latch clock and driver
input as expected. The two runs of one deck disagree, so the failure may be
numerical (2924 kit MOSFETs without junction capacitance under KLU, after a
failed operating point) rather than in the control, but that is not shown.
The case stood in the pending list until the bench was run through at every
corner.

The cause was found at the start of the ff_hot run. Its operating point
converges by gmin stepping with RST_N low, and every flop is in reset. In a
400 ns copy of the deck at ff_hot, with the two synchroniser flops saved, the
second flop's output rose at 61 ns, just after the falling clock edge at
60 ns, instead of at the rising edge at 80 ns. The solver had crossed that
1 ns clock edge in steps of 0.65 ns, and the flop passed its input while its
clock fell. The first frame then started at the rising edge at 80 ns. A
maximum step of 0.2 ns at reltol 1e-4, or of 0.1 ns at ngspice's default
reltol, released the synchroniser at 81 ns and started the frame at 121 ns.
The review had seen the same kind of jump at tt under ripple, a flop output
falling through a whole supply in one 0.32 ns step at a clock edge. So the
kit flops need several steps on every clock edge, and the failure belongs to
the simulation, not to the control.

The step alone is not enough. On the current control, the power deck at a
0.2 ns step and the default reltol of 1e-3 read the frame of 330 as 331,
while at 0.1 ns and reltol 5e-4 both of its frames were exact. Every deck
with the kit cells now runs at 0.1 ns and reltol 5e-4, and ``make
convergence`` runs the power deck again at half of both.
At these settings ``make ripple-gates`` reads 512 at all nine phases at tt,
ss_cold and ff_hot, and the power deck at half of both gives the same codes
and 175.55 uA against 175.43 uA. Each ripple corner costs about 90 min of
CPU, so that bench stays outside CI.

Forced code held to the end of the frame
----------------------------------------

The first DAC-force control held TEST_CODE on the array from clock 9 until
the references were released at clock 19. In the dac_force bench at ss_cold,
code 1023 against the centre of code 0 then kept TOPP at 2.09 to 2.21 V, above
the 1.62 V supply, for ten clocks, with the top-switch junctions forward
biased all that time. The code is only needed for the one trial, so from
clock 10 the array now returns to the MSB trial code, and the logic bench
checks both the forced code in clock 9 and code 512 after it. The plate then
sits at 1.67 V, the level that a normal MSB trial reaches for that input,
about 50 mV above the supply (dac_force deck at ss_cold, waveform read from
a copy of the run).

Logic bench blind to the switch phases
--------------------------------------

Six slips in the control left logic_bench and logic_reset at zero: the
references of a DAC-force frame never released at clock 19, sample_in without
its half-clock hold, conv without its release, hi and lo without their
release, sampling one clock short, and the input hold running over the MSB
trial. The logic bench checked DATA, VALID, TEST_DECISION and the array code
of DAC-force frames, but none of the drive phases. Those were checked only by
a separate Icarus testbench under ``make test``, in normal frames alone and
with no sign-off figure. The reset test counted unknown outputs but never
their values, and it waited on output edges without a bound, so a stuck VALID
hung it.

The logic bench now checks sample_top, sample_in, conv, latch_clk, hi and lo
against the frame in the middle of every half clock, in normal and DAC-force
frames and through every reset. It checks after every change that sample_in
is never high with a hi or lo bit and that hi and lo never overlap, and that
every output changes only at a clock edge or at the assertion of reset, once
per time step. The separate testbench was retired. The reset test checks
that every output is low from the assertion of RST_N to the first frame, and
a watchdog counts a failure when an awaited output edge does not come within
40 clocks (``logic.reset_failures``, row logic_reset_values). On copies of
the current control the six slips give 675, 1537, 1514, 3017, 6152 and 4607
failures of the logic bench, and the first is planted as a fault.

Both reference switches on after a late decision
------------------------------------------------

The decision reached 31 flop inputs through different logic, 1.8 ns apart at
the slow corner, and hi and lo of each bit were separate flops. A decision
that moved inside that window could set hi[k] and lo[k] together and join VREF
to VSS through about 300 ohm until the release at clock 19. The SDC checked
the decision's hold against the rising edge 20 ns before the one that
captures it, so its 21.3 ns hold slack said nothing.

Both buses are now formed from one flop per bit, hi as hi_state and conv and
lo as its complement and conv, so no decision can turn on both switches of a
bit. The first trial code is loaded a clock early, while conv holds the buses
off, so that no edge changes hi_state and conv together. The last decision is
also taken by data[0], which can then differ from hi[0] only in the half clock
before the release. The decision now counts from latch_clk at the block's
pin, its hold is checked against the capturing edge, and latch_clk must
follow either clock edge within 2 ns of the registers. The flow gives a hold
slack of 0.71 ns at slow and 0.19 ns at fast on the decision. The logic bench
moves the decision 1 ps before, at and 1 ps after every capturing edge and
flips the decided bit in hi_state at random after the edges of bits 9 to 1.
The current control passes, and the earlier one fails 1079 checks of the
same bench, among them hi and lo overlapping. Icarus gives every flop the same
value in one time step, so without the flips the bench could not tell the two
apart.

Narrow carry into bit 8 on the drawn array
------------------------------------------

At ff_hot the whole converter converted 255.25 LSB to 254, 255.75 to 256 and
191.3 to 190, so code 255 was under half an LSB wide, and ff at 85 C and
1.62 V did the same. The model bench's block run on the extracted array read
the carry into bit 8 at -0.45 LSB at tt and -0.56 LSB at ff_hot, and the carry
into bit 6 at -0.12 LSB at tt. Each bottom plate couples about 0.56 fF to the
top plate outside the MIM, about half of it from the Metal4 strap above. The
straps stopped at the edge of the core, so the units beside the ring lost
0.014 to 0.019 fF of that, and the top-plate bus in the centre gap added
0.048 fF to each of the 64 units of rows 16 and 17. Bit 8 held 60 of the edge
units and none of the centre rows, and came out 2.7 fF light against bits 0
to 7 plus one unit. The MIM shrinks at ff while the wiring stays, so the error
was worst there.

The straps now run across the outer gaps to the ring plates, and the first and
last rows couple as the rest of the core does. A grounded Metal3 strip under
the bus, on the centre-gap Metal2 shield, takes part of the bus coupling, and
the centre gap grew from 1.8 to 2.0 um to keep the strip 1.2 um from the
bottom plates. What remains is 0.014 fF less on each unit of the outer
columns and 0.031 fF more on each unit of the centre rows, and four quad
exchanges in the placement give bits 9, 8 and 7 both kinds in proportion to
their size. The model bench's block runs on the extracted array now read
every carry within 0.034 LSB at tt and ff_hot, with the carry into bit 8 at
+0.017 and +0.021 LSB. At ss_cold the carry into bit 8 reads +0.067 LSB
(-0.334 before), and the largest is the carry into bit 1 at -0.101 LSB, which
the earlier array read as -0.106 LSB. The carries bench converts all ten of
its inputs exactly at ff_hot.

Bias kick from the duty-cycled tail
-----------------------------------

The first duty-cycled preamplifier had its switch under the tail device, with
the tail gate on NBIAS all the time. When the switch opened, the tail's source
floated up to about 0.3 V, and when it closed again the tail drew about
0.2 pC from its gate. In the whole converter at tt NBIAS fell by 55 mV at
clock 7 and rose by 50 mV at clock 19, and it recovered through the 40 kohm
filter with a time constant of 160 ns. At the MSB decision NBIAS was still
30 mV low, so the tail current was about a third below its value. A switch
under the bias diode alone could not cancel this, because the charge comes
from the tail's gate.

The tail gate now reaches NBIAS through a small switch (tail_track), which
the control opens half a clock before the tail switch turns off and closes
half a clock after it turns on. The gate keeps its charge over the off time
and returns to the same voltage, so the tail current is 116.6 uA from the
first nanosecond of clock 7 and NBIAS stays within 1 mV of 691 mV over the
whole frame (tt, whole converter, schematic).

Input switches that lag a fast input
------------------------------------

A coherent sine near fs/2 lost up to 10 dB at ss_cold on the whole converter,
and the error followed the input's slope. The input TGs were 12 and 20 um at
the MSB. At 1.62 V and -40 C the nfet is off where a side passes 0.9 V and
the low-threshold pfet has about 0.25 V of overdrive there, so the MSB's TG
alone put about 1 ns more lag on that side than at 0.45 V. The lag of one side
cancels in the differential plate only where it is linear in the input, and
this peak is not, so it read as 1.4 LSB of tracking error at ss_cold on the
schematic.

Five times wider TGs (60 and 100 um) cut it to 0.45 LSB on the schematic and
0.54 LSB on the extracted array, and ten times wider read 0.48 LSB. The
channel of a wide pfet turns on as the input rises past its threshold, and the
500 ohm source must charge that capacitance, so width alone stops paying. The
input pfet is now 140 um in a well at VREF, which takes about 0.07 V of body
effect off it at 0.9 V, and the nfet is 20 um, because its channel only adds
capacitance that disappears as it turns off. On the extracted array the
tracking error reads 0.230 LSB at ss_cold and at most 0.292 LSB at any
crossing (sf, -40 C, 1.62 V), from the tracking bench. With every array PMOS
in that well the reference PMOS lost their body effect too, and the carries
at ss_cold now read within 0.021 LSB (0.101 before).

Tracking lag read at the MSB trial
----------------------------------

The first tracking run read the differential plate at the MSB trial and took
one plate gain from held inputs at -0.5 and +0.5 V. It showed 0.5 LSB of error
at tt, with the lag at a zero input 0.47 ns below that at 0.3 V. The bottom
plates themselves lagged their sources by 4.33, 4.36 and 4.41 ns at 0, 0.3
and 0.6 V. The preamplifier's 384/1 pair loads the top plates, and its
capacitance falls as the pair leaves balance, so the plate's local gain at the
MSB trial changed with the level, and the rising and falling readings were
scaled by it. The converter decides near balance, where the gain is the same
for every input. Each run now holds the code nearest its level, so the plate
is read within a few LSB of balance, and the gain comes from held inputs 8 LSB
either side of code 512.

A latch that never flipped once drawn
-------------------------------------

The first drawing of the latch never resolved a small input on its
extraction. Its rails were ordered the same way on both halves, so lp and ln
sat at different distances from the clock lines and coupled 1.2 and 2.6 fF to
them, which is a large built-in offset for a StrongARM. The halves are now
mirror images, every P-half net on the rail level of its N-half mirror, lp and
ln cross the axis in one band between grounded rails, and the clock inverter
that drives cancel has two fingers so that cancel sits on the axis. The
extracted lp and ln, and dp and dn, now match within 0.3 %, and the latch's own
threshold is 0.14 to 0.35 mV at its inputs, 0.01 to 0.04 mV at the comparator
input.

A latch that was slow once drawn
--------------------------------

On its extraction the mirrored latch took 7.0 ns at ss_cold to decide from
0.1 mV, against 3.9 ns on the schematic. The SR latch's nets shared bands with
the StrongARM and made them tall, and the cross-coupled pair, 8/0.3, had about
20 fF of wiring on each of lp and ln. The SR block moved to rows of its own
(5.7 ns), and the pair is now 8/0.15 (3.45 ns). Its mismatch reaches the
input divided by the preamplifier's gain.

A shared switch on a mirror axis
--------------------------------

The shorting TG of the top-plate switches joins TOPP to TOPN, so a 12-finger
pfet on the axis would need one of the two nets to cross it, and the crossing
breaks the mirror. The pfet is now four single 12/0.15 fingers stacked on the
axis, with TOPP on one side of each and TOPN on the other. The drawn switches
leave the same charge on both plates at every corner.

Block currents read by device name
----------------------------------

The power bench read the preamplifier's and the bias's currents in their load
and reference resistors by device name. The extraction renumbers every device,
so the names were gone once the cells were drawn. The bench now drives
kit-device copies of the loads and of the bias resistor with the drop across
each original and reads their currents.

Kickback from the drawn latch
-----------------------------

With every cell drawn, preamp_overshoot read 119 to 144 mV above VDD against
its 100 mV, and the model's comparator block at ff_hot stopped because a
decision flipped three times on one ramp. The kickback replicas take back the
input pair's channel charge only if cancel moves with the tail, and cancel is
two inverters behind the latch clock. The drawn wiring on clock_bar and cancel
(about 20 fF) left cancel 0.1 to 0.2 ns behind the tail at reset and again at
evaluation, so the preamplifier's output took the whole kick first (157 mV at
tt in a short deck with the preamplifier overdriven, 44 mV on the schematic).
The clock inverters are now 2 and 5 um and the cancel pull-down 4 um (0.42, 3
and 1.2 um before), and the overshoot reads 58.8 and 75.6 mV at tt and ff_hot
(dc bench, every cell extracted), close to the schematic's 57.9 and 73.0 mV.
The model's comparator block resolves every ramp again.

Simulation time with every cell drawn
-------------------------------------

The first sign-off run with all seven cells extracted took 60 min for the
converter's rows alone (458 min of CPU), against 27 min before. Magic extracts
every finger as a device of its own, so the comparator deck went from 67 to
282 MOSFETs and from 29 to 124 s, and the decoupling alone added 90. The
decoupling is now ten single 65/4 fingers, the preamplifier's pair 16 fingers
of 24 um a side, and every transient deck without a .noise analysis solves
with KLU, which read 583 s of CPU against 747 s for the dc deck at ss_cold with
the same time points and codes.

Kit cells without their junctions
---------------------------------

The power and standby benches took the control's 188 kit cells from the kit's
plain cell netlist, which has no drain and source areas or perimeters and no
wiring inside the cells. Much of the control's current charges exactly those
capacitances, so supply_current read 152.5 uA and standby_current 1.19 uA at
tt. Sign-off now extracts every kit cell that the control uses from the kit's
own layout, as it extracts the drawn cells, and ``make gates`` stops if the
synthesised control uses a cell that ``signoff/kit_cells.toml`` does not list.
With the same decks the control's share rose from 25.0 to 46.7 uA and the
clock pin's from 0.32 to 0.50 uA, while the preamplifier's, which differs
between runs, fell by 4.0 uA. supply_current reads 170.5 uA and
standby_current 2.47 uA, which misses its 2 uA and stands in
``signoff/pending`` with the planted fault aimed at it.

Model and agreement benches past their time-outs
------------------------------------------------

A CI run did not end within its two hours. On this machine the model bench's
three block decks, run one after another, took over 15 min at tt, its
``minutes``, so the bench was stopped before it printed, and the agreement
bench neared its own 30 min, because its block decks ran before its converter
deck. Each planted fault on the model bench reruns the bench at three corners
in turn, so the two faults aimed at model rows each took three such runs. The
block decks are independent runs, each from its own operating point, so they
now run side by side, three at a time (the array and sampling decks in two
halves, the comparator deck in three), and the agreement's converter deck runs
beside them. The model bench at tt took 7.8 min and printed the same
parameters, 61.241 dB and 0.032 LSB as before. The whole-converter benches set
``minutes = 45``.

The first CI run of this change lost the model bench at ff_hot: the sampling
network's decks, now started beside the block decks, wrote into the blocks
folder before it was made. Every deck now makes its folder first.
