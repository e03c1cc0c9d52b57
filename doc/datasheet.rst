skimpass datasheet
==================

skimpass is an 8-bit multi-pass waveform digitizer for IHP SG13G2. It is
built-in self-test IP: it captures a repetitive on-chip waveform of up to 64
points at 20 MS/s through one sampled comparator and one slow, very linear
reference. The chip drives a periodic stimulus, and every stimulus period is one
pass. In a pass the reference holds one level and the comparator decides every
point against it. The controller starts at the start code and steps down one
code a pass. A point's code is the first code at which its decision is 1. Full
scale is 0.2 to 1.0 V, so 1 LSB is 3.125 mV.

.. code-block:: text

    vin ──────────────────────────────────────────┐
                                                  v
    vrefh,vrefl ─> pwmdrv ─> refinv ─> reffilt ─> refbuf ─> scin ─> preamp ─> oos ─> preamp ─> oos ─> strongarm ─> dout
                    ^ pwm                          ^ vbp_h   ^ ph1,ph2,smp             ^ rst2            ^ rst3      ^ latch
    ibias ─> bias ─────────────────────────────────┘       lshv x5 (3.3 V) <──────── skimpass_ctrl (400 MHz) <─ dout

The input is a cross-coupled pair of 150 fF capacitors with bottom-plate
sampling. The P side tracks vin and then takes the reference, the N side the
reverse, so the first preamplifier sees twice the difference and no
common-mode step at any code. Two resistor-loaded preamplifiers store their own
output offsets on the coupling capacitors of the next stage, and a StrongARM
latch with an SR output decides. The reference is the duty cycle of a 400 MHz
stream whose 256-cycle period is cut into 16 segments. A two-inverter driver
with matched rising and falling delays drives the reference inverter, whose
output is filtered by two rhigh and cap_cmim poles near 40 kHz and buffered by
a PMOS-input Miller amplifier.

Ports
-----

The analog top ``skimpass`` (``spice/skimpass.spice``) has these ports.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Kind
     - Function
   * - vin
     - analog in
     - waveform under test, 0.2 to 1.0 V, from a source of at most 1 kOhm
   * - vrefh, vrefl
     - reference rails
     - 1.0 V and 0.2 V, the top and bottom of full scale
   * - ibias
     - bias in
     - 10 uA into the pin
   * - pwm
     - 1.2 V logic in
     - duty-cycle stream from the controller, active low
   * - ph1, ph2, smp, rst2, rst3, latch
     - 1.2 V logic in
     - switch phases and latch clock from the controller, shifted to 3.3 V inside for the switches
   * - dout
     - 1.2 V logic out
     - decision, held by the SR latch from one latch edge to the next
   * - vref
     - analog out
     - buffered reference, for observation only
   * - vdd, vddh, vss
     - supply
     - 1.2 V core, 3.3 V buffer and switch drive, ground

