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
so all units are off in power-down. nbias is shunted to vss then too, but
that alone is not enough: with their footers on, the units at full scale
leak 3.7 uA at the fast corner (a trial, in the design failures). A positive code raises the I pair's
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
figures below are from ``make trim-gain`` with the core and every other block
drawn and extracted (seven bits). The step is the full-scale reach over the
full-scale code, and the step near zero is read at codes +8 and -8.

.. list-table::
   :header-rows: 1

   * - Corner, band end
     - f (MHz)
     - Error at +63, -64 (deg)
     - Step, full scale (deg)
     - Step near zero (deg)
     - I/Q amplitude at +63, -64
   * - typical, top (code 2, 0.53 V)
     - 2484
     - -10.21, +10.38
     - 0.163, 0.162
     - 0.231, 0.231
     - 20.4%, 16.6%
   * - typical, bottom (code 2, 0.87 V)
     - 2400
     - -5.44, +5.62
     - 0.088, 0.087
     - 0.126, 0.125
     - 15.4%, 13.2%
   * - slow, top (code 0, 0.52 V)
     - 2486
     - -9.97, +10.20
     - 0.159, 0.159
     - 0.207, 0.207
     - 14.8%, 12.6%
   * - slow, bottom (code 0, 0.87 V)
     - 2399
     - -6.18, +6.42
     - 0.100, 0.099
     - 0.127, 0.126
     - 11.8%, 10.4%
   * - fast, top (code 5, 0.41 V)
     - 2485
     - -8.31, +8.50
     - 0.133, 0.132
     - 0.222, 0.222
     - 21.4%, 17.4%
   * - fast, bottom (code 5, 0.80 V)
     - 2400
     - -4.42, +4.57
     - 0.072, 0.070
     - 0.126, 0.125
     - 16.8%, 14.3%

The settings are each corner's best code from the tune bench on the drawn
blocks, with vtune read off a vtune sweep of the qmc bench without mismatch
for about 2.484 and 2.400 GHz (``signoff sim signoff/wader_quad.toml qmc
--corner CORNER --samples 0 --at code=N --at vt=0.3,0.4,...,1.0``). The
drawn blocks' wiring shrank the bank's step, so the fast corner's best code
is 5 again where it was 4 with only the core drawn, and the earlier settings
(code 4 at 0.52 and 0.88 V at fast, 0.48 and 0.85 V at typical and slow)
moved off the band ends.

The range budget asks for 1.5 times the worst untrimmed sample over the
band's settings plus 1 degree for the receiver's own mismatch. The least
reach is 4.42 degrees, at the fast corner's bottom band end. The worst of 30
samples is 1.74 degrees at the typical corner's top band end (asks for 3.61)
and 1.68 degrees at the fast corner's (asks for 3.52), so the
budget holds with 0.8 degree to spare. At the slow corner the reach is
6.2 degrees at least, against 1.49 degrees for the worst qmc sample (code 0,
0.2 V, above the band). The step budget of 0.2 degree holds on the
full-scale step (0.163 at most). Near code 0 the gain is up to 1.42 times
higher (0.231 degree a code at the top of the band at typical), because the
trim's pull compresses as one pair's amplitude grows. That step is 15% over
the budget, and its half, which is what the search can leave, is 0.12
degree. A smaller unit would meet the step near zero but cost reach at the
bottom of the band, so at seven bits the two budgets leave little room
between them. An eighth bit, or a larger unit for the upper weights only,
would be the next step; the step near zero is on the pending list.

The amplitudes at full scale are 10 to 21% apart, but the codes that the
search needs stay within -7 to +8 at the fast corner's top band end, where
the worst sample's amplitudes are 2.7% apart (row ``trim_amplitude``, at
most 5%).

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
(code 5, vtune 0.41 V, 2484 to 2486 MHz over the samples) over 30 mismatch
samples, and ``trim_amplitude`` holds the I and Q amplitudes there. The
fast column is the CI bench's, in the clean-clone CI run named in the README
(``signoff sim signoff/wader_quad.toml trim --corner fast --samples 30 --at
code=5 --at vt=0.41`` runs the same), with every block drawn.

.. list-table::
   :header-rows: 1

   * - Figure, 30 samples
     - fast, top band end
     - typical, top band end
   * - Untrimmed error, worst
     - 1.68 deg
     - 1.74 deg
   * - Full-scale step, least and most
     - 0.128, 0.140 deg
     - 0.157, 0.172 deg
   * - Codes set
     - -7 to +8
     - -7 to +7
   * - Samples that took the fourth reading
     - 22
     - 21
   * - Residual, LO-only, worst (at most 0.5)
     - 0.177 deg
     - 0.189 deg
   * - I/Q amplitude difference at the code set, worst (at most 5%)
     - 2.7%
     - 1.8%

