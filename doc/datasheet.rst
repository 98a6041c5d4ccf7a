Wader-Quad datasheet
====================

Wader-Quad is a power-gated quadrature LC oscillator hard macro in IHP
SG13G2 for the 2.4 GHz direct-conversion receiver. It drives the passive
mixer's four LO gates (I leading Q by 90 degrees) across 2.400 to 2.484 GHz
and raises ``ready`` within 100 ns of ``enable``, with the LO settled by then.
It runs from 1.08 to 1.32 V and from -40 to 125 C, on sg13_lv MOS only.

Two NMOS cross-coupled oscillators on centre-tapped 2.5 nH coils are locked in
quadrature by coupling pairs at half the core current. Each coupling pair has
split tails with a capacitor between its sources, so its current leads the
other tank's voltage. From a start near zero amplitude, in either order, the
oscillator settles with I leading Q; once it runs at full amplitude with Q
leading I, it stays there at the typical and slow corners, out of band and
with ``amp_ok`` high. A 3-bit MIM bank sets the band and accumulation-mode
PMOS varactors tune within it. A peak detector raises ``amp_ok`` once the I
tank has swung, and a small sequencer on ``refclk`` turns the buffers on and
raises ``ready`` one edge later.

Block diagram
-------------

.. code-block:: text

   vdda ── coil_i (CT) ──┐                    ┌── coil_q (CT) ── vdda
                  ip  in │                    │ qp  qn
            ┌────────────┴────────────────────┴────────────┐
            │ wq_core: cross pair I, coupling pair I (Q in) │
            │          cross pair Q, coupling pair Q (-I in)│
            │          varactors, tails on footers          │
            │          trim units on the coupling sources   │
            └───────────────────────────────────────────────┘
            wq_bank (I), wq_bank (Q)  <── code[2:0]
            trim decoder (kit cells) <── trim[6:0]
            wq_buffer (I) ──> lo_ip, lo_in    wq_buffer (Q) ──> lo_qp, lo_qn
            wq_monitor (I) ──> amp_ok         wq_bias <── ibias
            wq_seq <── enable, refclk, amp_ok ──> bias_en, buf_en, ready, fault

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vdda, vss
     - supply
     - 1.08 to 1.32 V
     - analog supply and ground
   * - vddd
     - supply
     - 1.08 to 1.32 V
     - sequencer and interface logic
   * - ibias
     - input
     - 100 uA sunk
     - bias reference, shunted to vss in power-down; the pin is the core's
       mirror gate line, and the wake-up figures hold for the benches'
       source, 500 kohm with 0.5 pF at the pin; more capacitance at the pin
       slows the bias line after enable and delays ``amp_ok`` and
       ``ready``, past the limit at the slow corner
   * - vtune
     - input
     - 0.2 to 1.0 V
     - varactor control, higher is lower frequency
   * - code[2:0]
     - input
     - vddd logic, static
     - bank code, 0 is the least capacitance
   * - trim[6:0]
     - input
     - vddd logic, static, two's complement
     - phase trim, 0 is untrimmed (every trim unit off), a positive code raises the I coupling pair's current and moves the error negative (section Phase trim)
   * - enable
     - input
     - vddd logic, asynchronous
     - power-up request, low is power-down; must be low while vddd comes
       up, since a low enable is the sequencer's only reset (there is no
       power-on reset) and with it high ``buf_en``, ``ready`` and
       ``fault`` start at random
   * - refclk
     - input
     - vddd logic, 40 MHz
     - sequencer clock
   * - lo_ip, lo_in, lo_qp, lo_qn
     - output
     - about 0.5 V peak differential, AC-coupled
     - LO phases to the mixer gates, I leading Q
   * - ready
     - output
     - vddd logic
     - LO settled, low in power-down
   * - fault
     - output
     - vddd logic
     - amp_ok did not come within 16 refclk edges

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdda
     - Temperature
   * - typical
     - tt, res and cap typical
     - 1.20 V
     - 27 C
   * - slow
     - ss, res and cap wcs
     - 1.08 V
     - -40 C
   * - fast
     - ff, res and cap bcs
     - 1.32 V
     - 125 C

The crossings that the ranges allow (slow and cold at 1.32 V, fast and hot at
1.08 V, slow at 125 C and 1.08 V, the passives against the transistors) were
run once outside CI and are recorded in the corners note.

Results
-------

