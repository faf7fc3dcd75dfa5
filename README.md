# borsar

borsar is a 10-bit, 1.25 MS/s differential SAR ADC hard macro in SKY130 for an
image-sensor companion chip. It digitises column readout and temperature
channels beside a busy digital core, from a 1.62 to 1.98 V supply, a 1.2 V
reference and a 25 MHz clock.

The input is sampled on the bottom plates of a binary-weighted differential
array of `cap_mim_m3_1` units while the top plates are held at VREF. The
top-plate switches open first, at the rising edge of clock 8, and the input
switches half a clock later, so the charge injected onto the sampled top
plates is the same in every frame whatever the input. A resistively loaded
preamplifier and a StrongARM latch compare the two top plates, and a
synchronous SAR control in SystemVerilog resolves one bit per clock with
conventional set-and-reset switching. One frame is 20 clocks: 8 of sampling
and 12 of conversion.

```
VINP ──TG──┐                          ┌──────────┐   ┌───────────┐
           ├── cdac P (1024 units) ───┤ TOPP     │   │ StrongARM │
  VREF/VSS reference switches         │ preamp   ├───┤ + SR      ├── decision ──► control ──► DATA[9:0], VALID, TEST_DECISION
VINN ──TG──┤                          │          │   │ latch     │                  │  ▲
           ├── cdac N (1024 units) ───┤ TOPN     │   └─────▲─────┘                  │  └── CLK, RST_N, TEST_MODE, TEST_CODE[9:0]
  VREF/VSS reference switches         └────▲─────┘         │ latch clock            │
     ▲                    top_switch to VREF ◄─────────────┴──────── driver ◄───────┘
     └─────────────────────────────────────────────────────────────── driver (hi, lo, sample phases)
```

## Results

The figures below come from `signoff run` on each of the eight
configurations in `signoff/` in one `.ci/run` (`make check`) on a fresh clone
of these sources (the CI run). The seven cell configurations ended in SIGNOFF
PASS and `borsar` in SIGNOFF OPEN, because standby_current misses its limit
and stands in `signoff/pending` with the planted fault aimed at it. In every
converter bench all seven analog cells are drawn and extracted with
capacitance only, and the wires between them are the estimates of
`spice/wires.inc`. The power and standby benches simulate the control's kit
cells as extracted from the kit's own layout. The model's figures use
parameters from block runs on the same extracted cells at the same corner.
`doc/datasheet.rst` gives every row at every corner.

| Row | Limit | Result | Corners | Source |
|---|---|---|---|---|
| dc_typical: eight DC inputs | ±1 LSB at tt | 0 LSB on every input | tt | dc bench, every cell extracted |
| dc_corners: the same inputs | ±1.5 LSB | 0 LSB on every input | tt, ss_cold, ff_hot | dc bench, every cell extracted |
| supply_ripple: 100 mV pp at 6.25 MHz, nine phases | 1 LSB | 0 LSB at every phase | tt, ss_cold, ff_hot | ripple bench, every cell extracted, control in Icarus |
| dnl_msb: DNL at the MSB transition | 0.5 LSB | 0.183 LSB worst of 10 fixed-seed samples with every cell extracted, 0.168 LSB in the `cdac` configuration | tt | array bench |
| supply_current: VDD, VREF and clock pin | 300 µA | 170.5 µA over two whole frames (table below) | tt | power bench, every cell extracted, control as 188 extracted kit cells |
| sndr: -0.5 dBFS, fin = 13 fs/1024 | 55 dB | 61.24, 61.33 and 61.10 dB (ENOB 9.88, 9.89, 9.86) | tt, ss_cold, ff_hot | model bench, comparator noise an estimate from .noise |
| sndr_typical (stretch) | 58 dB | 61.24 dB | tt | model bench, comparator noise an estimate from .noise |
| model_agreement | 1 LSB | 0 LSB on all eight inputs | tt, ss_cold, ff_hot | agreement bench, model and whole converter |
| logic_bench | 0 failures | 0 failures | Icarus | logic command |
| logic_reset | 0 unknown outputs | 0 | Icarus | logic command |
| logic_reset_values (project row): outputs off their reset values, watchdog time-outs | 0 | 0 | Icarus | logic command |
| flow_setup_slack, flow_hold_slack, flow_violations | slack ≥ 0, 0 violations | setup 1.622 and 1.964 ns, hold 0.469 and 0.168 ns, 0 violations | slow and fast Liberty | flow bench, routed control |
| standby_current (project row): VDD, VREF and clock pin with EN low and CLK running | 2 µA | 2.47 µA over eight clocks, **missed** (`signoff/pending`) | tt | standby bench, every cell extracted, control as 188 extracted kit cells |
| wake_error (project row): first strobed frame after EN rises | 1 LSB | 0 LSB after both wake-ups | tt, ss_cold, ff_hot | wake bench, every cell extracted, control in Icarus |
| comparator_offset (project row) | 0.3 LSB sigma | 0.220, 0.195 and 0.258 LSB sigma over 20 fixed-seed samples | tt, ss_cold, ff_hot | comparator bench, extracted preamplifier, latch, bias and decoupling |
| sr_overlap (project row) | 0.05 ns | 0 ns in all 60 samples | tt, ss_cold, ff_hot | comparator bench, extracted cells |
| preamp_overshoot (project row) | 100 mV above VDD | 62.0, 65.0 and 78.5 mV | tt, ss_cold, ff_hot | dc bench, every cell extracted |
| carries (project row): centres either side of the carries of bits 7, 8 and 9 | 0.5 LSB | 0 LSB on all ten inputs | tt, ss_cold, ff_hot | carries bench, every cell extracted |
| carry_dnl (project row): DNL of the carry into each bit | 0.25 LSB | largest 0.028, 0.024 and 0.034 LSB | tt, ss_cold, ff_hot | model bench's array run, every cell extracted |
| fullscale (project row): centres of codes 1023 and 0 | 0.5 LSB | 0 LSB | tt, ss_cold, ff_hot | fullscale bench, every cell extracted |
| fullscale_fast_hot_low (project row) | 0.5 LSB | 0 LSB | ff, 85 C, 1.62 V | fullscale bench, every cell extracted |
| dac_force_decisions (project row): one code above and at the held input | 0 wrong | 0 | tt, ss_cold, ff_hot | dac_force bench, every cell extracted |
| dac_force_recovery (project rows): normal frame after 1023 against -FS and 0 against +FS | 1.5 LSB | 0 LSB | ss_cold; ff, 85 C, 1.62 V | dac_force bench, every cell extracted |
| tracking (project row): error of the input TGs' lag, less its mean, at the slope of a -0.5 dBFS sine at fs/2, nine levels both ways | 0.5 LSB | 0.032, 0.226 and 0.188 LSB | tt, ss_cold, ff_hot | model bench's sampling-network run, every cell extracted |
| sndr_nyquist (project row): -0.5 dBFS, fin = 487 fs/1024, each side sampled at v - lag(v) dv/dt | 58 dB | 61.23, 61.08 and 60.94 dB (ENOB 9.88, 9.85, 9.83) | tt, ss_cold, ff_hot | model bench, lag from its sampling-network run, comparator noise an estimate from .noise |
| time_points_dc, _carries, _fullscale, _dac_force, _ripple, _wake (project rows): accepted time points a frame of 800 ns | 5000 | at most 3560, 3657 and 3516 (the dc deck) | tt, ss_cold, ff_hot | each converter deck |
| walden_fj_per_step (goal, no bound): 1.8 V × supply_current / (2^ENOB × 1.25 MS/s), ENOB from sndr_typical | | 260.4 fJ/step | tt | signoff's goal formula on the two rows above |
| cdac: DRC, LVS | 0 errors, match | 0 errors in KLayout and Magic, LVS match of 2134 devices and 50 ports | | `cdac` configuration, drawn array |
| preamp, latch, top_switch, driver, bias, decoupling: DRC, LVS and each cell's own row | 0 errors, match, row met | 0 errors in KLayout and Magic, LVS match, every row met at every corner (Layout of the other cells, below) | tt, ss_cold, ff_hot | each cell's own configuration, drawn cell |

