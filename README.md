# skimpass

skimpass is an 8-bit multi-pass waveform digitizer for the IHP SG13G2 process. It
is built-in self-test IP for a mixed-signal chip, and it captures a repetitive
on-chip waveform at 20 MS/s through one sampled comparator. The chip drives a
periodic stimulus. In each stimulus period (one pass) the reference holds one
level, and the comparator decides every sample point against it, one point each
50 ns. The controller steps the level down one code per pass, and a point's code
is the level at which its stored bit turns from 0 to 1. Full scale is 0.2 to
1.0 V, so 1 LSB is 3.125 mV.

```
 vin ──────────────────────────────────────────┐
                                               v
 vrefh,vrefl ─> pwmdrv ─> refinv ─> reffilt ─> refbuf ─> scin ─> preamp ─> oos ─> preamp ─> oos ─> strongarm ─> dout
                 ^ pwm                          ^ vbp_h   ^ ph1,ph2,smp             ^ rst2            ^ rst3      ^ latch
 ibias ─> bias ─────────────────────────────────┘       lshv x5 (3.3 V) <──────── skimpass_ctrl (400 MHz) <─ dout
```

The input is a cross-coupled pair of 150 fF capacitors with bottom-plate
sampling. One side tracks the signal and then takes the reference, the other
the reverse, so the preamplifier sees twice the difference and no common-mode
step at any code. Two resistor-loaded preamplifiers store their own output
offsets on the coupling capacitors of the next stage, and a StrongARM latch
with an SR output decides. The reference is the duty cycle of a 400 MHz stream
whose 256-cycle period is cut into 16 segments. A two-inverter driver
(pwmdrv) with matched rising and falling delays drives the reference inverter,
whose output is filtered by two rhigh and cap_cmim poles near 40 kHz and
buffered by a PMOS-input Miller amplifier.

Every analog block is drawn in Magic and simulated from its extraction: the
comparator core, the reference (pwmdrv, refinv, reffilt and refbuf as one
cell), the bias cell and the level shifter, which is placed five times.

## Results

