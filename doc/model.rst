Envelope model
==============

The model (``model/wq_osc.va``, compiled by OpenVAF with ``make model``) follows
the two tanks' voltage phasors instead of their waveforms. Each tank's phasor
``V`` turns in a frame at ``f_ref`` and obeys

.. code-block:: text

   dV/dt = j (w0 - w_ref) V + (Geff(|V|) - G) V / 2C + s m Geff(|V_o|) e^(j phi) V_o / 2C

   Geff(A) = ga tanh(u) / u,  u = ga A / imax
   w0      = 1 / sqrt(L C(A)),  C(A) = C + cs (A^2 - a_ref^2) / (2 a_ref)

with ``s = +1`` for the I tank, which is driven by Q, and ``s = -1`` for Q,
which is driven by I inverted. This is Adler's equation for two mutually
injected tanks, with each amplitude kept as a state, so one model gives the
start-up, the steady amplitude, the frequency and the quadrature error. The
bias comes up with a 3 ns time constant after ``en``, the active conductance
goes as the root of the tail current and its limit as the current itself. A
1 mV seed on I while the bias is off stands for the benches' kick. There are
no event functions, only ``ddt`` and algebra, and a 300 ns run takes about
0.2 s.

The ports are ``en`` and ``vtune`` in, and out the two tanks' peak
differential amplitudes (``ai``, ``aq``, in V), the quadrature error
(``qerr``, 1 V a degree, positive when I leads Q by more than 90 degrees) and
the frequency (``freq``, 1 V a GHz). The code is a parameter. The defaults are
the parameters that the model bench fits at the typical corner, and seqtb uses
them to drive ``amp_ok``.

Parameters
----------

The model bench (``tclsh model/bench.tcl``, bench ``model`` of
signoff/wader_quad.toml) fits every parameter at its own corner from block
runs that it makes just before the model runs, on the extracted core and
banks with the schematic coils. Nothing is kept between runs.

.. list-table::
   :header-rows: 1

   * - Parameter
     - From
     - Typical, I / Q
   * - tank resonance and Q, pairs off
     - ac current into one tank, where the impedance turns real and the phase slope there
     - 2.5120 / 2.5121 GHz, Q 9.47 / 9.47
   * - tank capacitance ``C``, loss ``G``
     - the tank's ac sweep read at the free-running frequency (slope of the susceptance), and the free run's own core current, which the outside carries back
     - 1.619 / 1.619 pF, 2.752 / 2.752 mS
   * - bank step ``c_lsb``
     - ac at every code at 0.6 V
     - 39.7 fF
   * - varactor cubic ``cv1..cv3``
     - free runs at code 3 with vtune at 0.2, 0.4, 0.8 and 1.0 V, as a capacitance against 0.6 V
     - fit within 1.5 fF
   * - active conductance ``ga``
     - ac of the core alone on port sources, pairs on against off
     - 4.74 / 4.75 mS (excess gain 1.72)
   * - current limit ``imax``
     - the core's own in-phase current in the free run, solved against the tanh
     - 2.07 / 2.08 mA
   * - coupling ``m`` and ``phi``
     - the core's ports replay the free run's tank waveform, both tanks and one at a time; the difference is the coupling pair's drain-current fundamental
     - 0.571 / 0.563, 30.2 / 29.5 deg
   * - swing capacitance slope ``cs`` at ``a_ref``
     - the same replays with the swing scaled by 0.95 and 1.05
     - 50 / 50 fF/V at the free run's amplitude

The coupling is taken from the drain-current fundamental while the pair is
driven by the real waveform, not from a small-signal transconductance, because
both pairs switch fully (design review, DR-16). The phase lead of the coupling
current is 30 degrees at the fundamental with the 10 um source capacitor,
well below the 45 degrees that a source capacitor sized at the switching gm
would give.

The replays fade the swing in over their first 2 ns. A replay that starts
mid-swing puts a large dc current into the coil at the operating point, and
its tail reads as fundamental current several ns later.

Free running and agreement
--------------------------

