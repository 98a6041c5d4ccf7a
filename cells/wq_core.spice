* Wader-Quad core: two NMOS cross-coupled oscillators locked by phase-shifted coupling pairs

* One oscillator. Its coupling pair injects +v(cp, cn) into the tank with a phase lead set by
* the capacitor between the split coupling sources, so that a start near zero ends I-leads-Q.
.subckt wq_core_half p n cp cn vtune nbias en t0 t1 t2 t3 t4 t5 t6 vss

* cross pair, 3.2 mA switched fully at 0.5 V of gate swing
xcross_p p n cs vss sg13_lv_nmos w=24u l=0.13u ng=12
xcross_n n p cs vss sg13_lv_nmos w=24u l=0.13u ng=12

* core tail, 8 units of 400 uA (1:4 to the 100 uA reference diode)
xtail1 cs nbias cs_ft vss sg13_lv_nmos w=20u l=0.5u ng=4
xtail2 cs nbias cs_ft vss sg13_lv_nmos w=20u l=0.5u ng=4
xtail3 cs nbias cs_ft vss sg13_lv_nmos w=20u l=0.5u ng=4
xtail4 cs nbias cs_ft vss sg13_lv_nmos w=20u l=0.5u ng=4
xtail5 cs nbias cs_ft vss sg13_lv_nmos w=20u l=0.5u ng=4
xtail6 cs nbias cs_ft vss sg13_lv_nmos w=20u l=0.5u ng=4
xtail7 cs nbias cs_ft vss sg13_lv_nmos w=20u l=0.5u ng=4
xtail8 cs nbias cs_ft vss sg13_lv_nmos w=20u l=0.5u ng=4

* Footer switch, on with en. In power-down it stacks under the tails, which cuts their
* subthreshold leakage about 40 times at the fast corner and 125 C.
xfoot cs_ft en vss vss sg13_lv_nmos w=80u l=0.13u ng=16

* coupling pair, half the core's width and current (m = 0.5)
xcouple_p p cn sp vss sg13_lv_nmos w=12u l=0.13u ng=8
xcouple_n n cp sn vss sg13_lv_nmos w=12u l=0.13u ng=8

* split coupling tails, 2 units each
xctail_p1 sp nbias sp_ft vss sg13_lv_nmos w=20u l=0.5u ng=4
xctail_p2 sp nbias sp_ft vss sg13_lv_nmos w=20u l=0.5u ng=4
xctail_n1 sn nbias sn_ft vss sg13_lv_nmos w=20u l=0.5u ng=4
xctail_n2 sn nbias sn_ft vss sg13_lv_nmos w=20u l=0.5u ng=4

xfoot_p sp_ft en vss vss sg13_lv_nmos w=20u l=0.13u ng=4
xfoot_n sn_ft en vss vss sg13_lv_nmos w=20u l=0.13u ng=4

* phase trim, the same binary set on both coupling sources
xtrim_p sp nbias t0 t1 t2 t3 t4 t5 t6 vss wq_trim_set
xtrim_n sn nbias t0 t1 t2 t3 t4 t5 t6 vss wq_trim_set

* Source capacitor: the pair's current leads its gate voltage, which sets the designed
* sequence. A smaller one leads further and lowers the error from pair mismatch, but the
* trim's gain falls as the cotangent of that phase angle, and below about 8 um it is lost at the
* fast corner. At 10 um the trim's gain stays within 1.3 times over the corners.
xcs sp sn cap_cmim w=10u l=10u

* varactors
xvar_p p vtune vss wq_varactor_node
xvar_n n vtune vss wq_varactor_node
.ends wq_core_half

