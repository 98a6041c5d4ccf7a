Crossings, refclk phase and the lowest frequency
================================================

The wake bench reports ``ready`` at the slowest ``refclk`` phase, which it
finds itself, at code 3 with ``vtune`` = 0.6 V and at the three locked
corners. The runs below check that figure in three ways. A sweep of the
``refclk`` phase at the slow corner looks for a later ``ready``, as DR-7 of
the design review asks (Wader-Quad design review of the plan). The macro is
woken at its lowest frequency. Finally the block benches and the wake bench
run at crossings of the specification's ranges that the locked corners
leave out.

Every figure here comes from commit d7b5d97 with the core's extraction that
``make layout`` builds from it (merged fingers, all of Magic's capacitance).
The coils, banks, buffers, monitor, bias and interface cells are schematic.
The bias, buffer and monitor benches hold no core, so their figures are
those of the schematic blocks. Every run is ``signoff sim`` with one ngspice
thread a run and the fixed seed that signoff supplies, and
``SIM_NETLIST`` was left empty, its default.

Refclk phase sweep at the slow corner
-------------------------------------

A Verilated flop has no setup window, so the slowest case is a ``refclk``
edge that reaches the flop just before ``amp_ok`` crosses its threshold.
The wake bench places that edge ``edge_gap`` = 50 ps before ``amp_ok``. The
first cut placed it 0.5 ns before, and the first sweep (on the schematic of
commit d0cc9b0) found ``ready`` at 87.67 ns at a phase of 12.5 ns against
the bench's 87.35 ns, because an edge missed by less than 0.5 ns comes
later still. The bench was changed to 50 ps for that reason.

The bench's third pass sets ``tdclk`` itself with ``alterparam``, which
would override ``--at tdclk``. ``make wake-phase-sweep`` therefore runs a
copy of the CI bench without that one line (build/wake_phase/wake_phase.sp)
and refuses to run if the line is not found exactly once. Everything else,
including the post script, is the CI bench. The phase is ``tdclk`` - ``ten``
at the sources, with ``ten`` = 2 ns and ``tdclk`` from 2 to 24.5 ns in
2.5 ns steps. ``make wake-phase-reference`` runs the CI bench at the slow
corner, and ``make wake-phase-table`` compares the two and fails if the
sweep finds a later ``ready``.

These are the three steps of ``make wake-phase``. They were run one by one
to stay within six simulations at once, as ``make wake-phase-sweep
PHASE_JOBS=4``, then ``make wake-phase-reference`` and ``make
wake-phase-table``. The table step passed.

In all ten runs ``amp_ok`` comes 36.24 ns after enable and the kick
6.77 ns after enable. The bias line settles in 10.61 to 10.64 ns, the LO
reaches 574 mV and the active power is 15.44 mW. The reverse kick at the
fastest phase gives ``ready`` at 61.49 ns in every run. Only the wait for a
``refclk`` edge changes.

.. list-table:: Wake bench over the ``refclk`` phase, slow corner, extracted core of d7b5d97
   :header-rows: 1

   * - Phase
     - ``ready_ns``
     - ``ready`` after ``amp_ok``
     - ``settle_amp_slow_pct``
     - ``settle_qerr_slow_deg``
     - ``qerr_deg``
   * - 0 ns
     - 75.17 ns
     - 38.93 ns
     - 0.23 %
     - 0.285 deg
     - 0.287 deg
   * - 2.5 ns
     - 77.67 ns
     - 41.43 ns
     - 0.23 %
     - 0.285 deg
     - 0.286 deg
   * - 5 ns
     - 80.17 ns
     - 43.93 ns
     - 0.24 %
     - 0.287 deg
     - 0.287 deg
   * - 7.5 ns
     - 82.67 ns
     - 46.43 ns
     - 0.24 %
     - 0.286 deg
     - 0.287 deg
   * - 10 ns
     - 85.17 ns
     - 48.93 ns
     - 0.23 %
     - 0.292 deg
     - 0.287 deg
   * - 12.5 ns
     - 62.67 ns
     - 26.43 ns
     - 0.25 %
     - 0.286 deg
     - 0.287 deg
   * - 15 ns
     - 65.17 ns
     - 28.93 ns
     - 0.25 %
     - 0.286 deg
     - 0.287 deg
   * - 17.5 ns
     - 67.67 ns
     - 31.43 ns
     - 0.24 %
     - 0.288 deg
     - 0.287 deg
   * - 20 ns
     - 70.17 ns
     - 33.93 ns
     - 0.24 %
     - 0.290 deg
     - 0.286 deg
   * - 22.5 ns
     - 72.67 ns
     - 36.43 ns
     - 0.23 %
     - 0.286 deg
     - 0.287 deg

The latest ``ready`` of the sweep is 85.17 ns at a phase of 10 ns, and the
bench's own run at the slow corner gives 86.36 ns (``amp_ok`` at 36.24 ns).
The sweep's worst is 1.19 ns below the bench's figure, since its edge at
10 ns reaches the flop about 1.2 ns before ``amp_ok``, against the bench's
50 ps. Any phase closer than 50 ps can be later than the bench by at most
50 ps. The row (at most 100 ns) is met with 13.6 ns to spare. The quadrature
error of about 0.29 deg is the extracted core's systematic error, which
the schematic did not have (0.003 deg at worst in the first sweep).

``make -j2 wake-phase PHASE_JOBS=5`` was also run whole on the extraction
of commit 88473aa, which the layout change of d7b5d97 replaced while the
other runs were under way. It passed with the same pattern (85.17 ns at
10 ns against 86.35 ns).

Wake-up at the lowest frequency
-------------------------------

Code 7 with ``vtune`` at 1.0 V gives the lowest frequency at every corner,
since capacitance rises with ``vtune``. That is the low end of the tuning
range in the README's results (2.229, 2.154 and 2.306 GHz at typical, slow
and fast, from the CI run of 88473aa). A lower frequency means slower
growth, so ``amp_ok`` and ``ready`` come later there. The runs below are
the CI wake bench at that setting, made by ``make wake-lowest
LOWEST_JOBS=3`` with signoff/wader_quad.toml (``--at code=7 --at vt=1.0``).

