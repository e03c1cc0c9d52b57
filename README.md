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

RESULTS_TABLE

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
