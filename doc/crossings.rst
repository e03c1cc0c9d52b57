Crossings
=========

The three sign-off corners move process, supply, temperature and passives
together. ss_cold is slow, cold and at low supply with slow resistors and
capacitors, and ff_hot is the reverse. A block can still fail where these part,
for example with fast transistors at low supply in the heat, or with slow
transistors and fast passives. The crossings below pull them apart within the
ranges of the specification. Each block's shortest bench is run once at each
crossing, outside CI, and is judged by the same rows as in sign-off.

.. list-table::
   :header-rows: 1
   :widths: 34 16 9 8 8 12 13

   * - Crossing
     - Corner
     - Process
     - vdd
     - vddh
     - Temperature
     - Passives
   * - slow transistors, fast passives, cold
     - ``ss_cold_bcs``
     - ss
     - 1.08 V
     - 3.0 V
     - -40 C
     - bcs
   * - fast and hot at low supply
     - ``ff_hot_low``
     - ff
     - 1.08 V
     - 3.0 V
     - 125 C
     - wcs
   * - slow and hot at low supply
     - ``ss_hot_low``
     - ss
     - 1.08 V
     - 3.0 V
     - 125 C
     - wcs
   * - fast and cold at high supply
     - ``ff_cold_high``
     - ff
     - 1.32 V
     - 3.6 V
     - -40 C
     - bcs

Passives set the kit's ``res``, ``cap`` and ``hbt`` corners together.

Running the crossings
---------------------

Run every bench at every crossing with:

.. code-block:: sh

   make crossings

The target builds the netlists, the controller and the four drawn cells, then
runs the four crossings side by side. Each crossing runs ``signoff sim
crossings/crossings.toml BENCH --corner CROSSING`` for each bench in turn,
with the core's decision bench and the proof last. Each log is kept in
``build/crossings/BENCH-CROSSING.log`` and each run folder in
``build/crossings/BENCH/CROSSING``. The target prints every row's verdict as it
goes and exits with an error if a bench fails or a row is missed.

The configuration ``crossings/crossings.toml`` lies outside ``signoff/``, so CI
never runs it. It includes the locked limits, so every row of the specification
judges each crossing, and it adds the project's rows for the switch overdrive,
the pwm driver's delays and the reference level. As in sign-off, every cell is
simulated from the extraction of its layout. The ripple bench lists ``pp_mv`` as printed in
mV, because at a fast crossing the ripple is a few microvolts and would
otherwise be taken for a figure without its unit's prefix.

The decision bench and the proof run three ngspice runs side by side, the
level runs six and the reference level three. Every other bench is one
ngspice run at a time.

Benches and rows
----------------

.. list-table::
   :header-rows: 1
   :widths: 18 13 18 35 16

   * - Block
     - Bench
     - Row
     - Figure
     - Limit
   * - level shifters
     - ``startup``
     - ``startup``
     - highest switch gate while vdd is absent
     - at most 0.3 V
   * - buffer
     - ``stability``
     - ``stability``
     - phase margin in unity gain with its load
     - at least 60 deg
   * - inverter and filter
     - ``step``
     - ``step``
     - one-code step settled to 1/4 LSB
     - at most 30 us
   * - inverter and filter
     - ``ripple``
     - ``ripple``
     - peak to peak at the buffer output, code 128
     - at most 0.8 mV
   * - switches and bias
     - ``overdrive``
     - ``switch_overdrive``
     - least vgs - vth of a switch that is on
     - at least 0.3 V
   * - comparator core
     - ``decision``
     - ``decision``
     - 1 mV after a full-scale decision of opposite sign
     - at most 2 ns
   * - comparator core
     - ``decision``
     - ``decision_errors``
     - wrong or unresolved decisions
     - 0
   * - pwm driver
     - ``pwmdrv``
     - ``pwm_delay_match``
     - rising less falling delay of the driver
     - at most 10 ps
   * - reference
     - ``reflevel``
     - ``level_error``
     - level error at codes 0, 8, 16, 128, 240 and 255
     - at most 0.3 LSB
   * - reference in the whole circuit
     - ``levels``
     - none
     - the model's level terms EDGE, BOW, SHIFT and the buffer's offset
     - printed
   * - whole circuit
     - ``proof``
     - ``function``
     - aperture ramps and the pass at code 129, wrong stored bits
     - 0

Results
-------