The controller ``skimpass_ctrl`` (``rtl/``) runs on one 400 MHz clock. Its
settings are ports that you hold steady while a capture runs. It has no
register map of its own, so you place the settings in your chip's register
bank.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Width
     - Function
   * - clk
     - 1
     - 400 MHz clock
   * - rst_n
     - 1
     - asynchronous reset, active low. It parks pwm low and every phase low.
   * - start
     - 1
     - a rising edge starts a capture while none runs. A start during a capture is ignored.
   * - points
     - 7
     - points in one captured period, 1 to 64. Running a capture says how a
       stimulus period of 1 or 2 points is captured.
   * - start_code, stop_code
     - 8 each
     - first and last code of the capture, start_code at or above stop_code
   * - wait_periods
     - 8
     - one-code wait before every pass after the first, in captured periods
       (points times 50 ns)
   * - dout
     - 1
     - decision from the analog top
   * - pwm, ph1, ph2, smp, rst2, rst3, latch
     - 1 each
     - to the analog top
   * - busy
     - 1
     - high from the accepted start until the last event has been given
   * - event_valid
     - 1
     - one clock for each event
   * - event_point
     - 6
     - point of the event
   * - event_code
     - 8
     - code of the point
   * - event_above
     - 1
     - the point was already 1 at the first pass, so its code is the start code or above
   * - event_below
     - 1
     - the point never turned, so its code is below the stop code
   * - noise_count
     - 8
     - decisions of 0 after a point's first 1 in this capture, saturating at 255

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Quantity
     - Value
   * - vdd
     - 1.2 V (1.08 to 1.32 V)
   * - vddh
     - 3.3 V (3.0 to 3.6 V)
   * - vrefh, vrefl
     - 1.0 V and 0.2 V
   * - ibias
     - 10 uA
   * - Temperature
     - -40 to 125 C
   * - Clock
     - 400 MHz, 20 clocks a point (20 MS/s)
   * - vin source
     - at most 1 kOhm. It must deliver up to about 100 fC at each track start and settle it within 30 ns.
   * - vdd switch-off
     - no faster than 100 ns while vddh stays up. A 10 ns fall leaves a switch gate high for about 5 ns at ss_cold.

Timing of a point
-----------------

A point lasts 20 clocks (ticks) of 2.5 ns. Every phase is a register output on
the 400 MHz clock. An accepted start restarts the tick counter, so tick 0 of
the first point is the clock edge that takes the start.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Tick
     - Event
   * - 0
     - latch and ph2 fall. The StrongARM precharges and the SR latch holds dout.
   * - 1
     - ph1, smp, rst2 and rst3 rise. Both inputs track and every offset store is reset.
   * - 3
     - the sequencer takes dout, the decision of the point before
   * - 12
     - rst2 falls. The first preamplifier's offset is held.
   * - 13
     - rst3 falls. The second preamplifier's offset is held.
   * - 14
     - smp falls. The P side holds vin just after, when the level-shifted gate falls.
   * - 15
     - ph1 falls
   * - 16
     - ph2 rises. The P side takes vref and the N side takes vin.
   * - 19
     - latch rises. The decision must resolve before tick 20 and is read at tick 3 of the next point.

The decision belongs to the mean of vin at two instants, just after the smp
edge and shortly before the latch edge, because the preamplifiers delay the N
side on its way to the latch. The capture therefore has a fixed aperture delay
of about 6 ns after the smp edge (the proof measures it) and a droop of
cos(pi f D). D, the spacing of the two instants, is less than the 12.5 ns
between the two edges, so the loss is at most 0.01 dB at 1.25 MHz and
0.7 dB at 10 MHz.

Because the bit taken at tick 3 of a point belongs to the point before, a pass
ends one point after its last sample. The code and the pass state advance only
after that last bit has been stored.

Running a capture
-----------------

You set the points, the start and stop codes and the one-code wait, and raise
start. The controller waits eight one-code waits at the start code, because the
reference may have to cross full scale (pwm is parked low while idle, so the
reference rests at vrefh). It then runs one pass at each code from the start
code down to the stop code, with one one-code wait before each pass after the
first. After the last pass it reports every point that never turned.

Every point gives exactly one event:

* A point whose decision first turns to 1 at code k gives an event with code k.
* A point that is already 1 at the first pass gives the start code with
  event_above set.
* A point that never turns gives the stop code with event_below set, after the
  last pass.

Later decisions of 0 at a point that has turned are counted in noise_count.
A start clears the 64-point memory of turned points.

The one-code wait must cover the one-code settling of the reference, which the
specification bounds at 30 us. Choose wait_periods so that wait_periods times
the period (points times 50 ns) is at least 30 us. For 64 points this is 10
periods. wait_periods has 8 bits, so the rule can be met from 3 points up; the
longest wait is 12.75 us at 1 point and 25.5 us at 2 points. Capture a stimulus
whose period is 1 or 2 points with points set to a whole number of its periods,
3 points or more: 3 for a period of 1 point and 4 for a period of 2. A wait
of 0 is allowed where the filter has been preset to the start code, as the
proof capture does.

