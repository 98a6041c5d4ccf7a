Varactor C-V
============

Each tank node carries one ``wq_varactor16``, which is 16 separate
``sg13_lv_pmos`` devices with source, drain and bulk tied together as the well
and connected to ``vtune``. The gate is AC-coupled to the tank through a
``cap_cmim`` and held at a fixed level ``vb`` through an ``rppd``. In the first
cut ``vb`` is 0 V, so the gate-to-well voltage is ``-vtune`` and the varactor
works on its inversion edge. Capacitance rises with ``vtune``. The figures
below are for devices of w=16u l=0.5u ng=8.

Bench
-----

``benches/varactor_cv.sp`` measures one node (16 devices). At every DC point
it runs an AC analysis and takes C as the imaginary part of the gate current
over omega at 2.44 GHz, so the figures are small-signal values. Two sweeps are
made, both in 10 mV steps:

* ``vtune`` from 0.2 to 1.0 V with the gate at 0 V,
* gate-to-well voltage from -1.3 to +1.3 V with the well at 0 V.

Because source, drain and bulk are tied, the model sees only the gate-to-well
voltage, so the second sweep also gives the curve for any other fixed ``vb``.
The edges are the gate-to-well voltages where C is halfway between its minimum
and the plateau on that side, with the plateaus taken at the ends of the sweep
(-1.3 V for inversion, +1.3 V for accumulation). Note that C is still rising at
+1.3 V, so the accumulation edge is only a rough marker. With ``vb`` at 0 V
the gate sits below the well over the whole ``vtune`` range, so only the
inversion edge is used.

Results
-------

The figures below were made by ``make cv``, which runs the deck through
``signoff sim`` at the typical, slow and fast corners of the locked limits and
draws ``doc/varactor_cv.png``. They come from the schematic with the kit
models, with no layout. The supply does not enter a C-V sweep, so only process
and temperature differ between the corners.

.. list-table:: One node, ``vb`` = 0 V
   :header-rows: 1

   * - Figure
     - Name
     - typical (tt, 27 C)
     - slow (ss, -40 C)
     - fast (ff, 125 C)
   * - Least C over ``vtune`` 0.2 to 1.0 V
     - ``cmin_ff``
     - 461 fF
     - 437 fF
     - 753 fF
   * - Largest C over ``vtune`` 0.2 to 1.0 V
     - ``cmax_ff``
     - 1575 fF
     - 1550 fF
     - 1594 fF
   * - C at ``vtune`` = 0.2 V
     - ``c_lo_ff``
     - 461 fF
     - 439 fF
     - 753 fF
   * - C at ``vtune`` = 1.0 V
     - ``c_hi_ff``
     - 1575 fF
     - 1550 fF
     - 1594 fF
   * - ``vtune`` of steepest slope
     - ``steep_vtune``
     - 0.345 V
     - 0.425 V
     - 0.235 V
   * - Inversion edge (gate to well)
     - ``inv_edge_v``
     - -0.377 V
     - -0.450 V
     - -0.271 V
   * - Accumulation edge (gate to well)
     - ``acc_edge_v``
     - 0.862 V
     - 0.901 V
     - 0.810 V

.. image:: varactor_cv.png
   :alt: C of one node against vtune, and against gate-to-well voltage, at three corners

The left panel is C against ``vtune`` with the gate at 0 V. The right panel is
the full gate-to-well sweep, with the band covered by ``vtune`` shaded.

Bias choice
-----------

With ``vb`` at 0 V the whole ``vtune`` range moves C at every corner, but the
steep part sits at the bottom of it. About 90% of the change comes below
``vtune`` = 0.6 V, and at the fast corner the inversion edge falls at
``vtune`` = 0.27 V, so 0.2 V already gives 753 fF against a floor of 488 fF
and a quarter of the tuning range is lost. Reading the gate-to-well sweep with
``vb`` at 0.2 V instead puts the steepest point at ``vtune`` = 0.44, 0.55 and
0.63 V (fast, typical, slow) and keeps at least 97% of the floor-to-plateau
swing inside the range at every corner. The tank swing at the gate spreads the
curve in operation, which these small-signal figures do not show.