Every row is met at every crossing, and no block needed a change. The figures
below are from one run of ``make crossings`` on the drawn cells (commit
2a1383d), where every cell is simulated from its extraction. The crossings
were not run again after the benches were shortened for CI (commit e2d1dc2):
since then the trip searches take one decision fewer, the decision runs a
0.5 ns step, the proof's ramps 16 points from 2.25 to 9.75 ns, and the level
runs take the static error from the reference and
bias alone and the kicks from three points of the whole circuit.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ``ss_cold_bcs``
     - ``ff_hot_low``
     - ``ss_hot_low``
     - ``ff_cold_high``
   * - Switch gate while vdd is absent
     - 0.174 V
     - 0.100 V
     - 0.139 V
     - 0.138 V
   * - Buffer phase margin
     - 64.5 deg
     - 70.9 deg
     - 70.8 deg
     - 65.3 deg
   * - Buffer crossover (0.2 V output)
     - 14.8 MHz
     - 10.5 MHz
     - 9.5 MHz
     - 17.7 MHz
   * - Buffer open-loop gain, least of 0.2, 0.6 and 1.0 V
     - 89.6 dB
     - 80.4 dB
     - 81.8 dB
     - 86.7 dB
   * - One-code step settled
     - 9.45 us
     - 13.15 us
     - 13.12 us
     - 9.50 us
   * - Ripple at code 128
     - 0.042 mV
     - 0.025 mV
     - 0.033 mV
     - 0.067 mV
   * - pwm driver, rising less falling delay
     - 0.02 ps
     - 2.72 ps
     - 1.30 ps
     - 0.23 ps
   * - Extra high time of each inverter pulse
     - -8.1 ps
     - -5.4 ps
     - -4.3 ps
     - +8.6 ps
   * - Reference level error, worst of six codes
     - 0.074 LSB
     - 0.105 LSB
     - 0.093 LSB
     - 0.178 LSB
   * - Least switch overdrive
     - 1.08 V
     - 1.30 V
     - 1.15 V
     - 1.82 V
   * - Level runs: EDGE
     - +6.4 ps
     - +8.6 ps
     - +11.0 ps
     - -11.8 ps
   * - Level runs: BOW
     - -0.101 mV
     - -0.031 mV
     - -0.134 mV
     - -0.090 mV
   * - Level runs: SHIFT
     - -0.000 mV
     - +0.003 mV
     - +0.002 mV
     - -0.001 mV
   * - Level runs: BUFFER_V
     - -0.229 mV
     - -0.443 mV
     - -0.445 mV
     - -0.193 mV
   * - Decision delay at 1 mV
     - 0.79 ns
     - 0.46 ns
     - 0.74 ns
     - 0.42 ns
   * - Wrong or unresolved decisions
     - 0
     - 0
     - 0
     - 0
   * - Core trip point at codes 0, 128 and 255
     - 1.66, 1.47, 1.22 mV
     - 1.34, 1.22, 1.03 mV
     - 1.15, 1.03, 0.84 mV
     - 2.47, 2.35, 2.10 mV
   * - Proof at code 129, wrong stored bits
     - 0
     - 0
     - 0
     - 0
   * - Proof aperture after the smp edge
     - 6.25 ns
     - 6.25 ns
     - 6.25 ns
     - 6.0 ns
   * - Proof trip offset from the ramps
     - 2.1 mV
     - 0.7 mV
     - 0.7 mV
     - 2.8 mV
   * - Proof phase edges off the grid (time reversals)
     - 0 (22)
     - 0 (1)
     - 0 (300)
     - 0 (18)

The lowest phase margins are at the cold crossings with fast capacitors, where
the smaller Miller capacitor raises the crossover. The step settles fastest
with fast resistors and capacitors, because the filter's poles move up. The
ripple and the kick at the latch edge grow at the cold crossings with fast
passives for the same reason. The pulse-edge error EDGE stays within 12 ps
at every crossing, and the reference level within 0.18 LSB of its code.

Run times
---------

The four crossings ran side by side in 56 minutes, at the lowest priority
beside a CI run that took most of the machine. The CPU times below are those
that the benches print themselves, so they carry the load of that CI run.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Bench
     - CPU time per crossing
   * - ``proof``
     - 254 to 339 s for each ramp run, 168 to 233 s for the pass at code 129
   * - ``decision``
     - 472 to 604 s, three codes side by side
   * - ``levels``
     - 519 to 679 s, six runs, four side by side
   * - every deck
     - one ngspice run each
