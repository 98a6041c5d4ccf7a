* Wader-Quad bias: tail mirror reference, power-down shunt, start-up boost, buffer and monitor lines
.subckt wq_bias vdda vss nbias nbuf nmon en pd boost

* reference diode, 100 uA from the ibias pin, 1:4 to the w=20u tail units, with their
* 5 um fingers, since the mirror ratio moves by about 10% between 2.5 and 5 um fingers
xref nbias nbias ref_ft vss sg13_lv_nmos w=5u l=0.5u ng=1
* footer scaled 1:4 to the tails' footers, so the mirror sees the same drop
xref_foot ref_ft en vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1

* In power-down the pin's 100 uA is shunted to vss, so the pin never floats and the
* tails see a gate at vss.
xshunt nbias pd vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* Start-up boost: a follower that lifts the 2.5 pF core gate line to about vddd - Vt during
* a short pulse at enable. The diode then settles the line in a few ns.
xboost vdda boost nbias vss sg13_lv_nmos w=10u l=0.13u ng=4

* buffer and monitor lines, fed from their own PMOS branch so the boost never reaches them
xsink pbias nbias sink_ft vss sg13_lv_nmos w=5u l=0.5u ng=1
xsink_foot sink_ft en vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xpdiode pbias pbias vdda vdda sg13_lv_pmos w=16u l=0.5u ng=4
xpbuf nbuf pbias vdda vdda sg13_lv_pmos w=32u l=0.5u ng=8
xpmon nmon pbias vdda vdda sg13_lv_pmos w=1.6u l=0.5u ng=1

* buffer line, 200 uA into a diode 1:2 to the tail units, biased whenever the core is
xbufdiode nbuf nbuf buf_ft vss sg13_lv_nmos w=10u l=0.5u ng=4
* footer at the buffer footers' current density, or the line runs up to 35% low
xbufdiode_foot buf_ft en vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xbufoff nbuf pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* monitor line, 10 uA into w=1u l=1u
xmondiode nmon nmon vss vss sg13_lv_nmos w=1u l=1u ng=1
xmonoff nmon pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends wq_bias
