Drawn core and blocks
=====================

The core (``wq_core``: both oscillators, the coupling pairs and their source
capacitors, the tails and footers, and the varactors with their coupling
capacitors and vtune resistors) is drawn by ``layout/wq_core.tcl``. The
script runs in Magic with the kit's rcfile, places the kit's own generators
(``sg13_lv_nmos``, ``sg13_lv_pmos``, ``cap_cmim``, ``rppd``) and draws the
wires between them. ``make layout`` writes ``build/layout/wq_core.gds`` and
the netlist that every bench simulates. The banks, the buffers, the monitor
and the bias are drawn the same way, each by its own script (see Other
blocks below), and only the coils and the trim decoder's kit cells stay
schematic.

.. image:: layout.png
   :width: 100%

The picture is made by ``make layout-png`` (``layout/plot_layout.py`` with
the kit's KLayout layer colours).

Floorplan
---------

The core is 228 um wide and 244.25 um tall (55,689 um\ :sup:`2`). The I
half lies at x < 0 and the Q half is its mirror image. Rows of devices
alternate with channels of horizontal trunks, and each device drops its
drain, source and gate on Metal3 straight to a trunk of the channel beside
it. From the bottom up:

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Band
     - Contents
     - Trunks
   * - footer row
     - the six footers (w=80u and two of w=20u a half, l=0.13u)
     -
   * - channel 1
     - Metal4, one set of footer-drain trunks for the footers below and one
       for the tails above, joined outside the footers
     - en, six tail-source nets twice, nbias
   * - tail row
     - 48 tail units of w=10u, l=0.5u
     -
   * - channel 2
     - Metal4 with a vss shield beside every trunk, and the two source
       capacitors (10 um squares) over the lower sp and sn trunks
     - cs_i, cs_q, the lower sp and sn trunks of both halves
   * - lower trim row
     - 64 trim devices of two 0.38 um fingers (every weight but the 32
       units) with a dummy at each end, drains down to the lower sp and sn
       trunks
     -
   * - trim channel
     - Metal4, the footer nets of the lower row's weights in rotation, and
       the trim lines
     - f nets of weights 1 to 16 and the extra unit, ti0 to ti4, ti6, tq0
       to tq4, tq6
   * - trim footer row
     - one footer a weight and set (l=0.13u), as wide as its units
     -
   * - upper trim channel and footers
     - the 32-unit footers (ng=32) over a channel of their own
     - f nets of the 32 units, ti5, tq5
   * - upper trim row
     - 64 devices of the 32-unit weight, the lower row mirrored top to
       bottom, drains up to the upper sp and sn trunks
     -
   * - coupling source channel
     - Metal4, the upper sp and sn trunks with a vss shield on each side, joined to the
       lower ones through the trim rows in slot 12
     - sp and sn of both halves
   * - coupling row
     - 16 segments of the coupling pairs, w=3u each
     -
   * - channel 3
     - the tank trunks, wide Metal5 between vss shields, one set for the
       coupling pairs below and one for the cross pairs above
     - ip, qp, in, qn twice
   * - cross row
     - 16 segments of the cross pairs, w=6u each
     -
   * - channel 4
     - Metal4 with a vss shield on each side of every trunk
     - cs_i, cs_q
   * - varactor row
     - 16 varactors of w=64u, l=0.5u in one NWell on vss, a dummy at each
       end, NWell tie strip below
     -
   * - channel 5
     - Metal4 between vss shields
     - the four varactor gate nets
   * - capacitor row
     - four coupling capacitors a node (22.5 um squares) in blocks ordered
       in, ip, qp, qn, the vtune resistors at the sides, vtune above
     -

A channel that serves a row above and a row below gives each row its own set
of trunks, lower for the row below and upper for the row above, so that a
drop from one side never meets a drop from the other. The two sets of a net
are joined by a Metal3 link outside the rows. Every NMOS row has a substrate
tie strip above and below it, and the strips and the shields run out to two
vss spines on Metal3 at the sides. The tank nodes reach their capacitors on
TopMetal1, which ends above the capacitor row as the tank ports, on the side
that faces the coils.

Matching
--------

Mirrored halves
    Every device, trunk link and gate exit of the Q half is the mirror image
    of the I half. The cross-pair segments have an odd finger count, so the
    Q side swaps their drain and source columns to stay a mirror image. Only
    the trunks, which run across both halves, are not mirrored, and the
    channel order below takes care of them.

Common centroid
    The four cross-pair devices of the two cores (ip, in, qp, qn drains) are
    cut into four segments each and placed in one row as
    ``Ip In Qp Qn Qn Qp In Ip Qp Qn Ip In In Ip Qn Qp``. The four positions
    of each device sum to zero about the centre line, and mirroring maps the
    I devices onto the Q devices. The coupling pairs use the same order.

Tail units
    The 48 units (16 core-tail units a half and 4 for each coupling source)
    follow an order in which every group's positions sum to zero and the Q
    groups mirror the I groups, so that all six tails share one centroid.

Trim units
    The four trim sets (sp and sn of each half) share the two trim rows, in
    slots of 2.4 um with the I half on the left and the Q half its mirror
    with I and Q swapped. For 8, 16 units every set's positions sum to
    zero. The I and Q centroids of 1, 2 and 4 units and of the extra unit
    lie at most half a slot (1.2 um) from the centre, and those of the 32
    units 0.075 um from it, because the used slots of a row add up to an odd
    number. The script prints each weight's two centroids and stops if a set
    has the wrong count. The upper row is the lower row mirrored top to
    bottom, and its drain drops run on to the shield above the highest sn
    trunk as the lower row's run on below the lowest sp trunk, so drops to
    sp and to sn are of one kind. The trim's gate rails take nbias from the
    tails' trunk at x = 0. At 0.38 um the kit's contacts leave too little
    Metal1 on a finger for the area rule, so every finger column gets a
    small Metal1 pad.

Varactors
    The order ``in qp ip qn`` repeats four times with a dummy at each end.
    Neighbours then alternate between pairs that couple I to Q with one sign
    (ip and qp, in and qn) and pairs of the other sign (ip and qn, in and
    qp), and the varactor under each tank's TopMetal1 run is that tank's own.

Tank runs
    Each tank node reaches its capacitor block on TopMetal1 from the lowest
    trunk of the upper tank set, with a via to its own trunk on the way, so
    the four runs are equally long and cross the same trunks.

Channel order
    The tank trunks, the sp and sn trunks and the varactor gate trunks
    follow the order in which the rotation from I to Q maps the nets onto
    each other (ip, qp, in, qn for the tanks), in both sets. With a drop count that is the same for every net, every pair
    of nets then sees the same number of crossings, and the link between a
    net's two sets has the same length for all four tank nodes.

Drops through their channel
    Every drop into a channel (tail drains, coupling and cross pair drains,
    gates and sources, varactor gates, the vtune resistors' gate ends, the
    trim drains) runs on past its own trunk to the shield beyond the
    channel's last trunk, and every trunk has a vss shield on both sides.
    A drop then crosses the same trunks and has the same length whichever
    trunk it ends on, so the net at the near end of a channel carries as
    much wire as the net at the far end. Before this, cs_q carried 13.8 fF
    more than cs_i and sp_q 7.9 fF more than sp_i.

Drop shields
    A vss line on Metal3 runs between every two neighbouring tank drops of
    the coupling and cross pair rows, tied to the channel's shields. The
    16 segments cannot be ordered so that every pair of tank nodes faces
    the same number of neighbouring drops while the rows keep the mirror and
    the common centroid (no order of the 2,520 does), and an unshielded pair
    of neighbours is about 0.5 fF. The shields and the longer drops add
    about 38 fF to each tank node.

Extracted netlist
-----------------

Magic extracts every finger as its own transistor, and a core of one device a
finger simulates about eight times slower (see the design failures). ``make
layout`` therefore runs ``signoff extract`` on a configuration that names the
layout alone, and ``layout/merge_fingers.py`` merges parallel fingers into one
device with the summed width and junction areas and ng set to the finger
count. The capacitors are kept as Magic found them. Both configurations name
that file as the core's ``extracted`` netlist, so signoff matches it against
the schematic and against Magic's own capacitance before any bench runs.
Magic writes the rppd bodies without their EXTBlock layer, which
``layout/extblock.py`` adds to the GDS.

Tank nodes
----------

The core bench on the extracted core prints each tank node's wiring
capacitance (the sum of the extracted capacitors at the node) and the largest
difference between them. The architecture budgets that difference at about
3.5 fF, 0.1% of the tank.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ip, in, qp, qn
     - 139.22, 139.90, 139.11, 139.85 fF
   * - largest difference
     - 0.79 fF (ip to in; I to Q 0.11 fF at most)
   * - capacitance ip to in, qp to qn
     - 6.12, 6.05 fF
   * - quadrature error, typical, slow, fast
     - 0.05, 0.09, 0.07 degrees (forward kick, with the drawn banks)

The figures come from ``signoff run signoff/wq_core.toml`` (core bench, the
extracted core with its banks and coils, no mismatch), run on the commit that
added the drop shields; the clean-clone CI run named in the README repeats
it. The quadrature error is systematic, since the schematic reads 0.001
degrees on the same bench. It follows the difference between the two tanks'
effective capacitance (half the sum of a tank's two nodes plus half the
capacitance between them) rather than between single nodes, and that
difference is now 0.07 fF.

At the qmc setting at the fast corner (code 0, vtune 0.2 V) a tank imbalance
counts 1.8 times as much as at the band code (``make sensitivity``), and there
the drawn core's systematic error was -0.60 degree without mismatch before
the drop shields, against 0.02 on the schematic, with 5.22 degrees for the
worst of the 30 samples. With the drops run through their channels and
shielded from each other it is -0.13 degree, and the worst sample read 3.36
degrees (``signoff sim signoff/wader_quad.toml qmc --corner fast --samples
0`` and ``--samples 30``, extracted core, other blocks on the schematic; the
design failures tell how the cause was found). With every block drawn it is
-0.16 degree without mismatch and 3.19 degrees for the worst sample of the
new draw (the CI run named in the README). Two earlier trials show how sensitive the error is. Making
the four TopMetal1 runs equally long took the tanks from 2.0 to 1.1 fF apart
and the error at typical from 0.53 to 0.37 degrees. A vss shield between the
ip and qp capacitor blocks, which face each other across the centre line,
took 0.9 fF off the capacitance from ip to qp and raised the error to 0.64
degrees (with the runs of unequal length), so that capacitance worked against
the tank difference of the time and the shield was left out.

Rule margins
------------

``layout/rule_margins.py`` measures on the GDS, with the kit's layers, the
margins of rule LU.b and of the wide-metal spacing rules. It first checks that
the layout's NMOS gate width equals the simulated netlist's, so the figures
belong to the circuit under test. It fails on a layout it can't read and on
a layer that has shapes wider than a rule's threshold where it finds no wide
line. ``tests/rule_margins_test.py`` runs it on generated layouts with known
margins.

.. list-table::
   :header-rows: 1

   * - Rule
     - Required
     - Margin (um)
   * - LU.b, every N+ point within reach of a substrate tie
     - 20 um
     - 16.55
   * - Metal1 wider than 0.3 um, run above 1 um
     - 0.22 um
     - 2.00 (250 wide lines)
   * - Metal2 to Metal5 wider than 0.39 um
     - 0.24 um
     - 0.46 (2,470 wide lines)
   * - Metal1 to Metal5, width and run above 10 um
     - 0.6 um
     - 2.00 (6 wide lines)
   * - TopMetal2 wider than 5 um, run above 50 um
     - 5 um
     - no TopMetal2 in the core

The margins come from the rules bench of the same run. A margin of 2 um means that no neighbour was found within 2 um of the
required space, which is where the script stops looking. The core has no
TopMetal2, which the coils carry, so that rule has nothing to measure here.

Planted faults
--------------

``tail_unit_on_wrong_net`` types one coupling-tail unit of the I half as
``Ni`` in the tail order table, and LVS catches it. ``coupling_not_inverted``
connects the Q coupling pair to the I tank without the inversion, in the
schematic and the layout script alike, and the core bench's row
``core_reverse_start`` catches it on the re-extracted core.

Other blocks
============

The banks, the bias, the buffers and the monitor are drawn by
``layout/wq_bank.tcl``, ``wq_bias.tcl``, ``wq_buffer.tcl`` and
``wq_monitor.tcl``. The geometry procedures that more than one script uses
(rectangles, vias, the kit transistor with its strapped buses, drops, tie
strips, channel slots) sit in ``layout/wq_common.tcl``, which the core's
script sources too. ``make layout`` builds each block into ``build/layout``
and extracts it as it does the core, and every bench of the macro simulates
the five extracted netlists. The same bank cell sits on both tanks and the
same buffer cell on both LO pairs, so each is drawn once. The wiring between
the blocks (core to banks, coils, buffers and monitor) is not drawn yet, and
its estimate of 12 fF a tank node stays in the top level.

.. image:: blocks.png
   :width: 100%

From left to right: the core, a bank, the bias, a buffer and the monitor,
at one scale. Made by ``make blocks-png`` (``layout/plot_blocks.py``).

Each block has its own configuration (signoff/wq_bank.toml and the others)
that runs DRC, LVS and extraction, one row on the block alone, and the rule
margins. A block on the tanks also prints its tank ports' wiring
capacitance, and the macro's tune bench adds each tank node up over the core
and every drawn block (row ``tank_symmetry_all``, at most 3.5 fF).

Bank
----

The bank is 168.0 by 47.7 um. Its seven units are one unit cell placed
seven times in a row at a 14 um pitch, in the code order 2 1 2 0 2 1 2 from
left to right, so the three codes share one centroid. A unit is its own
image under a half turn, with the p capacitor above its switch and the n
capacitor below, and p and n run the length of the row as TopMetal1 rails
straight over the units' top plates, so every unit meets the tank the same
way and the steps stay even. The fixed capacitor sits at the left end with
its top plate on the p rail and a tab from its bottom plate down to n. A
bare Metal5 plate on p at the right end stands in for that bottom plate on
n, and its width was set on the extracted netlist so that p and n carry the
same wiring capacitance. The tank ports leave on TopMetal1 at the left edge,
which faces the core, and the code lines on Metal4 at the right edge.

Extracted, the bank loads each tank node with about 51 fF of wiring, and an
off unit's floating plates now see their own wiring to ground, so a unit
switches less capacitance: the step is 39.7 fF at typical against 43.5 fF on
the schematic. The fixed capacitor went from 26.4 to 25.68 um a side to give
back the band that the wiring of the drawn blocks took (see the design
failures).

Bias
----

The bias block is 36.0 by 36.1 um. The 0.13 um footers and switches form
the bottom row, the NMOS diodes and the reference and sink pair the next,
and the PMOS mirror sits in an n-well tied to vdda at the top. The reference
and sink devices are single 5 um fingers with the same orientation and one
gate pad, between two dummies. The PMOS mirror is one interdigitated row (D
B A B M B A B D at a 3 um pitch: A the diode, B the buffer line's output, M
the monitor line's, D dummies), centred on its own axis with one gate line.
The dummies have gate, source and drain on their rail, so LVS drops them;
they stay in the extracted netlist.

Buffer
------

The buffer is 80.0 by 58.65 um, with the p side at x < 0 and the n side its
mirror image. From the bottom up: the vdda channel, the followers, the sp and
sn channel between vss shields, one row of tail units, the bias and footer
channel, the footers and the two 25.8 um output capacitors. The tail units
of both sides share the row in the order P N N P N P P N, so both sides'
centroids lie on the centre line. The tank inputs come in on 2 um
TopMetal1 at the bottom edge, which faces the core, and the outputs leave on
Metal5 at the top.

Monitor
-------

The monitor is 76.4 by 71.66 um. Its coupling capacitors sit along the
bottom edge, which faces the core, in the order in, hold, ip and qp, hold,
qn, with the tank ports on Metal5 stubs at that edge. The Q dummy detector
is drawn by the same procedure as the I detector and placed as its mirror
image about the centre line. In the first layout a layer-by-layer
comparison in KLayout found the detector band (the capacitors, the detector
row and their trunks) the same on every layer when flipped; the second
stage's front has since moved into the I side's resistor bay, so the band
is no longer an exact mirror above the detectors, and the extracted tank
ports ip and qp, and in and qn, still agree to 0.1 aF. Above it lie a row
of resistors, a PMOS row in an n-well tied to vdda, and an NMOS row for the
mirror, the timer and the output. The front of the second stage (the I
load, the common-source stage, the first inverter and the top sink unit)
sits in the bay between the I detector's gate resistors right above the
cascode, so sense_i and decide stay a few um long, and the Q load sits in
the mirrored place of the Q bay. The bent resistors of the schematic are
drawn as straight rppd segments in series, because a bent rppd from the
generator extracted with both ends on one node and broke the kit's rules;
LVS adds the segments up. amp_ok leaves at the top edge.

The first layout put the second stage and the timer across the block from
the I detector and missed the monitor's delay row by almost a factor of two
(see the design failures). Besides the placement, four sizes changed in the
schematic and the layout together: the coupling capacitors went from 15 to
29 fF to give back the gate swing that about 4 fF of drawn gate wiring
took, the timer capacitor from 15 to 6 fF since its wire now carries about
9 fF, the decide sink from four series units to three, and the good
inverter's PMOS to 0.3/0.3 um to drive its wire. Its wake-up in the macro
then took a shorter reference stack and a start-up source on bias_low (see
the design failures).

Tank ports and rule margins
---------------------------

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Tank ports (fF)
     - Largest difference (fF)
     - LU.b
     - Metal1 wide
     - Metal2-5 wide
     - Width and run over 10 um
   * - bank
     - 168.0 x 47.7
     - p 51.42, n 51.44
     - 0.017
     - 17.25
     - 2.00
     - 0.36
     - 2.00
   * - bias
     - 36.0 x 36.1
     - none
     -
     - 16.85
     - 2.00
     - 0.46
     - no such line
   * - buffer
     - 80.0 x 58.65
     - inp 8.47, inn 8.46
     - 0.012
     - 18.10
     - 2.00
     - 0.46
     - 1.40
   * - monitor
     - 76.4 x 71.66
     - ip, qp 1.519; in, qn 1.520
     - 0.0003
     - 17.70
     - 2.00
     - 0.26
     - no such line

The margins are in um, from each configuration's rules bench, and the tank
port figures from its block bench (``signoff run signoff/wq_bank.toml`` and
the others, in the clean-clone CI run named in the README). The same bank
and buffer cells sit on both tanks, so their port differences reach the I
and Q tanks alike; over the whole macro the four tank nodes are 0.79
fF apart (row ``tank_symmetry_all``, tune bench).

Planted layout fault
--------------------

``buffer_tail_order`` types one letter of the buffer's tail order wrong (P N
N P N P N N), so the n side gets five tail units and the p side three. The
schematic is left as it is, and LVS of the drawn buffer catches it
(signoff/wq_buffer.toml). ``bank_unit_on_wrong_code`` now patches the bank's
unit table in its layout script as well as its schematic, so the copy's
bank is drawn and extracted again and the row ``bank_steps`` catches it on
the extracted bank.
