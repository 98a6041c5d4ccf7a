Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They were given only the requirements and the plan, and they worked concrete
cases through it by hand. A second reading of the plan and the specification
added two cases (R2-1 and R2-2). Each row below names the failing case, how
it was fixed, and the bench or run that covers it. Rows marked *pending*
name a run that is on the pending list and not yet built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The code pins are static, so one code must cover 2.400 to 2.484 GHz
       with vtune alone. A varactor sized only for overlap between codes
       misses the band by about 18 MHz at each end.
     - high
     - Varactor of 16 devices a node (w=16u, l=0.5u) AC-coupled through
       3 pF, bank step of 32 to 42 MHz. The figure is the best single
       code's margin.
     - tune at every corner prints each code's margin and the best one.
   * - DR-2
     - A varactor gate at the tank's DC level leaves the gate-to-well voltage
       below the accumulation edge at 1.08 V and moves the curve with vdda.
     - high
     - Gate AC-coupled through cap_cmim. The first cut held the gate at
       vss with the well on vtune, which DR-12 replaced by wells on vss and
       the gate at vtune through 20 kohm of rppd, so the gate-to-well
       voltage is vtune and does not move with either supply.
     - ``make cv`` (C-V at three corners, recorded in the varactor note),
       tune at every corner.
   * - DR-3
     - cap_cmim corners move the band by -4.1% (slow) and +4.7% (fast), so
       the planned range left the fast corner's lowest frequency at the
       band edge.
     - high
     - Typical range widened to 2.24 to 2.64 GHz.
     - tune at the fast corner (code 7) and the slow corner (code 0).
   * - DR-4
     - With no coupling phase the parallel QVCO has two stable states of
       opposite sequence, and a start from noise can pick the wrong one.
     - high
     - A capacitor between the split sources of each coupling pair makes the
       coupling current lead its gate voltage, so a start near zero
       amplitude, in either order, settles with I leading Q (the
       datasheet's introduction states what holds from a reversed start at
       full amplitude). In a trial of the core bench at typical with the
       capacitor shrunk to 1 um by 1 um (schematic, before the footers were
       added), a reverse start ended 71 degrees off; with it, both starts
       reach the designed sequence.
     - tune starts from a reverse-sequence kick at codes 0 and 7 at both
       vtune ends, every corner, and gives no start-up figure unless the
       designed sequence is reached. wake pass 5 also starts in reverse.
   * - DR-5
     - One large varactor a node and tail ratios near 1.2% give a
       quadrature sigma near 1.8 degrees, so a fixed seed set passes
       4 degrees only about half the time.
     - high
     - 16 separate varactors a node at l=0.5u, tails as separate unit
       devices, m = 0.5.
     - qmc, 30 samples at each corner, at code 0 and vtune 0.2 V, the
       worst setting of the search over codes 0, 7 and 2 at both vtune ends
       (``make qmc-setting``, recorded in the qmc note).
   * - DR-6
     - The series-loss coil's parallel resistance falls as the square of
       frequency, so the lowest-frequency setting at the slow corner gives
       about 0.3 V at the mixer, and a DC-coupled follower at 1.08 V would
       not switch the mixer.
     - high
     - 2.5 nH coil, LO AC-coupled through 1 pF into mixer gates biased at
       0.75 V, amplitude judged at codes 0 and 7 at both vtune ends with the
       on-state gate load.
     - tune at every corner (amp_min_mv).
   * - DR-7
     - A Verilated flop has no setup window, so an edge just after amp_ok is
       the fastest case, and the bench would hide 25 ns.
     - high
     - Pass 3 of the wake bench puts a refclk edge 50 ps before amp_ok
       crosses the flop's threshold, and checks that it is missed. The
       first cut put it 0.5 ns before, and the phase sweep found a later
       ready than the bench (87.67 against 87.35 ns at the slow corner),
       since an edge missed by less comes later still.
     - wake at every corner, with the row wake_missed_edge; the phase sweep
       in 2.5 ns steps at the slow corner (``make wake-phase``, recorded in
       the corners note), which fails when it finds a later ready than the
       bench.
   * - DR-8
     - With 100 uA into 2.5 pF of gate line and the 0.5 pF pin, the bias
       settles in 21 to 26 ns at the slow corner and ready comes at 91 to
       96 ns at the slowest phase.
     - high
     - bias_en follows enable without a clock edge, a follower boosts the
       core's gate line during a pulse at enable, the buffers' line has its
       own PMOS branch, and the buffers are switched on by their footers
       straight from the flop.
     - wake at every corner prints bias_ns, kick_ns and amp_ok_ns beside
       ready_ns.
   * - DR-9
     - After a short power-down a stale peak or an unbiased comparator can
       raise ready on a dead oscillator.
     - high
     - amp_ok held low until the monitor's bias is valid, hold node
       discharged in power-down, hysteresis, the sequencer takes only a
       rise of amp_ok after release, and a timeout sets fault.
     - ``make reenable`` on transistors at typical, enable low for 5 ns and
       for 50 ns with an edge 0.5 ns after release (recorded in the
       re-enable note); the monitor bench's rows monitor_stale and
       monitor_early at every corner; the sequencer smoke deck; seqtb
       (stale amp_ok across release, enable low for 10 ns and for 100 ns,
       re-enable after a fault).
   * - DR-10
     - With the tails off, the reference current has nowhere to go, and the
       pin floats if it is opened.
     - high
     - An NMOS shunt takes ibias to vss in power-down. The reference comes
       from its own bench supply, so pdown reads the vdda pin alone.
     - pdown at the fast corner prints idd_ua, vibias_mv and the peak
       supply current of the next wake.
   * - DR-11
     - The planned benches came to about 210 CPU-minutes.
     - medium
     - Transients end at their measurement windows, decks save only the
       nodes they measure, and qmc runs one setting.
     - The wall time of each bench is recorded in the README.
   * - R2-1
     - The wake bench only tests the slowest phase from an I kick. A reverse
       start with an edge just after amp_ok gives the least time between
       amp_ok and ready, while the monitor sees only the I amplitude.
     - high
     - Passes 4 and 5 of the wake bench start from a reverse kick and put
       an edge 0.5 ns after amp_ok. The settling figures are the worse of
       the two phases.
     - wake at every corner (settle_amp_pct, settle_qerr_deg).
   * - R2-2
     - With vdda at 1.32 V and vddd at 1.08 V, a PMOS switch on vdda driven
       from vddd keeps 0.24 V of gate drive at the fast corner and leaks.
     - high
     - No PMOS gate is driven by a vddd-level signal. Footers, shunts and
       pull-downs are NMOS, and PMOS gates see only analog nodes.
     - pdown at the fast corner with vddd at 1.08 V (row
       powerdown_current_low_vddd).
   * - DR-12
     - The first cut held the varactor gate at vss with the well on vtune,
       so the device worked on its inversion edge and was not the
       accumulation-mode varactor that the design calls for.
     - high
     - Wells on vss, each gate at vtune through 20 kohm of rppd, so the
       gate-to-well voltage is vtune (0.2 to 1.0 V) on the accumulation
       side of the C-V floor at every corner.
     - ``make cv`` prints the DC gate-to-well voltage of the node as wired
       at both vtune ends, and C over the range, at three corners
       (recorded in the varactor note); tune at every corner.
   * - DR-13
     - In accumulation the varactor gives less capacitance at vtune 1.0 V,
       the band rises, and at the fast corner only code 7 reaches
       2.400 GHz, with about 12 MHz to spare before the layout adds or
       removes any capacitance.
     - high
     - Fixed MIM of each bank grown from 25 um to 26.4 um square, which
       moves the band down by 3 to 4%. The drawn core then added about
       100 fF of wiring a tank node in place of the 8 fF estimate, and the
       band moved down by another 1%. On the extracted core the best codes
       are 0 (slow), 2 (typical) and 5 (fast), with 26 to 30 MHz of margin
       at every corner. The tank wiring outside the drawn core keeps its
       own 12 fF a node in the top level.
     - tune at every corner, on the extracted core, prints each code's
       margin and the best one.
   * - DR-14
     - The drawn core's symmetry sets the quadrature error.
     - high
     - Mirrored halves, cross and coupling pairs in common-centroid rows,
       tail units and varactors interleaved about one centroid, tank trunks
       in two sets between vss shields, and every trunk of the source and
       varactor-gate channels shielded, in the order in which the I-to-Q
       rotation maps the nets (the layout note). The first extraction read
       1.28 degrees before the shields. With the trim drawn in, the fast
       corner's qmc setting showed a systematic -0.6 degree from drops of
       unequal length and from neighbouring tank drops; every drop now runs
       through its channel and a vss line lies between neighbouring tank
       drops, which leaves the tanks 0.07 fF apart.
     - core bench on the extracted core at every corner
       (``signoff/wq_core.toml``: rows core_quadrature, at most 1 degree,
       and tank_capacitance_spread, at most 3.5 fF), and the qmc bench's 30
       samples at every corner (row quadrature_mismatch).
   * - DR-15
     - ready and fault can be high together when amp_ok comes at the edge
       where the time-out expires.
     - medium
     - Only the buf_en flop samples amp_ok, and a registered time-out flag
       freezes it from edge 16 on. fault is set one edge later from
       registered state, and ready is held low while fault is set.
     - seqtb (row sequencer_bench): amp_ok swept in 0.1 ns steps across
       edges 15, 16 and 17, and every case checks that ready and fault are
       never high together. The planted fault capture_after_timeout, whose
       capture is not frozen, fails 30 of its checks.
   * - DR-16
     - A small-signal coupling strength puts the model about twice off.
     - medium
     - m and phi from the coupling pair's drain-current fundamental, with
       the core's ports replaying the free-running tank waveform, both
       tanks and one at a time (m = 0.54, phi = 26 deg at typical).
     - model bench at every corner prints m, phi and the free-running
       frequency, amplitude and quadrature error beside the transistors',
       then the row model_agreement (1.20 deg at typical, at most 1.5).
   * - DR-17
     - A circuit fault in the core stops reaching the simulation once the
       core is drawn.
     - medium
     - ``coupling_not_inverted`` patches the schematic and the layout
       script alike, and the fault's build draws and extracts the copy's
       core again (``make layout``). It is aimed at the core bench's row
       core_reverse_start, which runs in seconds. The second circuit fault,
       bank_unit_on_wrong_code, patches the bank's schematic and its layout
       script alike now that the bank is drawn, and its build draws and
       extracts the copy's bank again. It moves the bank's c_lsb_ff and
       bank_dnl_lsb, which the bank bench (the model bench's bank sweep
       alone) reads in seconds.
     - faults check of ``signoff/wader_quad.toml``: bank_unit_on_wrong_code
       is caught by the row bank_steps (2.0 LSB against at most 0.5 on a
       patched and redrawn copy at every corner, bank bench).
   * - DR-18
     - Splitting the tune bench does not shorten the CI run, since the
       runs ahead of wake hold the slots.
     - medium
     - qmc stops at 30 ns with a 7 ps step and saves only the LO nodes,
       which takes a run from about 43 s to 23 s of CPU. The wake bench's
       passes 2 and 4 stop at 55 ns, the planted coupling fault is caught
       by the core bench instead of the wake bench, and the drawn core's
       merged netlist made the tune bench faster (468 s a corner). With the
       trim and the other blocks drawn, the benches drive the static words
       as ideal levels, the trim decoder is leaner, the tune bench's
       frequency-only runs start from a larger kick and the wake bench's
       amp_ok passes halt once it has risen.
     - The clean-clone ``.ci/run`` took 15 minutes with the drawn core,
       and 18 minutes once the model, seqtb, flow and phase-noise benches
       and two more planted faults joined it; with the trim it took 36
       minutes, and with every block drawn and the cuts above 29 and 32.5
       minutes in two runs of the same circuits (pending).
       Each bench's wall and CPU time is in the README.
   * - DR-19
     - Post scripts take their window from the record's own last point,
       so a transient that stops short is measured on what it reached.
     - low
     - Each deck sets a record's stop time once and writes it beside the
       record (NAME.stop next to NAME.txt). The posts read the record
       against it and end every window there, and wqmeas refuses a record
       that ends before its planned stop or runs past it.
     - tests/meas.test: a pair that stops at 9 ns of a planned 10 ns is
       refused by the package and by the pair post, and the full pair
       passes.
   * - DR-20
     - The imbalance sensitivity depends on the setting, and the model
       was fitted only at code 3 and 0.6 V.
     - high
     - The model bench also fits the model at the qmc setting (code 0,
       0.2 V) and prints the agreement there. ``make sensitivity`` fits it
       at each corner's best code at both band ends and sets the
       transistors' error for 1% of I-tank rise beside the model's,
       with and without the swing capacitance (doc/model.rst).
     - The row ``model_agreement_qmc_fast`` (at most 1.5 degrees at the
       fast corner at the qmc setting) beside the specification's row at
       typical; ``make sensitivity``.
   * - DR-21
     - The coupling's quadrature part is small.
     - medium
     - A larger source capacitor lowers the coupling's phase angle rather
       than raising it, and the trim's gain falls as the cotangent of that
       angle, so the angle was raised only as far as the trim allows: the capacitor went from
       14 to 10 um (design failures). Three sizes were tried for the
       stretch row (10, 7 and 6 um); it stays missed at the fast corner's
       qmc setting and is on the pending list with its best figure.
     - qmc at every corner, the model bench's phase angle phi, the core bench's
       reverse kicks and the tune, wake and pnoise rows in CI.
   * - DR-22
     - Separate gate lines for the two coupling pairs add untrimmed
       mismatch.
     - high
     - One shared nbias line. The trim units sink extra current at the
       four coupling sources, identical sets, each weight on its own
       footer, every unit off at code 0, in two rows of the core's tail
       array with the I and Q units of each weight on one centroid.
     - qmc at every corner at code 0 (the untrimmed rows; quadrature_mismatch
       was missed at the fast corner once the trim rows were drawn, until
       the drop shields, DR-14); LVS of the drawn core; ``trim_line_on_wrong_pair`` patches the schematic and
       the layout script and is caught by ``trim_monotonic_nominal``.
   * - DR-23
     - The trim's range, step and amplitude budgets conflict, and the
       equation over-reads the gain.
     - high
     - Sized from transistor runs (``make trim-gain``) at both full-scale
       codes at every corner and both band ends. The gain spreads 2.5
       times, so the trim has seven bits of a 0.38 um unit. The
       full-scale step meets 0.2 degree, but near code 0 the gain is up to
       1.42 times higher and that step is 0.23 degree, on the pending
       list. With every block drawn the least reach (4.42 degrees, fast,
       bottom of the band) covers 1.5 times the worst of 30 samples plus 1
       degree at the top of the band at typical (1.74 degrees, asks 3.61)
       and at fast (1.68, asks 3.52) (doc/trim.rst).
     - ``make trim-gain``; the row ``trim_amplitude`` at the codes the
       search sets (at most 5%); ``core_reverse_trim_top`` and
       ``core_reverse_trim_bottom`` at both full-scale codes.
   * - DR-24
     - An image-rejection reading cannot steer a bisection.
     - high
     - The datasheet's procedure forms a signed estimate (the normalised
       I·Q correlation or the image's complex coefficient), keeps 1 degree
       of range for the receiver's own mismatch, and labels the bench's
       residual LO-only.
     - The trim bench reads the signed error at the mixer loads; the row
       ``trim_residual``; datasheet, section Phase trim.
   * - DR-25
     - Bisection in CI breaks the 30-minute aim.
     - high
     - In CI each sample takes three or four transients in one ngspice
       process (untrimmed, full scale, the computed code, and one more
       step when the check reads above 0.2 degree), at the fast corner
       only. Bisection and the search at typical are make targets. The
       trim DAC bench steps its codes in one dc sweep. The trim rows come
       after the wake rows, so wake's runs start first.
     - The clean-clone ``.ci/run`` time and each bench's CPU time in the
       README; ``make trim-bisect`` and ``make trim-typical``
       (doc/trim.rst).
   * - DR-26
     - A two-point model cannot show the trim's monotonicity.
     - medium
     - A dc sweep of every code over 30 mismatch samples at every corner.
       The model takes each code's coupling-current rise from the same
       sweep.
     - The trim DAC bench and its rows ``trim_monotonic`` and
       ``trim_monotonic_nominal``; ``make trim-curve``.
   * - DR-27
     - Trim units add noise that the phase-noise estimate does not see.
     - medium
     - The pnoise bench reads each coupling source's noise current
       (tails and trim units) from .noise and its impedance, and the
       frequency's pull from a DC current on each pair, and adds that FM
       as it adds the varactor gates'.
     - The row ``phase_noise_trim`` at both full-scale codes
       (doc/pnoise.rst).
   * - DR-28
     - A code found at one setting does not hold across the band.
     - medium
     - The residual row holds where the search ran. The drift is recorded
       by a search at the top of the band, read again at the bottom and at
       -40 and 125 C with vtune solved for the same frequency; the
       datasheet says when to calibrate again.
     - ``make trim-drift`` (doc/trim.rst).
   * - DR-29
     - Blocks drawn after the core spend the tanks' 3.5 fF I-to-Q budget
       again, since the banks, the buffers and the monitor load the tanks
       too.
     - low
     - The same bank and buffer cells sit on both tanks, and each is drawn
       with its p and n sides alike; the monitor's Q dummy is the mirror
       of its I detector. Each such block prints its tank ports'
       extracted capacitance in its own configuration, and the macro adds
       the four tank nodes up over the core and every drawn block.
     - ``bank_tank_cap_spread_ff``, ``buffer_tank_cap_spread_ff`` and
       ``monitor_tank_cap_spread_ff`` in signoff/wq_bank.toml,
       wq_buffer.toml and wq_monitor.toml; the macro's row
       ``tank_symmetry_all`` (at most 3.5 fF); ``make trim-gain`` for the
       trim's range on the drawn blocks (doc/trim.rst).