A capture of P = start_code - stop_code + 1 passes at W periods a wait lasts
8 W + P + (P - 1) W + 1 captured periods. A full capture of 64 points at
W = 10 lasts 2887 periods of 3.2 us, which is 9.24 ms.

Real-number model
-----------------

The model in ``model/`` (``skimpass_model``) joins the controller RTL to a
real-number reference and comparator, so that captures too long for ngspice
(linearity, spectra, repeated captures) can run in Verilator. The ``model``
bench takes every parameter from transistor runs at the same corner and writes
them to ``model_params.svh`` in its run folder before it runs the captures.

The reference (``skimpass_reference_model``) takes one step a clock of
dt = 2.5 ns. The inverter output u is vrefh while pwm is low and vrefl while it
is high, and a pulse that ends in this clock adds (vrefh - vrefl) EDGE_NS / dt,
because the inverter's rising and falling delays differ. The two-pole filter
follows

.. code-block:: text

    u  = inverter(pwm) + SHIFT_V + BOW_V * 4 D (1 - D),   D = (v2 - vrefl) / (vrefh - vrefl)
    v1 = v1 + dt ((u - v1) / TAU1 - r (v1 - v2) / TAU2),  r = C2 / C1
    v2 = v2 + dt (v1 - v2) / TAU2
    vref = v2 + BUFFER_V + BUFFER_GAIN (v2 - 0.6 V)

and the comparator sees vref plus the buffer's kick residual at each sampling
instant, which is interpolated in the level between the six measured codes.

The comparator (``skimpass_comparator_model``) holds vin - vref at the smp fall
(the P plate) and reads vin - vref again at the latch edge (the N plate). Its
bit is 1 when the mean of the two exceeds OFFSET_V plus a Gaussian draw of
NOISE_V from a fixed seed, and it reaches dout DELAY_NS after the latch edge.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Parameter
     - Transistor run it comes from
   * - TAU1_NS, TAU2_NS
     - a step of the reference (bias and the drawn reference with its pwm
       driver, loaded by both sampling capacitors) with pwm held and switched
       once.
       The two poles of the fitted step give R1 C1 and R2 C2 with r = C2 / C1
       from the filter's cap_cmim sizes.
   * - EDGE_NS, BOW_V, SHIFT_V
     - the mean of the inverter output over exactly one 256-cycle period at
       codes 0, 8, 16, 128, 240 and 255, on the bias and the drawn reference
       loaded by both sampling capacitors, with the filter preset at each code
       level, fitted by least squares to N(k) EDGE_NS 0.8 V / 640 ns +
       BOW_V 4 D (1 - D) + SHIFT_V. N(k) is the number of pwm pulses in a
       period (k below 16, 16 from 16 to 240, 256 - k above 240).
   * - BUFFER_V, BUFFER_GAIN
     - vref minus the filter output at the quiet tick 13 in three points of
       the whole chain at each of these codes, with pwm held low and the upper
       bench rail at the code level, fitted as a line in the level
   * - KICK_SMP_V, KICK_LATCH_V
     - vref at the smp and latch edges minus vref at tick 13 in the same
       runs, averaged over the three points of each code
   * - OFFSET_V, DELAY_NS
     - the trip search at code 128 through the whole chain (bias, level
       shifters, reference and extracted core) to 0.0625 mV, taken against
       the mean of vref at the smp and latch edges, and the decision time of
       the +1 mV step that follows a full-scale low decision
   * - NOISE_V
     - the input-referred noise estimate of the ``noise`` bench

The row ``model_trip`` compares the model with transistor runs that gave it no
parameter. Two more trip searches through the whole chain run at codes 64 and
192, which neither the code-128 search nor the level fit uses, and the model's
trip at each is found by the same successive approximation with the same
timing after the filter preset. The row takes the worse of the two.

