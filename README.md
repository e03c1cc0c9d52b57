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
 vin ───────────────────────────────┐
                                    v
 vrefh,vrefl ─> refinv ─> reffilt ─> refbuf ─> scin ─> preamp ─> oos ─> preamp ─> oos ─> strongarm ─> dout
                 ^ pwm                ^ vbp_h   ^ ph1,ph2,smp             ^ rst2            ^ rst3      ^ latch
 ibias ─> bias ─────────────────────────┘       lshv x5 (3.3 V) <──────── skimpass_ctrl (400 MHz) <─ dout
```

The input is a cross-coupled pair of 150 fF capacitors with bottom-plate
sampling. One side tracks the signal and then takes the reference, the other
the reverse, so the preamplifier sees twice the difference and no common-mode
step at any code. Two resistor-loaded preamplifiers store their own output
offsets on the coupling capacitors of the next stage, and a StrongARM latch
with an SR output decides. The reference is the duty cycle of a 400 MHz stream
whose 256-cycle period is cut into 16 segments, filtered by two rhigh and
cap_cmim poles near 40 kHz and buffered by a PMOS-input Miller amplifier.

## Results

Every figure below is from one clean-clone run of `.ci/run` on commit f3e89a8,
which runs `signoff run signoff/core.toml` and `signoff run
signoff/skimpass.toml`. Both end in `SIGNOFF PASS`. The comparator core (scin
to strongarm) is simulated from the capacitance-only extraction of its drawn
layout in every row that uses it. The level shifters, bias and reference are
simulated from their schematics with estimated wire loads. The model rows come
from the real-number model with its parameters from transistor runs at the same
corner, and the controller rows from its RTL or its routed netlist. The corners
are tt (1.2 V, 3.3 V, 27 C), ss_cold (1.08 V, 3.0 V, -40 C, resistors and
capacitors wcs) and ff_hot (1.32 V, 3.6 V, 125 C, bcs). `signoff/pending` holds
no open item.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Proof capture, stored bits unlike the ideal comparison (`function`, `function_tt`) | 0 | 0 | 0 | 0 | whole circuit with the controller, extracted core |
| Effective aperture after the smp edge (project row `proof_aperture`) | 3 to 9 ns | 6.0 ns | 6.0 ns | 6.25 ns | same runs |
| Offset after storage, sigma of 30 seeds (`offset`) | 1.2 mV | 0.256 mV (mean +1.66) | 0.194 mV (mean +1.35) | 0.379 mV (mean +2.00) | extracted core |
| Offset without storage, sigma of 30 seeds (`offset_before`, reported) | none | 3.05 mV | 3.03 mV | 3.08 mV | extracted core |
| Input-referred noise, estimate (`noise`) | 0.5 mV rms | 0.297 | 0.250 | 0.365 | extracted core, schematic buffer |
| Noise, stretch (`noise_stretch`) | 0.35 mV rms | met | met | missed (0.365) | same runs |
| Decision at 1 mV after full scale (`decision`, both configurations) | 2 ns | 0.50 ns | 0.72 ns | 0.38 ns | extracted core |
| Wrong or unresolved decisions (`decision_errors`) | 0 | 0 | 0 | 0 | extracted core |
| Switch gate while vdd is absent (`startup`) | 0.3 V | 0.072 V | 0.086 V | 0.057 V | schematic |
| Reference ripple at code 128 (`ripple`) | 0.8 mV p-p | 0.028 | 0.015 | 0.010 | schematic |
| One-code step settled to 1/4 LSB (`step`) | 30 us | 12.0 us | 19.2 us | 6.5 us | schematic |
| Buffer phase margin (`stability`) | 60 deg | 70.4 | 73.9 | 64.8 | schematic |
| Least switch overdrive (project row `switch_overdrive`) | 0.3 V | 1.48 V | 1.08 V | 1.89 V | extracted core |
| Power at tt (`power`) | 2.0 mW | 1.515 mW: analog 0.636 (vdd 0.206, vddh 0.429), controller 0.879 | | | whole circuit with the extracted core, and the routed controller with the activity of a capture |
| INL of a slow-ramp capture (`inl`) | 1 LSB | 0.48 | 0.79 | 0.48 | model |
| Model trip against transistor trip at code 128 (`model_trip`) | 0.3 LSB | 0.014 | 0.055 | 0.077 | model against extracted core and schematic reference |
| SNDR of a -1 dBFS sine capture (`sndr`, stretch) | 46 dB | 48.5 | 48.9 | 48.0 | model |
| Points moved in a capture repeated after a full capture (project row `model_repeat`) | 0 | 0 | 0 | 0 | model |
| Logic bench failures (`logic_bench`) | 0 | 0 | | | RTL and model in Verilator |
| Unknown outputs after reset (`logic_reset`) | 0 | 0 | | | RTL in Icarus |
| Setup slack, worst of the slow and fast corners with 5 % derate (`flow_setup`) | 0 ns | +0.060 ns (slow) | | | routed controller |
| Hold slack, same (`flow_hold`) | 0 ns | +0.067 ns (fast) | | | routed controller |
| Route violations (`flow_route`) | 0 | 0 | | | routed controller |
| Controller start case (project row `ctrl_start_case`) | 0 failures | 0 | | | RTL in Icarus |
| Core DRC errors, LVS (`signoff/core.toml`) | 0, match | 0, match | | | drawn core |

The planted faults are all caught: the refbuf Miller capacitor drawn 2 um
wide fails `stability` (-5.6 deg), the preamplifier dummy on the tail track
fails the core's LVS, R1 of the filter drawn ten times too long fails `inl`
(10.6 LSB at ss_cold), and the memory's clock gate without its clear fails
`logic_bench` (114 failures).

The sign-off table labels the rows of `signoff/skimpass.toml` "on the
schematic", because each of those benches also simulates schematic cells (the
bias and the reference). The netlist column above says which netlist each row
takes for the core. The benches print it too ("core from its extracted
layout").

The noise is an estimate from `.noise` and sampled kT/C, with the operating
point of each state set at the end of track. Its largest term is the reference
buffer (0.214, 0.187 and 0.245 mV). The stretch row of 0.35 mV is met at tt and
ss_cold and missed at ff_hot (0.365 mV) after three recorded attempts on the
buffer. alpha, the share of the sampled difference that reaches the first
preamplifier, is 0.826, 0.830 and 0.821 on the extracted core.

The core benches drive vref from the IP's own bias and reference, so the kick
that vref still carries at the latch edge (1.8 to 2.7 mV in the proof) is part
of the measured trip. The trip found by the decision bench at codes 0, 128 and
255 is 1.78, 1.59 and 1.41 mV at tt (1.47 to 1.09 mV at ss_cold, 2.03 to
1.72 mV at ff_hot), and the proof's ramps give 1.4, 1.4 and 2.1 mV at their
coarser 0.7 mV resolution. vref at the smp edges lies within 0.15, 0.43 and
0.41 mV of the code level.

![Proof capture at tt](doc/proof_tt.png)

The proof plot shows vin at the sampler (with the kicks of each track start)
and the bit stored at each of the 16 points for the three preset codes. The
step plot shows the reference settling from code 128 to 129 at ss_cold. Both
are drawn by `make plots` (`tools/plots.py`) from the CI run above, with the
extracted core. The same command draws the model's INL and sine spectrum and
the offset histogram, which `doc/datasheet.rst` shows with the model, the
controller and the timing of a capture.

![Reference step at ss_cold](doc/step_ss_cold.png)

## Drawn core

The comparator core is drawn by one Magic script, `layout/core.tcl`, with the
kit's device generators. Its area is 8064 um^2 and its extraction adds
245.5 fF of wiring (`signoff run signoff/core.toml`).

![Comparator core layout](doc/core_layout.png)

From left to right: the sampling array, the first preamplifier and its storage
capacitors, the second preamplifier and its storage capacitors, and the
StrongARM latch. Each 150 fF sampling capacitor is four units in a
common-centroid array (ABBA over BAAB) inside a ring of dummy units, with the
top plates (TopMetal1) on the comparator side and strapped on TopMetal2 over
the array. Each top plate carries about 15 fF of wiring. The first
preamplifier's pair is common-centroid with dummies at both ends, and the
second preamplifier's pair and the latch's pair are interdigitated with
dummies. The load resistors of each preamplifier are interdigitated, and the
two storage capacitors of each stage sit side by side. The leaf schematics
follow the drawn units, so LVS compares like with like.

The crossings of the specification's ranges (slow transistors with fast
passives, fast and slow at low supply in the heat, fast and cold at high
supply) are run outside CI by `make crossings`. Every row held at every
crossing, as `doc/crossings.rst` records.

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
OpenSTA (`sta`), Python 3 with pytest and matplotlib (`.ci/run` installs both),
and the sign-off command `signoff`. It judges every figure
against the locked limits in `signoff/skimpass.limits.toml` and
`signoff/core.limits.toml`. Only a run whose last line reads `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

