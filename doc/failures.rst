Design failures
===============

Each note gives what failed, why, and what was changed. Figures are from the
schematic with the kit's models, run with ``signoff sim`` on the bench named.

Band too low and bank step too coarse
-------------------------------------

The first cut of the tank (bank unit of 160 fF a side, 2 pF varactor
coupling, 1.0 pF fixed) tuned from 2.18 to 2.68 GHz at typical, with a bank
step of 58 MHz and only 97 MHz of varactor span at code 7 (tune bench). One
code then covers the band only with luck, and the varactor misses the
130 MHz that coverage needs at the worst corner.

The bank unit was cut to 96 fF a side and its switch to w=14u, the varactor
grown to 16 devices of w=16u with 3 pF of coupling, and the fixed capacitor
trimmed to 0.94 pF. The band is now 2.251 to 2.674 GHz at typical with a
34 MHz step and 169 to 208 MHz of span a code.

Power-down current 16 times the limit
-------------------------------------

With the tails' gates pulled to vss, the macro still drew 48 uA from vdda
in power-down at the fast corner, 1.32 V and 125 C (pdown bench). The tails
leak in subthreshold at Vgs = 0, about 44 nA for each micrometre of width at
l=0.5u, and the macro has about 1,000 um of tail. Longer channels do not help
in this kit. A unit leaks 878 nA at l=0.5u, 754 nA at l=1u and 141 nA at
l=0.13u, so the halo implant raises the short device's threshold.

Every tail group now sits on an NMOS footer switch driven from the enable
(w half the tail's width, l=0.13u). In power-down the footer stacks under the
tail, and the unit's leakage falls from 1,012 nA to 25 nA. The footer costs
about 25 mV of headroom at full current. The reference diode and its PMOS
branch got footers of the same current density, so the mirror ratio holds.
The pdown bench now reads 1.08 uA at the fast corner.

Sequencer faulted when amp_ok came before the first clock edge
--------------------------------------------------------------

At the fast corner, amp_ok comes 23 ns after enable, sooner than one refclk
period. The first sequencer armed only on an amp_ok sampled low at a refclk
edge after release. When that first edge came after amp_ok had already risen,
the sequencer took the real amp_ok for a stale one, never armed, and set fault
400 ns later. The wake bench found it at the fast corner in its reverse-kick
pass, whose edge comes 0.5 ns after amp_ok (``tready5`` found nothing). In
silicon it would happen at random refclk phases.

A rising amp_ok after release is now recorded by a flop clocked on amp_ok
itself and cleared while enable is low. A stale amp_ok that is high across
release makes no edge, so it is still ignored. The smoke deck's cases (stale
amp_ok, time-out, clearing) read as before.

Buffer bias line 16 to 35% low
------------------------------

The bias block bench read the buffer tail units at 306 uA (typical) and
261 uA (slow) against 400 uA. The buffer line's diode sat straight on vss
while every buffer tail sits on a footer switch, so the tails saw about 20 mV
less gate drive than the diode. The diode now has a footer at the same
current density as the buffers' footers.

Varactor on its inversion edge
------------------------------

The first cut put the varactor's well on ``vtune`` and held its gate at vss,
so the gate-to-well voltage was ``-vtune`` and the device tuned on its
inversion edge. That is not the accumulation-mode varactor that the design
calls for. The wells now sit on vss and each gate takes ``vtune`` through its
``rppd``, so the gate-to-well voltage is ``vtune`` (``make cv``, which also
reads the DC gate-to-well voltage in the node as wired).

The accumulation branch gives about 1255 fF a node at 1.0 V against about 1575
fF on the inversion plateau, while the 0.2 V end barely moves, so the band
rose by about 2.5%. A sweep of codes 0, 3, 4 and 7 at both ``vtune`` ends read
2.309 to 2.754 GHz at typical and 2.388 to 2.832 GHz at fast. It was ``signoff
sim`` at the three corners of a scratch copy of the tune bench's frequency run
(26 ns in place of 30 ns, one code and ``vtune`` a run), which is not kept in
the project. At fast only code 7 still reached 2.400 GHz, with 12 MHz to
spare, and nothing was left for the layout's own capacitance. The fixed
capacitor of each bank grew from 25 um to 26.4 um square (about 105 fF more
across the tank), which moves the band down by 3 to 4% (tune bench, every
corner). The best code is now code 1 at slow, code 3 at typical and code 6 at
fast, and at slow and at fast one more code also covers the band (code 0 at
slow, code 5 at fast).