Every figure below is from one clean-clone run of `.ci/run` with an empty HOME
on commit e2d1dc2, which runs `signoff run` on `signoff/core.toml`,
`signoff/reference.toml`, `signoff/lshv.toml` and `signoff/skimpass.toml`. All
four ended in `SIGNOFF PASS`, the planted faults included, and
`signoff/pending` holds no open item. Each cell is simulated from the capacitance-only extraction of its
drawn layout in every row that uses it, and only the routes between the cells
keep estimated wire loads (`spice/skimpass.spice`). The model rows come from
the real-number model with its parameters from transistor runs at the same
corner, and the controller rows from its RTL or its routed netlist. The
corners are tt (1.2 V, 3.3 V, 27 C), ss_cold (1.08 V, 3.0 V, -40 C, resistors
and capacitors wcs) and ff_hot (1.32 V, 3.6 V, 125 C, bcs).

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Proof capture, stored bits unlike the ideal comparison (`function`, `function_tt`) | 0 | 0 | 0 | 0 | whole circuit, extracted cells, controller in d_cosim |
| Effective aperture after the smp edge (project row `proof_aperture`) | 3 to 9 ns | 6.0 ns | 6.25 ns | 6.25 ns | same runs |
| Phase and latch edges off the 400 MHz grid (project rows `proof_edges`, `power_edges`) | 0 | 0 (23 time reversals) | 0 (37) | 0 (9) | same runs and the power run (0, 5 reversals) |
| Offset after storage, sigma of 30 seeds (`offset`) | 1.2 mV | 0.264 mV | 0.187 mV | 0.407 mV | extracted cells |
| Offset without storage, sigma of 30 seeds (`offset_before`, reported) | none | 3.06 mV | 3.03 mV | 3.10 mV | extracted cells |
| Input-referred noise, estimate (`noise`) | 0.5 mV rms | 0.291 | 0.245 | 0.357 | extracted cells |
| Noise, stretch (`noise_stretch`) | 0.35 mV rms | met | met | missed (0.357) | same runs |
| Decision at 1 mV effective overdrive after full scale (`decision`, in `core` and `skimpass`) | 2 ns | 0.49 ns | 0.74 ns | 0.38 ns | extracted cells |
| Wrong or unresolved decisions (`decision_errors`) | 0 | 0 | 0 | 0 | extracted cells |
| Storage-node coupling, worst pair difference (project row `storage_coupling`) | 0.2 fF | 0.039 | 0.039 | 0.039 | extracted core |
| Switch gate while vdd is absent (`startup`, in `lshv` and `skimpass`) | 0.3 V | 0.136 V | 0.156 V | 0.113 V | extracted level shifter |
| Non-overlap of ph1 and ph2 at the switch gates (project row `nonoverlap`) | 1 ns | 1.81 ns | 1.80 ns | 1.76 ns | five extracted level shifters |
| Reference ripple at code 128 (`ripple`, in `reference`) | 0.8 mV p-p | 0.013 | 0.019 | 0.028 | extracted reference and bias |
| Reference ripple at code 128 (`ripple`, in `skimpass`) | 0.8 mV p-p | 0.030 | 0.011 | 0.027 | same cells, kit buffer from its plain netlist |
| One-code step settled to 1/4 LSB (`step`) | 30 us | 12.1 us | 19.6 us | 6.3 us | extracted reference and bias |
| Buffer phase margin (`stability`, locked in `skimpass`, project row in `reference`) | 60 deg | 69.1 | 72.5 | 63.6 | extracted reference and bias |
| Reference level error at codes 0, 8, 16, 128, 240, 255 (project row `level_error`) | 0.3 LSB | 0.19 | 0.06 | 0.24 | extracted reference and bias |
| pwm driver, rising less falling delay (project row `pwm_delay_match`) | 10 ps | 1.2 ps | 0.5 ps | 1.9 ps | extracted reference |
| Least switch overdrive (project row `switch_overdrive`) | 0.3 V | 1.48 V | 1.08 V | 1.89 V | extracted cells |
| Power at tt (`power`) | 2.0 mW | 1.542 mW: analog 0.662 (vdd 0.209, vddh 0.453), controller 0.879 | | | whole circuit with extracted cells, and the routed controller with the activity of a capture |
| INL of a slow-ramp capture, 0.05 LSB a sample (`inl`) | 1 LSB | 0.19 | 0.18 | 0.34 | model |
| DNL of the same capture (printed) | none | 0.15 | 0.15 | 0.20 | model |
| Model trip against transistor trip at codes 64 and 192 (`model_trip`) | 0.3 LSB | 0.047 | 0.067 | 0.045 | model against extracted cells |
| SNDR of a -1 dBFS sine capture (`sndr`, stretch) | 46 dB | 48.3 | 48.6 | 48.2 | model |
| Points moved in a capture repeated after a full capture (project row `model_repeat`) | 0 | 0 | 0 | 0 | model |
| Logic bench failures (`logic_bench`) | 0 | 0 | | | RTL and model in Verilator |
| Unknown outputs after reset (`logic_reset`) | 0 | 0 | | | RTL in Icarus |
| Setup slack, worst of the slow and fast corners with 5 % derate (`flow_setup`) | 0 ns | +0.060 ns (slow) | | | routed controller |
| Hold slack, same (`flow_hold`) | 0 ns | +0.067 ns (fast) | | | routed controller |
| Route violations (`flow_route`) | 0 | 0 | | | routed controller |
| Controller start case (project row `ctrl_start_case`) | 0 failures | 0 | | | RTL in Icarus |
| DRC errors, LVS (`core`, `reference`, `lshv`) | 0, match | 0, match | | | drawn cells |