The INL is taken from a slow ramp of 5248 samples 0.05 LSB apart, from 2 LSB
below the bottom of the range to 2 LSB above the top, so that every transition
is resolved to 0.05 LSB. It is captured in 82 segments of 64 points, each from
two codes above its highest sample down to two codes below its lowest, with a
one-code wait of 10 periods. Each transition level T(k) is found by the ramp
histogram (the lowest vin plus the sample spacing times the number of samples
below code k). The INL is the end-point INL, the distance of T(k) from the line
through T(1) and T(255) in LSB of that line, and the row takes its largest
magnitude over codes 1 to 255. The DNL, the width T(k + 1) - T(k) less one
LSB of that line, is printed beside it. On an ideal quantiser the method reads
0.00 LSB, and with the comparator's noise of 0.1 LSB rms it reads up to
0.19 LSB (``tests/test_modelcapture.py``), so an INL below about 0.2 LSB is
the method's floor. Both capture lanes then run one full capture from code 255
to code 0 and repeat it, and the project row ``model_repeat`` counts the
points whose code moved by more than one code.

The SNDR is taken from one 64-point capture of a -1 dBFS sine with 7 cycles in
the period, each code converted to its mid-level.

Controller
----------

Only the logic that needs a 2.5 ns edge runs on the free 400 MHz clock. The
rest runs on clocks from the kit's clock-gating cell (sg13g2_lgcp_1),
instantiated in the RTL.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Clock
     - Registers
     - Contents
   * - clk (400 MHz)
     - 10
     - 2-bit prescaler, the six phase registers, start_seen, pwm
   * - quarter gate (prescaler at 3, or a start)
     - 5
     - mod-5 count of the ticks, upper bits of the duty-cycle position
   * - segment gate (once in 16 cycles)
     - 4
     - segment count of the 256-cycle period
   * - step gate (tick 3 of a running capture)
     - 69
     - pass sequencer, waits, point counter, events
   * - memory gate (a bit set, or a start)
     - 64
     - memory of turned points
   * - load gate (a start, tick 4, after an event)
     - 34
     - settings, pwm code, event_valid

The settings are taken at the clock edge that accepts the start. One clock is
declared on clk and propagated through every gate, so the clock tree builder
balances the gated registers with the free ones. Sequencer edges are never
closer than four clocks, because a start restarts the ticks only while no
capture runs. The constraints use this for a 4-clock multicycle exception
between sequencer registers, and 3 clocks from the start settings to the
sequencer.

The controller goes through the stock OpenROAD flow for SG13G2 with
``make flow`` (``flow/``). It has 186 registers. Its routed power at 400 MHz,
1.2 V and typical is 0.879 mW (sequential 0.436, clock tree 0.341,
combinational 0.102 mW), from OpenSTA with the switching activity of a
simulated capture on the routed netlist. The first-cut controller, with 34
registers on the 400 MHz clock, drew 1.474 mW by the same method.

Results
-------

The figures below are from one clean-clone CI run on commit e2d1dc2, in which
all four configurations (``core``, ``reference``, ``lshv`` and ``skimpass``)
ended in SIGNOFF PASS, the planted faults included.
"Extracted" means the capacitance-only extraction of the drawn cells. Every
analog cell is drawn, and only the routes between the cells keep estimated
wire loads.

