Phase noise: a Leeson estimate from .noise
==========================================

The phase-noise row (at most -112 dBc/Hz at 1 MHz, stretch) is judged on an
estimate. ngspice has no periodic noise analysis and its devices make no
noise in a transient, so the pnoise bench builds the figure from ``.noise``
runs and Leeson's expression. Every figure below is such an estimate and
should be read as one.

Method
------

The bench (benches/pnoise.sp with benches/pnoise_post.tcl) holds the core
bench's circuit: the extracted core, both banks at code 3, the coils, 38 fF
on each tank node (the top level's 12 fF wire estimate and 26 fF of buffer
and monitor input, from ``make tank-load``) and ``vtune`` at 0.6 V from an
ideal source. It works in five steps.

1. A 40 ns transient from a forward kick gives ``f0`` over 20 cycles and the
   peak differential amplitude of each tank. The amplitude over 24 to 32 ns
   must agree with that over 32 to 40 ns within 1%. Two more transients at
   ``vtune`` = 0.55 and 0.65 V give the tuning gain.
2. Each tank node reaches its coil through a voltage source, which is 0 V in
   the transients. For ``.noise`` these sources hold the tanks at one point
   of the cycle (I at A cos θ, Q at A sin θ), and the bench runs ``.noise``
   at ``f0`` on the I tank's differential voltage at 24 such states, 15
   degrees apart. At each state every device's output noise is compared
   with that of the I coil's resistors, which gives its noise as an
   equivalent current into the I tank.
3. These ratios are weighted by sin²θ, the impulse sensitivity of a
   sinusoidal tank, and averaged over the cycle. The sum over the I
   oscillator's own devices is the noise factor F. The coil is the
   reference loss, so ``Ps`` is the carrier power in the coil's parallel
   resistance and ``QL`` is the coil's Q at ``f0``, both from an AC run of a
   spare coil, and the bank, varactor and MIM losses appear as noise in F.
   Because the two tanks are locked, their common phase averages two
   independent sets of noise, so ``Ps`` counts the carrier power of both
   tanks. Bias devices that feed both oscillators count twice. Then, with
   fm = 1 MHz::

      L_tank = 10 log10[ 2 F k T / Ps * (1 + (f0 / (2 QL fm))^2) ]

4. Leeson's expression leaves out the varactor gates' own noise at the
   offset, which frequency-modulates the tank. Each gate is fed from
   ``vtune`` through its own rppd (w=0.5u, l=38u, about 20 kΩ), so the bench runs ``.noise`` at
   1 MHz on each of the four gates and takes a quarter of the tuning gain
   for each gate. With K the tuning gain and v_gate each gate's noise
   density, the FM share is L_fm = Σ (K/4 · v_gate)² / (2 fm²).
5. The coupling current moves the frequency too, since the oscillation sits
   below the tank resonance by an offset that the coupling sets. Two more
   transients put 100 uA more on each source of one pair and give the
   frequency's pull for each pair (``pull_i_mhz_per_ma``). A ``.noise`` run
   on each coupling source at 1 MHz and an AC run of its impedance give the
   noise current of its tail and trim units (``source_ip_pa``). With K_c the
   pull and i_s each source's noise current, the coupling share is
   L_c = Σ (K_c · i_s)² / (2 fm²), and ``pn_1mhz_dbc`` is the power sum of
   L_tank, L_fm and L_c. The bench runs at code 0 and, for the row
   ``phase_noise_trim``, at both full-scale trim codes.

The quasi-static states capture how the cross pair switches and how the
tail current steers to one side of the tank, which a single ``.noise`` at
the DC operating point cannot. At the operating point both cross-pair
devices sit at full gm and each tail splits evenly. The bench also prints
that reading as ``noise_factor_op``, referred to both coils, and it lands
within 9% of the cycle-weighted F at every corner, so the tank share does
not hinge on the method.

Results
-------

The runs below are the pnoise bench of the clean-clone CI run named in the
README (``signoff run signoff/wader_quad.toml``), on the extracted core and blocks
with the trim at code 0. The coils are schematic.

