Quadrature error with mismatch: the worst setting
=================================================

The qmc bench runs the whole macro from a forward kick with the kit's
mismatch models and reads the quadrature error at the mixer loads over the
last 8 ns of a 30 ns run. CI runs it at one tuning setting, 30 fixed-seed
samples at each corner, so that setting has to be the worst one. The
search below ran the same bench at other settings with the same 30 seeds.

How it was run
--------------

``make qmc-setting`` runs ``signoff sim signoff/wader_quad.toml qmc`` with
``--samples 30`` for each corner, code and vtune in ``QMC_SETTINGS`` and
collects the summary lines in ``build/qmc_setting/summary.txt``. The core is
the extracted layout (merged fingers) and the other blocks are schematic.
The corner was chosen first on code 0 at 1.0 V, then codes 0 and 7 and
the corner's best code ran at both vtune ends there. That picked typical,
with the three corners within 0.1 degree of each other, and the worst
typical setting (code 0 at 0.2 V) went into the CI bench. The CI run at
that setting then read 3.54 degrees at the fast corner, so the same
settings ran at fast as well, with fast's best code (5). The runs were made
in three calls of the target (``QMC_SETTINGS`` holding the three corners at
code 0 and 1.0 V, then the five typical settings, then the five fast
settings); the target's default list is their union.

These runs were made on the drawn core before the phase trim and the drop
shields (doc/layout.rst), with the other blocks on the schematic, and the
search has not been run again since, neither after the drop shields nor with
the other blocks drawn. The drop shields removed most of the drawn core's
systematic error at code 0 and 0.2 V at the fast corner (-0.60 to -0.13
degree without mismatch), which is the CI bench's setting. The drawn blocks
and the new trim decoder changed every sample's mismatch draw, so the
figures below belong to the earlier draw.

Results
-------

Worst and signed range of the quadrature error over the 30 samples, with
the frequency of the setting.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - vtune (V)
     - Frequency (MHz)
     - Worst (deg)
     - Signed range (deg)
     - Sigma (deg)
   * - typical
     - 0
     - 1.0
     - 2436
     - 1.45
     - -1.45 to 1.02
     - 0.69
   * - slow
     - 0
     - 1.0
     - 2366
     - 1.38
     - -1.38 to 0.98
     - 0.63
   * - fast
     - 0
     - 1.0
     - 2507
     - 1.35
     - -1.35 to 1.19
     - 0.76
   * - typical
     - 0
     - 0.2
     - 2607
     - 1.69
     - -1.69 to 0.83
     - 0.67
   * - typical
     - 7
     - 0.2
     - 2360
     - 0.90
     - -0.90 to 0.57
     - 0.41
   * - typical
     - 7
     - 1.0
     - 2226
     - 1.12
     - -1.12 to 0.79
     - 0.52
   * - typical
     - 2
     - 0.2
     - 2529
     - 1.31
     - -1.31 to 0.68
     - 0.57
   * - typical
     - 2
     - 1.0
     - 2370
     - 1.35
     - -1.35 to 0.91
     - 0.64

   * - fast
     - 0
     - 0.2
     - 2685
     - 3.54
     - -3.54 to 1.34
     - 1.31
   * - fast
     - 7
     - 0.2
     - 2447
     - 1.15
     - -1.15 to 0.77
     - 0.53
   * - fast
     - 7
     - 1.0
     - 2302
     - 1.04
     - -1.04 to 0.88
     - 0.57
   * - fast
     - 5
     - 0.2
     - 2509
     - 1.48
     - -1.48 to 0.89
     - 0.60
   * - fast
     - 5
     - 1.0
     - 2356
     - 1.10
     - -1.10 to 0.91
     - 0.61

At code 0 and 1.0 V the three corners lie within 0.1 degree of each other.
The worst setting of all is code 0 with vtune at 0.2 V, the top of the
tuning range, and there the fast corner is far worse than typical (3.54
against 1.69 degrees) with twice the sigma. The CI bench runs that setting
at every corner, so its figure bounds every other setting searched, with
0.46 degree to spare under the 4-degree limit and the 2-degree stretch goal
missed. The signed errors lean negative because the drawn core adds a
systematic error of about -0.5 degrees (the layout note).

Code 0 at 0.2 V lies above the band (2.685 GHz at fast, 2.607 GHz at
typical). Inside the band the worst is 1.48 degrees at fast (code 5) and
1.35 degrees at typical (code 2). The error grows quickly towards the top of
the range at the fast corner, and most of it belongs to the circuit, not the
layout: with the schematic core the same 30 samples read up to 2.88 degrees
(``signoff sim signoff/wader_quad.toml qmc --corner fast --samples 30
--schematic``). It follows vtune rather than frequency. At the same fast
corner and about the same frequency, code 1 at 0.2 V (2.646 GHz) reads up to
2.88 degrees and code 0 at 0.5 V (2.644 GHz) up to 1.96 degrees (``signoff
sim signoff/wader_quad.toml qmc --corner fast --samples 30 --at code=1 --at
vt=0.2``, and likewise for the other). So the cause lies with the varactor's
bias rather than the coupling pair's phase. At the fast corner 0.2 V is just
above the floor of the varactor's C-V (at 0.00 V there, the varactor note),
but we have not found the mechanism. These two runs started while the layout was
being revised (tank wiring within about 1 fF of the final one).