* Trim units on one coupling source: 1, 2, 4, 8, 16 and 32 units on t0 to t5, and one more
* unit on t6, which the top level uses for the Q pair's extra step at negative codes. A unit
* is a 0.38 um finger at the tails' length, so it tracks the tail mirror over corners, about
* 6.4 uA at typical. Its size sets the step where the trim's gain is highest (the top band
* end at typical, about 0.18 degree); the seventh bit gives the range where the gain is
* lowest (the bottom band end at fast, about 4.6 degrees), since the gain spreads 2.5 times
* over the corners and the band. Each weight has its own footer, as wide as its units. The
* top level holds every t line low in power-down, so the footers cut the units' leakage as
* the tails' do.
.subckt wq_trim_set s nbias t0 t1 t2 t3 t4 t5 t6 vss
xu0 s nbias f0 vss sg13_lv_nmos w=0.38u l=0.5u ng=1
xu1 s nbias f1 vss sg13_lv_nmos w=0.76u l=0.5u ng=2
xu2 s nbias f2 vss sg13_lv_nmos w=1.52u l=0.5u ng=4
xu3 s nbias f3 vss sg13_lv_nmos w=3.04u l=0.5u ng=8
xu4 s nbias f4 vss sg13_lv_nmos w=6.08u l=0.5u ng=16
xu5 s nbias f5 vss sg13_lv_nmos w=12.16u l=0.5u ng=32
xu6 s nbias f6 vss sg13_lv_nmos w=0.38u l=0.5u ng=1
xs0 f0 t0 vss vss sg13_lv_nmos w=0.38u l=0.13u ng=1
xs1 f1 t1 vss vss sg13_lv_nmos w=0.76u l=0.13u ng=2
xs2 f2 t2 vss vss sg13_lv_nmos w=1.52u l=0.13u ng=4
xs3 f3 t3 vss vss sg13_lv_nmos w=3.04u l=0.13u ng=8
xs4 f4 t4 vss vss sg13_lv_nmos w=6.08u l=0.13u ng=16
xs5 f5 t5 vss vss sg13_lv_nmos w=12.16u l=0.13u ng=32
xs6 f6 t6 vss vss sg13_lv_nmos w=0.38u l=0.13u ng=1
.ends wq_trim_set

* One tank node's varactor in accumulation. The wells sit on vss and the gate takes vtune
* through the rppd, so gate-to-well is vtune itself at any supply, on the accumulation side
* of the C-V minimum.
.subckt wq_varactor_node tank vtune vss
* four 22.5 um squares, since the kit draws none above 30 um
xcc1 tank g cap_cmim w=22.5u l=22.5u
xcc2 tank g cap_cmim w=22.5u l=22.5u
xcc3 tank g cap_cmim w=22.5u l=22.5u
xcc4 tank g cap_cmim w=22.5u l=22.5u
xrvt g vtune vss rppd w=0.5u l=38u
xvar g vss wq_varactor16
.ends wq_varactor_node

* 16 separate devices, because the kit draws w and l once per instance
.subckt wq_varactor16 g well
xv1 well g well well sg13_lv_pmos w=16u l=0.5u ng=2
xv2 well g well well sg13_lv_pmos w=16u l=0.5u ng=2
xv3 well g well well sg13_lv_pmos w=16u l=0.5u ng=2
xv4 well g well well sg13_lv_pmos w=16u l=0.5u ng=2
xv5 well g well well sg13_lv_pmos w=16u l=0.5u ng=2
xv6 well g well well sg13_lv_pmos w=16u l=0.5u ng=2
xv7 well g well well sg13_lv_pmos w=16u l=0.5u ng=2
xv8 well g well well sg13_lv_pmos w=16u l=0.5u ng=2
xv9 well g well well sg13_lv_pmos w=16u l=0.5u ng=2
xv10 well g well well sg13_lv_pmos w=16u l=0.5u ng=2
xv11 well g well well sg13_lv_pmos w=16u l=0.5u ng=2
xv12 well g well well sg13_lv_pmos w=16u l=0.5u ng=2
xv13 well g well well sg13_lv_pmos w=16u l=0.5u ng=2
xv14 well g well well sg13_lv_pmos w=16u l=0.5u ng=2
xv15 well g well well sg13_lv_pmos w=16u l=0.5u ng=2
xv16 well g well well sg13_lv_pmos w=16u l=0.5u ng=2
.ends wq_varactor16

* I is driven by Q as it is, Q by I inverted; each half has its own trim lines
.subckt wq_core ip in qp qn vtune nbias en ti0 ti1 ti2 ti3 ti4 ti5 ti6 tq0 tq1 tq2 tq3 tq4 tq5 tq6 vss
xi ip in qp qn vtune nbias en ti0 ti1 ti2 ti3 ti4 ti5 ti6 vss wq_core_half
xq qp qn in ip vtune nbias en tq0 tq1 tq2 tq3 tq4 tq5 tq6 vss wq_core_half
.ends wq_core
