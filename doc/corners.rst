Crossings, refclk phase and the lowest frequency
================================================

The locked corners pair slow MOS with a cold, low supply and slow passives,
and fast MOS with a hot, high supply and fast passives. A part can land
between them. A slow wafer can run at 1.32 V, a fast one can run hot at
1.08 V, and the MIM and poly corners do not follow the MOS corner. The
runs below take each block's short bench and the wake bench to such
crossings of the specification's ranges. They also sweep the ``refclk``
phase at the slow corner, as DR-7 of the design review asks (Wader-Quad
design review of the plan), and wake
the macro at its lowest frequency.

Every figure here is from the schematic of commit d0cc9b0 (kit models,
estimated wire loads of 20 fF a tank node, no layout). The drawn core was
merged while these runs were under way, and no figure here comes from its
extraction. The phase sweep and the block benches were started in the
project's tree before the merge. The other runs were made in a clean export
of d0cc9b0 with the make targets below added. All runs are ``signoff sim``
with one ngspice thread a run and the fixed seed that signoff supplies.

Crossings
---------

vddd stays at the value of the locked corner with the same MOS process,
and the HBT corner (unused by the macro) follows the MOS process as well.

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
own, so cells, options, benches and rows are the project's. It then runs the
block benches (``make crossings-blocks``) and one wake run a crossing
(``make crossings-wake``). ``signoff sim`` judges each row of the
configuration at the crossings too, including rows that the locked file
holds to one corner, such as the power-down current.

Block benches
~~~~~~~~~~~~~

Made by ``make crossings-blocks CROSSING_JOBS=4`` with
build/crossings/crossings.toml. Every
block meets each of its rows at every crossing.

.. list-table:: Block benches at the crossings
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
     - 9.33 ns
     - 0.77 ns
     - 12.73 ns
     - 9.44 ns
     - 0.84 ns
   * - Bias, power-down current (``bias.idd_pd_na``)
     -
     - 0.02 nA
     - 107 nA
     - 9.0 nA
     - 0.01 nA
     - 116 nA
   * - Buffer, tank to mixer gate (``buffer.gain``)
     - at least 0.65
     - 0.795
     - 0.724
     - 0.713
     - 0.723
     - 0.765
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
     - 0.018 deg
     - 0.002 deg
     - 0.160 deg
     - 0.018 deg
     - 0.038 deg
   * - Core, frequency at code 3 and 0.6 V (``core.forward_f_mhz``)
     -
     - 2393.6 MHz
     - 2546.2 MHz
     - 2361.1 MHz
     - 2597.7 MHz
     - 2350.8 MHz
   * - Core, tank amplitude from the forward and reverse kicks
     -
     - 777 and 777 mV
     - 855 and 856 mV
     - 668 and 550 mV
     - 881 and 882 mV
     - 751 and 753 mV
   * - Power-down vdda current (``pdown.idd_ua``)
     - at most 3 uA
     - 0.0001 uA
     - 1.11 uA
     - 0.047 uA
     - 0.0001 uA
     - 1.14 uA
   * - The same with vddd at 1.08 V
     - at most 3 uA
     - 0.0001 uA
     - 1.11 uA
     - 0.047 uA
     - 0.0001 uA
     - 1.14 uA
   * - v(ibias) in power-down (``pdown.vibias_mv``)
     -
     - 20.6 mV
     - 18.7 mV
     - 26.2 mV
     - 20.6 mV
     - 18.7 mV

The monitor's delay comes closest to its row, with 0.39 ns to spare at
``ff_mos_slow_passives``. Its threshold moves from 412 to 521 mV over the
crossings. At ``ss_hot_low`` the core's reverse start is the slowest. At the
end of the 30 ns record its tank is at 550 mV against 668 mV from the
forward kick, while already in the designed sequence (0.16 deg).

Wake-up at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~