Run the proof capture at the typical corner. It netlists the cells, compiles
the controller and prints the stored bits of each code against the ideal ones:

```
make
```

Draw the core and write `build/layout/core.gds`:

```
make layout
```

Take the controller through the stock flow to its routed design in
`build/flow` (about 6 minutes on two cores):

```
make flow
```

Run what CI runs (the netlists, the layout, the flow and the Python tests side
by side, then the drawn core's DRC, LVS, extraction and decision, and the whole
sign-off at every corner, with mismatch and the planted faults):

```
make test
```

Run the shortest bench of each block at the four crossings (about 15 minutes on
two cores, outside CI), and redraw the document plots from the last sign-off
run:

```
make crossings
make plots
```

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells and their symbols |
| `layout/` | Magic script of the core, its EXTBlock step and its picture |
| `spice/` | upper levels: `core`, `reference`, `skimpass` |
| `rtl/` | controller `skimpass_ctrl` in SystemVerilog |
| `model/` | real-number model of the reference and the comparator around the controller, and its capture testbench |
| `flow/` | the controller's configuration, constraints and script for the stock OpenROAD flow |
| `benches/` | ngspice decks, command benches and the d_cosim wrapper of the controller |
| `tools/` | measurements that the benches use (aperture, settling, decisions, trip search, noise sum) |
| `tests/` | pytest tests of the measurements, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `crossings/` | configuration of the crossing runs, outside CI |
| `doc/` | datasheet, design review, design failures and crossings |
