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
The corner was chosen first on code 0 at 1.0 V, the setting where the
varactor's share of the tank is largest at the band's upper codes, and then
codes 0 and 7 and the typical corner's best code (2) ran at both vtune ends
there. The runs were made in two calls of the target, with
``QMC_SETTINGS="typical:0:1.0 slow:0:1.0 fast:0:1.0" QMC_JOBS=3`` and then
with the five typical settings and ``QMC_JOBS=4``; the target's default list
is the union of the two.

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

The three corners lie within 0.1 degree of each other, and typical is the
worst of them. At typical, code 0 with vtune at 0.2 V is the worst setting,
at 1.69 degrees, and the CI bench now runs there at every corner. The
signed errors lean negative because the drawn core adds a systematic error
of about -0.5 degrees (the layout note). The sigma is largest at code 0,
where the bank adds the least capacitance, which fits the core's own
mismatch having its largest share of the tank there.

Code 0 at 0.2 V lies above the band (2.607 GHz at typical), so the CI figure
is a bound on the error in use, not the error at a frequency in the band.
Inside the band at typical (code 2), the worst is 1.35 degrees.