Made by ``make crossings-wake CROSSING_JOBS=2`` with
build/crossings/crossings.toml. This is the CI wake bench at code 3 and
``vtune`` = 0.6 V, at the slowest ``refclk`` phase as the bench places it. Every wake row is met at every crossing. The edge 0.5 ns
before ``amp_ok`` was missed in all five runs (``wake.missed_edge`` = 1).

.. list-table:: Wake bench at the crossings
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
     - 84.96 ns
     - 72.51 ns
     - 89.26 ns
     - 84.59 ns
     - 76.29 ns
   * - Enable to ``amp_ok`` (``amp_ok_ns``)
     -
     - 35.29 ns
     - 22.89 ns
     - 39.59 ns
     - 34.92 ns
     - 26.67 ns
   * - Bias line settling (``bias_ns``)
     -
     - 11.28 ns
     - 2.37 ns
     - 14.24 ns
     - 11.58 ns
     - 0.70 ns
   * - Enable to ``ready``, reverse kick at the fastest phase (``ready_fast_ns``)
     -
     - 60.97 ns
     - 48.78 ns
     - 69.93 ns
     - 60.61 ns
     - 54.03 ns
   * - Amplitude departure from ``ready`` on (``settle_amp_pct``)
     - at most 10 %
     - 0.22 %
     - 0.17 %
     - 0.27 %
     - 0.11 %
     - 0.25 %
   * - Quadrature error from ``ready`` on (``settle_qerr_deg``)
     - at most 4 deg
     - 0.014 deg
     - 0.035 deg
     - 0.015 deg
     - 0.010 deg
     - 0.026 deg
   * - Final quadrature error (``qerr_deg``)
     - at most 4 deg
     - 0.0011 deg
     - 0.0004 deg
     - 0.00003 deg
     - 0.0005 deg
     - 0.0004 deg
   * - LO amplitude at the mixer load (``amp_mv``)
     -
     - 628 mV
     - 616 mV
     - 483 mV
     - 619 mV
     - 586 mV
   * - Active power, vdda and vddd (``power_mw``)
     - at most 25 mW (typical only)
     - 21.20 mW
     - 17.23 mW
     - 15.62 mW
     - 15.07 mW
     - 23.14 mW

``ss_hot_low`` is the slowest wake of all runs here. Its bias line takes
14.2 ns and ``amp_ok`` comes at 39.6 ns, so ``ready`` lands at 89.3 ns,
0.7 ns inside the 90 ns budget (Wader-Quad architecture, section Budgets)
and 10.7 ns inside the limit.

Tuning at the passive crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The MIM capacitors are most of the tank, so the passive crossings move the
band furthest from where the MOS corner alone would put it. The tune bench
was run once at each of them (``signoff sim build/crossings/crossings.toml
tune --corner NAME -j 1``, in the export of d0cc9b0). The coverage,
amplitude and start-up rows are met at both.

.. list-table:: Tune bench at the passive crossings
   :header-rows: 1

   * - Figure
     - Limit
     - ss_mos_fast_passives
     - ff_mos_slow_passives
   * - Best single code's band margin (``cover_margin_mhz``)
     - at least 0 MHz
     - 21.8 MHz (code 7)
     - 41.5 MHz (code 0)
   * - Next best code's margin
     -
     - 18.3 MHz (code 6)
     - 1.3 MHz (code 1)
   * - Tuning range, all codes and ``vtune``
     -
     - 2.354 to 2.769 GHz
     - 2.137 to 2.526 GHz
   * - Least LO amplitude at the mixer load (``amp_min_mv``)
     - at least 300 mV
     - 537 mV
     - 477 mV
   * - Start-up from either kick (``startup_ns``)
     - at most 100 ns
     - 13.3 ns
     - 26.7 ns

Note that the two crossings use opposite ends of the bank. With fast MIM
and slow MOS the best code is 7, the most capacitance, and with slow MIM and
fast MOS it is code 0, the least. A wider spread of the band would find no
code beyond either, so the bank has no spare step at either end. The
start-up at ``ff_mos_slow_passives`` (26.7 ns) is the longest of the tune
runs, against 18.1 ns at the locked fast corner in the last CI run.