The planted faults are caught as follows. The refbuf Miller capacitor drawn
2 um wide (schematic and layout) fails `stability` (-4.8, -4.7 and -5.2 deg at
tt, ss_cold and ff_hot), the preamplifier dummy on the tail track fails the
core's LVS, and the memory's clock gate without its clear fails `logic_bench`
(114 failures). The comparator model with its offset applied with the wrong
sign fails `model_trip` at every corner (0.51, 0.43 and 0.52 LSB). R1 of the
filter drawn ten times too long (schematic and layout) moves the model's
filter poles, and its INL reads 0.98, 1.83 and 0.38 LSB, so it fails `inl` at
ss_cold. Its runs converge on the first try at every corner.

The sign-off tables label the plain decks of `signoff/skimpass.toml`
(startup, ripple, step, stability) "on the schematic", because signoff takes
the kit's standard cells that those decks use from their plain netlists
there. The cells of the IP are the extracted ones in every row, as the netlist
column of each run shows. The two ripple rows differ only in that: the kit
buffer that stands for the controller's pwm output is the kit's extracted
layout in `signoff/reference.toml` and its plain netlist in
`signoff/skimpass.toml`.

The noise is an estimate from `.noise` and sampled kT/C, with the operating
point of each state set at the end of track. Its largest term is the reference
buffer (0.209, 0.183 and 0.240 mV). The stretch row of 0.35 mV is met at tt and
ss_cold and missed at ff_hot (0.357 mV), as it was before the blocks were drawn
(0.365 mV, after three recorded attempts on the buffer). alpha, the share of
the sampled difference that reaches the first preamplifier, is 0.826, 0.829 and
0.821.

The core benches drive vref from the IP's own bias and reference. The trip
found by the decision bench at codes 0, 128 and 255 is 1.82, 1.63 and 1.44 mV
at tt against vref at the quiet tick (1.50 to 1.07 mV at ss_cold, 2.07 to
1.75 mV at ff_hot), and the mean trip of the 30 offset seeds is 1.71, 1.36 and
2.06 mV. Each counted 1 mV point of the decision bench lies within 1.0 +-
0.1 mV of the trip against vref at its own smp and latch edges (-1.011 to
+1.022 mV), and the bench prints that effective overdrive for every decision.

The model's pulse-edge error EDGE is -12.6, +2.9 and -13.8 ps at tt, ss_cold and
ff_hot, fitted to the inverter's mean on the reference and bias alone. The
comparator offset OFFSET_V (0.72, 0.56 and 0.88 mV) comes from the code-128
search, and `model_trip` compares at codes 64 and 192, which no fit uses:
there the transistors trip at 401.65 and 801.46 mV at tt and the model at
401.51 and 801.38 mV.

![Proof capture at tt](doc/proof_tt.png)

The proof plot shows vin at the sampler (with the kicks of each track start)
and the bit stored at each of the 16 points for the three preset codes. The
step plot shows the reference settling from code 128 to 129 at ss_cold. Both
are drawn by `make plots` (`tools/plots.py`) from the CI run above. The same
command draws the model's INL and DNL and sine spectrum and the offset
histogram, which `doc/datasheet.rst` shows with the model, the controller and
the timing of a capture.

![Reference step at ss_cold](doc/step_ss_cold.png)

## Drawn cells

Each cell is drawn by one Magic script in `layout/` with the kit's device
generators and the shared primitives of `layout/draw.tcl`. `make layout`
writes `build/layout/CELL.gds`, and `layout/extblock.py` then adds EXTBlock
over every resistor body and nSD over every rhigh, which Magic leaves out. The
leaf schematics follow the drawn units, so LVS compares like with like.

| Cell | Size | Area | Wiring of its extraction | Configuration |
|---|---|---|---|---|
| `core` | 179.6 x 44.9 um | 8,064 um^2 | 268.6 fF | `signoff/core.toml` |
| `reference` | 145.0 x 140.1 um | 20,314 um^2 | 494.8 fF | `signoff/reference.toml` |
| `bias` | 120.4 x 40.1 um | 4,828 um^2 | 84.1 fF | `signoff/reference.toml` |
| `lshv` | 26.0 x 12.5 um | 325 um^2, placed five times | 33.3 fF | `signoff/lshv.toml` |
| IP, sum of the cells | | 34,831 um^2 (0.035 mm^2) | | |