Nine of the ten planted faults are caught in the same run, every one that
touches a cell on the drawing: a copied input on the bit-3 driver chain, drawn
onto the D_HI2 track, by sndr (44.29 to 44.40 dB), a standard-threshold
shorting pfet by fullscale_fast_hot_low (1 LSB), the P
side's MSB input pfet typed 14 µm wide instead of 140 µm by tracking (1.437
LSB at ss_cold), TOPP's lead drawn beside STB over the shorting fingers
without its shield by injection_difference (6.62 to 8.04 fC), the gate of the
latch's Q output NMOS drawn on hold instead of holdb by LVS, joined bit-1 and
bit-0 plates by LVS, a forced code taken straight from the pins by
logic_bench (776 failures), a DAC-force frame whose references are not
released at clock 19 by logic_bench (924 failures), and the first trial code
loaded at the edge where conv turns the buses on by logic_bench (1789
failures). The tenth, a bias enable switch drawn in the filter leg instead of
under the diode, reads 12.36 µA of standby current, but standby_current
fails without it too, so sign-off cannot count it caught, and it stands in
`signoff/pending` until that row is met again.

Every row of the converter is met but standby_current, which reads 2.47 µA at
tt against its 2 µA (Standby, below). Every row that is met keeps at least
20 % margin at every locked corner but one: comparator_offset reads 0.258 LSB
sigma at ff_hot against 0.3 LSB, 14 % under its limit, since the latch's cross-coupled pair went from 8/0.3 to
8/0.15 to decide within 5 ns on its drawn wiring. It stands in
`signoff/pending`. The next tightest is preamp_overshoot at ff_hot (78.5 mV,
22 %). The cells' own rows keep
less where their limits come from what the converter needs: decoupling 11 %
at ff_hot, tail_current 9 % to its maximum at ff_hot and 19 % to its minimum
at ss_cold. The carries and full-scale rows ask that every code centre convert
to its own code, because the static error budget leaves 0.5 LSB for offset and
gain together.

The CI run of commit 71bc7f1 took 46 min on 8 cores (borsar's spec runs
2128 s, its planted faults 618 s, the seven cell configurations beside them),
alone on the machine: inside the 60-minute bound of review finding 2 and over
its 30-minute aim. The power deck is its longest run, about 20 min. The first
run with the model's block decks side by side took 102 min (4587 s and
1483 s) on the same machine at about half that speed, so the bound holds only
at the faster speed. This stands in `signoff/pending`.

### Supply current by block

The power bench reads each supply over two whole frames at tt, 1.8 V and
27 C, with the control as kit cells extracted from the kit's layout. The drawn
preamplifier and bias are extracted with their devices renumbered, so their
shares are read from kit-device copies of their load and reference resistors,
each driven with the drop across its original. The bench also reads the
preamplifier over clocks 10 to 17, while it is on, which is what it would
draw with its tail on all frame long. The latch and drivers are VDD less the
preamplifier and the control, and the array's switching is VREF less the bias.

| Block | Supply | Plan | CI run |
|---|---|---|---|
| Preamplifier | VDD | 80 µA | 64.6 µA (106.3 µA while on) |
| Latch and drivers | VDD | 10 µA | 25.2 µA |
| Control as kit cells, with the gated clock tree | VDD | 20 µA | 46.7 µA |
| Clock pin | CLK | included above | 0.5 µA |
| Bias branch | VREF | 10 µA | 9.8 µA |
| Array switching | VREF | 12 µA | 23.7 µA |
| Total | | 132 µA | 170.5 µA |

The control is the largest share after the preamplifier, at more than twice
its plan. About half of its current charges the drain and source junctions
and the wiring inside its cells, which the kit's plain cell netlists lack
(`doc/failures.rst`). The preamplifier is on for 12 of the 20 clocks, so its
duty cycle takes about 42 µA off the total. The aim was 130 µA, and the
converter reaches 170.5 µA (`signoff/pending`). With sndr_typical at 61.24 dB
the Walden figure of merit is 260.4 fJ/step.

