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

Every figure below is from `signoff run signoff/skimpass.toml` on the
schematics with estimated wire loads (no block is drawn yet), at the corner
named. The corners are tt (1.2 V, 3.3 V, 27 C), ss_cold (1.08 V, 3.0 V, -40 C,
resistors and capacitors wcs) and ff_hot (1.32 V, 3.6 V, 125 C, bcs). Rows
still open are listed in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Proof capture, stored bits unlike the ideal comparison (`function`, `function_tt`) | 0 | 0 | 0 | 0 | schematic, whole circuit with the controller |
| Effective aperture after the smp edge (project row `proof_aperture`) | 3 to 9 ns | 6.25 ns | 6.5 ns | 6.25 ns | schematic, vernier ramps |
| Offset after storage, sigma of 30 seeds (`offset`) | 1.2 mV | 0.27 mV (mean +0.38) | 0.22 mV (mean +0.24) | 0.38 mV (mean +0.42) | schematic core (the layout is not drawn yet) |
| Offset without storage, sigma of 30 seeds (`offset_before`, reported) | none | 2.75 mV | 5.24 mV | 2.31 mV | schematic, preamplifiers only (latch not included) |
| Input-referred noise, estimate (`noise`) | 0.5 mV rms | 0.339 | 0.364 | 0.397 | schematic, .noise plus kT/C |
| Decision at 1 mV after full scale (`decision`) | 2 ns | 0.42 ns | 0.62 ns | 0.32 ns | schematic core |
| Wrong or unresolved decisions (`decision_errors`) | 0 | 0 | 0 | 0 | schematic core |
| Switch gate while vdd is absent (`startup`) | 0.3 V | 0.072 V | 0.086 V | 0.057 V | schematic |
| Reference ripple at code 128 (`ripple`) | 0.8 mV p-p | 0.027 | 0.015 | 0.010 | schematic |
| One-code step settled to 1/4 LSB (`step`) | 30 us | 12.0 us | 19.0 us | 6.5 us | schematic |
| Buffer phase margin (`stability`) | 60 deg | 77.5 | 81.5 | 71.7 | schematic |
| Least switch overdrive (project row `switch_overdrive`) | 0.3 V | 1.48 V | 1.08 V | 1.89 V | schematic |
| Power at tt (`power`) | 2.0 mW | analog share 0.64 mW (0.21 mW on vdd, 0.43 mW on vddh); the controller is not synthesized, so no total | | | schematic, open |
| Controller start case (project row `ctrl_start_case`) | 0 failures | 0 | | | RTL in Icarus |

The model rows (INL, model trip agreement, SNDR), the logic bench and reset
test, and the controller's flow rows are not built yet and stand in
`signoff/pending`. The stretch row of 0.35 mV noise is missed at ss_cold
(0.364 mV) and ff_hot (0.397 mV). The noise figure is an estimate from
`.noise` and sampled kT/C. It counts the noise held on both offset-storage
capacitors, although the second storage removes most of what the first one
holds, so it errs high.

![Proof capture at tt](doc/proof_tt.png)

The proof plot shows vin at the sampler (with the kicks of each track start)
and the bit stored at each of the 16 points for the three preset codes. The
step plot shows the reference settling from code 128 to 129 at ss_cold. Both
are drawn by `make plots` (`tools/plots.py`) from the sign-off run above.

![Reference step at ss_cold](doc/step_ss_cold.png)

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
with XSPICE and d_cosim, xschem, Icarus Verilog, Python 3 with pytest, and the
sign-off command `signoff`, which judges every figure against the locked limits
in `signoff/skimpass.limits.toml`. Only a run whose last line reads
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the
pending list.

Run the proof capture at the typical corner. It netlists the cells, compiles
the controller and prints the stored bits of each code against the ideal ones:

```
make
```

Run what CI runs (the whole sign-off at every corner, with mismatch, the
planted fault and the Python tests):

```
make test
```

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells and their symbols |
| `spice/` | upper levels: `core`, `reference`, `skimpass` |
| `rtl/` | controller `skimpass_ctrl` in SystemVerilog |
| `benches/` | ngspice decks, command benches and the d_cosim wrapper of the controller |
| `tools/` | measurements that the benches use (aperture, settling, decisions, noise sum) |
| `tests/` | pytest tests of the measurements, and planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review and design failures |