Coupling capacitors above the kit's largest MIM
-----------------------------------------------

The schematic drew each varactor node's coupling capacitor as one
45 um square, but the kit's ``cap_cmim`` generator in Magic stops at 30 um, so
the first drawn core had 30 um squares and LVS found six capacitors where the
schematic had four of another size. Each coupling capacitor is now four
22.5 um squares in parallel, in the schematic and in the layout alike.

One device a finger in the extracted netlist
--------------------------------------------

Magic extracts every finger as its own transistor, which turns the core's 102
devices into about 370. A scratch copy of the core schematic with each finger
written out as its own instance (ng=1) made the core bench take 220 s at
typical against 25 s (``signoff sim`` on a scratch configuration, same deck),
and the frequency fell by 0.9% because each lone finger gets the junction
areas of an unshared diffusion. The benches now simulate Magic's extraction
with parallel fingers merged into one device each (``make layout``), which
keeps the summed width and junction areas, with ng set to the finger count.

Quadrature error of the first extracted core
--------------------------------------------

On its first extraction the core bench read 1.28 degrees at typical and 1.52
at slow, against 0.002 degrees on the schematic (``signoff sim
signoff/wq_core.toml core``). The varactor gate trunks of ip and qp ran side
by side with 17 fF between them, and behind the 3 pF coupling capacitors that
acts as capacitance from the I tank to the Q tank. The source trunks of the I
and Q coupling pairs lay side by side in the same way. Every trunk of those
channels now lies between vss shields, in the order in which the I-to-Q
rotation maps the nets onto each other, and the varactor instances alternate
so that their neighbours add no net capacitance from I to Q. The error fell to
0.57 degrees at typical, and to 0.53 after the tail mirror fix below. The
rest followed the two tanks' totals: the TopMetal1 run from each tank's trunk
to its capacitors started at that trunk, so the lowest trunk had the longest
run, and ip and in together carried 2.0 fF more than qp and qn. All four runs
now start at the lowest trunk, the tanks are 1.1 fF apart, and the error is
0.37 degrees at typical.

Tail mirror off by 10% with wider fingers
-----------------------------------------

To fit 48 tail units in one row, the drawn tails use two 5 um fingers a unit
where the schematic had four of 2.5 um, while the reference diode in the bias
block kept 2.5 um fingers. The core bench's amplitude on the schematic rose
from 832 to 911 mV at typical, because the narrow-width effect moves the
mirror ratio by about 10% between the two finger widths. The reference diode
and the monitor and buffer sink now use one 5 um finger, like the tail units,
and the amplitude is back at 842 mV (core bench, schematic, typical).

Wake bench short of the slowest refclk phase
--------------------------------------------

The wake bench placed the refclk edge of its slowest phase 0.5 ns before
amp_ok at the flop. The phase sweep in 2.5 ns steps at the slow corner
(``make wake-phase``, schematic of the commit before the core was drawn)
found ready at 87.67 ns with the edge 0.19 ns before amp_ok, against the
bench's 87.35 ns, and 87.80 ns in one more run with the edge 0.06 ns before.
Any edge that amp_ok just misses gives a later ready, and the closer it is,
the later. The bench now puts the edge 50 ps before amp_ok, and the fastest
phase's edge 50 ps after it. At the slow corner on the extracted core,
ready moved from 85.90 to 86.35 ns.

qmc setting chosen at the wrong corner
--------------------------------------

The search for the worst qmc setting chose its corner on code 0 at 1.0 V,
where the three corners lay within 0.1 degree, and then searched the
settings at typical. Code 0 at 0.2 V came out worst there (1.69 degrees) and
went into the CI bench, and the CI run then read 3.54 degrees at the fast
corner at that setting. The same settings then ran at the fast corner too
(the qmc note), and none was worse. The target's list now holds both
corners' settings.

Model tank read at its own resonance
------------------------------------