.. list-table:: Wake bench at code 7 and ``vtune`` = 1.0 V, extracted core of d7b5d97
   :header-rows: 1

   * - Figure
     - Limit
     - typical
     - slow
     - fast
   * - Enable to ``ready``, slowest phase (``ready_ns``)
     - at most 100 ns
     - 80.41 ns
     - 88.68 ns
     - 72.84 ns
   * - Enable to ``amp_ok`` (``amp_ok_ns``)
     -
     - 30.32 ns
     - 38.56 ns
     - 22.76 ns
   * - Bias line settling (``bias_ns``)
     -
     - 8.48 ns
     - 10.64 ns
     - 0.94 ns
   * - Enable to ``ready``, reverse kick at the fastest phase (``ready_fast_ns``)
     -
     - 55.72 ns
     - 63.96 ns
     - 47.92 ns
   * - Amplitude departure from ``ready`` on (``settle_amp_pct``)
     - at most 10 %
     - 0.21 %
     - 0.29 %
     - 0.16 %
   * - Quadrature error from ``ready`` on (``settle_qerr_deg``)
     - at most 4 deg
     - 0.088 deg
     - 0.046 deg
     - 0.030 deg
   * - Final quadrature error (``qerr_deg``)
     - at most 4 deg
     - 0.073 deg
     - 0.033 deg
     - 0.008 deg
   * - LO amplitude at the mixer load (``amp_mv``)
     -
     - 569 mV
     - 475 mV
     - 607 mV
   * - Active power, vdda and vddd (``power_mw``)
     - at most 25 mW (typical only)
     - 19.49 mW
     - 15.59 mW
     - 23.28 mW
   * - Edge 50 ps before ``amp_ok`` missed (``missed_edge``)
     - 1
     - 1
     - 1
     - 1

Every wake row is met at all three corners. At the slow corner the lowest
frequency costs 2.3 ns of growth against code 3 at 0.6 V (``amp_ok`` at
38.56 ns against 36.24 ns in the reference run above), and ``ready`` comes at
88.68 ns, 1.3 ns inside the 90 ns budget (Wader-Quad architecture, section
Budgets) and 11.3 ns inside the limit. With the edge 50 ps before
``amp_ok``, no phase can be more than 50 ps later. On the schematic of
d0cc9b0, with the edge 0.5 ns before ``amp_ok``, the same run gave 90.00 ns.

Crossings
---------

The locked corners pair slow MOS with a cold, low supply and slow passives,
and fast MOS with a hot, high supply and fast passives. A part can land
between them. A slow wafer can run at 1.32 V, a fast one can run hot at
1.08 V, and the MIM and poly corners do not follow the MOS corner. vddd
stays at the value of the locked corner with the same MOS process, and the
HBT corner (unused by the macro) follows the MOS process as well.