The sum leaves out the routes between the cells, which are not drawn. It is
above the plan's target of 0.03 mm^2, mostly because of the reference, whose
15 cap_cmim units (10 pF, 2 pF, the 2 pF decoupling and the Miller capacitor)
and a row of 22 rhigh segments take twice their device area.

![Drawn cells](doc/cells_layout.png)

The core holds the sampling array, the first preamplifier and its storage
capacitors, the second preamplifier and its storage capacitors, and the
StrongARM latch, from left to right. Each 150 fF sampling capacitor is four
units in a common-centroid array (ABBA over BAAB) inside a ring of dummy
units. The input pairs of both preamplifiers and of the latch are
common-centroid (ABBA) with dummies at both ends. Each pair of storage nodes
runs between two grounded metal3 shields, so that no bias or reset line
couples to one node of a pair more than 0.04 fF beyond the other.

The reference holds pwmdrv and refinv on the left, with the inverter rails on
1.2 um buses, one row of rhigh segments for R1 (4 segments) and R2 (16) with
dummy segments at both ends, and the buffer on the right. The buffer's input
pair is common-centroid between dummies, its NMOS mirror interdigitated, and
the zero resistor and Miller capacitor sit beside the output stage. The
capacitor array sits above on a grounded Metal5 sheet, with C1's ten units in
rows of their own behind a grounded TopMetal1 guard, so that the first filter
node couples under 0.02 fF to vref. The extraction shows no capacitance from
pwm, the driver's output or the inverter output onto the buffer's input.

The bias cell holds its NMOS and PMOS mirror rows with dummies at both ends,
the hv cascode and the hv PMOS diode in wells of their own, and each
reset-voltage diode and rhigh beside its capacitor. The level shifter is one
compact row of NMOS under a row of PMOS, with the lv input inverter in its own
well at the left edge.

The crossings of the specification's ranges (slow transistors with fast
passives, fast and slow at low supply in the heat, fast and cold at high
supply) are run outside CI by `make crossings`, with the model's level runs
and the proof at code 129 among them. `doc/crossings.rst` records every
figure.

## CI time

The e2d1dc2 run took 42 minutes on 8 cores. The three cell sign-offs took 4
to 6 minutes beside the flow, and the whole circuit's took 33 minutes once the
flow was done, 9 minutes after the start: 26 minutes for its rows and 7 for
its planted faults. This is within the 45 minutes that CI may take and above
the 30 minutes aimed at. A later schedule built the flow under a lock beside
every sign-off, so that the whole circuit's started at once. Its clean-clone
run on commit c1bcc97 took 45.7 minutes with the same figures, because the
whole circuit's rows then took 34 minutes in place of 26 beside the cell
sign-offs and the flow, so the schedule of e2d1dc2 is kept.

| Bench | Runs | CPU time of each, s | Elapsed of each, s |
|---|---|---|---|
| `offset` | 90 | 37 to 56 for the search, 2 to 15 without storage | 41 to 151 |
| `proof` | 15 (5 a corner, side by side) | 154 to 187 | 403 to 444 a corner |
| `decision` in `skimpass` and `core` | 6 (3 codes side by side) | 276 to 342 for the three codes | 182 to 245 |
| `model` | 3, and 6 in the model faults | 352 to 423 for the block runs, 53 for the model's build, 25 to 30 for the captures | 246 to 275 |
| `step` (deck) | 3 | | 452 to 499 |
| `power` | 1 | | 278 |
| `startup` (deck) in `skimpass` and `lshv` | 6 | | 82 to 130 |
| `ripple` (deck) in `skimpass` and `reference` | 6 | | 46 to 107 |
| `nonoverlap`, `pwmdrv`, `reflevel` | 3 each | | 77 to 126, 59 to 77, 18 to 25 |
| `noise`, `overdrive`, `stability`, `logic`, `flow`, `ctrl_cases` | | | under 50 each |

