Phase trim
==========

The untrimmed quadrature error comes from random mismatch between the two
tanks and between the two coupling pairs. The trim cancels it with a
difference between the two coupling currents: raising one pair's current
pulls its tank harder, which turns the phase between the tanks. The trim
puts no switch on a tank node, so it adds no loss and no capacitance that
differs between I and Q.

Circuit
-------

Each of the four coupling source nodes (sp and sn of the I pair and of the
Q pair) carries an identical set of trim units in ``wq_trim_set``
(cells/wq_core.spice). A unit is one 0.38 um finger at l=0.5u, the tails'
length, on the shared nbias line, so it tracks the tail mirror over the
corners (6.5 uA at typical and 5.4 uA at slow, from the bias bench). The
units are grouped in binary weights of 1, 2, 4, 8, 16 and 32 on lines t0 to
t5, plus one extra unit on t6. Each weight has its own footer at l=0.13u, as
wide as its units, so a unit that is off leaks no more than a tail in
power-down. The units stay on the tails' own gate line. A separate line for
each pair would need its own diode, and two diodes of the reference's size
differ by about 3% in current, close to a degree of untrimmed error.

``trim[6:0]`` is a static two's-complement input on vddd. The decoder in the
top level (``wq_trim_decoder`` in cells/wader_quad.spice, kit inverters and
NOR gates) works in sign and magnitude:

.. list-table::
   :header-rows: 1

   * - Code
     - I units on
     - Q units on
   * - 0
     - none
     - none
   * - +1 to +63
     - the code's magnitude on t0 to t5
     - none
   * - -1 to -64
     - none
     - the ones' complement of the code on t0 to t5, plus the extra unit

So code -1 is one Q unit and -64 is 64. The I pair's extra unit is tied off
and stays as a matched dummy. Every line is held low while ``pd`` is high,
so all units are off in power-down. A positive code raises the I pair's
current and moves the error negative.

The carry from -1 to 0 is a single unit, and so is every other step near
code 0, where the search ends for most samples. The largest carries are at
±31 to ±32, where 31 units hand over to the 32-unit weight.

The drawn units sit in two rows above the tails (doc/layout.rst): every
weight but the 32 units in the lower row and the 32 units in a row of their
own, with the I and Q units of each weight on one centroid.

Sizing
------

