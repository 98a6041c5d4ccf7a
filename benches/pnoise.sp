Wader-Quad phase-noise estimate: .noise of the core at code 3 and vtune 0.6 V, then Leeson
.param vt=0.6 deg=0 amp_i=0 amp_q=0 trim=0 pull_i=0 pull_q=0 acs_ip=0 acs_in=0 acs_qp=0 acs_qn=0

* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* figure is an estimate from .noise. We hold the tanks at 24 quasi-static states of one
* cycle and compare each source's tank noise with the I coil's there. Weighted by the
* tank's sinusoidal impulse sensitivity, that gives the noise factor F for Leeson. The
* varactor gates' own noise at the offset frequency-modulates the tank, which Leeson
* leaves out, so it is added from a second set of .noise runs. So is the noise of the
* coupling tails and trim units, which moves the frequency through the coupling's pull.

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vtune vtune 0 {vt}

* bench bias: 100 uA into the reference unit, footer on
iref vdda nbias 100u
xref nbias nbias ref_ft 0 sg13_lv_nmos w=5u l=0.5u ng=1
xref_foot ref_ft vddd 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1
xcore ip in qp qn vtune nbias vddd ti0 ti1 ti2 ti3 ti4 ti5 ti6 tq0 tq1 tq2 tq3 tq4 tq5 tq6 0 wq_core

* trim lines as the top level's decoder sets them
.param tpos={trim*(trim>0)} tneg={(-trim-1)*(trim<0)}
vti0 ti0 0 {vddd*(tpos - 2*floor(tpos/2))}
vti1 ti1 0 {vddd*(floor(tpos/2) - 2*floor(tpos/4))}
vti2 ti2 0 {vddd*(floor(tpos/4) - 2*floor(tpos/8))}
vti3 ti3 0 {vddd*(floor(tpos/8) - 2*floor(tpos/16))}
vti4 ti4 0 {vddd*(floor(tpos/16) - 2*floor(tpos/32))}
vti5 ti5 0 {vddd*floor(tpos/32)}
vti6 ti6 0 0
vtq0 tq0 0 {vddd*(tneg - 2*floor(tneg/2))}
vtq1 tq1 0 {vddd*(floor(tneg/2) - 2*floor(tneg/4))}
vtq2 tq2 0 {vddd*(floor(tneg/4) - 2*floor(tneg/8))}
vtq3 tq3 0 {vddd*(floor(tneg/8) - 2*floor(tneg/16))}
vtq4 tq4 0 {vddd*(floor(tneg/16) - 2*floor(tneg/32))}
vtq5 tq5 0 {vddd*floor(tneg/32)}
vtq6 tq6 0 {vddd*(trim<0)}

* Probes on the coupling sources: a DC pull of 100 uA on each source of one pair for the
* frequency's sensitivity to that pair's current, and an ac current for each node's impedance
ipull_ip xcore.xi.sp 0 dc {pull_i}
ipull_in xcore.xi.sn 0 dc {pull_i}
ipull_qp xcore.xq.sp 0 dc {pull_q}
ipull_qn xcore.xq.sn 0 dc {pull_q}
iac_sip 0 xcore.xi.sp dc 0 ac {acs_ip}
iac_sin 0 xcore.xi.sn dc 0 ac {acs_in}
iac_sqp 0 xcore.xq.sp dc 0 ac {acs_qp}
iac_sqn 0 xcore.xq.sn dc 0 ac {acs_qn}

* Each tank node meets its coil through a source that is 0 V in the transients. In .noise
* it holds the tanks at one point of the cycle (I leads Q), and its noise is nil.
vhold_ip ip ip_coil {amp_i/2*cos(deg*3.14159265358979/180)}
vhold_in in in_coil {-amp_i/2*cos(deg*3.14159265358979/180)}
vhold_qp qp qp_coil {amp_q/2*sin(deg*3.14159265358979/180)}
vhold_qn qn qn_coil {-amp_q/2*sin(deg*3.14159265358979/180)}
xcoil_i ip_coil in_coil vdda wq_coil
xcoil_q qp_coil qn_coil vdda wq_coil