.. list-table::
   :header-rows: 1
   :widths: 34 12 11 11 11 21

   * - Quantity
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Proof capture, wrong stored bits
     - 0
     - 0
     - 0
     - 0
     - whole circuit, extracted cells
   * - Aperture after the smp edge
     - 3 to 9 ns
     - 6.0 ns
     - 6.25 ns
     - 6.25 ns
     - whole circuit, extracted cells
   * - Phase and latch edges off the 400 MHz grid
     - 0
     - 0
     - 0
     - 0
     - whole circuit, extracted cells
   * - Offset after storage, sigma of 30 seeds
     - 1.2 mV
     - 0.264 mV
     - 0.187 mV
     - 0.407 mV
     - extracted cells
   * - Offset after storage, mean of 30 seeds
     - none
     - +1.71 mV
     - +1.36 mV
     - +2.06 mV
     - extracted cells
   * - Offset without storage, sigma
     - none
     - 3.06 mV
     - 3.03 mV
     - 3.10 mV
     - extracted cells
   * - Input-referred noise (estimate)
     - 0.5 mV rms
     - 0.291
     - 0.245
     - 0.357
     - extracted cells
   * - Decision at 1 mV effective overdrive after full scale
     - 2 ns
     - 0.49 ns
     - 0.74 ns
     - 0.38 ns
     - extracted cells
   * - Storage-node coupling, worst pair difference
     - 0.2 fF
     - 0.039 fF
     - 0.039 fF
     - 0.039 fF
     - extracted core
   * - Switch gate while vdd is absent
     - 0.3 V
     - 0.136 V
     - 0.156 V
     - 0.113 V
     - extracted level shifter
   * - Non-overlap of ph1 and ph2 at the switch gates
     - 1 ns
     - 1.81 ns
     - 1.80 ns
     - 1.76 ns
     - extracted level shifters
   * - Reference ripple at code 128
     - 0.8 mV p-p
     - 0.013
     - 0.019
     - 0.028
     - extracted reference and bias
   * - One-code step to 1/4 LSB
     - 30 us
     - 12.1 us
     - 19.6 us
     - 6.3 us
     - extracted reference and bias
   * - Buffer phase margin
     - 60 deg
     - 69.1
     - 72.5
     - 63.6
     - extracted reference and bias
   * - Reference level error at the model's six codes
     - 0.3 LSB
     - 0.19
     - 0.06
     - 0.24
     - extracted reference and bias
   * - pwm driver, rising less falling delay
     - 10 ps
     - 1.2 ps
     - 0.5 ps
     - 1.9 ps
     - extracted reference
   * - Power, both rails and the controller
     - 2.0 mW
     - 1.542 mW
     -
     -
     - analog 0.662 mW with the extracted cells, controller 0.879 mW routed
   * - INL, end-point, 0.05 LSB a sample
     - 1 LSB
     - 0.19
     - 0.18
     - 0.34
     - model
   * - DNL
     - none
     - 0.15
     - 0.15
     - 0.20
     - model
   * - Model trip against transistors, codes 64 and 192
     - 0.3 LSB
     - 0.047
     - 0.067
     - 0.045
     - model, extracted cells
   * - SNDR, -1 dBFS sine (stretch)
     - 46 dB
     - 48.3
     - 48.6
     - 48.2
     - model
   * - Setup and hold slack, 5 % derate
     - 0 ns
     - +0.060 (slow), +0.067 (fast)
     -
     -
     - routed controller

The noise estimate misses the stretch goal of 0.35 mV at ff_hot (0.357 mV).
The controller's logic bench (every case of a capture, checked code by code
around the model) and its reset test in Icarus report no failure, and the
routed controller has no route violation.