The first cut had six bits of a 0.45 um unit. The trim gain bench
(``make trim-gain``, the qmc circuit with no mismatch, untrimmed and at both
full-scale codes at each corner's best code at both band ends) showed that
the gain spreads by 2.5 times between the top of the band at typical and the
bottom at fast, against the 1.3 that six bits can absorb. The unit was cut to
0.38 um for the step and a 32-unit weight was added for the range. The
figures below are from ``make trim-gain`` on the extracted core of this
design (seven bits). The step is the full-scale reach over the full-scale
code, and the step near zero is read at codes +8 and -8.

.. list-table::
   :header-rows: 1

   * - Corner, band end
     - f (MHz)
     - Error at +63, -64 (deg)
     - Step, full scale (deg)
     - Step near zero (deg)
     - I/Q amplitude at +63, -64
   * - typical, top (code 2, 0.53 V)
     - 2493
     - -9.63, +9.51
     - 0.149, 0.153
     - 0.215, 0.221
     - 20.9%, 16.1%
   * - typical, bottom (code 2, 0.90 V)
     - 2399
     - -4.66, +4.67
     - 0.073, 0.074
     - 0.109, 0.110
     - 15.4%, 12.5%
   * - slow, top (code 0, 0.50 V)
     - 2499
     - -9.35, +9.06
     - 0.144, 0.146
     - 0.190, 0.190
     - 15.0%, 11.8%
   * - slow, bottom (code 0, 0.87 V)
     - 2408
     - -6.04, +5.87
     - 0.093, 0.094
     - 0.122, 0.123
     - 12.5%, 10.1%
   * - fast, top (code 5, 0.44 V)
     - 2486
     - -7.58, +7.89
     - 0.120, 0.123
     - 0.201, 0.211
     - 21.5%, 16.9%
   * - fast, bottom (code 5, 0.82 V)
     - 2400
     - -3.69, +3.97
     - 0.060, 0.061
     - 0.112, 0.113
     - 16.6%, 13.7%

The range budget asks for 1.5 times the worst untrimmed sample over the
band's settings plus 1 degree for the receiver's own mismatch. The least
reach is 3.77 degrees, at the fast corner's bottom band end. That covers the
fast corner's top band end, whose worst of 30 samples is 1.81 degrees (asks
for 3.71), but not the typical corner's top band end, where one sample of the
search's 30 samples reach 2.17 degrees (asks for 4.25; 2.18 in the drift
record). At each band end the reach
there covers every sample measured there (9.4 degrees at typical's top), so
the receiver's search finds its code, but the budget as written is missed
and is on the pending list. The step budget of 0.2 degree holds on the
full-scale step (0.153 at most). Near code 0 the gain is up to 1.45 times
higher (0.221 degree a code at the top of the band at typical), because the
trim's pull compresses as one pair's amplitude grows. That step is 10% over
the budget, and its half, which is what the search can leave, is 0.11
degree. A smaller unit would meet the step near zero but lose more of the
reach at the bottom of the band at fast, so at seven bits the two budgets
leave no room between them. An eighth bit, or a larger unit for the upper
weights only, would be the next step.

The amplitudes at full scale are 10 to 22% apart, but the codes that the
search needs stay within ±14 at the fast corner, where the worst sample's
amplitudes are 4.1% apart (row ``trim_amplitude``, at most 5%).

Trim DAC
--------

The trim DAC bench (benches/trimdac.sp) holds the core's tank nodes at vdda
through ammeters and steps every code in one dc sweep through kit buffers
and the decoder. The post prints the I - Q difference of the tank currents
at full scale, the mean step, the least step and the largest step error,
both in mean steps. The row ``trim_monotonic`` asks every step over 30
mismatch samples at every corner to be at least 0.1 of the mean step, so a
step that is missing or reversed fails it, and ``trim_monotonic_nominal``
asks the same without mismatch. The model bench reads the same sweep for its
trim parameters.

Search
------

The macro has no phase detector. The receiver measures a signed error from
its own I and Q samples of one test tone (datasheet, section Phase trim) and
sets the code. The search bench (``benches/trim_search.tcl``) does the same
for the LO alone. It runs the qmc bench's circuit with mismatch in one
ngspice process a sample, changing the code with ``alterparam`` so the
sample keeps its mismatch draw (``make trim-keep`` reads the untrimmed error
again after a full-scale run and after a run at another temperature, and
gets the same figure to the last digit). Every reading is the signed
quadrature error at the mixer loads from the project's measurement package.

1. Read the error untrimmed.
2. Read it at the full-scale code that moves it towards zero (+63 for a
   positive error, -64 for a negative one).
3. Set the code on the line through the two readings, and read it there.
4. If that check reads more than 0.2 degree, step once more on the line
   through the untrimmed reading and the check, and keep the better code.

Step 4 was added after the first run of the bench, with the three readings
only. The full-scale reading sees the compressed gain, so the line
overshoots a large error, and 6 of 30 samples at the fast corner ended
above 0.5 degree (1.07 at worst).

The row ``trim_residual`` holds the search at the fast corner's top band end
(code 5, vtune 0.44 V, 2484 to 2488 MHz over the samples) over 30 mismatch
samples, and ``trim_amplitude`` holds the I and Q amplitudes there. The
figures below are from ``signoff sim signoff/wader_quad.toml trim --corner
fast --samples 30 --at code=5 --at vt=0.44`` on the extracted core of this
design.

.. list-table::
   :header-rows: 1

   * - Figure, 30 samples
     - fast, top band end
     - typical, top band end
   * - Untrimmed error, worst
     - 1.81 deg
     - 2.17 deg
   * - Full-scale step, least and most
     - 0.116, 0.131 deg
     - 0.143, 0.160 deg
   * - Codes set
     - -9 to +6
     - -10 to +5
   * - Samples that took the fourth reading
     - 27
     - 23
   * - Residual, LO-only, worst (at most 0.5)
     - 0.129 deg
     - 0.194 deg
   * - I/Q amplitude difference at the code set, worst (at most 5%)
     - 2.1%
     - 1.4%

The typical column is ``make trim-typical`` (the same bench at code 2 and
0.53 V, 2491 to 2495 MHz over the samples), which CI leaves out for its
time. Both corners meet 0.5 degree LO-only on every sample.

Bisection
---------

``make trim-bisect`` runs the trim_bisect bench of the trim configuration
(bisection on the sign of the measured error, seven readings a sample) at
typical (code 2, 0.53 V) and fast (code 5, 0.44 V). It has not been run to
its end yet: the runs started in an earlier session on 10 of the 30 samples
were lost with its machine, and no figure of it is recorded here. It stays
on the pending list (trim_records) until it is.

Drift after calibration
-----------------------

``make trim-drift`` searches at the top of the band at typical (code 2, vtune
solved for 2484 MHz, 0.56 to 0.57 V) on 10 mismatch samples, then keeps the
code and reads the error again with vtune solved for the same code at the
other band end (2400 MHz, 0.89 to 0.90 V), and for 2484 MHz at -40 C and at
125 C, as the PLL would move it. The figures are the change from the
residual where the search ran.

.. list-table::
   :header-rows: 1

   * - Figure, 10 samples
     - Range
     - Worst
   * - Untrimmed error at 2484 MHz
     - -2.18 to +0.78 deg
     - 2.18 deg
   * - Residual where the search ran
     - -0.05 to +0.19 deg
     - 0.19 deg
   * - Change at 2400 MHz
     - -0.52 to +0.49 deg
     - 0.52 deg
   * - Change at -40 C (vtune 0.62 to 0.64 V)
     - -0.31 to -0.07 deg
     - 0.31 deg
   * - Change at 125 C (vtune 0.46 to 0.48 V)
     - +0.02 to +0.36 deg
     - 0.36 deg

The drift follows each sample's own mismatch, with either sign across the
band and one sign over temperature, so a code found at one end of the band
can leave up to about 0.7 degree at the other. The datasheet asks for a new
calibration after a channel change of more than 40 MHz or a temperature
change of more than 60 C. If the drift is about linear in frequency and
temperature, that keeps the LO-only error within 0.5 degree for every sample
of this record.
