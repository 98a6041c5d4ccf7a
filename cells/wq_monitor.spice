* Amplitude monitor, peak detector and comparator with hysteresis
.subckt wq_monitor vdda vss ip in qp qn nbias pd amp_ok

* bias mirror
xref1 pg nbias ref1 vss sg13_lv_nmos w=1u l=1u ng=1 $ same unit as the bias diode
xref2 ref1 nbias vss vss sg13_lv_nmos w=1u l=1u ng=1 $ two in series give 4.8 uA and settle pg twice as fast as four
xref_load pg pg vdda vdda sg13_lv_pmos w=2u l=1u ng=4 $ four 0.5u/1u units, 1.2 uA a unit

* gate bias of the rectifiers
xlow_src bias_low pg vdda vdda sg13_lv_pmos w=2u l=1u ng=4 $ 4.8 uA, holds bias_low once the boost below has charged it
xlow_diode bias_low bias_low base vss sg13_lv_nmos w=2u l=0.13u ng=4 $ four rectifier units at the rectifier current density

* start-up boost of bias_low
* The coupling caps and their wiring put about 200 fF on bias_low, which 4.8 uA alone takes some 25 ns to lift.
* While settle is low, a short-channel source adds about 6 uA through a switch on settle. The switch turns
* off as settle rises, about when the timer trips.
xlow_boost low_boost pg vdda vdda sg13_lv_pmos w=2u l=0.5u ng=2 $ small gate, so pg keeps its speed
xlow_boost_sw bias_low settle low_boost vdda sg13_lv_pmos w=1u l=0.13u ng=1

* gate bias of the replicas
* bias_high sits about 0.15 V above bias_low, 0.12 V while the comparator is high. The detector trips once the
* rectified peak has lifted hold by about that much.
xhigh_src bias_high pg vdda vdda sg13_lv_pmos w=2u l=1u ng=4 $ 4.8 uA, same as the low side so the resistors stay small
xhigh_diode bias_high bias_high high_foot vss sg13_lv_nmos w=2u l=0.13u ng=4 $ four replica units at the replica current density
xkeep high_foot hys_top vss rppd w=0.5u l=14.84u b=2 $ 23.9k, sets the falling threshold
xhys hys_top base vss rppd w=0.5u l=13.65u b=0 $ 7.1k, shorted while the comparator is high, sets the hysteresis
xhys_sw hys_top good base vss sg13_lv_nmos w=2u l=0.13u ng=2 $ about 0.5k on, small against 7.1k
xbase base vss vss rppd w=0.5u l=4.03u b=4 $ 12k, keeps hold at 0.15 to 0.25 V, enough for the tail stack

* I detector
* Bottom plates (MINUS) face the tank, so their substrate capacitance lands on the tank and not on the gates.
xc_ip gate_ip ip cap_cmim w=4.4u l=4.4u $ 29 fF. The drawn gate wiring, about 4 fF, cut the gate swing by a sixth at 15 fF; 29 fF restores it.
xc_in gate_in in cap_cmim w=4.4u l=4.4u
xr_ip gate_ip bias_low vss rppd w=0.5u l=18.87u b=1 $ 20k, over 4x the reactance of the coupling cap at 2.44 GHz
xr_in gate_in bias_low vss rppd w=0.5u l=18.87u b=1
xrect_ip vdda gate_ip hold_i vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ short channel for the least off current with vdda on the drain
xrect_in vdda gate_in hold_i vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrep_i1 rep_i bias_high hold_i vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same unit as the rectifiers, small gate so hold barely couples into bias_high
xrep_i2 rep_i bias_high hold_i vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcas_i sense_i bias_high rep_i vss sg13_lv_nmos w=1u l=0.5u ng=1 $ longer channel, lower Vgs, keeps the replicas at about 0.13 V Vds at any vdda
xtail_i1 hold_i nbias tail_i vss sg13_lv_nmos w=1u l=1u ng=1 $ bias diode unit, two in series give 4.8 uA
xtail_i2 tail_i nbias vss vss sg13_lv_nmos w=1u l=1u ng=1
xhold_i hold_i vss cap_cmim w=4u l=4u $ 24 fF, follows the growth within a few ns, about 15 mV ripple at twice the LO
xload_i sense_i pg vdda vdda sg13_lv_pmos w=1u l=1u ng=2 $ 2.4 uA, half the tail, trips where the replicas carry half