The first model bench took each tank's loss and capacitance at the tank's own
peak with the pairs off, and split the core's current from replays that
started mid-swing. The model then sat 0.35% low in frequency, its free-running
quadrature error read -7.25 degrees against -0.37 on the transistors, and the
agreement row read 3.49 degrees (model bench, typical, extracted core). The
coil's series loss makes the tank's parallel loss move by 6% between its peak
at 2.51 GHz and the oscillation at 2.44 GHz. A replay that starts mid-swing
also puts a dc current of tens of mA into the coil at the operating point,
whose tail reads as fundamental current for several ns, so the replays did not
balance the free run (0.9 mS apart). The bench now reads the tank at the
free-running frequency, takes the loss and susceptance in operation from the
free run's own core current, fades the replays in over 2 ns, and uses them
only for the coupling's share. The model then matched the free run within
0.01% in frequency and 0.03 degrees in quadrature error.

Model without the core's swing-dependent capacitance
----------------------------------------------------

With the free run matched, the model still read -7.11 degrees for a 1.03%
rise of the I tank's capacitance against -10.07 on the transistors (2.96
degrees apart). The transistors' tank amplitudes split further (0.935 and
0.808 V) than the model's (0.930 and 0.828 V). Replays with the swing scaled
by 5% either way show the core's capacitance rising by about 40 fF/V at
0.89 V, so the larger I amplitude adds to the imposed imbalance (AM-PM). With
that slope in the model the row reads 1.20 degrees at typical. A first form,
a power of the amplitude from the pairs' small-signal capacitance, could not
be fitted at the slow corner, where the capacitance in operation lies below
the small-signal one while it still rises with the swing. The model now holds
only the slope at the operating amplitude, quadratic in the amplitude.

Sequencer: ready and fault together at the expiring edge
--------------------------------------------------------

The first sequencer fed amp_ok to the buf_en flop, the time-out counter and
the fault flop at once. An amp_ok that came within the skew between those
flops at edge 16 could set buf_en while fault also set, and ready followed at
edge 17 with fault still high. Verilator has no skew between flops, so the
RTL bench alone never shows it. Now only buf_en samples amp_ok, and a
registered time-out flag freezes it from edge 16 on. fault is set one edge
later from registered state only, and ready is held low while fault is set.
A time-out now sets fault at edge 17 instead of 16 (``make seq-smoke``:
fault_ns 418.075, was 393.075). seqtb sweeps amp_ok in 0.1 ns steps across
edges 15, 16 and 17 and reads 0 failures
(``signoff sim signoff/wader_quad.toml seqtb --corner typical``).

Sequencer core too small for the power grid
-------------------------------------------

With a core utilisation of 25% the flow made the sequencer's core 52.9 um
wide, and the kit's power grid stopped with PDN-0185 because its TopMetal
straps did not fit. The die is now fixed at 110 by 110 um with a 75 um core,
which puts the sequencer at 16% utilisation (``flow/config.mk``).

Clock tree built on the sequencer's data logic
----------------------------------------------

amp_ok clocks the rise flop and also reaches the capture logic as data. With
the clock defined on the amp_ok port, the timer carried it through the gate
into that logic, and the tree builder treated data nets as clock nets (one
had 7 sinks) and put clock buffers into them. ``set_sense -stop_propagation``
on those gate inputs did not help, since the clock-net search ignores it. The
amp_ok clock is now defined on the flop's clock pin, found by tracing from
the amp_ok net through buffers, so only refclk gets a tree and the port's
data path keeps its own 5 ns bound (``flow/wq_seq.sdc``).

A larger source capacitor lowers the phase lead
-----------------------------------------------

The plan for the trim work said that a larger source capacitor would raise
the coupling's phase lead Φ and with it κ·sin Φ. It does the opposite. The
capacitor shunts the split tails' sources, and the pair's current leads its
gate voltage by more where 2ωCs is small against the pair's switching gm, so
a smaller capacitor leads further. On the schematic at the fast corner, code 3
and vtune 0.6 V (the model bench, ``signoff sim signoff/wader_quad.toml model
--corner fast --schematic``), Cs of 14 by 14 um gave Φ = 23.5 degrees, 10 by
10 um 34.8 degrees and 7 by 7 um 50.7 degrees. The capacitor is now 10 by
10 um; the trim's gain set that choice (next note).

The trim's gain falls as the phase lead rises
---------------------------------------------