.. list-table:: Phase-noise estimate at code 3 and vtune = 0.6 V, extracted core and blocks
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - ``f0_ghz``
     - 2.444
     - 2.376
     - 2.510
   * - Tank amplitude, I, peak differential (``tank_amp_v``)
     - 0.939 V
     - 0.845 V
     - 0.979 V
   * - Coil Q at f0 (``q_loaded``)
     - 9.94
     - 9.67
     - 10.21
   * - Carrier power, both tanks (``carrier_mw``)
     - 2.26 mW
     - 1.94 mW
     - 2.33 mW
   * - Noise factor, cycle-weighted (``noise_factor``)
     - 3.35
     - 3.12
     - 3.38
   * - Noise factor at the DC operating point (``noise_factor_op``)
     - 3.58
     - 3.40
     - 3.61
   * - Tuning gain (``kvco_mhz_per_v``)
     - 208 MHz/V
     - 180 MHz/V
     - 232 MHz/V
   * - Noise at each varactor gate, 1 MHz (``gate_ip_nv``)
     - 16.4 nV/√Hz
     - 14.6 nV/√Hz
     - 18.5 nV/√Hz
   * - Pull of the I and Q pairs' current (``pull_i_mhz_per_ma``)
     - 10.2, 10.3 MHz/mA
     - 9.8, 9.8 MHz/mA
     - 10.2, 10.3 MHz/mA
   * - Noise current of a coupling source (``source_ip_pa``)
     - 71.9 pA/√Hz
     - 64.9 pA/√Hz
     - 73.2 pA/√Hz
   * - Tank share, Leeson (``pn_tank_dbc``)
     - -127.3 dBc/Hz
     - -128.1 dBc/Hz
     - -126.2 dBc/Hz
   * - FM share from the gates (``pn_fm_dbc``)
     - -118.4 dBc/Hz
     - -120.7 dBc/Hz
     - -116.4 dBc/Hz
   * - FM share from the coupling current (``pn_coupling_dbc``)
     - -119.6 dBc/Hz
     - -120.9 dBc/Hz
     - -119.4 dBc/Hz
   * - rppd share of the estimate (``rppd_noise_pct``)
     - 53%
     - 47%
     - 62%
   * - **Phase noise at 1 MHz** (``pn_1mhz_dbc``, at most -112)
     - **-115.6 dBc/Hz**
     - **-117.4 dBc/Hz**
     - **-114.4 dBc/Hz**

The row is met at every corner, with the least margin (2.4 dB) at the fast
corner. The varactor bias resistors still set most of the estimate, but the
coupling current's FM now comes within 0.2 to 3.0 dB of the gates' share and
costs 1.5 to 2.5 dB of the estimate. At the full-scale trim codes the
estimate moves by 0.2 dB at most (row ``phase_noise_trim``: -115.5, -117.4
and -114.2 dBc/Hz at worst of the two codes), since the coupling sources'
noise rises with the units that are on while the other pair's falls.

The rppd check
--------------

The kit's rppd is an r3_cmc model, and an estimate that drops its noise
would come out optimistic. The post script therefore fails the run, rather
than print a figure, if any rppd has zero noise in any state, if the core's
four varactor rppd are missing from ``.noise``, or if no rppd noise reaches
a varactor gate. It also fails when the device totals do not add up to
ngspice's output noise within 0.1%, or when any contribution is negative or
not a finite number. In these runs each core rppd gives 16.4 nV/√Hz at its
gate at typical. The kit's 260 Ω per square makes the resistor about
19.7 kΩ, whose thermal noise is 18.1 nV/√Hz before the gate's pole, so its
noise is present and of the expected size. The check was also run on a copy
of the typical run's records, once with every rppd entry set to zero and
once with the entries removed, and the post script failed both times.

Limits of the estimate
----------------------

- The states are quasi-static. The devices' bias follows the tank voltage,
  but the charge on the coupling pairs' source capacitors and on the tail
  nodes does not.
- Flicker noise up-conversion is left out. Tail-current noise near 1 MHz
  reaches the phase only through amplitude-to-phase conversion in the
  varactors, which ``.noise`` cannot see.
- The FM share assumes that the four gates tune alike (a quarter of the
  gain each). It leaves out noise on ``vtune`` itself, which the PLL's loop
  filter sets.
- Figures hold for code 3 at ``vtune`` = 0.6 V only.