* code 3
xbank_i ip in vddd vddd 0 0 0 vddd 0 wq_bank
xbank_q qp qn vddd vddd 0 0 0 vddd 0 wq_bank

* The top level's wire estimate (12 fF) and the buffers' and monitor's inputs, 26 fF a
* node at typical with both on into the mixer loads (make tank-load)
cip ip 0 38f
cin in 0 38f
cqp qp 0 38f
cqn qn 0 38f

* about 1 mV on I, the designed sequence
ikick_i in ip pulse(0 17u 0.5n 20p 20p 100p 1)

* .noise input, a differential current into the I tank
iin in ip dc 0 ac 1

* a spare coil on its own, for the coil's loss at f0
xcoil_ref ref_p ref_n 0 wq_coil
iref_ac ref_n ref_p dc 0 ac 1

.control
set num_threads=1
option numdgt=7
save v(ip) v(in) v(qp) v(qn)

* Steady oscillation: f0 over 20 cycles, amplitudes over two 8 ns windows, which must agree
set offset = 1e6
set tstop = 40e-9
tran 5p $tstop 0 5p
let tank_i = v(ip) - v(in)
let tank_q = v(qp) - v(qn)
meas tran t_first when tank_i=0 rise=1 td=30n
meas tran t_last when tank_i=0 rise=21 td=30n
meas tran i_top max tank_i from=32n to=40n
meas tran i_bottom min tank_i from=32n to=40n
meas tran q_top max tank_q from=32n to=40n
meas tran q_bottom min tank_q from=32n to=40n
meas tran i_early_top max tank_i from=24n to=32n
meas tran i_early_bottom min tank_i from=24n to=32n
let f0 = 20/(t_last - t_first)
let a_i = (i_top - i_bottom)/2
let a_q = (q_top - q_bottom)/2
let a_i_early = (i_early_top - i_early_bottom)/2
set f0 = $&f0
set a_i = $&a_i
set a_q = $&a_q
set a_i_early = $&a_i_early
destroy all

* tuning gain from vtune 50 mV either side
set vt_low = 0.55
set vt_high = 0.65
alterparam vt=$vt_low
reset
tran 5p $tstop 0 5p
let tank_i = v(ip) - v(in)
meas tran t_first_low when tank_i=0 rise=1 td=30n
meas tran t_last_low when tank_i=0 rise=21 td=30n
let f_low = 20/(t_last_low - t_first_low)
set f_low = $&f_low
destroy all

alterparam vt=$vt_high
reset
tran 5p $tstop 0 5p
let tank_i = v(ip) - v(in)
meas tran t_first_high when tank_i=0 rise=1 td=30n
meas tran t_last_high when tank_i=0 rise=21 td=30n
let f_high = 20/(t_last_high - t_first_high)
set f_high = $&f_high
destroy all

* Frequency against each pair's coupling current, 200 uA more on one pair. The marks
* keep six digits, so a smaller pull would read the shift in steps of a few percent.
set pull = 100e-6
alterparam vt=0.6
alterparam pull_i=$pull
reset
tran 5p $tstop 0 5p
let tank_i = v(ip) - v(in)
meas tran t_first_pi when tank_i=0 rise=1 td=30n
meas tran t_last_pi when tank_i=0 rise=21 td=30n
let f_pull_i = 20/(t_last_pi - t_first_pi)
set f_pull_i = $&f_pull_i
destroy all

alterparam pull_i=0
alterparam pull_q=$pull
reset
tran 5p $tstop 0 5p
let tank_i = v(ip) - v(in)
meas tran t_first_pq when tank_i=0 rise=1 td=30n
meas tran t_last_pq when tank_i=0 rise=21 td=30n
let f_pull_q = 20/(t_last_pq - t_first_pq)
set f_pull_q = $&f_pull_q
destroy all