The trim moves the error through the real part of the coupling, so its gain
goes as cos Φ / sin Φ, while the error from coupling-pair mismatch falls with
the same cot Φ. A smaller source capacitor lowers the untrimmed spread but
takes the trim's reach with it. The core bench's runs at both full-scale codes
(code 3, vtune 0.6 V, schematic, each size in its own worktree) read, as
reach in degrees at typical, slow and fast: Cs 14 um: 7.2, 5.1, 7.8; 10 um:
4.2, 3.35, 3.84; 8 um: 2.1, 2.2, 1.04; 6 um: 1.18, 2.08, 0.29. Below about
8 um the trim is lost at the fast corner. At 10 um its reach stays within
1.3 times over the corners, so 10 um is kept, and the stretch row on the
untrimmed error (2 degrees) stays missed at the fast corner's qmc setting; the
three sizes tried for it are on the pending list with their figures.

The core bench's tank capacitors stood for an older estimate
------------------------------------------------------------

The core bench put 50 fF on each tank node while its comment said about
30 fF, and neither was measured. ``make tank-load`` now reads the buffers' and
the monitor's input capacitance on the tank nodes from an ac run with both on
into the mixer loads (26.4, 25.9 and 27.2 fF at typical, slow and fast,
schematic). The core and phase-noise benches now carry 38 fF, that load and
the top level's 12 fF wire estimate, and their comments say so.

make typical ran silent
-----------------------

``make typical``, the README's first command, ran the wake bench for about
8 minutes with no output and then printed one dense line of internal
figures. It now says what it runs and how long it takes before it starts
(up to about 16 minutes since the trim joined the core: the CI run's wake
run at typical took 946 s),
runs into build/typical, and ends with a table of ready, the LO amplitude,
the quadrature error, the settling figures and the power, read from the
run's own logs by benches/typical_table.tcl, which fails if a figure is
missing.

Six trim bits could not cover the gain's spread
-----------------------------------------------

The first trim had six bits of a 0.45 um unit, sized on the core bench at
code 3 and 0.6 V, where its reach was about 4 degrees at every corner. Read at
each corner's band ends (``make trim-gain``, extracted core) the gain spread
2.5 times, from 0.22 degree a code at the top of the band at typical to 0.086
at the bottom at fast. So the step was over 0.2 degree at the top while the
reach at the bottom fell to 2.7 degrees, short of the 3.7 that the worst
sample asks for. A seventh bit (a 32-unit weight in a row of its own) and a
0.38 um unit gave 3.77 degrees at the bottom at fast, which covered the
fast corner's worst sample but not the typical corner's 2.17 degrees at the
top of the band (4.25 asked). That sample was half a degree worse for the
drawn core's systematic error; with the drop shields (below) the typical
corner's worst of 30 reads 1.66 degrees (3.49 asked) against a least reach
of 3.79 (doc/trim.rst).

The search's line overshot large errors
---------------------------------------

The search first set the code on the line through the untrimmed and the
full-scale readings. The trim's gain falls towards full scale (0.12 degree a
code over the whole range against 0.21 near code 0 at the fast corner's top
band end), so that line overshoots an error of a degree or more. Six of 30
samples ended above 0.5 degree, 1.07 at worst (``signoff sim
signoff/wader_quad.toml trim --corner fast --samples 30 --at code=5 --at
vt=0.44``). The search now takes one more step, on the line through the
untrimmed reading and the check, when the check reads more than 0.2 degree,
and the worst residual of the same run is 0.13 degree.

The untrimmed error at the fast corner's qmc setting rose with the trim
-------------------------------------------------------------------------

With the seven-bit trim drawn into the core and the 10 um source capacitor,
the qmc bench's worst sample at the fast corner (code 0, vtune 0.2 V) reads
5.22 degrees on the extracted core, over the limit of 4, where the drawn core
before the trim read 3.09 (clean-clone CI run of the commit that added the
trim's sequence rows). The 30
samples there have a mean of -1.06 degrees and a sigma of 1.60. The
schematic of the same core reads a mean of -0.06 and a sigma of 1.39, 3.36
degrees at worst, which meets the row (``signoff sim signoff/wader_quad.toml
qmc --corner fast --samples 30 --schematic``). So about one degree of the
rise is systematic and comes with the drawing, at the setting where a tank
imbalance counts 1.8 times; at code 3 and 0.6 V the drawn core's systematic
error is 0.01 degree at the fast corner.

The cause was the wiring of the tank drops, not the trim. Adding capacitors
to the extracted netlist by hand at the fast corner's qmc setting, without
mismatch, showed where the error came from (``signoff sim`` on copies of the
configuration that name the changed netlists, ``--samples 0``): the drawn
core read -0.60 degree against 0.02 on the schematic, and balancing the
tanks' own capacitance (ip and in together carried about 1 fF more than qp
and qn, and the capacitance from ip to in 0.9 fF more than from qp to qn)
moved it by about +1.3 degrees, while balancing the cross-pair tails moved it
by +0.12 and the coupling sources by -0.41 (all three together: +0.39). Extracting the script cut off after
each row showed that the tank difference came from the coupling pair row.
There a drop ended on its own trunk, so a drop to the nearest trunk was short
and one to the farthest long, and neighbouring drops ran beside each other
for unequal lengths. The row's order also cannot give every pair of tank
nodes the same number of neighbouring drops (an ip drop faced an in drop
twice, and a qp drop faced a qp drop once, where no qn drop faced a qp drop),
and each pair of neighbours is worth about 0.5 fF. No order of the 16
segments that keeps the mirror and the common centroid balances them (a
search over all 2,520 orders).