Against the 81 to 99 minutes of the runs before, the trip searches take six
decisions after their settling point (five in the offset search), the offset
search holds pwm at the level, the decision runs take a 0.5 ns step, the
proof's ramps cover 2.25 to 9.75 ns in 16 points, and the model bench takes the
static level error from the reference and bias alone and the buffer and kick
terms from three points of the whole circuit. The planted long R1 converges on
its first try, and the model fault is caught with margin at every corner.

## Operating conditions

| Quantity | Value |
|---|---|
| vdd | 1.2 V (1.08 to 1.32 V) |
| vddh | 3.3 V (3.0 to 3.6 V) |
| vrefh, vrefl | 1.0 V and 0.2 V bench rails |
| ibias | 10 uA into the ibias pin |
| vin source | at most 1 kOhm; it must deliver up to about 100 fC at each track start and settle it within 30 ns |
| Temperature | -40 to 125 C |
| Clock | 400 MHz, 20 ticks a point (20 MS/s) |
| vdd switch-off | no faster than 100 ns from vdd to 0 while vddh stays up (a 10 ns fall leaves a switch gate high for about 5 ns at ss_cold) |

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` by default), ngspice
with XSPICE and d_cosim, xschem, Icarus Verilog, Verilator 5, Magic, netgen,
KLayout with its Python module in `$PYTHON_EXE`, the OpenROAD flow scripts
under `$FLOW_HOME` (`/opt/orfs/flow` by default) with their Yosys and OpenROAD,
OpenSTA (`sta`), Python 3 with its `venv` module, and the sign-off command
`signoff`. `.ci/run` makes a virtual environment in `build/venv`, installs
pytest and matplotlib into it and puts it first on `PATH`, so that every Python
step and command bench runs from it. Do the same before you run the targets
below by hand:

```
python3 -m venv build/venv
build/venv/bin/python -m pip install pytest matplotlib
export PATH=$PWD/build/venv/bin:$PATH
```

`signoff` judges every figure against the locked limits in
`signoff/skimpass.limits.toml`, `signoff/core.limits.toml`,
`signoff/reference.limits.toml` and `signoff/lshv.limits.toml`. Only a run
whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failure is on the pending list.

Run the proof capture at the typical corner. It netlists the cells, compiles
the controller and prints the stored bits of each code against the ideal ones:

```
make
```

Draw the four cells and write `build/layout/CELL.gds`, then draw the sheet of
the drawn cells and the core's picture for the documents:

```
make layout
make sheet
```

Take the controller through the stock flow to its routed design in
`build/flow` (about 6 minutes on two cores):

```
make flow
```

Run what CI runs: the netlists, the layouts and the Python tests, then every
sign-off side by side. The sign-offs of the core, the reference and the level
shifter (DRC, LVS, extraction and their rows) start at once, beside the flow,
and the whole sign-off at every corner, with mismatch and the planted faults,
starts when the flow is done. Each log is printed whole when its sign-off
ends, with its time:

```
make test
```

Run the shortest bench of each block at the four crossings (outside CI, the
crossings side by side), and redraw the document plots from the last sign-off
run:

```
make crossings
make plots
```

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells and their symbols |
| `layout/` | Magic scripts of the four drawn cells, their shared primitives, the EXTBlock and nSD step, and the sheet of the drawn cells |
| `spice/` | upper levels: `core`, `reference`, `skimpass` |
| `rtl/` | controller `skimpass_ctrl` in SystemVerilog |
| `model/` | real-number model of the reference and the comparator around the controller, and its capture testbench |
| `flow/` | the controller's configuration, constraints and script for the stock OpenROAD flow |
| `benches/` | ngspice decks, command benches and the d_cosim wrapper of the controller |
| `tools/` | measurements that the benches use (aperture, settling, decisions, trip search, noise sum, phase edges, storage coupling) |
| `tests/` | pytest tests of the measurements, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `crossings/` | configuration of the crossing runs, outside CI |
| `doc/` | datasheet, design review, design failures and crossings |