The model's parameters from the same run are listed below. The trips are vin
at codes 64 and 192, where the code levels are 400 and 800 mV, and the offset
is the comparator's own, against the mean of vref at its two sampling
instants, from the search at code 128.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Transistor trip at code 64
     - 401.652 mV
     - 401.529 mV
     - 401.596 mV
   * - Model trip at code 64
     - 401.506 mV
     - 401.319 mV
     - 401.569 mV
   * - Transistor trip at code 192
     - 801.462 mV
     - 801.268 mV
     - 801.429 mV
   * - Model trip at code 192
     - 801.381 mV
     - 801.131 mV
     - 801.569 mV
   * - TAU1, TAU2
     - 4.27, 4.12 us
     - 6.79, 6.56 us
     - 2.31, 2.22 us
   * - EDGE (pulse-edge error)
     - -12.6 ps
     - +2.9 ps
     - -13.8 ps
   * - BOW
     - -0.096 mV
     - -0.054 mV
     - -0.124 mV
   * - BUFFER_V
     - -0.205 mV
     - -0.029 mV
     - -0.486 mV
   * - Kick at the latch edge, code 128
     - 1.73 mV
     - 1.29 mV
     - 1.93 mV
   * - OFFSET_V
     - 0.719 mV
     - 0.562 mV
     - 0.884 mV
   * - NOISE_V
     - 0.291 mV
     - 0.245 mV
     - 0.357 mV
   * - DELAY_NS
     - 0.38 ns
     - 0.54 ns
     - 0.29 ns

EDGE was 14.5, 63.1 and -0.6 ps with the plain kit buffer that drove pwm
before the pwm driver was added, and a pulse-edge error of 14 ps puts 0.09 LSB
on every code from 16 to 240. The kick at the latch edge is the mean of three
points after a first, settling point. At ss_cold it reads 1.29 mV, against
1.50 mV as the mean of twelve points with the duty-cycle stream in the run on
commit 6e10438, while tt and ff_hot moved by under 0.01 mV. DELAY_NS is the decision
time of the rising 1 mV step alone, so it lies under the ``decision`` row's
figure, which takes the worst of both signs at three codes.

Curves
------

Each plot is drawn by ``make plots`` (``tools/plots.py``) from the sign-off run
above.

.. image:: inl.png
   :alt: End-point INL of the model's slow-ramp captures at each corner

The INL and DNL curves show the model's transition levels against the
end-point line and the width of each code. Most of what they show is the
comparator's noise of 0.1 LSB rms, which puts the method's floor near 0.2 LSB.
At ss_cold the INL sits higher in the middle, where the pulse-edge error and
the lag of the reference behind the stepping code add up.

.. image:: sndr_tt.png
   :alt: Spectrum of the model's -1 dBFS sine capture at tt

.. image:: proof_tt.png
   :alt: Proof capture at tt

The proof capture runs the whole circuit in ngspice, with the controller in
d_cosim, at three preset codes under a 16-point sine. Every stored bit matches
the ideal comparison outside 1 LSB of the level.

.. image:: step_ss_cold.png
   :alt: Reference step from code 128 to 129 at ss_cold

.. image:: offset.png
   :alt: Offset after storage over 30 mismatch seeds at each corner

.. image:: cells_layout.png
   :alt: Drawn cells: core, reference, bias and level shifter

Every analog cell is drawn by a Magic script in ``layout/``. The core holds
the common-centroid sampling array on the left, then the two preamplifiers
with their storage capacitors, and the StrongARM latch on the right. The
reference holds the pwm driver and inverter, the rhigh segments of R1 and R2
and the buffer under its capacitor array.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Cell
     - Size
     - Area
     - Extracted wiring
   * - core
     - 179.6 x 44.9 um
     - 8,064 um^2
     - 268.6 fF
   * - reference
     - 145.0 x 140.1 um
     - 20,314 um^2
     - 494.8 fF
   * - bias
     - 120.4 x 40.1 um
     - 4,828 um^2
     - 84.1 fF
   * - lshv (five placed)
     - 26.0 x 12.5 um
     - 325 um^2 each
     - 33.3 fF
   * - IP, sum of the cells
     -
     - 34,831 um^2
     -

The sum leaves out the routes between the cells.

Open items
----------

Every binding row of the specification is met at every corner, and
``signoff/pending`` holds no open item. The stretch goal for noise (0.35 mV)
is missed at ff_hot by 0.007 mV, as it was before the cells were drawn, after
three recorded attempts on the buffer. The IP's area (the sum of the drawn
cells) is above the plan's target of 0.03 mm^2.