Refclk phase sweep at the slow corner
-------------------------------------

The wake bench places its own ``refclk`` edge 0.5 ns before ``amp_ok``
crosses the flop's threshold and reports ``ready`` from that run. The sweep
checks that no other phase is slower. Note that ``--at tdclk`` alone does not
move the phase of the measured run, because the bench's third pass sets
``tdclk`` itself with ``alterparam``. ``make wake-phase`` therefore runs a copy
of the CI wake bench with only that one line removed, so the third pass keeps
the phase given on the command line. The target writes the copy to
build/wake_phase/wake_phase.sp and refuses to run if the line is not found
exactly once. Everything else, including the post script,
is the CI bench.

The phase is ``tdclk`` - ``ten`` at the sources, with ``ten`` = 2 ns and
``tdclk`` from 2 to 24.5 ns in 2.5 ns steps. The sweep was made by
``make wake-phase-sweep PHASE_JOBS=2`` with build/wake_phase/wake_phase.toml,
the bench's own figure by ``make wake-phase-reference`` with
signoff/wader_quad.toml, and the table by the awk program of
``make wake-phase-table``.

In all ten runs ``amp_ok`` comes 37.69 ns after enable and the kick 7.56 ns
after enable. The bias line settles in 11.56 to 11.59 ns, the LO reaches
540 mV and the active power is 15.24 mW. The reverse kick at the fastest
phase gives ``ready`` at 63.38 ns in every run. Only the wait for a
``refclk`` edge changes.

.. list-table:: Wake bench over the ``refclk`` phase, slow corner
   :header-rows: 1

   * - Phase
     - ``ready_ns``
     - ``ready`` after ``amp_ok``
     - ``settle_amp_slow_pct``
     - ``settle_qerr_slow_deg``
     - ``qerr_deg``
   * - 0 ns
     - 75.17 ns
     - 37.48 ns
     - 0.25 %
     - 0.013 deg
     - 0.0025 deg
   * - 2.5 ns
     - 77.67 ns
     - 39.98 ns
     - 0.24 %
     - 0.015 deg
     - 0.0003 deg
   * - 5 ns
     - 80.17 ns
     - 42.48 ns
     - 0.24 %
     - 0.012 deg
     - 0.0011 deg
   * - 7.5 ns
     - 82.67 ns
     - 44.98 ns
     - 0.24 %
     - 0.013 deg
     - 0.0019 deg
   * - 10 ns
     - 85.17 ns
     - 47.48 ns
     - 0.24 %
     - 0.012 deg
     - 0.0001 deg
   * - 12.5 ns
     - 87.67 ns
     - 49.98 ns
     - 0.24 %
     - 0.012 deg
     - 0.0026 deg
   * - 15 ns
     - 65.17 ns
     - 27.48 ns
     - 0.25 %
     - 0.014 deg
     - 0.0001 deg
   * - 17.5 ns
     - 67.67 ns
     - 29.98 ns
     - 0.24 %
     - 0.016 deg
     - 0.0021 deg
   * - 20 ns
     - 70.17 ns
     - 32.48 ns
     - 0.24 %
     - 0.017 deg
     - 0.0012 deg
   * - 22.5 ns
     - 72.67 ns
     - 34.98 ns
     - 0.25 %
     - 0.016 deg
     - 0.0017 deg

The latest ``ready`` of the sweep is 87.67 ns at a phase of 12.5 ns, while
the wake bench's own run at the slow corner gives 87.35 ns. The sweep is
later by 0.31 ns, so the bench's ``ready_ns`` is not the slowest phase. At
12.5 ns the ``refclk`` edge reaches the flop 0.19 ns before ``amp_ok`` crosses
its threshold, closer than the bench's 0.5 ns, and is still missed. Every
missed edge between 0.5 ns and 0 ns before ``amp_ok`` gives a later ``ready``,
so the true slowest phase is up to 0.5 ns later than the bench reports. One
more run of the same copy with ``tdclk`` = 14.63 ns, an edge 0.06 ns before
``amp_ok``, gave 87.80 ns (``signoff sim build/wake_phase/wake_phase.toml
wake_phase --corner slow --at ten=2n --at tdclk=14.63n``). The row itself is
met with 12 ns to spare.

