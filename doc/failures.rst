Design failures
===============

Each entry is a failure met while the design was built, with its cause and the
fix that is now in the design. The figures come from simulations run while each
block was designed, at tt unless a corner is named, and are not repeated by CI.
They are from schematics, except the entries of the core layout and of the
benches run on it, which come from the extracted core. The noise estimates of
the refbuf attempts were taken on an earlier extraction of the core with the
noise bench of that time.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Block
     - Failure and cause
     - Fix
   * - strongarm
     - A +6 mV latch input was decided wrong after a 0 decision. The SR latch
       sat directly on the StrongARM's latch nodes and loaded them unequally,
       depending on the state it held.
     - Both latch nodes are buffered by equal inverters, and a NOR SR latch
       sits behind them.
   * - preamp
     - The gain fell to 1.7 at 0.8 V input common mode at ss_cold. With about
       115 uA of tail current and 12.5 kOhm loads, the output common mode was
       0.38 V and the input pair went into triode.
     - A 28 um tail (about 75 uA) and 13.5 kOhm loads.
   * - refbuf
     - The open-loop gain at 0.2 V output was only 58 to 63 dB. The second
       stage was in moderate inversion, and at ff_hot its saturation voltage
       (0.21 V) exceeded its 0.2 V drain voltage.
     - The second stage is 256 um by 1 um (saturation voltage 0.13 to 0.16 V),
       and the pair and loads are longer.
   * - refbuf
     - A 0 V probe source in the feedback wire made the loop breakable from a
       testbench, but left an ideal source inside the block.
     - The probe was removed. The stability bench takes the loop gain from the
       closed-loop response as H / (1 - H), which is exact for unity feedback.
   * - lshv
     - After a fast vdd fall the output stayed high for about 7 ns, because
       the weak vdd detector drove the output gates directly.
     - A low-trip inverter and a second inverter make a sharp loss signal,
       and a stronger NMOS forces the latch. The output now stays high for
       4.5 ns after a 10 ns vdd fall at ss_cold and not at all after a 100 ns
       fall.
   * - bias
     - Branch currents moved by 22 % across corners with a short 1 um by 1 um
       mirror unit taking a quarter of the reference current.
     - A long 2 um by 4 um unit keeps them within 7 %.
   * - bias
     - vcm rose at ff_hot instead of falling, because a long NMOS diode alone
       ran in strong inversion.
     - A moderate-inversion diode with a small rhigh in series.
   * - reference benches
     - The ripple measurement read 0.19 mV peak to peak from drift. The pwm
       pattern began at the start of a high half-period, so the first filter
       node sat 0.9 mV off its preset level and decayed through the window.
     - The pattern starts halfway into a half-period, and the filter is preset
       from the measured mean.
   * - reference benches
     - A deck's own ``.param vddh=3.3`` came after the corner's value and
       silently ran every corner at 3.3 V.
     - The decks define no supply parameters.
   * - proof bench
     - vref fell by 200 mV in the first 4 ns of the whole-circuit run. The
       preset held the buffer output with ``.ic`` as well as the filter nodes,
       so the operating point put the buffer's inner nodes out of balance.
     - Only the two filter nodes are preset. The buffer finds its own
       operating point.
   * - whole-circuit benches
     - A 1 us run of the whole circuit took about 6 CPU minutes, above the
       5-minute bound for one run. The analog 400 MHz clock and its buffer
       forced a time-step cut at every edge.
     - The controller's clock is a digital oscillator inside the event
       simulation, which reaches no analog node. The controller's outputs
       still reach the IP through kit standard cells. A run now takes about
       1.5 to 2.5 CPU minutes.
   * - comparator benches
     - A trip search took 7.8 CPU minutes at tt, which made 90 mismatch
       samples far too slow for CI. The global ``reltol=1e-4`` and a 20 ps
       print step forced about 40,000 time points for each microsecond.
     - The core benches use ngspice's default tolerance with Gear integration
       and a 0.2 ns step, and the search uses 8 coarse and 13 fine points. A
       search now takes 57 to 85 CPU seconds. The decision bench keeps a 20 ps
       step for its delay.
   * - offset bench
     - 4 of 90 mismatch samples stopped with no figure. A sample whose trip
       point sat on a coarse step read that step one way in the coarse run and
       the other way in the fine run, so the fine run never crossed.
     - The fine run reaches half a coarse step beyond the bracket on both
       sides.
   * - comparator and proof benches
     - A few runs stopped with "timestep too small", at the bench current's
       node or a supply branch (decision at ss_cold, one mismatch sample).
     - The bench current source has the 1 pF of its pad and line, and a run
       that still stops is run once more at reltol=1e-4, which the log says.
   * - controller
     - After the last sweep point, ``event_valid`` repeated every point while
       idle, because the stale sequencer event was sampled again at each tick 3.
     - ``event_valid`` fires only after a sequencer edge.
   * - controller
     - ``busy`` fell at the last sequencer edge, one clock before the last
       event, so a user that waits for ``busy`` low could lose it.
     - ``busy`` stays high until the last event has been given.
   * - core layout
     - The first DRC run of the drawn core found 77 Metal2 spacing errors
       (M2.b) next to the transistor strips, and minimum-area errors on
       Metal2 to Metal4 (M2.d, M3.d, M4.d). The generator's gate bar
       (``conn_gates 1``) sits on Metal2 beside the source and drain strips,
       and the via pads were smaller than the minimum metal area.
     - The transistors are generated with ``conn_gates 0 viagate 0`` and the
       script draws its own Metal1 gate strap with its via1 0.35 um away.
       Every via pad is sized for the minimum area.
   * - core layout
     - Keeping the generator's gate via beside the script's strap gave via1
       spacing errors (V1.b), and a strap narrower than the via pad left
       Metal1 notches (M1.b).
     - The generator's gate via is off, and the strap is as wide as the via
       pad.
   * - core layout
     - Each sampling top plate carried about 20 fF of wiring (5.2 fF of it
       between topp and topn), so alpha fell towards 0.75. The top plates
       ran as TopMetal2 tracks around the whole array to reset switches at
       its far side. The latch nodes la and lb coupled by 15.9 fF, and the
       first-stage outputs by 9.3 fF, on long parallel runs at minimum
       spacing.
     - The four units of each side are strapped on TopMetal2 over the
       array, and the reset switches sit between the array and the first
       preamplifier. la and lb run on either side of a vss shield. Each top
       plate now carries about 15 fF (3.7 fF between them), la to lb 0.9 fF
       and o1p to o1n 3.3 fF. About 5.7 fF a side is the array itself
       (neighbouring plates and dummies at a 7.5 um pitch).
   * - comparator benches
     - The trip found by the successive approximation scattered by up to
       0.19 mV between identical runs. The node that holds vref for the
       search had no DC path, so the operating point fell back to gmin
       stepping and could land in another state.
     - The hold node has a 1 nS floor. Runs at reltol 1e-3 and 1e-4 then
       agree within 0.3 uV.
   * - comparator benches
     - With vref held once at the start of the search, its drift of about
       -0.24 mV over 400 ns after the preset (ss_cold) widened the search
       bracket to 0.3 mV.
     - vref is held again at the quiet tick of every point, and the search
       runs in vin - vref.
   * - comparator benches
     - An ideal ``sw`` switch in the vref hold stopped the run on "timestep
       too small" when it opened.
     - A current-mode B-source copies vref in its window.
   * - comparator benches
     - On the extracted core, decisions near the trip can settle after the
       2.4 ns window, so the bit read after the window could differ from the
       one that moved vin.
     - The search takes each decision as its bench flip-flop registered it
       (the one that moved vin) and lists the late points.
   * - core layout
     - The extracted core missed the decision row at ss_cold (1.95 ns for a
       1 mV step, 0.63 ns on the schematic) and took 1.2 ns even after full
       scale. The latch was drawn as one 45 um row with every net running its
       full width on Metal3 tracks 0.5 um apart, so la and lb carried 35 to
       37 fF and the SR nodes 26 to 33 fF. The clocked tail device also had
       the tail on its two outer strips.
     - The latch is an NMOS row with each PMOS above the NMOS that shares its
       gate, joined by short Metal2 and Metal4 links, and the tail takes the
       tail device's middle strip. la and lb now carry about 7 fF and the
       decision at ss_cold takes 0.74 ns.
   * - refbuf noise, attempt 1
     - The reference term set the noise estimate (0.256, 0.229 and 0.290 mV
       of the 0.338, 0.365 and 0.393 mV totals at tt, ss_cold and ff_hot, on
       the drawn core), against the stretch row's 0.35 mV. The buffer's
       output noise is thermal (flicker is under 1 % at every device) and
       flat at about 30 nV/rtHz out to about 60 MHz, so its bandwidth sets
       it. M6, the Miller-zero resistor RZ, the input pair and the mirror
       each give 80 to 110 uV at ff_hot. A wider input pair raised the noise
       (its crossover rose), and a longer mirror lowered it by 4 % for 8 deg
       of phase margin.
     - The decoupling capacitor CD grew from 1 to 2 pF. Buffer noise 0.218,
       0.192 and 0.248 mV, estimate 0.314, 0.346 and 0.371 mV, phase margin
       70.3, 73.7 and 64.7 deg. It helped but missed the stretch row at
       ff_hot.
   * - refbuf noise, attempt 2 (kept)
     - The noise of the bias cell's vbp_h line reached the output through the
       tail and output-stage PMOS (MNH of the bias cell alone gave 74 uV at
       ff_hot).
     - RB (rhigh, 162 kOhm at tt) and CB (0.6 pF to vddh) filter the gates of
       MT and M7 above 1.6 MHz. Buffer noise 0.206, 0.181 and 0.233 mV,
       estimate 0.307, 0.341 and 0.362 mV, phase margin 70.4, 73.9 and
       64.8 deg, with no added current. The kick left at the latch edge fell
       from about 8 mV to 2.0 to 2.8 mV on the drawn core. The stretch row is
       still missed at ff_hot.
   * - refbuf noise, attempt 3 (not kept)
     - A 5 uA tail and a 6 kOhm RZ on top of attempt 2 met the stretch row at
       every corner (estimate 0.288, 0.325 and 0.345 mV), but the lower
       crossover (about 8 MHz) recovered the ph1 kick too slowly. vref at the
       smp edge lay 0.9 to 1.66 mV from the level (0.53 LSB at ff_hot),
       against the reference-level budget of 0.3 LSB.
     - Attempt 2 is kept. The noise stretch row stays missed at ff_hot after
       three recorded attempts. The stretch row gates nothing.
   * - noise and offset benches
     - The ph2 operating point of the noise estimate and of the offset
       without storage left the top plates and the storage outputs where
       leakage and gmin put them (0.42 V against a vcm of 0.73 V at
       ss_cold). The first preamplifier then ran near cut-off, the gain to
       the latch read 7.8 at ss_cold against about 23 at tt, the noise
       estimate erred high, and the offset without storage read 8.2 mV
       sigma at ss_cold.
     - Each floating node is held at its end-of-track level (vcm, vcm2 or
       vcm3) through a noiseless 1 GOhm resistor, which is far above the
       capacitors' impedance in the noise band. The gain to the latch now
       reads 31, 44 and 21 at tt, ss_cold and ff_hot.
   * - comparator model
     - In Verilator 5.046 every noise draw of the model was the same
       +6.8 sigma (+2.03 mV at 0.3 mV rms). The gate optimization dropped the
       seed that the noise generator's state was given in its declaration, so
       the xorshift started at 0 and stayed there. A slow-ramp capture read
       codes 1 to 2 low and 199 points more than one code off. Icarus also
       rejected the generator's functions, which took the state as an inout
       argument.
     - The state is seeded in an initial block, and the generator functions
       update the module's state directly. A capture test checks that the
       decisions about the trip are spread by the noise.
   * - model bench, repeat check
     - The first repeat check counted points of a back-to-back capture more
       than one code from the ideal code floor((vin - 0.2 V) / LSB). At
       ss_cold it counted one point although no capture started with the
       reference low, because the trip offset (0.42 LSB), the pulse-edge
       error (0.40 LSB) and the lag of the reference behind the ramp of
       codes (0.42 LSB) add to about 1.2 LSB.
     - Each capture lane repeats its first capture after its last one, which
       ends at code 0, and the check counts the points whose repeated code
       is more than one code from the first.
   * - controller power, first cut
     - The first-cut controller drew 1.474 mW routed at 400 MHz, 1.2 V and
       typical (sequential 1.060, clock tree 0.330, combinational 0.083 mW),
       measured by the ``power`` bench's method on a flow run of that RTL.
       34 registers ran on the 400 MHz clock. With the flow's default clock
       buffers (buf_8 and buf_16) the same RTL drew 1.99 mW.
     - The clock tree is built from sg13g2_buf_1 and buf_2. Only the tick
       counter, the phase registers, start_seen, the duty-cycle position and
       the pwm flop stay on the 400 MHz clock (17 registers). The sequencer
       steps on a clock gated at tick 3, the start settings, pwm code and
       events on a clock gated at a start and at tick 4, the 64-bit memory on
       its own gate only when a bit is set or cleared, and the upper duty
       count on a gate once every 16 cycles. The controller then drew
       1.040 mW (sequential 0.608, clock tree 0.331, combinational 0.100 mW),
       and the IP 1.675 mW at tt.
   * - controller power, gated
     - At 1.040 mW the controller was still above its 0.9 mW budget. The 17
       registers on the 400 MHz clock drew 0.48 mW of it.
     - The tick count is a 2-bit prescaler on the 400 MHz clock and a mod-5
       count on a clock gated when the prescaler is at 3, and the duty-cycle
       position shares the prescaler, so it restarts with the ticks at an
       accepted start. Ten registers stay on the 400 MHz clock. The
       controller draws 0.879 mW (sequential 0.436, clock tree 0.341,
       combinational 0.102 mW), and the worst setup slack at the slow corner
       fell from +0.278 to +0.060 ns.
   * - pwm path
     - With the pwm driver's first cut (two small inverters) the driver's own
       delays matched within 9 ps, but each inverter output pulse still came
       out 46 ps long at ss_cold (8 ps short at tt). The reference inverter's
       NMOS has its source at vrefl, so its gate drive is only 0.88 V there,
       and its falling edge lagged the rising one.
     - The inverter's NMOS is as wide as its PMOS (8 um), and the driver's
       second stage (12 um and 6 um) gives the inverter sharp edges. Each
       pulse then lies within 10 ps of its width at every corner on the
       schematic, and the driver's delays within 3 ps.
   * - decision bench
     - With the pattern at absolute levels from the quiet vref of the search,
       the 1 mV point after a full-scale one read an effective overdrive of
       only -0.83 mV at code 0 at ss_cold, because vref still carried the
       full-scale point's residual at the next smp and latch edges.
     - A probe point with the same history measures that residual, and the
       counted point is aimed by it. The counted points read -0.97 to +1.02
       mV at ss_cold.
   * - bias layout
     - The first drawn bias cell failed DRC: the metal1 of the 0.3 um diodes
       was below the minimum area (M1.d), a via1 drawn over the rhigh
       generator's own end via merged into a cut of illegal size (V1.a), a
       diode source strip left a 0.17 um notch beside the gate contact bar
       (M1.b), and a TopMetal1 via pad came 1.55 um from a capacitor plate,
       where the kit's deck asks 1.64 um (TM1.b).
     - The diode drains join their resistors on metal1 and the sources extend
       away from the gates, the extra via is gone, and the vcm3 track moved
       so that the pad keeps its distance.
   * - lshv layout
     - The first drawn level shifter failed DRC: the pSD of the long pull-up
       and of the lv PMOS covered the well taps (pSD and Cnt.g1), gate drops
       came 0.19 um from strip drops at the 0.78 um pitch of the hv PMOS
       (M2.b), short strips of the narrow devices were below the minimum
       metal area (M1.d, M2.d), and the input strap left a notch (M1.b).
     - The pull-up and the lv tap moved away from each other, the PMOS gates
       drop beside their strips, the short strips are longer and the strap is
       flush with the gate strap.
   * - coupling bench
     - The storage-coupling row failed its first run, because signoff refuses
       a command bench that reads no corner and prints the same figures at
       every corner.
     - The bench is marked as having no corner, with its reason.
   * - reference layout
     - The first drawn reference failed DRC: the resistor end pads were below
       the Metal2 minimum area (M2.d), the buffer's input pair lay more than
       20 um from a well tap (LU.a), and the two lv wells were 1 um apart
       (NW.b1, NBL.c, NBL.d). The PMOS dummies' gates were left open, because
       the shared dummy tie assumes a gate contact on top, and lv gate vias of
       an NMOS and the PMOS above it landed 0.31 um apart (V2.b, M2.b).
     - Metal2 grows at each resistor pad, a tap row sits above the PMOS row,
       the wells are 3.3 um apart, the PMOS dummies are tied through their
       lower gate contact, and each PMOS is placed on its NMOS's first drain
       strip.
   * - reference layout, stability
     - The buffer's loop gain read -57 degrees of phase margin at tt on the
       first extraction. C1's plates (mid) sat beside the decoupling
       capacitor's (vref) with 4.2 fF between them, so near the crossover the
       bench's source reached vref through that path rather than through the
       buffer's input.
     - C1's units fill their own rows behind a grounded TopMetal1 guard, and
       mid couples less than 0.02 fF to vref. The margin is 69.1, 72.5 and
       63.6 degrees at tt, ss_cold and ff_hot on the extraction.
   * - reference layout, LVS
     - Moving the zero resistor put its pad on the drain drop of a pair
       device, and LVS found g and dn shorted.
     - The zero resistor sits in the gap between the two halves of the pair.
   * - core benches on the drawn reference
     - The first decision run on the extracted reference at ff_hot found vref
       10 mV above the code level at code 128 and 50 mV above it after a
       full-scale point. The filter preset named the node between R1 and R2
       as in the schematic (xfilt.mid), which the flat extraction calls
       xfilt_mid, and ngspice dropped the .ic with a warning, so the first
       filter node started from the inverter's level.
     - The command benches name the node as the netlist that they simulate
       names it.
   * - planted long R1
     - With R1 of the drawn reference ten times too long, the model bench
       stopped at ss_cold: the operating point of the code-128 trip run failed
       with a time step too small, also with reltol=1e-4, so the fault's run
       gave no figure and signoff did not count it as caught.
     - A run that stalls twice is run a third time with a 1 TOhm shunt from
       every node (``rshunt``), which moves the 2 MOhm filter output by
       2 ppm. The operating point then converges.

   * - nonoverlap bench
     - With a 20 ps time step in place of 5 ps, to shorten the run, ngspice
       stopped at tt on a time step too small at vmid.
     - The bench keeps its 5 ps step.
   * - trip search
     - Without its settling point the first decision at tt came 0.06 mV below
       the trip of the later ones, because no point before it had kicked
       vref, and the search read 1.570 mV against 1.629 mV.
     - Every search keeps one settling point.
   * - proof
     - A 0.5 ns time step in place of 0.2 ns, to shorten the runs, raised the
       time reversals of the co-simulation at tt from 1 to 10 a run to 27 to
       52, and saved no CPU time.
     - The whole-circuit runs keep their 0.2 ns step.
   * - step bench
     - To shorten the 62 us record, the settled output was predicted as the
       output before the step moved by the change of the inverter's mean from
       two 1 us runs at codes 128 and 129, and the record was cut to 40 us.
       At ss_cold the output still lay 0.26 LSB below that prediction at
       40 us and was moving towards it, so the record had not settled by the
       bench's own rule. The cause of the difference was not found.
     - The bench keeps its 62 us record and takes the settled output from
       its last four periods.
   * - planted long R1, retries
     - The whole-circuit level and trip runs of the planted long R1 at
       ss_cold still stalled twice before the shunt retry converged. The
       code-128 trip run took 339 s of CPU in three tries, against 174 s in
       one try at tt. The joints between the rhigh segments of R1 and R2 had
       no starting value and no name in the extraction. The operating point
       met singular matrices at them and rhigh vmax warnings next to square,
       on the clean reference as well.
     - Each joint carries a label in the reference layout (``xfilt_r1a`` to
       ``xfilt_r2o``), and the filter preset gives square and every joint a
       ``.nodeset`` at the code level. The long R1 converges on the first try
       at tt, ss_cold and ff_hot, the clean levels move by at most 1 uV,
       and the shunt retry is removed.
   * - CI schedule
     - With the flow built under a lock beside every sign-off, so that the
       whole circuit's sign-off started at once, the clean-clone run took
       45.7 minutes against 42. The machine ran about 35 threads on 8 cores
       at first, the flow took 18 minutes in place of 8, and the whole
       circuit's rows took 34 minutes in place of 26.
     - The whole circuit's sign-off starts when the flow is done, beside the
       cell sign-offs, as on commit e2d1dc2.