The bench checks the model's free-running state against the transistors before
the imbalance, then adds a MIM of 4.6 by 4.6 um to each I node (a rise of the
I tank's capacitance that its ac sweep measures) and compares the quadrature
error. Figures of ``signoff sim signoff/wader_quad.toml model --corner
typical,slow,fast`` (``make model-corners``), model against the extracted core
and banks, with every block drawn:

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors
     - Model
   * - frequency
     - 2443.85 MHz
     - 2443.85 MHz
   * - I amplitude, fundamental at the tank
     - 943.5 mV
     - 943.5 mV
   * - quadrature error, free running
     - +0.053 deg
     - +0.052 deg
   * - quadrature error, I tank +1.03%
     - -9.45 deg
     - -8.88 deg

The difference, 0.57 deg, is the row model_agreement (at most 1.5 deg). The
same bench reads 0.63 deg at fast and 0.64 deg at slow, where the row is not
judged. CI runs the model bench at typical and fast only, where its rows are
judged, so the slow figures on this page are from ``make model-corners`` on
the same core. The row bank_steps holds the bank's largest frequency step error
against its mean step at every corner (0.12 LSB at typical, at most 0.5); it
reads the bank bench (``tclsh model/bench.tcl bank``), which runs this
bench's bank sweep alone, so that the fault that it catches runs in seconds.

The bench fits the model a second time at the qmc setting (code 0, vtune
0.2 V), where the qmc bench finds its worst sample, and compares the error
with the I tank 1.11 to 1.18% up there. The row model_agreement_qmc_fast
holds that difference at the fast corner within 1.5 degrees.

.. list-table::
   :header-rows: 1

   * - qmc setting
     - typical
     - slow
     - fast
   * - transistors, model
     - -11.96, -11.02 deg
     - -10.27, -9.34 deg
     - -18.24, -17.73 deg
   * - difference
     - 0.94 deg
     - 0.93 deg
     - 0.50 deg

Two effects had to be in the model before it agreed (doc/failures.rst). The
tank's loss and capacitance must be read at the operating frequency, because
the coil's series loss gives a parallel loss that moves 6% between the tank's
own peak and the oscillation. And the core's capacitance rises with its swing
(50 fF/V at typical, code 3 and 0.6 V), so the larger amplitude of the detuned tank adds about a
third to the imposed imbalance. The model holds that slope at the operating
amplitude, quadratic in the amplitude. The remaining gap is most likely the
amplitude law of the self current: the scaled replays show the core's
in-phase current falling slightly with swing, while the tanh still rises.

Quadrature error against imbalance
----------------------------------

``make model-imbalance PYTHON=...`` runs the model bench at typical, then the
model with a capacitance rise of -3% to +3% on either tank, and the
transistors at four points from the bench's own decks with the MIMs resized
or moved to Q. Model and transistor points are in ``doc/model_imbalance.png``.

.. image:: model_imbalance.png

.. list-table::
   :header-rows: 1

   * - Rise of one tank
     - Transistors
     - Model
   * - I +1.03%
     - -9.45 deg
     - -8.87 deg (interpolated)
   * - Q +1.03%
     - +9.56 deg
     - +8.97 deg (interpolated)
   * - I +2.94%
     - -24.59 deg
     - -24.37 deg (interpolated)
   * - Q +2.94%
     - +24.71 deg
     - +24.41 deg (interpolated)

The model runs a little short of the transistors, by about 6% at 1% and 1% at
3% (``make model-imbalance``, every block drawn). The error is close to linear,
about 8.5 degrees for each percent of capacitance difference, so an untrimmed
error of 4 degrees allows about 0.45% of capacitance mismatch between the
tanks.

Sensitivity over the settings
-----------------------------

``make sensitivity`` fits the model again at each corner's best code at both
band ends (about 2.484 and 2.400 GHz) and puts the transistors' error for 1%
of I-tank rise beside the model's, the model without its swing capacitance
(``cs`` at 0) and the first-order law. The fits and runs are on the extracted
core and blocks, from the model bench's own folders (``make model-corners``).

.. list-table:: Quadrature error for each percent of I-tank rise (deg)
   :header-rows: 1

   * - Corner, setting
     - f (MHz)
     - Transistors
     - Model
     - Model, no swing capacitance
     - Swing slope (fF/V)
     - I, Q amplitude change
   * - typical, code 3, 0.6 V
     - 2444
     - -9.22
     - -8.67
     - -6.38
     - 50
     - +4.7%, -6.8%
   * - typical, code 2, 0.53 V (top)
     - 2489
     - -9.95
     - -9.41
     - -6.46
     - 54
     - +5.2%, -7.5%
   * - typical, code 2, 0.87 V (bottom)
     - 2405
     - -7.40
     - -6.75
     - -6.35
     - 12
     - +3.5%, -5.2%
   * - typical, qmc setting
     - 2596
     - -10.44
     - -9.63
     - -6.64
     - 44
     - +5.7%, -8.3%
   * - slow, code 0, 0.52 V (top)
     - 2490
     - -9.83
     - -9.22
     - -6.70
     - 47
     - +5.6%, -8.5%
   * - slow, code 0, 0.87 V (bottom)
     - 2405
     - -7.66
     - -6.93
     - -6.52
     - 12
     - +4.1%, -6.2%
   * - fast, code 5, 0.41 V (top)
     - 2490
     - -8.94
     - -8.37
     - -6.07
     - 49
     - +4.4%, -6.1%
   * - fast, code 5, 0.80 V (bottom)
     - 2406
     - -7.07
     - -6.48
     - -5.97
     - 16
     - +3.2%, -4.5%
   * - fast, qmc setting
     - 2666
     - -16.26
     - -15.83
     - -6.30
     - 79
     - +8.3%, -12.6%

Without its swing capacitance the model reads 6.0 to 6.8 degrees a percent
at every setting, so the spread between settings comes from the swing. A
rise of the I tank detunes it, its amplitude rises and Q's falls, and where
the varactor sits near its C-V floor (low vtune) its capacitance follows the
swing steeply. The amplitude difference then adds capacitance to the tank
that is already larger, and the error grows. At the fast corner's qmc setting
(code 0, 0.2 V, above the band) the swing slope is 79 fF/V and the
amplitudes split by +8 and -13%, so the error for a given imbalance is 1.8
times that at the corner's best code at the top of the band. That is why the
fast corner's top of range reads worse than its band code. The attribution
record (``attribution.txt``: the qmc fit with one group of parameters at a
time taken from another setting) agrees: taking the swing slope from the band
code brings the fast qmc fit from -15.8 to -9.3 to -9.5 degrees a percent,
while the tank Q moves it by 2.1 to 3.4 and the coupling by 1.1 to 1.7.

The record is from ``make sensitivity`` with the core and the other blocks
drawn and extracted, at each corner's best code and the band-end settings of
doc/trim.rst. The same record with only the core drawn (commit 713cb8d, where
the fast corner's best code was 4) read -15.28 degrees a percent at the fast
corner's qmc setting and -8.94 at its band code's top.

Trim in the model
-----------------

The model takes the trim as a rise of each pair's coupling current over its
code-0 value (``couple_rise_i``, ``couple_rise_q``). The model bench reads
each code's tank currents from the trim DAC bench's sweep at the same corner
(``trim_rises.txt``) and divides them by the pair's own coupling current, and
the pair's m and phase angle follow the rise with slopes fitted from a replay at
code +63 (``couple_m_slope``, ``couple_phi_slope``). At code 3 and 0.6 V the
model reads -8.11, -5.71 and -8.11 degrees at +63 at typical, slow and fast,
against -8.31, -6.52 and -8.01 from the core bench (``make trim-curve``, every
block drawn). The first-order law with the same
rise reads -25 to -31 degrees, so the law is far off at full scale.

``make model-residual`` runs the search (untrimmed, full scale, the computed
code and the fourth reading) in the model for I-tank rises that span the
trim's reach, at code 3 and 0.6 V and at the qmc setting at every corner
(``doc/model_residual.png``). ``make trim-curve`` puts the model's error at
every code beside the core bench's full-scale points and transistor runs at
±8 and ±16 (``doc/model_trim.png``).

.. image:: model_trim.png

.. image:: model_residual.png

The model follows the trim's compression towards full scale, since it takes
each code's current from the sweep and moves m and the phase angle with it. Near
code 0 it reads 13 to 23% less than the transistors' runs at ±8 and ±16
(-1.26 against -1.50 degrees at +8 at typical), a little more than it falls
short on tank imbalance, and at full scale it agrees within 0.2 degree at
typical and fast and 0.8 at slow. In the model the search leaves at most 0.20
degree at code 3 and 0.6 V at every corner for any untrimmed error that the
trim can reach (up to 9.0 degrees at the fast corner); a larger rise ends at
a full-scale code, outside the reach. At the qmc setting it leaves 0.28
degree at worst at the fast corner, over untrimmed errors of up to 23
degrees. The records are from ``make model-residual``
and ``make trim-curve`` (``PYTHON=`` a Python with matplotlib) on the model
bench runs of ``make model-corners``, every block drawn.

Tuning curves
-------------

``make tuning-curves PYTHON=... TUNE_RUNS=...`` runs the model bench at the
three corners and then the model at every code with vtune ramped from 0.2 to
1.0 V over 1 us, slow against the envelope's time constants. The tune bench's
band ends come from the run folders of the clean-clone CI run named in the
README.

.. image:: tuning.png

At code 3, where the varactor curve is fitted, the model lies within 3.5 MHz
of the tune bench's band ends at every corner. The other codes take the
bank's small-signal step, and the largest gap is 11 MHz (0.5%) at code 7 and
1.0 V at slow, where the transistors lie below the model. The mean gap over
all codes and both ends is 3 MHz at typical, 5 MHz at slow and 3 MHz at fast
(every block drawn, the CI run of e5ac8f2). Part of the offset is the
circuit: the tune bench simulates the whole macro with its buffers and
monitor, while the model bench takes the core bench's circuit with its wire
estimate.