Each figure is marked with what made it: the extracted core and blocks (the
drawn core, banks, bias, buffers and monitor from Magic, inside a schematic
top level with the coils), the schematic, the Verilog-A model, or the RTL.
Transistor and model figures are from ``signoff run signoff/wader_quad.toml``
in the clean-clone CI run named in the README.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typical
     - slow
     - fast
     - From
   * - Coverage, best single code's margin
     - at least 0 MHz
     - 30.8 MHz (code 2)
     - 33.1 MHz (code 0)
     - 23.5 MHz (code 5)
     - extracted, tune
   * - LO amplitude at the mixer gate, least
     - at least 300 mV
     - 600 mV
     - 502 mV
     - 632 mV
     - extracted, tune
   * - Start-up to 10%, either kick
     - 
     - 16.2 ns
     - 17.7 ns
     - 17.8 ns
     - extracted, tune
   * - Quadrature error, worst of 30 mismatch samples
     - at most 4 deg
     - 1.89 deg
     - 1.49 deg
     - 3.19 deg
     - extracted, qmc
   * - Enable to ready, slowest refclk phase
     - at most 100 ns
     - 81.8 ns
     - 90.0 ns
     - 72.9 ns
     - extracted, wake
   * - Amplitude departure and quadrature error from ready on
     - at most 10%, 4 deg
     - 0.21%, 0.06 deg
     - 0.20%, 0.10 deg
     - 0.16%, 0.07 deg
     - extracted, wake
   * - Active power, vdda and vddd
     - at most 25 mW at typical
     - 19.4 mW
     - 
     - 
     - extracted, wake
   * - Power-down vdda current
     - at most 3 uA at fast
     - 
     - 
     - 1.56 uA
     - extracted, pdown
   * - Quadrature error with the I tank's capacitance 1% up, model against transistors
     - at most 1.5 deg
     - 0.57 deg
     - 0.64 deg (``make model-corners``)
     - 0.63 deg
     - model and extracted, model
   * - Phase noise at 1 MHz, Leeson estimate from .noise
     - at most -112 dBc/Hz (stretch)
     - -115.6 dBc/Hz
     - -117.4 dBc/Hz
     - -114.4 dBc/Hz
     - extracted, pnoise (estimate)
   * - Sequencer bench, failed checks of 540
     - 0
     - 0
     - 
     - 
     - RTL in d_cosim with the model, seqtb
   * - Sequencer reset test, unknown outputs
     - 0
     - 0
     - 
     - 
     - RTL in Icarus, seqtb
   * - Routed sequencer, violations and worst setup and hold slack, 5% derate
     - 0, at least 0 ns
     - 0, 4.13 ns, 0.113 ns
     - 
     - 
     - stock OpenROAD flow, slow and fast Liberty, flow

Every row of the specification is met and the macro ends in SIGNOFF PASS;
only the stretch goal of 2 degrees for the untrimmed quadrature error is
missed, at the fast corner's qmc setting (code 0, vtune 0.2 V, 2.66 GHz,
above the band), 3.19 degrees at its worst sample. Inside the band the
calibrated trim takes the error to 0.18 degree at worst at the fast corner.
The transient benches integrate with gear at a 5 to 7 ps step, which reads
the quadrature error about 5% low and the frequencies up to about 9 MHz low
(design failures). So a coverage margin set at the band's bottom (typical)
reads high and one set at its top (fast) reads low, by up to that much. The
open items are in signoff/pending.

The model's figure is the difference between the quadrature errors of model
and transistors with the imbalance (-8.88 against -9.45 deg at typical). The
row is judged at typical only; the bench runs at fast too, where the row
model_agreement_qmc_fast holds the same comparison at the qmc setting. The
slow figure is from ``make model-corners`` on the same netlists. The row
bank_steps holds the bank's step error at every corner (0.13 LSB at worst,
at most 0.5), from the bank bench, which runs the model bench's bank sweep
alone.

Phase trim
----------

``trim[6:0]`` sets a difference between the two coupling pairs' currents,
which turns the phase between the tanks. Code 0 leaves every trim unit off,
so the untrimmed figures above hold at code 0. A positive code raises the I
pair's current and moves the quadrature error negative. The input is static,
and a new code takes effect within the LO's settling time (a few
nanoseconds). doc/trim.rst describes the circuit and its sizing.