The merge of the drawn core changed the working tree's post scripts while the
sweep ran, so the post script failed in the runs at 15 to 22.5 ns. Their
waveforms were complete, and the post script of commit d0cc9b0 was run on
them again by hand. Run on the 10 ns run, it gives exactly the figures of
the sweep.

Wake-up at the lowest frequency
-------------------------------

Code 7 with ``vtune`` at 1.0 V gives the lowest frequency at every corner,
since capacitance rises with ``vtune``. In the last CI run the tune bench
gave 2240, 2164 and 2321 MHz there at typical, slow and fast
(``f_c7_hi_mhz``, the low end of the tuning range in Wader-Quad, section
Results), against 2386, 2296 and 2478 MHz at code 7 with 0.2 V
(``f_c7_lo_mhz``). The tune bench was not run again at the locked corners.
The runs below are the CI wake bench at that setting, made by
``make wake-lowest LOWEST_JOBS=2`` with signoff/wader_quad.toml
(``--at code=7 --at vt=1.0``).

.. list-table:: Wake bench at code 7 and ``vtune`` = 1.0 V
   :header-rows: 1

   * - Figure
     - Limit
     - typical
     - slow
     - fast
   * - Enable to ``ready``, slowest phase (``ready_ns``)
     - at most 100 ns
     - 81.49 ns
     - 90.00 ns
     - 73.02 ns
   * - Enable to ``amp_ok`` (``amp_ok_ns``)
     -
     - 31.86 ns
     - 40.33 ns
     - 23.39 ns
   * - Bias line settling (``bias_ns``)
     -
     - 9.85 ns
     - 11.58 ns
     - 0.71 ns
   * - Enable to ``ready``, reverse kick at the fastest phase (``ready_fast_ns``)
     -
     - 57.91 ns
     - 66.10 ns
     - 51.07 ns
   * - Amplitude departure from ``ready`` on (``settle_amp_pct``)
     - at most 10 %
     - 0.19 %
     - 0.28 %
     - 0.14 %
   * - Quadrature error from ``ready`` on (``settle_qerr_deg``)
     - at most 4 deg
     - 0.011 deg
     - 0.019 deg
     - 0.021 deg
   * - Final quadrature error (``qerr_deg``)
     - at most 4 deg
     - 0.0006 deg
     - 0.0003 deg
     - 0.0004 deg
   * - LO amplitude at the mixer load (``amp_mv``)
     -
     - 543 mV
     - 453 mV
     - 589 mV
   * - Active power, vdda and vddd (``power_mw``)
     - at most 25 mW (typical only)
     - 19.30 mW
     - 15.35 mW
     - 23.13 mW
   * - Edge 0.5 ns before ``amp_ok`` missed (``missed_edge``)
     - 1
     - 1
     - 1
     - 1

Every wake row is met at all three corners. At the slow corner the lowest
frequency costs 2.6 ns of growth against code 3 at 0.6 V (``amp_ok`` at
40.33 ns against 37.69 ns), and ``ready`` comes at 90.00 ns, exactly at the
90 ns budget. Since the bench's own phase can be up to
0.5 ns early (see the phase sweep), the slowest phase there lies between 90.0
and about 90.5 ns, still 9.5 ns inside the limit.

What was not run
----------------

* No crossing was run with mismatch (qmc) or on the drawn core's
  extraction.
* The tune bench ran only at the two passive crossings, and the model,
  pnoise and reenable benches at no crossing.
* The phase sweep ran at the slow corner only, in 2.5 ns steps, and the
  wake runs at the crossings and at the lowest frequency at the bench's own
  phase only.
* vddd was not crossed against vdda beyond the settings in the first table.