The fix, in the layout script: every drop into a channel runs on through all
of that channel's trunks to the shield beyond them, every channel's trunks
have vss shields on both sides, and a vss line on Metal3 runs between every
two neighbouring tank drops of the coupling and cross pair rows, tied to the
channel's shields. The tanks then differ by 0.07 fF in effective
capacitance, the sp, sn, cs and varactor-gate nets of I and Q by 0.7 fF at
most, and the 30 samples at the fast corner read 3.36 degrees at worst
(sample 1; sample 4 went from -5.22 to -1.84) with a sigma of 1.18 degrees
and a mean of -0.44 (``signoff sim signoff/wader_quad.toml qmc --corner fast
--samples 30``, extracted core). The shields and the longer drops add about
38 fF to each tank node, which lowers the band by about 0.75%.

An operating point that no longer converged
-------------------------------------------

With the drop shields in the extracted core, the qmc bench's sample 26 at the
slow corner stopped before its transient: gmin stepping, source stepping and
the transient operating point all failed (``signoff sim
signoff/wader_quad.toml qmc --corner slow --samples 30``), where the same
sample had run before the change. The capacitors that changed play no part
in the operating point, so the change only moved the solver's path. Its run
folder's deck, run again in ngspice, converged with 1 pS from every node to
ground (``rshunt=1e12``) and with gmin raised to 1e-10, and did not with
1e12 ohm on the 28 trim footer nodes alone or on the four floating metal
pieces alone, so no single node was found to blame. The macro's
configuration now sets ``rshunt=1e12`` for every bench, about 1e-9 of the
tank's own loss, and the 30 samples at the slow corner all run (1.29 degrees
at worst).

A trim decoder without the power-down gate
------------------------------------------

To cut the simulation time of every macro bench, the decoder's NOR3 gates
were tried as NOR2 gates without ``pd``, on the reasoning that the bias
block shunts nbias to vss in power-down and so turns every trim unit off
whatever its footer. The pdown bench at the fast corner read 5.17 and 5.23
uA at trim +63 and -64 against the limit of 3 (``signoff sim
signoff/wader_quad.toml pdown --corner fast --at trim=63,-64``): a unit with
its gate at 0 V and its footer on leaks far more at 125 C than one stacked
on an off footer. The gate stays. The decoder was later rebuilt with the
same gating in fewer transistors (two NAND2 side gates on ``en`` and NOR2
outputs, 76 transistors against 94), and the pdown bench reads 1.52 uA at
both full-scale codes as before.

Gear at a 7 ps step reads the quadrature error low
--------------------------------------------------

While the qmc bench's run time was being cut, one run (fast corner, sample
1 of the mismatch draw of commit 713cb8d, 30 ns) was repeated with tighter
and other integration settings, each in its own ngspice process:

.. list-table::
   :header-rows: 1

   * - Method, step, reltol
     - Quadrature error (deg)
     - Frequency (MHz)
     - CPU time (s)
   * - gear, 7 ps, 1e-4 (the benches)
     - 3.360
     - 2663.9
     - 25
   * - gear, 5 ps, 1e-4
     - 3.478
     - 2667.6
     - 32
   * - trap, 7 ps, 1e-4
     - 3.541
     - 2670.7
     - 26
   * - trap, 4 ps, 1e-4
     - 3.530
     - 2672.7
     - 38
   * - gear, 2 ps, 1e-5 (reference)
     - 3.525
     - 2672.7
     - 75

