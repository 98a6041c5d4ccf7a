Varactor C-V
============

Each tank node carries one ``wq_varactor16``, which is 16 separate
``sg13_lv_pmos`` devices (w=16u l=0.5u ng=8) with source, drain and bulk tied
together as the well. The wells sit on vss. The gate is AC-coupled to the tank
through a 3 pF ``cap_cmim`` and takes its DC level from ``vtune`` through
20 kohm of ``rppd``. The gate-to-well voltage is then ``vtune`` itself, 0.2 to
1.0 V, which lies on the accumulation side of the C-V minimum at every corner
and does not move with either supply. Capacitance rises with ``vtune``, so the
frequency falls as ``vtune`` rises.

Bench
-----

``benches/varactor_cv.sp`` drives the core's own node subcircuit
(``wq_varactor_node``: coupling capacitor, ``rppd`` to ``vtune`` and the 16
devices) from a tank node at ``vdd`` with an AC source on it. At every DC point
it solves the operating point, reads the DC gate-to-well voltage, and runs an
AC analysis at 2.44 GHz. The C at the tank is that of the coupling capacitor
and the device in series, as the tank sees them. The device's C is the
imaginary part of the gate admittance over omega of a bare copy of the 16
devices, held at the same DC gate-to-well voltage. These are small-signal
values. Two sweeps are made, both in 10 mV steps:

* ``vtune`` from 0.2 to 1.0 V in the node as wired,
* gate-to-well voltage from -1.3 to +1.3 V on the device alone.

The edges are the gate-to-well voltages where C is halfway between its minimum
(the floor) and the plateau on that side, with the plateaus taken at the ends
of the sweep. C is still rising at +1.3 V, so the accumulation edge is only a
rough marker.

Results
-------

The figures below were made by ``make cv``, which runs the deck through
``signoff sim`` at the typical, slow and fast corners of the locked limits and
draws ``doc/varactor_cv.png`` (the plot needs matplotlib). They come from the
schematic with the kit models, with no layout. The supply only sets the tank's
DC level, which the coupling capacitor blocks, so only process, temperature
and the capacitor corner differ between the columns.

.. list-table:: One node, wells on vss, gate at ``vtune``
   :header-rows: 1

   * - Figure
     - Name
     - typical (tt, 27 C)
     - slow (ss, -40 C)
     - fast (ff, 125 C)
   * - DC gate-to-well voltage at ``vtune`` = 0.2 V
     - ``vgw_lo_v``
     - 0.200 V
     - 0.200 V
     - 0.200 V
   * - DC gate-to-well voltage at ``vtune`` = 1.0 V
     - ``vgw_hi_v``
     - 1.000 V
     - 1.000 V
     - 1.000 V
   * - Device C at ``vtune`` = 0.2 V
     - ``c_lo_ff``
     - 486 fF
     - 469 fF
     - 514 fF
   * - Device C at ``vtune`` = 1.0 V
     - ``c_hi_ff``
     - 1255 fF
     - 1188 fF
     - 1327 fF
   * - C at the tank, ``vtune`` = 0.2 V
     - ``cnode_lo_ff``
     - 421 fF
     - 413 fF
     - 434 fF
   * - C at the tank, ``vtune`` = 1.0 V
     - ``cnode_hi_ff``
     - 890 fF
     - 878 fF
     - 895 fF
   * - ``vtune`` of steepest slope
     - ``steep_vtune``
     - 0.845 V
     - 0.885 V
     - 0.785 V
   * - Floor of the C-V, and where it lies
     - ``floor_ff``, ``floor_v``
     - 456 fF at -0.15 V
     - 437 fF at -0.26 V
     - 488 fF at 0.00 V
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

The left panel is C against ``vtune`` in the node as wired, for the device
(solid) and at the tank (dashed). The right panel is the device's full
gate-to-well sweep, with the range that ``vtune`` covers shaded.

Bias choice
-----------

The floor lies at or below 0 V at every corner, so the whole ``vtune`` range
stays on the accumulation branch, and no leakage through the ``rppd`` moves
the gate (the DC gate-to-well voltage equals ``vtune`` to 1 mV). The branch is
shallower than the inversion edge that the first cut used, and its steep part
moves with the corner (0.785 to 0.885 V). At the tank the node swings by about
470 fF at every corner (about 630 fF on the inversion edge, worked out from
the first cut's device figures through the same capacitor), and the
large-signal span of one code on the tune bench is 132 to 198 MHz. The
accumulation branch also gives less capacitance at 1.0 V than the inversion
plateau did, which moved the band up. The bank's fixed capacitor was grown to
bring it back (see the design failure notes).

An earlier first cut held the gate at vss with the well on ``vtune``, so the
gate-to-well voltage was ``-vtune`` and the device worked on its inversion
edge, which is not the accumulation-mode device that the design calls for.