* Q dummy
* Copy of the I detector with its output left open, so the Q tank sees exactly the same load.
xc_qp gate_qp qp cap_cmim w=4.4u l=4.4u
xc_qn gate_qn qn cap_cmim w=4.4u l=4.4u
xr_qp gate_qp bias_low vss rppd w=0.5u l=18.87u b=1
xr_qn gate_qn bias_low vss rppd w=0.5u l=18.87u b=1
xrect_qp vdda gate_qp hold_q vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrect_qn vdda gate_qn hold_q vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrep_q1 rep_q bias_high hold_q vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrep_q2 rep_q bias_high hold_q vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcas_q sense_q bias_high rep_q vss sg13_lv_nmos w=1u l=0.5u ng=1
xtail_q1 hold_q nbias tail_q vss sg13_lv_nmos w=1u l=1u ng=1
xtail_q2 tail_q nbias vss vss sg13_lv_nmos w=1u l=1u ng=1
xhold_q hold_q vss cap_cmim w=4u l=4u
xload_q sense_q pg vdda vdda sg13_lv_pmos w=1u l=1u ng=2

* second stage
xcs decide sense_i vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 $ trips well above the cascode level at 1.08 V
xsink1 decide nbias sink1 vss sg13_lv_nmos w=1u l=1u ng=1 $ bias diode unit, three in series give about 3.3 uA to pull decide down against its wiring
xsink2 sink1 nbias sink2 vss sg13_lv_nmos w=1u l=1u ng=1
xsink3 sink2 nbias sink_foot vss sg13_lv_nmos w=1u l=1u ng=1
xsink_en sink_foot settle vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ decide cannot fall before the timer is done
xgood_n good decide vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, for leakage
xgood_p good decide vdda vdda sg13_lv_pmos w=0.3u l=0.3u ng=1 $ drives the hysteresis switch and about 10 fF of drawn wire, on less gate area than 0.15u/1u
xbad_n bad good vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xbad_p bad good vdda vdda sg13_lv_pmos w=0.15u l=1u ng=1

* bias valid timer
xsettle_src settle pg vdda vdda sg13_lv_pmos w=0.5u l=1u ng=1 $ one unit, 1.2 uA
xsettle_cap settle vss cap_cmim w=2u l=2u $ 6 fF; the drawn settle wiring adds about 9 fF, making up the 15 fF the timer was sized with
xsettle_n settle_n settle vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xsettle_p settle_n settle vdda vdda sg13_lv_pmos w=0.15u l=1u ng=1

* output
* The timer runs only on mirror current, so without bias settle_n stays high and holds amp_ok low.
xok_n1 amp_ok bad vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xok_n2 amp_ok settle_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xok_p1 ok_mid bad vdda vdda sg13_lv_pmos w=0.6u l=0.5u ng=1 $ stacked pair drives one buffer input
xok_p2 amp_ok settle_n ok_mid vdda sg13_lv_pmos w=0.6u l=0.5u ng=1

* power-down
* pd drives NMOS gates only. The mirror currents vanish with nbias, and these pull every node that could hold a state to vss.
xpd_low bias_low pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpd_high bias_high pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpd_hold_i hold_i pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ empties 24 fF in well under 1 ns
xpd_hold_q hold_q pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpd_sense_i sense_i pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpd_sense_q sense_q pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpd_settle settle pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends wq_monitor