.. list-table:: Crossings in build/crossings/crossings.toml
   :header-rows: 1

   * - Name
     - MOS
     - Temperature
     - vdda
     - vddd
     - res and cap
   * - ``ss_cold_high``
     - ss
     - -40 C
     - 1.32 V
     - 1.08 V
     - wcs
   * - ``ff_hot_low``
     - ff
     - 125 C
     - 1.08 V
     - 1.32 V
     - bcs
   * - ``ss_hot_low``
     - ss
     - 125 C
     - 1.08 V
     - 1.08 V
     - wcs
   * - ``ss_mos_fast_passives``
     - ss
     - -40 C
     - 1.08 V
     - 1.08 V
     - bcs
   * - ``ff_mos_slow_passives``
     - ff
     - 125 C
     - 1.32 V
     - 1.32 V
     - wcs

``make crossings`` writes that configuration, which includes the project's
own, so cells, options, benches and rows are the project's. ``signoff sim``
judges each row at every crossing, including rows that the locked file
holds to one corner. The target is ``make crossings-blocks`` followed by
``make crossings-wake``, and the two halves ran separately to stay within
six simulations at once: ``make crossings-blocks CROSSING_JOBS=1`` beside
the run on 88473aa's extraction, then ``make crossings-wake
CROSSING_JOBS=3`` beside the lowest-frequency runs.

Block benches
~~~~~~~~~~~~~

Every block meets each of its rows at every crossing. The core and pdown
benches simulate the extracted core, and the others the schematic blocks.

.. list-table:: Block benches at the crossings, d7b5d97
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_high
     - ff_hot_low
     - ss_hot_low
     - ss_mos_fast_passives
     - ff_mos_slow_passives
   * - Bias, core gate line settling (``bias.nbias_settle_ns``)
     - at most 20 ns
     - 8.94 ns
     - 0.82 ns
     - 12.29 ns
     - 9.06 ns
     - 0.91 ns
   * - Bias, power-down current (``bias.idd_pd_na``)
     -
     - 0.02 nA
     - 108 nA
     - 9.0 nA
     - 0.01 nA
     - 117 nA
   * - Buffer, tank to mixer gate (``buffer.gain``)
     - at least 0.65
     - 0.795
     - 0.724
     - 0.713
     - 0.723
     - 0.766
   * - Monitor, 0.45 V to ``amp_ok`` (``monitor.delay_ns``)
     - at most 8 ns
     - 6.74 ns
     - 5.85 ns
     - 6.85 ns
     - 5.46 ns
     - 7.61 ns
   * - Monitor, rising threshold (``monitor.threshold_mv``)
     -
     - 504 mV
     - 412 mV
     - 470 mV
     - 421 mV
     - 521 mV
   * - Monitor, ``amp_ok`` low after a short power-down (``monitor.stale_ok``)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Monitor, ``amp_ok`` low until biased (``monitor.early_ok``)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Core, quadrature error after a reverse kick (``core.reverse_qerr_deg``)
     - at most 4 deg
     - 0.33 deg
     - 0.17 deg
     - 0.31 deg
     - 0.63 deg
     - 0.07 deg
   * - Core, quadrature error after a forward kick (``core.forward_qerr_deg``)
     -
     - 0.31 deg
     - 0.15 deg
     - 0.10 deg
     - 0.64 deg
     - 0.02 deg
   * - Core, frequency at code 3 and 0.6 V (``core.forward_f_mhz``)
     -
     - 2369.2 MHz
     - 2516.2 MHz
     - 2335.4 MHz
     - 2565.0 MHz
     - 2328.3 MHz
   * - Core, tank amplitude from the forward and reverse kicks
     -
     - 839 and 839 mV
     - 884 and 885 mV
     - 682 and 470 mV
     - 956 and 957 mV
     - 776 and 774 mV
   * - Power-down vdda current (``pdown.idd_ua``)
     - at most 3 uA
     - 0.0001 uA
     - 1.28 uA
     - 0.055 uA
     - 0.00005 uA
     - 1.31 uA
   * - The same with vddd at 1.08 V
     - at most 3 uA
     - 0.0001 uA
     - 1.28 uA
     - 0.055 uA
     - 0.00005 uA
     - 1.31 uA
   * - v(ibias) in power-down (``pdown.vibias_mv``)
     -
     - 20.6 mV
     - 18.7 mV
     - 26.2 mV
     - 20.6 mV
     - 18.7 mV

Two rows come within 10% of their limits. The monitor's delay is 7.61 ns at
``ff_mos_slow_passives``, 0.39 ns inside 8 ns, and the buffer's gain is
0.713 at ``ss_hot_low``, 0.063 above 0.65. Both blocks are schematic and
read the same as on d0cc9b0. The core bench reads 22 to 33 MHz lower than
on the schematic of d0cc9b0 at every crossing. Its quadrature error is now
set by the core's wiring (0.07 to 0.63 deg after a reverse kick against
0.002 to 0.16 deg on the schematic), and is largest at
``ss_mos_fast_passives``. The tank nodes'
wiring capacitances differ by at most 1.42 fF. At ``ss_hot_low`` the
reverse start is still the slowest, with the tank at 470 mV against 682 mV
from the forward kick at the end of the 30 ns record.