The preamplifier's share is the least settled figure of the bench. The same
deck with the kit's plain cell netlists read 68.6 µA (121.1 µA while on) under
sign-off, where NBIAS climbed from 0.684 to 0.698 V through the second frame,
and 63.9 µA (105.8 µA) with NBIAS flat at 0.684 V when ngspice ran it
without sign-off's start-up file.
The cause is not traced (`signoff/pending`).

### Other runs, outside CI

- Standby at ff_hot (`make standby` on these sources, every cell extracted,
  control as extracted kit cells): 10.42 µA, of which 9.86 µA from VDD (the
  control 2.81 µA and the analog blocks' leakage 7.06 µA), 0.55 µA of
  clock-pin charge and 0.35 nA from VREF. The standby_current row holds the
  tt figure alone.
- Convergence of the kit-cell decks (`make convergence` on these sources):
  the power deck at half its step and reltol reads the same codes and
  168.78 µA against 170.47 µA, and the standby deck 2.450 µA against
  2.475 µA (table under Control as kit cells).
- Ripple with the control as kit cells (`make ripple-gates`, 0.1 ns maximum
  step and reltol 5e-4), on the control before EN and its clock gate: 512 at
  all nine phases, 0 LSB, at tt, ss_cold and ff_hot. Each corner took about
  90 min of CPU. It was not run again on this control.
- Off-centre inputs at the carries (`make offcentre`, extracted array, before
  the duty-cycled preamplifier): 255.25, 767.75, 255.75, 767.25, 191.3 and
  831.3 LSB convert to their own codes at tt, ff_hot and ff, 85 C, 1.62 V.
- Model linearity and spectrum at ff_hot (`scripts/plot_spectrum.py` and
  `scripts/model_ramp.py` on a model bench run at ff_hot on the sources before
  the other cells were drawn, not rerun): largest DNL 0.126 LSB and INL
  within 0.144 LSB, with the comparator noise, and no missing code.
- A sine near fs/2 on the whole converter (`make sine`, 64 points at
  31 fs/64, -0.5 dBFS, extracted array, other cells schematic, on the sources
  before the other cells were drawn, not rerun): SINAD 61.37, 60.68, 62.35 and
  61.57 dB at tt, ss_cold, ff_hot and ff, 85 C, 1.62 V from a three-parameter
  sine fit, where the earlier 12 and 20 um input TGs read 50.8 dB at ss_cold.
  The model reads 62.78, 62.58, 63.05 and 63.05 dB on the same samples, 0.7
  to 1.9 dB higher, and the cause of that gap is not found
  (`signoff/pending`). The datasheet plots SNDR against input frequency.
- Tracking at the crossings (`tracking` bench at every crossing of `make
  crossings`, every cell extracted): at most 0.295 LSB, at sf, -40 C, 1.62 V.
- Crossings (`make crossings` on these sources, `doc/crossings.rst`, every
  cell extracted): every block works and every row that its bench carries is
  met at ss -40 C, ff 85 C and ss 85 C at 1.62 V, at both passive crossings,
  and for the comparator at sf and fs at -40 C and 85 C and at 1.62 and
  1.98 V. The largest comparator offset sigma is 0.259 LSB (sf, 85 C, 1.98 V),
  with the same 14 % margin as at ff_hot.
- Whole-converter mismatch (`make mismatch` on these sources, dc bench, seeds
  1 to 5, every cell extracted): every seed converts all eight inputs to their
  own codes at tt and at ss_cold, and preamp_overshoot stays within 56.0 to
  59.3 mV at ss_cold.
- Sampling residual, review finding 1 (`make crossings`, every cell
  extracted): at most 0.125 LSB at ff, 85 C, res and cap high, against
  0.25 LSB. It was 0.012 LSB there with the array alone drawn, and which drawn
  cell moved it was not run down.

Every row that is not met or not built is listed with its reason in
`signoff/pending`, which CI prints. Every row of the specification is met, and
every project row but standby_current. The entries are standby_current and
the planted fault aimed at it, the CI run's time over its 60-minute bound,
comparator_offset's margin at ff_hot, the margins of two cell rows, the
supply current's 130 µA aim, the preamplifier's current in the power deck,
which differs between runs, the kit-cell ripple record not rerun on this
control, and the model's gap to the whole converter on a sine near fs/2.

## Blocks

| Cell | Contents |
|---|---|
| `cdac` | 2 × 1024 MIM units of 1.5 × 1.5 µm (512 … 1 and a dummy a side), each bit with its input TG (20 and 140 µm at the MSB, low-threshold, the PMOS in a well at VREF) and its PMOS and NMOS reference switches |
| `top_switch` | TGs from TOPP and TOPN to VREF and a shorting TG between them, with high-threshold PMOS |
| `driver` | inverter chains for every switch gate, the latch clock, the preamplifier's tail switch and gate hold, and the bias enable |
| `preamp` | NMOS pair with low-threshold cascodes, mirrored NMOS tail of 117 µA switched by amp_on, its gate held over the off time by a switch on tail_track, `res_high_po` loads |
| `latch` | StrongARM latch with clock-driven kickback replicas, skewed inverters, NOR SR latch and output inverters |
| `bias` | `res_high_po` from VREF into a diode NMOS, cut by a switch under the diode while EN is low, RC filtered |
| `decoupling` | MOS capacitors from VREF to VSS |

Each block is one subcircuit under `spice/`, and every one is drawn and
extracted. `spice/analog.inc` joins them, and both tops include it inside
their bodies, so every inner node has the same name in both:

| Top | Control | Benches |
|---|---|---|
| `borsar` (`spice/borsar.spice`) | `rtl/control.sv` in Icarus inside ngspice through `d_cosim`, with bridges | every transistor bench but the two below |
| `borsar_gates` (`spice/borsar_gates.spice`) | the synthesised control as kit cells, its outputs straight on the driver inputs | power, standby, ripple_gates |

`borsar_gates` has one more pin, VDD_CONTROL, the supply of the control's
cells, which the testbenches tie to VDD through a 0 V source to read its
current. `spice/cdac.spice` and `spice/driver.spice` are typed out by
`spice/gen_cdac.py`, and `benches/ripple_supply.inc` by `benches/gen_ripple.py`.

`cdac` is drawn by `layout/cdac.tcl`, a Magic script that places the kit's
own device generators and reads every switch size from `spice/cdac.spice`.
Each side is a 34 × 34 grid of units: a ring of grounded dummies around a
common-centroid core of 1024, where bits 9 to 2 are point-symmetric about the
centre and the centre four hold bit 1, bit 0 and the dummy unit. Bottom plates
drop onto Metal1 bit lanes that run under grounded Metal2 in every gap, and the
switch slices sit under each array. The PMOS row of the slices sits in one
n-well tied to VREF, and the input PMOS have 5 µm fingers so that the slices
fit under the array. The top plates are strapped in Metal4 over
every core column, and the straps run across the outer gaps to the ring plates.
They meet a bus in the 2.0 µm centre gap, which runs over a grounded Metal3
strip on the Metal2 shield. Even so, a unit of the outer columns couples
0.014 fF less to its top plate and a unit of the two centre rows 0.031 fF more,
so the placement gives bits 9, 8 and 7 units of both kinds in proportion to
their size. The cell has no Metal5 and no shield there, and nothing may be
routed in Metal5 over the array. The cell is 269.5 × 150.1 µm
(`doc/plots/cdac_layout.png`, from `scripts/plot_layout.py`). Sign-off extracts
it with capacitance only, and every converter bench simulates that extraction.
On the extracted array the model bench's block runs read every carry within
0.034 LSB at every corner (CI run). On this array `signoff run
signoff/cdac.toml` ends in SIGNOFF PASS with dnl_msb at 0.168 LSB (CI run).

### Layout of the other cells

Each of the other six cells is drawn by a Magic script of its own under
`layout/`, from the kit's device generators, and each script reads its devices'
sizes and nets from the cell's netlist, so a change to the netlist is drawn.
`make layout` draws all seven into `build/layout/CELL.gds`, and `make
layout-plot` draws each one's PNG under `doc/plots/`.

- `preamp`: the two 384/1 input devices, each 16 fingers of 24 µm, are two
  rows of eight two-finger units, ABBA above and BAAB below, with a grounded
  dummy at each row end. The tail,
  its switch and the gate-hold switch sit on the axis, with the cascodes
  mirrored either side. Each load is four series segments of 2.85 × 17.01 µm,
  placed P N N P P N N P with grounded dummies at both ends, and both output
  rails span the whole load.
- `latch`: the StrongARM, its kickback replicas and the SR input inverters
  are mirror images about one axis, every P-half net on the same rail level as
  its N-half mirror, and lp and ln cross the axis in one band between grounded
  rails. The SR latch and the output inverters sit above on the same axis. The
  cross-coupled pair is 8/0.15, because the drawn lp and ln carry about 20 fF
  of wiring and at 0.3 µm the decision at ss_cold took 5.7 ns.
- `top_switch`: the TOPP and TOPN sides are mirror images, and the shorting TG
  is four single 12/0.15 fingers stacked on the axis, TOPP on one side and
  TOPN on the other. Each lead to its port runs beside a grounded shield where
  it passes ST and STB.
- `driver`: each of the 27 chains is a slice of columns, one stage a column
  with its NMOS under its PMOS, and chains with the same devices share one
  drawing, so the HI and LO chains of a bit are the same. Each chain's input
  drops to the Metal2 track of the net that its first gate names.
- `bias`: both resistors are the kit generator's snakes with grounded dummies
  either side, and the diode is one 8/2 finger, as the preamplifier's tail is
  twelve.
- `decoupling`: the ten MOS capacitors, each one 65/4 finger, in one block of
  two rows of five, gates on VREF, and source, drain and the substrate taps on
  VSS.

| Cell | Size | Own row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| `cdac` | 269.5 × 150.1 µm | dnl_msb, 10 fixed seeds | 0.5 LSB | 0.168 LSB | | |
| `preamp` | 46.4 × 123.5 µm | preamp_offset: input offset sigma over 20 fixed seeds | 0.5 mV | 0.258 mV | 0.248 mV | 0.268 mV |
| `latch` | 24.0 × 53.9 µm | latch_decision: from 0.1 mV beyond its own threshold to Q | 5 ns | 1.65 ns | 3.22 ns | 1.19 ns |
| `top_switch` | 24.8 × 62.8 µm | injection_difference: charge left on TOPP less that on TOPN | 1 fC | 0 | 0 | 0 |
| `driver` | 480.9 × 42.6 µm | driver_edge: slowest 10 to 90 % edge into the drawn array | 1 ns | 0.392 ns | 0.620 ns | 0.328 ns |
| `bias` | 36.7 × 49.3 µm | tail_current: in a copy of the preamplifier's tail | 80 to 150 µA | 116.2 µA | 98.8 µA | 136.2 µA |
| `decoupling` | 34.5 × 135.1 µm | decoupling_capacitance at 1.2 V | 18 pF min | 20.31 pF | 20.42 pF | 20.22 pF |

Each cell has its own configuration, `signoff/CELL.toml`, which includes its
locked corners and adds the row above, simulated on the cell's extraction at
every corner. Each shows zero DRC errors in KLayout and Magic and an LVS
match (CI run). The driver's row is simulated with the drawn array as its load,
so `signoff/driver.toml` lists `cdac` too. The top-plate switches' extracted
couplings to ST, STB, VDD and VSS are the same for TOPP and TOPN, so the
injection difference reads exactly 0 without mismatch, and each plate takes
30.8 fC at tt. The bias also prints the start-up of the tail current after EN
rises (707, 1383 and 602 ns to within 10 % at tt, ss_cold and ff_hot), which no
row holds. The start-up at ss_cold is set by the preamplifier's gate-hold
switch, which barely conducts while NBIAS is near VREF at 1.62 V.

The wires between the cells are not drawn yet. Until the cells are placed
together they are estimates in `spice/wires.inc`, which the converter and
every block deck that joins the cells include on their own nets:

| Route | Estimate |
|---|---|
| Preamplifier outputs to the latch | 5 fF each (30 µm of Metal2) |
| Bias to the preamplifier's tail | 5 fF (40 µm) |
| Decision to the control | 10 fF (60 µm) |
| ST, STB, CONV, CONVB, LCLK | 10 fF each |
| SIN, SINB along both switch rows | 30 fF each |
| AMP, TRACK, BIAS_EN | 20 fF each |
| HI, HIB, LO, LOB of every bit | 10 fF each (100 µm) |

`spice/gen_cdac.py` reads the driver outputs' estimates from that file to size
the drivers' last stages.

## Control

The control is hardened on its own by the stock OpenROAD-flow-scripts flow on
sky130hd, from `rtl/control.sv` through detailed routing (`flow/config.mk`,
`flow/control.sdc`). The flow repairs timing at two Liberty corners, the kit's
nearest to ss_cold (ss, -40 C, 1.60 V) and to ff_hot (ff, 100 C, 1.95 V), with a
hold margin of 0.1 ns. `flow/run_flow.sh` then extracts the routed block again,
with the kit's maximum RC rules for the slow corner and its minimum rules for
the fast one, and times each corner in its own OpenSTA session. The flow bench
prints the slack of each corner and the detailed router's last violation count.

The array code is held in one flop per bit (hi_state), and both reference
buses are formed from it with conv, so a decision that moves while it is
captured can set a bit either way but can never turn on both switches of the
bit. Each decision of bits 9 to 1 is captured by its own bit's flop alone. The
last decision is also captured by data[0], and hi_state[0] drives the array
only for the half clock before the release. The first trial code is loaded at
the rising edge of clock 8, while conv still holds both buses off, so that no
edge changes hi_state and conv together and no drive output can glitch.

RST_N and EN together clear the two-flop reset synchroniser, which runs on the
free clock. Its output enables the kit's integrated clock gate
(`sky130_fd_sc_hd__dlclkp_1`, `rtl/clock_gate.sv`, a behavioural latch and AND
in Icarus) and resets every other flop, which run on the gated clock. In
reset and in standby only the two synchroniser flops and the gate see CLK. The
gate opens in the low half after the release edge, so the first frame still
starts at the third rising edge after RST_N or EN rises.

amp_on turns the preamplifier's tail on at the rising edge of clock 7 and off
at the rising edge of clock 19. The tail draws its channel charge while the
top switches still hold the top plates at VREF, so the sampled state is the
same as with a tail that never turns off. tail_track joins the tail's gate to
NBIAS from the falling edge of clock 7 to the falling edge of clock 18, so
the gate is on its own capacitance whenever the tail switch moves, and the
tail returns at its old current without kicking NBIAS (`doc/failures.rst`).

The constraints follow the frame:

- clk has a period of 40 ns, and every cell and net has a 5 % early and late derate.
- decision counts from latch_clk at the block's pin, so the latch clock's
  insertion delay enters both of its checks. It arrives at most 10 ns after
  latch_clk rises, when the latch fires, and it is captured at the next rising
  edge of clk. Its hold is checked against that same edge, with the decision
  taken to move as soon as latch_clk falls there, although the SR latch holds
  it until the next firing.
- latch_clk must follow either clock edge within 2 ns of the mean clock arrival
  at the registers, which bounds the latch clock's insertion delay.
- Every other output must settle within 5 ns of either clock edge into 20 fF,
  which covers the first inverter of its driver and its wire. Port budgets
  count from the mean clock arrival at the registers.
- latch_enable is held by a clock-gating check at the gate that forms latch_clk,
  with 0.5 ns of setup before the gate opens and 0.1 ns of hold after it closes.
  OpenSTA infers no such check for a gated clock that leaves the block, so the
  SDC sets it as a data check. Its paths on to latch_clk are false, because
  it moves only while the clock holds the gate shut.
- rst_n, en and test_mode pass two-flop synchronisers, and test_code is only
  taken at a frame boundary while it is held steady. These inputs are bounded
  to 20 ns and have no hold check.
- The clock gate's enable is timed by OpenSTA's clock-gating check on the
  dlclkp cell. Clock tree synthesis runs without latency balancing
  (`-no_insertion_delay`), because balancing put seven delay buffers in
  front of the gate that forms latch_clk and left its 2 ns bound at 0.04 ns.

| Figure | slow | fast |
|---|---|---|
| Setup slack | 1.622 ns | 1.964 ns |
| Hold slack | 0.469 ns | 0.168 ns |
| Decision setup slack | 5.78 ns | 8.80 ns |
| Decision hold slack, against the capturing edge | 0.90 ns | 0.28 ns |
| Clock gate setup slack | 38.25 ns | 39.38 ns |
| Clock gate hold slack | 0.89 ns | 0.26 ns |
| Routing violations | 0 | |

The figures come from the flow bench of the borsar run above (`signoff run
signoff/borsar.toml`), which prints the decision and clock-gate slacks beside
the rows' own. The worst setup path at the slow corner is the output budget
of hi[3]. The die is 94.9 × 94.9 µm, and synthesis in the flow gives 249
cells with 47 flops and the clock gate.

### Control as kit cells

`make gates` synthesises `rtl/control.sv` with Yosys (`read_slang`,
`scripts/synth_control.tcl`) onto the kit's tt Liberty,
`sky130_fd_sc_hd__tt_025C_1v80`, without the lpflow and probe cells, and ties
constants to `conb_1`. `scripts/gates_to_spice.py` then writes
`build/gates/control.spice`, one `.subckt control` of kit cell instances with
the ports of the Icarus control plus VPWR and VGND, and
`build/gates/kit_cells.toml`, an entry for each kit cell that it uses. Both
netlists are built, not committed. The cell entries are committed as
`signoff/kit_cells.toml`, which `signoff/borsar.toml` includes, and `make
gates` stops if the two differ.

| Netlist | Cells | Registers | MOSFETs |
|---|---|---|---|
| control with DAC-force mode, EN and the clock gate | 188 | 50 | 2401 |

Each entry has sign-off extract its cell from the kit's own GDS with Magic,
capacitance only, as it extracts the drawn cells. The simulated cells
therefore carry their drain and source junctions and the wiring inside each
cell, which the kit's plain `sky130_fd_sc_hd.spice` lacks. The routes between
the cells are not in the netlist, because the control is not yet placed in
the macro, so the control's current is still low by their share.

The power bench runs the whole converter with these cells over the reset
frame and two input frames, 988 and 330, the largest DATA change of the
sequence, and both convert to their ideal codes. Every deck with the kit cells
runs at a 0.1 ns maximum step and reltol 5e-4, because the kit flops need
several time steps on every 1 ns clock edge (`doc/failures.rst`). The power
and standby decks at half of both (`make convergence` on these sources) give
the same codes, a supply current within 0.99 % and a standby current within
0.98 %, inside the 1 % criterion for kit-cell decks. The control's own
current moves by 0.4 % in the power deck and by 1.1 % in standby:

| Deck at tt | Maximum step | reltol | Codes | Supply | Control | Time points | CPU |
|---|---|---|---|---|---|---|---|
| `power` | 0.1 ns | 5e-4 | 988, 330 | 170.47 µA | 46.67 µA | 27444 | 37 min |
| `power_half` | 0.05 ns | 2.5e-4 | 988, 330 | 168.78 µA | 46.50 µA | 52349 | 70 min |
| `standby` | 0.1 ns | 5e-4 | | 2.475 µA | 1.958 µA | 4955 | 5.6 min |
| `standby_half` | 0.05 ns | 2.5e-4 | | 2.450 µA | 1.937 µA | 9754 | 10.6 min |

The CPU times were taken beside other simulations on 8 cores, so they read
high. The ripple bench with the kit cells runs at the same settings and took
90 to 95 min of CPU a corner with the kit's plain cell netlists, so it stays
outside CI (`make ripple-gates`).
The standby decks run without device bypass, because with it the few nA that
VREF carries in standby read as 0.03 µA at one setting and 0.23 µA at the
other.

The netlist has no clock tree. The synchroniser's clock pins and the clock
gate hang on CLK, and the gated clock drives every other flop from the gate's
output, so only the first part of the clock charge comes from the clock
source. The power and standby benches print that part apart (`clock_ua`) and
count it as supply current.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V; VSS is also the negative reference |
| VREF | input | 1.2 V |
| VINP, VINN | input | common mode 0.6 V, ±1.2 V differential full scale, each between VSS and VREF |
| CLK | input | 25 MHz |
| RST_N | input | asynchronous, active low, released through a synchroniser |
| EN | input | active high; low is standby. Asynchronous, released through the same synchroniser. It must come from a register, free of glitches, and stay low for at least one clock |
| DATA[9:0], VALID | output | offset-binary code and a one-clock strobe from the rising edge of clock 19 |
| TEST_MODE, TEST_CODE[9:0], TEST_DECISION | input, input, output | DAC-force mode: TEST_CODE is the single trial of the frame in clock 9, after which the array holds code 512, and its decision comes out with VALID in clock 10 |

From the rising edge of clock 8 until 5 ns after its falling edge, when the
input switches have opened, neither input may rise by more than 0.5 V. The top
plates float in that window and follow their bottom plates at a gain of about
0.75, so a column multiplexer that advances on the sampling edge by a larger
step would lift a top plate above a 1.62 V supply and lose charge through the
top-switch junctions. A -0.5 dBFS sine at fs/2 moves a side by at most 56 mV in
that window. Each input must stay between VSS and VREF, because the input PMOS
sit in a well at VREF. VALID stays low in
the first frame after reset and in the first frame after EN rises.

## Standby

EN low puts the macro in standby. It clears the control's reset synchroniser
at once, without a clock, so every switch opens, VALID and DATA fall to 0 and
amp_on turns the preamplifier's tail off. The clock gate shuts in the next low
half of CLK, after which only the synchroniser's two flops and the gate see
the clock. EN also reaches the bias through two inverters in the driver, and
the switch under the bias diode cuts the 10 µA branch from VREF. The diode
and NBIAS then rest at VREF with no current, and the tail's held gate floats
with the tail switch open.

| Event | Response |
|---|---|
| EN falls | switches open, VALID and DATA 0, tail and bias off, within gate delays |
| EN low | 2.47 µA from VDD, VREF and CLK at tt with CLK running (standby bench), over the 2 µA of standby_current |
| EN rises | the bias branch turns on, and the first frame starts at the third rising CLK edge |
| First frame | converts but is not strobed, while NBIAS settles from VREF and the tail's gate joins it |
| Second frame | strobed at its clock 19 |

With CLK running the macro draws 2.47 µA in standby at tt (standby bench,
every cell extracted, control as extracted kit cells). The control takes
1.96 µA of it, for the synchroniser's two flops and the clock gate that CLK
still toggles and the leakage of all 188 cells, which the bench does not
split. The clock pin adds 0.48 µA, the analog blocks' leakage 0.03 µA and
VREF 0.12 nA. This misses the 2 µA of the project row standby_current, which
stands in `signoff/pending`. At ff_hot the figure is 10.42 µA (Other runs).

A frame that EN cuts short is never strobed. The top plates float in standby
at the level that the last trial left, at most 1.44 V in the wake bench with
EN falling in clock 10 (1.41, 1.31 and 1.44 V at tt, ss_cold and ff_hot), and
the first frame after wake closes the top switches at clock 0. The wake bench
converts the centre of code 690 after a first wake and the centre of code
988, applied during a second standby, after a second wake, and both convert
exactly at every corner.

## Running

The project needs the sign-off tool `signoff`, ngspice 45 with its `d_cosim`
Icarus shim (`ivlng.so`, `ivlng.vpi`) and Icarus's `libvvp`, Icarus Verilog,
Magic, python3 and the SKY130 PDK under `$PDK_ROOT`. The control's flow bench
also needs OpenROAD-flow-scripts under `$FLOW_HOME`, with Yosys and OpenROAD,
and `make gates` needs Yosys with `read_slang`. The plots also need
matplotlib for python3 and KLayout's Python module under `$PYTHON_EXE`. `make` stops with one line that names a
missing tool.

    make sim        # the dc bench at tt: input, code, ideal code and error
    make layout     # draws every cell into build/layout/CELL.gds
    make check      # the test command: builds from source, runs the tests and signoff on every configuration

`make check` draws every cell, runs `signoff run` whole on each configuration
in `signoff/` side by side (`borsar`, kind models, and one of kind analog for
each of the seven cells), prints
`signoff/pending`, and fails on SIGNOFF FAIL or SIGNOFF ERROR. Only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list.

Longer runs are make targets outside CI, and their results are recorded in
the documents:

| Target | Runs |
|---|---|
| `make sampling` | the sampling residual of review finding 1 at tt and ss_cold |
| `make crossings` | the comparator, array, sampling, dc and tracking benches at the crossings, and the comparator and tracking at sf and fs (`doc/crossings.rst`) |
| `make sine` | a 64-point coherent sine at 31 fs/64 on the whole converter at tt, ss_cold, ff_hot and ff, 85 C, 1.62 V side by side, then the model bench at the same corners and the model on the same samples (`scripts/sine_table.py`), in `build/sine` |
| `make mismatch` | the dc bench with five fixed mismatch seeds at tt and at ss_cold |
| `make ripple-gates` | the ripple bench with the control as kit cells at tt, ss_cold and ff_hot, each in `build/ripple-gates/CORNER` |
| `make convergence` | the power and standby decks at tt, and again at half their maximum step and reltol (`power_half`, `standby_half`), in `build/convergence` |
| `make standby` | the standby deck at tt and ff_hot, in `build/standby/CORNER` |
| `make offcentre` | quarter-LSB inputs either side of the carry into bit 8 and a point beside the carry into bit 6, at tt, ff_hot and ff, 85 C, 1.62 V |
| `make flow` | the control through OpenROAD-flow-scripts in `build/flow`, with its slack and routing figures |
| `make noise-budget` | the model bench at tt, ss_cold and ff_hot, then the noise budget of the Model section (`scripts/noise_budget.py`) |
| `make linearity` | the model bench at ff_hot, then `doc/plots/spectrum_ff_hot.png` and the DNL and INL of a model ramp with its parameters, `doc/plots/linearity_ff_hot.png` |
| `make plots`, `make layout-plot` | `doc/plots/frames_tt.png`, and `doc/plots/CELL_layout.png` for every drawn cell |

## Model

`model/borsar_model.sv` is a real-number model of the converter for chip
simulation. It runs in Icarus around the same `rtl/control.sv` and replaces
the analog blocks by their equations:

- At the falling edge of sample_top it holds Vd = (VINP - lag_p(VINP) dVINP/dt)
  - (VINN - lag_n(VINN) dVINN/dt), and draws the kT/C noise of the two top
  nodes, sqrt(2kT/C) with C the capacitance of one top node. Each side's lag
  is interpolated in a table against its own input voltage, less the mean
  delay, and a stimulus line carries each sample's slope.
- At each trial the differential top-plate voltage is
  v = plate_zero + input_gain * Vd + kT/C draw - (sum of step_k over the set bits).
- The latch decides v - threshold - ripple_shift(phase) + noise > 0, where the
  noise is a seeded Gaussian draw. Its rms is an estimate from .noise, because
  ngspice has no periodic noise analysis and its devices are silent in
  transient. A latch that fires while amp_on is low decides an unknown, so
  the logic bench sees a tail that is off at a decision.

`model/parameters.py` takes the 24 parameters from block runs at the corner
that signoff gives, through its header and netlist, with the extracted array.
The model stops on a parameter file that lacks a name or gives one twice.

- Array, switches, drivers, top switches and comparator load. The input is
  placed on the carry into each bit near mid-scale, and the plates are read
  20 ns into the clocks of the codes on either side, when the latch would
  fire. Both codes leave the plates within an LSB of balance, where the
  preamplifier's nonlinear gate capacitance holds its sampled charge. Each
  carry gives one bit's step less the steps below it. Three more carries,
  bit 8 at -0.6 V and bit 7 at -0.9 V and +0.9 V, join the fit of plate_zero
  and input_gain, so that it spans both halves of the range. After its
  readings the MSB run moves 10 fC from TOPP to TOPN, and the plate's step
  gives top_capacitance, the capacitance of one top node with the array, its
  wiring and the preamplifier's gate.
- Preamplifier, latch, bias and decoupling. The threshold is the mean flip of
  a slow ramp up and down at the corner's supply. For the ripple, the four
  firings of a 160 ns period each get their own plate level, which is
  bisected to the flip to 72 nV. This is done without ripple and under a
  100 mV pp square ripple at fclk/4, rising at 0 and at 20 ns, all around the
  ripple bench's clamped mean. The shift at each of the eight phases is the
  firing's flip under ripple less its own flip without. The noise is the
  preamplifier's output noise over its own band referred through its gain.
  The latch is clocked, so .noise can't see it, and behind a gain of 12 it is
  left out.
- Sampling network (`model/tracking.py`): the array with its switches and
  drivers, the top switches and the preamplifier's input, each input through
  its 500 ohm source. Both inputs ramp through nine differential levels from
  -1.1 to +1.1 V at the slope that a -0.5 dBFS sine at fs/2 has there, rising
  and falling, and the top plates are read 20 ns into the trial of the code
  nearest the level. Half the difference of the falling and rising readings
  over the slope and the plate gain is the lag at that level. The gain comes
  from two held inputs 8 LSB either side of code 512, so both are read near
  balance, where the converter decides. The mean lag is a pure delay and is
  taken out. What remains, times the level's slope, is the tracking error,
  and each top plate on its own gives that side's lag table (`lag.txt`).

The `model` bench converts a 1024-point coherent sine (fin = 13 fs/1024,
-0.5 dBFS) with the ripple phase drawn afresh for every frame, and prints
`sndr_db`, `enob_bits` and the codes at 0 and 1023 from `analysis/sndr.py`.
It also prints `carry_dnl_lsb` once for each bit, the absolute DNL of the
carry into it, (step_k - sum of the lower steps)/(input_gain * LSB) - 1, from
its own array run, with `top_capacitance_pf` and `ripple_shift_max_lsb`. The
`agreement` bench runs the dc deck on transistors and the model on the input
that the sources held at each sampling instant, with the model's noise off,
and prints their difference for each input. Every bench runs its own block
simulations.

The model bench of the `.ci/run` above gave these block figures (every cell
extracted):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| top_capacitance_pf | 8.452 | 9.900 | 7.263 |
| Largest carry DNL (carry_dnl, 0.25 LSB) | 0.028 (bit 3) | 0.024 (bit 8) | 0.034 (bit 3) |
| Largest ripple shift, LSB | 0.0132 | 0.0038 | 0.0055 |
| Largest fit residual, LSB | 0.0009 | 0.0155 | 0.0007 |
| Tracking error (tracking, 0.5 LSB) | 0.032 | 0.226 | 0.188 |
| Mean tracking delay, ns | 5.10 | 8.00 | 4.28 |
| sndr_nyquist, 487 fs/1024 (58 dB) | 61.23 dB | 61.08 dB | 60.94 dB |

With the schematic comparator the ripple shifts were at the level of the
simulator's accuracy (at most 0.00025 LSB), because a symmetric comparator's
threshold does not move with the supply. The drawn latch keeps a small
threshold of its own (0.14 to 0.35 mV at its inputs), and the supply now moves
the comparator's threshold by up to 0.013 LSB at tt. Mismatch would move it
further, which the model does not cover. With every array pfet in a well at
VREF the reference pfets lost their body effect, and at ss_cold the largest
carry fell from 0.101 to 0.021 LSB. That points to the settling of those
pfets at -40 C as its cause, which was not run on its own.

The tracking error is largest at ss_cold, where the lag at a zero input sits
0.07 ns below the mean and at +-0.3 V 0.13 ns above it. At
half the step and reltol the tracking run reads 0.2306 LSB against
0.2297 LSB at ss_cold (`tracking` and `tracking_half` benches), and at
the crossings of `make crossings` at most 0.295 LSB (sf, -40 C, 1.62 V, every cell extracted, `doc/crossings.rst`).

The noise budget at -0.5 dBFS, referred to the input, comes from
`scripts/noise_budget.py` on the parameters of the model bench runs of the
`.ci/run` above (`make noise-budget` runs the same steps on fresh model bench
runs). Quantisation is that of an ideal quantiser on the same record, and the
array term comes from a model run with its noise and ripple off. The kT/C term
is sqrt(2kT/C) of the top node referred through input_gain.

| Source (mV rms) | Plan | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Quantisation | 0.676 | 0.682 | 0.682 | 0.682 |
| Comparator, estimate from .noise | ≤ 0.40 | 0.147 | 0.114 | 0.181 |
| Sampling kT/C, top node | 0.04 | 0.043 | 0.034 | 0.053 |
| Array weights, settling and reference | ≤ 0.30 | 0.035 | 0.000 | 0.027 |
| Supply ripple, 100 mV pp at fclk/4 | | 0.0004 | 0.0000 | 0.0003 |
| Root sum of squares | ≤ 0.84 | 0.699 | 0.692 | 0.708 |
| Model SNDR run | | 0.699 (61.19 dB) | 0.691 (61.28 dB) | 0.706 (61.09 dB) |

The array term is well inside its plan at every corner, and quantisation
dominates. At ss_cold the model run with noise and ripple off lands below the
ideal quantiser on the same record, so the array term reads 0. The ripple term
takes each class's own flip, now that the bisection compares each class's
decision (review finding J). The tracking lag adds nothing measurable at
13 fs/1024, and near fs/2 the model's SNDR is the sndr_nyquist row above.

## Measurement and calibration

`analysis/sndr.py` takes a record of 1024 codes, one a line or as the model's
frame lines, and prints `sndr_db`, `enob_bits` and the number of codes at 0
and at 1023. It uses a rectangular window, counts the fundamental and three
bins either side as signal, leaves out DC, and stops if the largest bin is
not the fundamental's (13 by default). It refuses a bin that shares a factor
with 1024, which samples only a few phases of the sine (bin 16 would give an
ideal quantiser 62.3 dB), and a record that holds NaN or infinite values or
is constant, each with its own message.

`calibration/weights.py` measures the weight of every bit in DAC-force
frames on the model. For codes 0, 2^k - 1 and 2^k it finds the held input at
which the decision turns, first by bisection with a majority of five
decisions, then by a sweep of 33 inputs with 16 decisions each, widened until
both ends are settled. The weight of bit k is the distance from the
transition of code 0 to that of code 2^k, in LSB. The code below each carry
must sit within 1 LSB of the sum of the lower weights. Every forced code
stays within 512 codes of the held input's own code, because a code at the
far end lifts a top plate to 2.2 V at 1.62 V (dac_force bench). The tests plant bit 8 at 255.4 units and
bit 3 at 8.2 in the model and hold every weight to 0.035 LSB without noise and
to 0.15 LSB with 0.24 LSB rms of comparator noise (`tests/test_weights.py`).

When a code has no transition within 16 LSB of its ideal input, the routine
tells a decision stuck at 1 or at 0 (code 512 decides the same with the input
at both ends of the range) from transitions that lie beyond the search, and
says on which side. It exits non-zero when a carry steps more than 1.5 LSB,
because that code stays wider than 1.5 LSB whatever the weights, which is
more DNL than the 0.5 LSB of dnl_msb. A negative carry step only makes the raw
codes non-monotonic, which the weights correct, so it gives a note. Bit 8 at
260 units gives a carry of 5 LSB into bit 8, which fails, and -3 LSB into
bit 9, which is noted.

    python3 calibration/weights.py --parameters tests/cases/planted_weights.txt

## Documents

- `doc/datasheet.rst`: pins, timing, DAC-force protocol, every row at every corner, budgets and plots.
- `doc/design_review.rst`: the review of the plan, with the test or run that covers each finding.
- `doc/failures.rst`: design failures met so far, with cause and fix.
- `doc/crossings.rst`: every block at the crossings of the specification's ranges.