Gear's numerical damping slows the simulated oscillator and takes about 5%
off the quadrature error at a 7 ps step, so the qmc and trim figures read
low by that much and the frequencies by about 9 MHz (about 5 MHz at the tune
bench's 5 ps). The locked rows keep their margins with that allowance (the
worst qmc sample needs to read below about 3.8 degrees for a true 4), and the
coverage margin is over 20 MHz. Trap at 4 ps agrees with the reference for
about half its time, but the benches went to gear because trap stopped with
"timestep too small" on the kit's devices, so the change waits for a run of
every bench on trap. It stays on the pending list. A larger ``trtol`` (14)
cut the run by 16% and moved the error by 0.02 degree, and is not used.

Monitor slowed by its own wiring
--------------------------------

Drawn and extracted, the amplitude monitor took 15.0 ns from a tank
amplitude of 0.45 V to amp_ok at typical against the row's 8 ns (``signoff
sim signoff/wq_monitor.toml monitor --corner typical --samples 0``), where
the schematic reads 6.3 ns. Its second stage and timer run on 1.2 to 2.4 uA
into minimum devices, and the first layout put them across the block from
the I detector: the extraction gave 14.5 fF on good, 13.0 fF on the timer's
settle node (beside its 15 fF capacitor), 9.1 fF on sense_i and 8.8 fF on
bad. The threshold rose from 467 to 552 mV and the bias-valid timer from 8.5
to 13.3 ns.

The second stage's front was moved into the bay between the I detector's
gate resistors, right above the cascode, with the Q load in the mirrored
place, and the nets between the stages were shortened (good 10.0 fF, settle
8.7, sense_i 3.7, bad 3.6). Four sizes changed in the schematic and the
layout together, each for the wiring that it now drives: the coupling
capacitors from 15 to 29 fF, since about 4 fF of gate wiring had cut the
gate swing by a sixth, the timer capacitor from 15 to 6 fF, since its wire
carries about 9 fF, the decide sink from four series units (2.4 uA) to
three (about 3.3 uA), and the good inverter's PMOS from 0.15/1 um to
0.3/0.3 um. The extracted monitor now reads 7.20, 6.77 and 7.26 ns at
typical, slow and fast, with the threshold at 471 mV at typical, and the
stale and early checks hold. The larger coupling capacitors take about 20
ns to charge at power-up, so the monitor's own wake-up with a full tank
(wake_ns) was 40.5 ns at the slow corner against 25.8 on the first
schematic. In the macro at slow, amp_ok then came 55.8 ns after enable
against 37.7 before, which would have put ready past 100 ns: the monitor
waited on its own bias chain (the monitor line, pg behind a reference stack
of 2.4 uA, the timer and bias_low charging the four coupling capacitors).
The reference stack went from four series units to two (4.8 uA, the mirror
load doubled so each unit still carries 1.2 uA), and a start-up source of
about 6 uA on bias_low, switched off by the timer's node as it trips, charges
the coupling capacitors. amp_ok now comes 39.9 ns after enable at slow and
ready at 90.0 ns (``signoff sim signoff/wader_quad.toml wake --corner slow
--samples 0``), and the monitor's own wake-up reads 24.3, 27.0 and 22.2 ns.
The boost path and the shorter stack add about 35 nA of power-down current
at fast (1.56 uA of 3).

Band lowered by the drawn blocks' wiring
----------------------------------------

With the bank, bias, buffers and monitor drawn and extracted, the qmc
setting at the fast corner (code 0, 0.2 V, no mismatch) ran at 2610.6 MHz
against 2663.4 MHz with those blocks on the schematic (``signoff sim
signoff/wader_quad.toml qmc --corner fast --samples 0``), 4.1% more tank
capacitance, or about 56 fF across the tank. Most of it is the bank's: about
51 fF of wiring on each tank node, with the TopMetal1 rails over the unit
capacitors and the fixed capacitor's plates. The fixed capacitor was cut
from 26.4 to 25.68 um a side, 56 fF at typical, in the schematic and the
layout script alike, and the same setting reads 2658.9 MHz. The extraction
also shrank the bank's step (an off unit's floating plates now carry their
own wiring), from 43.5 to 39.7 fF at typical, so the higher codes moved up
instead: code 4 at 0.52 V at the fast corner reads 2493.1 MHz against
2485.3 MHz before. The band-end settings of the trim records were solved
again on the drawn blocks (doc/trim.rst).
