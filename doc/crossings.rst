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
level runs four and the reference level three. Every other bench is one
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
below are from one run of ``make crossings``. Startup, stability, step and
ripple come from schematics. Overdrive and decision come from the extracted
core with the schematic bias and reference cells.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ``ss_cold_bcs``
     - ``ff_hot_low``
     - ``ss_hot_low``
     - ``ff_cold_high``
   * - Switch gate while vdd is absent
     - 0.096 V
     - 0.051 V
     - 0.070 V
     - 0.074 V
   * - Buffer phase margin
     - 65.8 deg
     - 72.2 deg
     - 72.3 deg
     - 66.4 deg
   * - Buffer crossover (0.2 V output)
     - 15.2 MHz
     - 10.7 MHz
     - 9.7 MHz
     - 18.1 MHz
   * - Buffer open-loop gain, least of 0.2, 0.6 and 1.0 V
     - 89.6 dB
     - 80.5 dB
     - 81.8 dB
     - 86.7 dB
   * - One-code step settled
     - 9.42 us
     - 13.14 us
     - 13.14 us
     - 9.47 us
   * - Ripple at code 128
     - 0.039 mV
     - 0.005 mV
     - 0.024 mV
     - 0.058 mV
   * - Least switch overdrive
     - 1.08 V
     - 1.30 V
     - 1.15 V
     - 1.82 V
   * - Decision delay at 1 mV
     - 0.80 ns
     - 0.48 ns
     - 0.79 ns
     - 0.43 ns
   * - Wrong or unresolved decisions
     - 0
     - 0
     - 0
     - 0
   * - Core trip point at codes 0, 128 and 255
     - 1.66, 1.47, 1.22 mV
     - 1.34, 1.22, 1.03 mV
     - 1.15, 1.03, 0.84 mV
     - 2.41, 2.22, 1.97 mV

The lowest phase margins are at the cold crossings with fast capacitors, where
the smaller Miller capacitor raises the crossover. The step settles fastest
with fast resistors and capacitors, because the filter's poles move up. The
ripple grows at the cold crossings with fast passives for the same reason.

Run times
---------

The whole run took 1109 s of CPU and 850 s elapsed on a shared machine, one run
at a time and held to two cores. The times below are the elapsed time of each
run, taken from its log, and the decision bench's own CPU count.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Bench
     - Time per crossing
   * - ``startup``
     - 28 to 32 s
   * - ``stability``
     - 1 to 2 s
   * - ``step``
     - 76 to 91 s
   * - ``ripple``
     - 10 to 11 s
   * - ``overdrive``
     - 4 to 5 s
   * - ``decision``
     - 107 to 197 s of CPU (62 to 108 s elapsed)