The typical column is ``make trim-typical`` on e5ac8f2 (the same bench at
code 2 and 0.53 V, 2482 to 2485 MHz over the samples), which CI leaves out
for its time. Both corners meet 0.5 degree LO-only on every sample. The drawn blocks
and the leaner trim decoder changed every sample's mismatch draw, so these
samples are not the ones of the records made with only the core drawn.

Bisection
---------

``make trim-bisect TRIM_JOBS=8`` runs the trim_bisect bench of the trim
configuration at the top band end at typical (code 2, 0.53 V) and at fast
(code 5, 0.41 V) on 30 mismatch samples. Each sample takes seven readings: a
bisection on the sign of the measured error over the codes -64 to 63, as a
receiver without a line fit would run it.

.. list-table::
   :header-rows: 1

   * - Figure, 30 samples
     - typical, top band end
     - fast, top band end
   * - Untrimmed error, worst
     - 1.74 deg
     - 1.68 deg
   * - Codes set
     - -7 to +7
     - -6 to +7
   * - Residual, LO-only, worst
     - 0.115 deg
     - 0.105 deg
   * - Step at the code set, largest
     - 0.276 deg
     - 0.252 deg
   * - I/Q amplitude difference, worst
     - 1.8%
     - 2.2%
   * - Readings a sample
     - 7
     - 7

The typical column is from ``make trim-bisect`` on commit 4358c91 and the
fast column from ``make trim-bisect TRIM_BISECT_SETTINGS=fast:5:0.41`` on
e5ac8f2, both with every block drawn (between the two commits only the
monitor's bias start-up changed, which leaves its tank load as it was). The
fast samples are the CI search's.

Bisection ends within half a step of zero on every sample and needs seven
readings against three or four for the linear search, whose residual on the
same samples is up to 0.19 degree at typical and 0.18 at fast. No sample
failed. The step at
the code set, read between the two codes around it, is up to 0.28 degree
(sample 5, code -2), over the budget of 0.2: near code 0 the gain is already
0.23 degree a code, and the units' own mismatch adds to a carry. The step
near zero is on the pending list.

Wake-up at full-scale codes
---------------------------

``make wake-trim`` runs the wake bench (sequencer in d_cosim, whole macro,
slowest refclk phase) at the slow corner, whose wake-up is the slowest, at
trim +63 and -64 with every block drawn (commit e5ac8f2). Ready comes at
90.4 ns at both codes (at most 100 ns, against 90.0 ns at code 0 in CI),
amp_ok at 40.2 and 40.3 ns, and active power is 16.0 mW at both codes. The
trim's full-scale current moves wake-up by less than half a nanosecond.

Drift after calibration
-----------------------

``make trim-drift`` searches at the top of the band at typical (code 2, vtune
solved for 2484 MHz, 0.52 to 0.53 V) on 10 mismatch samples, then keeps the
code and reads the error again with vtune solved for the same code at the
other band end (2400 MHz, 0.87 V), and for 2484 MHz at -40 C and at 125 C,
as the PLL would move it. The figures are the change from the residual where
the search ran, from commit 4358c91 with every block drawn.

.. list-table::
   :header-rows: 1

   * - Figure, 10 samples
     - Range
     - Worst
   * - Untrimmed error at 2484 MHz
     - -0.63 to +0.31 deg
     - 0.63 deg
   * - Residual where the search ran
     - -0.17 to +0.18 deg
     - 0.18 deg
   * - Change at 2400 MHz
     - -0.34 to +0.22 deg
     - 0.34 deg
   * - Change at -40 C (vtune 0.59 to 0.60 V)
     - -0.14 to +0.06 deg
     - 0.14 deg
   * - Change at 125 C (vtune 0.42 to 0.43 V)
     - -0.09 to +0.20 deg
     - 0.20 deg

The drift follows each sample's own mismatch, with either sign across the
band and over temperature, so a code found at one end of the band can leave
up to about 0.5 degree at the other. The datasheet asks for a new
calibration after a channel change of more than 40 MHz or a temperature
change of more than 60 C. If the drift is about linear in frequency and
temperature, that keeps the LO-only error within 0.4 degree for every sample
of this record. The record with only the core drawn (the earlier draw and
settings) read changes of up to 0.38 degree across the band and 0.27 degree
at 125 C.
