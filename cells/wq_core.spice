* Wader-Quad core: two NMOS cross-coupled oscillators locked by phase-shifted coupling pairs

* One oscillator. Its coupling pair injects +v(cp, cn) into the tank with a phase lead set by
* the capacitor between the split coupling sources, so that only the I-leads-Q mode is stable.
.subckt wq_core_half p n cp cn vtune nbias en vss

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

* Source capacitor: the pair's current leads its gate voltage by about 45 degrees where
* 2*omega*Cs equals the pair's switching gm. This sets the designed sequence.
xcs sp sn cap_cmim w=14u l=14u

* varactors
xvar_p p vtune vss wq_varactor_node
xvar_n n vtune vss wq_varactor_node
.ends wq_core_half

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

* I is driven by Q as it is, Q by I inverted
.subckt wq_core ip in qp qn vtune nbias en vss
xi ip in qp qn vtune nbias en vss wq_core_half
xq qp qn in ip vtune nbias en vss wq_core_half
.ends wq_core
