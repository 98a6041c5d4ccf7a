Re-enable after a short power-down
==================================

When ``enable`` drops and comes back after a few nanoseconds, the amplitude
monitor could still hold the peak of the old oscillation, or its comparator
could come up unbiased with its output high. The first ``refclk`` edge after
the release would then load ``buf_en``, and ``ready`` would rise on a tank
that has no amplitude yet. This is case DR-9 of the design review.

The macro guards against it in three places. In power-down, ``pd`` pulls the
hold node, the sense nodes and the rectifier gate bias to vss. After release,
``amp_ok`` is held low until the monitor's bias-valid timer (the ``settle``
node) has run on mirror current, so an unbiased comparator cannot raise it.
In the sequencer, a flop clocked by ``amp_ok`` itself records a rise of
``amp_ok`` after the release, and ``buf_en`` is taken on ``refclk`` only once
that flop is set. An ``amp_ok`` that is high across the release is therefore
never taken. ``ready`` follows ``buf_en`` one ``refclk`` edge later. A
``ready`` needs the comparator to see the tank grow again from a discharged
hold node.

Bench
-----

``benches/reenable.sp`` runs the whole macro on transistors with the
sequencer in d_cosim, on the same harness as the wake bench (code 3,
``vtune`` = 0.6 V, mixer loads on the four LO outputs). ``enable`` rises at
2 ns and falls at 100 ns, by which time the first wake has reached ``ready``.
It stays low for ``toff`` and then rises again. The ``refclk`` phase is chosen
so that a rising edge comes 0.5 ns after the second release at the cell
outputs. That edge samples ``amp_ok`` straight away, which is the most
dangerous phase. The I tank gets a kick of about 1 mV 4.6 ns after each
rising edge of the enable source, which is about where the wake bench finds
the tail current back at half. The record ends 130 ns after the second
release.

The post script refuses the run, and the bench fails, unless the first
``ready`` came before ``enable`` fell, ``ready`` was cleared while ``enable``
was low, and the first ``refclk`` edge after the release lies 0.4 to 0.6 ns
behind it. Settling is measured as in the wake bench. From 2 ns before
``ready``, each cycle's amplitude of the I and Q LO differentials is compared
with the mean of the last 8 cycles of the record, and each I cycle gives a
quadrature error. Only cycles from ``ready`` on count.

The case passes when all of the following hold:

* ``amp_ok_low_at_release`` is 1,
* ``settle_amp_pct`` is at most 10 %,
* ``settle_qerr_deg`` is at most 4 degrees,
* ``fault`` is 0 at the end of the record.

Note that the record is shorter than the 16-cycle timeout. That is enough,
because the timeout counter stops once ``buf_en`` is set, so after ``ready``
a ``fault`` can no longer come.

Results
-------

The figures below were made by ``make reenable``, which writes its own
configuration under ``build/reenable/`` and runs ``signoff sim`` at the
typical corner (tt, 1.2 V on vdda and vddd, 27 C) once for each ``toff``.
They come from the schematic with the kit models and estimated wire loads,
with no layout. Both cases pass. Each case's log, waveforms and marks are kept
in ``build/reenable/toff_5ns/`` and ``build/reenable/toff_50ns/``.

.. list-table:: Re-enable at typical, ``refclk`` edge 0.5 ns after release
   :header-rows: 1

   * - Figure
     - Name
     - ``toff`` = 5 ns
     - ``toff`` = 50 ns
   * - Second release to ``ready``
     - ``ready_ns``
     - 50.64 ns
     - 75.64 ns
   * - ``amp_ok`` low at the first edge after release
     - ``amp_ok_low_at_release``
     - 1
     - 1
   * - Largest LO amplitude departure from final, from ``ready`` on
     - ``settle_amp_pct``
     - 0.114 %
     - 0.136 %
   * - Largest quadrature error, from ``ready`` on
     - ``settle_qerr_deg``
     - 0.016 deg
     - 0.021 deg
   * - ``fault`` at the end
     - ``fault``
     - 0
     - 0
   * - Second release to ``amp_ok``
     - ``amp_ok_ns``
     - 23.33 ns
     - 27.83 ns
   * - Peak tank differential in the last 1 ns before release
     - ``tank_at_release_mv``
     - 45.7 mV
     - 0.0000067 mV
   * - Hold node at release
     - ``hold_at_release_mv``
     - 0.0071 mV
     - 0.00036 mV
   * - First ``refclk`` edge after release
     - ``edge_after_release_ns``
     - 0.50 ns
     - 0.50 ns

After 5 ns off, the tank still rings at about 46 mV when ``enable`` comes
back, but the hold node is already empty and ``amp_ok`` stays low at the first
edge. It rises 23 ns after release, most likely sooner than after 50 ns off
because the tank regrows from that level and not from the 1 mV kick. That is
just before the second edge, so ``ready`` comes at 50.6 ns, one ``refclk``
period earlier than after 50 ns off, where ``amp_ok`` takes 28 ns. In both
cases ``amp_ok`` is low at the first edge, and from the moment ``ready``
rises the LO stays within 0.14 % of its final amplitude and 0.021 degrees of
quadrature.

The two runs took 8 minutes 44 seconds together on one core.

What was not run
----------------

Only the typical corner was simulated, with one ``refclk`` phase, one code
and one ``vtune``. The slow and fast corners, other phases, mismatch and the
extracted netlist were not run for this case.