.. list-table:: Reach and step at each corner's best code, no mismatch (``make trim-gain``, extracted core and blocks)
   :header-rows: 1

   * - Corner
     - Reach at +63 and -64, top of band (2.484 GHz)
     - Reach at +63 and -64, bottom of band (2.400 GHz)
     - Step near code 0, top and bottom
   * - typical (code 2)
     - -10.2, +10.4 deg
     - -5.4, +5.6 deg
     - 0.23, 0.13 deg
   * - slow (code 0)
     - -10.0, +10.2 deg
     - -6.2, +6.4 deg
     - 0.21, 0.13 deg
   * - fast (code 5)
     - -8.3, +8.5 deg
     - -4.4, +4.6 deg
     - 0.22, 0.12 deg

Calibration
~~~~~~~~~~~

The macro has no phase detector, so the receiver calibrates the trim through
its own signal path. An image-rejection figure alone cannot steer the search,
because it is even in the error (+1.5 and -1.5 degrees give the same
rejection). The receiver needs a signed estimate:

1. Inject one test tone at an offset from the LO and take the baseband I
   and Q samples.
2. Form the normalised correlation of I and Q, which is sin θ with its
   sign, or the image's complex coefficient, whose imaginary part carries
   the sign of θ.
3. Read θ at code 0, then at +63 if θ is positive or at -64 if it is
   negative.
4. Set the code on the line through the two readings and read θ there. If
   it still reads more than 0.2 degree, take one more step on the line
   through the code-0 reading and this one, and keep the better code.

The receiver's estimate also holds its own baseband I/Q mismatch, so the
search ends where the LO's error and the receiver's cancel. The range keeps
1 degree for that share. The residuals below are the LO's alone (LO-only):
the bench reads the error at the mixer loads, with no receiver in the loop.

.. list-table:: The search at a band end, 30 mismatch samples, extracted core and blocks, LO-only
   :header-rows: 1

   * - Figure
     - typical, top band end (code 2, 0.53 V)
     - fast, top band end (code 5, 0.41 V)
   * - Untrimmed error, worst
     - 1.74 deg
     - 1.68 deg
   * - Codes set
     - -7 to +7
     - -7 to +8
   * - Residual after the search, worst
     - 0.19 deg
     - 0.18 deg
   * - I/Q amplitude difference at the code set, worst
     - 1.8%
     - 2.7%

The fast column is the row ``trim_residual`` of the CI run named in the
README, and the typical column is ``make trim-typical``.

When to calibrate again
~~~~~~~~~~~~~~~~~~~~~~~

A code found at one setting drifts when the PLL moves vtune. In the drift
record (``make trim-drift``, typical, 10 samples, searched at 2484 MHz,
extracted core and blocks) the error moved by up to 0.34 degree at the other
end of the band, and by up to 0.14 degree at -40 C and 0.20 degree at 125 C
at the same frequency, each sample with its own sign across the band. Calibrate again
after a channel change of more than 40 MHz and after a temperature change of
more than 60 C. If the drift is about linear in frequency and temperature,
that keeps the LO-only error within 0.4 degree for every sample of the
record.

Curves
------

Tuning curves
~~~~~~~~~~~~~

.. image:: tuning.png

Frequency against vtune for every code at the three corners, from the model
(lines), with the tune bench's band ends on the extracted core (dots). The
grey band is 2.400 to 2.484 GHz. Made by ``make tuning-curves``
(``model/records.tcl`` and ``model/plot_records.py``).

Wake-up
~~~~~~~

.. image:: wake.png

The LO at the mixer gates from enable to ready at the slowest refclk phase,
whole circuit with the sequencer in d_cosim, extracted core, typical corner.
Made by ``make wake-plot`` (``benches/plot_wake.py``).

Quadrature error against imbalance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: model_imbalance.png

A capacitance rise of one tank from -3% to +3%, from the model (lines) and the
extracted core (dots), typical corner. Made by ``make model-imbalance``. The
error is about 8.7 degrees for each percent of difference between the tanks.

Varactor C-V
~~~~~~~~~~~~

.. image:: varactor_cv.png

One node's varactor against its gate-to-well voltage at the three corners,
with the range that vtune covers. Made by ``make cv`` (schematic).

Drawn core and blocks
~~~~~~~~~~~~~~~~~~~~~

.. image:: layout.png

The drawn core, 228 by 244.25 um. Made by ``make layout-png``.

.. image:: blocks.png

The core beside one bank, the bias, one buffer and the monitor, at one
scale. Made by ``make blocks-png``.