* Noise of each coupling source at the offset, and its impedance there, at the
* operating point: their ratio is the source's noise current, tails and trim units
* together.
alterparam pull_q=0
reset
noise v(xcore.xi.sp) iin lin 1 $offset $offset 1
print all > pn_source_ip.txt
destroy all
noise v(xcore.xi.sn) iin lin 1 $offset $offset 1
print all > pn_source_in.txt
destroy all
noise v(xcore.xq.sp) iin lin 1 $offset $offset 1
print all > pn_source_qp.txt
destroy all
noise v(xcore.xq.sn) iin lin 1 $offset $offset 1
print all > pn_source_qn.txt
destroy all
alterparam acs_ip=1
reset
ac lin 1 $offset $offset
let z_ip = mag(v(xcore.xi.sp))
set z_ip = $&z_ip
destroy all

alterparam acs_ip=0
alterparam acs_in=1
reset
ac lin 1 $offset $offset
let z_in = mag(v(xcore.xi.sn))
set z_in = $&z_in
destroy all

alterparam acs_in=0
alterparam acs_qp=1
reset
ac lin 1 $offset $offset
let z_qp = mag(v(xcore.xq.sp))
set z_qp = $&z_qp
destroy all

alterparam acs_qp=0
alterparam acs_qn=1
reset
ac lin 1 $offset $offset
let z_qn = mag(v(xcore.xq.sn))
set z_qn = $&z_qn
destroy all

* coil's series impedance at f0
alterparam acs_qn=0
reset
ac lin 1 $f0 $f0
let z_coil = v(ref_p,ref_n)
let r_coil = real(z_coil)
let x_coil = imag(z_coil)
set r_coil = $&r_coil
set x_coil = $&x_coil
destroy all

* Varactor gates' noise at the offset, at the operating point. The gates sit at
* vtune whatever the tank does, since the MIM capacitors block DC.
noise v(xcore.xi.xvar_p.g) iin lin 1 $offset $offset 1
print all > pn_gate_ip.txt
destroy all
noise v(xcore.xi.xvar_n.g) iin lin 1 $offset $offset 1
print all > pn_gate_in.txt
destroy all
noise v(xcore.xq.xvar_p.g) iin lin 1 $offset $offset 1
print all > pn_gate_qp.txt
destroy all
noise v(xcore.xq.xvar_n.g) iin lin 1 $offset $offset 1
print all > pn_gate_qn.txt
destroy all

* tank noise at the DC operating point alone, for comparison
noise v(ip,in) iin lin 1 $f0 $f0 1
print all > pn_op.txt
destroy all

* tank noise at f0, one .noise a state of the cycle
alterparam amp_i=$a_i
alterparam amp_q=$a_q
foreach phase 0 15 30 45 60 75 90 105 120 135 150 165 180 195 210 225 240 255 270 285 300 315 330 345
  alterparam deg=$phase
  reset
  noise v(ip,in) iin lin 1 $f0 $f0 1
  print all > pn_phase_{$phase}.txt
  destroy all
end

echo "f0 $f0" > pn_marks.txt
echo "f_low $f_low" >> pn_marks.txt
echo "f_high $f_high" >> pn_marks.txt
echo "vt_low $vt_low" >> pn_marks.txt
echo "vt_high $vt_high" >> pn_marks.txt
echo "a_i $a_i" >> pn_marks.txt
echo "a_q $a_q" >> pn_marks.txt
echo "a_i_early $a_i_early" >> pn_marks.txt
echo "r_coil $r_coil" >> pn_marks.txt
echo "x_coil $x_coil" >> pn_marks.txt
echo "offset $offset" >> pn_marks.txt
echo "pull $pull" >> pn_marks.txt
echo "f_pull_i $f_pull_i" >> pn_marks.txt
echo "f_pull_q $f_pull_q" >> pn_marks.txt
echo "z_ip $z_ip" >> pn_marks.txt
echo "z_in $z_in" >> pn_marks.txt
echo "z_qp $z_qp" >> pn_marks.txt
echo "z_qn $z_qn" >> pn_marks.txt
.endc
.end