Wake-up at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~

This is the CI wake bench at code 3 and ``vtune`` = 0.6 V, at the slowest
``refclk`` phase as the bench places it. Every wake row is met at every
crossing, and the edge 50 ps before ``amp_ok`` was missed in all five runs.

.. list-table:: Wake bench at the crossings, extracted core of d7b5d97
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_high
     - ff_hot_low
     - ss_hot_low
     - ss_mos_fast_passives
     - ff_mos_slow_passives
   * - Enable to ``ready``, slowest phase (``ready_ns``)
     - at most 100 ns
     - 83.83 ns
     - 72.20 ns
     - 88.82 ns
     - 84.14 ns
     - 75.68 ns
   * - Enable to ``amp_ok`` (``amp_ok_ns``)
     -
     - 33.71 ns
     - 22.13 ns
     - 38.71 ns
     - 34.02 ns
     - 25.61 ns
   * - Bias line settling (``bias_ns``)
     -
     - 10.34 ns
     - 0.70 ns
     - 13.15 ns
     - 10.61 ns
     - 0.94 ns
   * - Enable to ``ready``, reverse kick at the fastest phase (``ready_fast_ns``)
     -
     - 58.95 ns
     - 47.30 ns
     - 68.26 ns
     - 59.27 ns
     - 50.78 ns
   * - Amplitude departure from ``ready`` on (``settle_amp_pct``)
     - at most 10 %
     - 0.22 %
     - 0.14 %
     - 0.26 %
     - 0.13 %
     - 0.24 %
   * - Quadrature error from ``ready`` on (``settle_qerr_deg``)
     - at most 4 deg
     - 0.35 deg
     - 0.22 deg
     - 0.11 deg
     - 0.76 deg
     - 0.08 deg
   * - Final quadrature error (``qerr_deg``)
     - at most 4 deg
     - 0.35 deg
     - 0.21 deg
     - 0.10 deg
     - 0.76 deg
     - 0.05 deg
   * - LO amplitude at the mixer load (``amp_mv``)
     -
     - 678 mV
     - 635 mV
     - 500 mV
     - 662 mV
     - 607 mV
   * - Active power, vdda and vddd (``power_mw``)
     - at most 25 mW (typical only)
     - 21.57 mW
     - 17.32 mW
     - 15.80 mW
     - 15.27 mW
     - 23.28 mW

``ss_hot_low`` is the slowest wake of all runs here. Its bias line takes
13.2 ns and ``amp_ok`` comes at 38.7 ns, so ``ready`` lands at 88.8 ns,
1.2 ns inside the 90 ns budget and 11.2 ns inside the limit. The reverse
kick is slow there as well, with ``amp_ok`` 4.3 ns later than from the
forward kick. The power row holds at typical only, but 23.28 mW at
``ff_mos_slow_passives`` (and at the fast corner in the lowest-frequency
runs) is within 10% of its 25 mW.

Tuning at the passive crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tune bench also ran at the two passive crossings on the extracted core
of d7b5d97 (``signoff sim build/crossings/crossings.toml tune --corner
ss_mos_fast_passives,ff_mos_slow_passives``). Coverage holds at both. At
``ss_mos_fast_passives`` the best code is 6 with 27.1 MHz of margin, and at
``ff_mos_slow_passives`` it is code 0 with 12.2 MHz, the highest code, with
code 1 short by 26.4 MHz. So the bank has no spare step at the low end of the
band there. The least LO amplitude is 566 and 483 mV and the slowest start-up
14.3 and 27.9 ns. On the schematic of d0cc9b0 the same crossings gave
21.8 MHz (code 7) and 41.5 MHz (code 0).

What was not run
----------------

* The tune bench at the three supply and temperature crossings, and the
  qmc, model, pnoise and reenable benches at any crossing. No crossing was run
  with mismatch.
* The phase sweep at the typical and fast corners, at the crossings or at
  the lowest frequency. It ran at the slow corner only, in 2.5 ns steps.
  The other wake runs use the bench's own phase.
* vddd against vdda beyond the settings in the crossings table.
* Any run with the schematic core (``SIM_NETLIST=--schematic``) on this
  commit. The d0cc9b0 figures quoted above are from the previous version of
  this note.
