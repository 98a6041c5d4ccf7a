Wader-Quad core bench: both oscillators on their banks and coils, from both kicks
.param kick=1 tq=102p

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vtune vtune 0 0.6

* bench bias: 100 uA into the reference unit, footer on
iref vdda nbias 100u
xref nbias nbias ref_ft 0 sg13_lv_nmos w=5u l=0.5u ng=1
xref_foot ref_ft vddd 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1
xcore ip in qp qn vtune nbias vddd 0 wq_core
xcoil_i ip in vdda wq_coil
xcoil_q qp qn vdda wq_coil

* code 3
xbank_i ip in vddd vddd 0 0 0 vddd 0 wq_bank
xbank_q qp qn vddd vddd 0 0 0 vddd 0 wq_bank

* estimated wire load and the buffers' and monitor's gates, about 30 fF a node
cip ip 0 50f
cin in 0 50f
cqp qp 0 50f
cqn qn 0 50f

* About 1 mV on I; in reverse, Q first and I a quarter period later
ikick_i in ip pulse(0 17u {0.5n + (kick<0)*tq} 20p 20p 100p 1)
ikick_q qn qp pulse(0 {17u*(kick<0)} 0.5n 20p 20p 100p 1)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(ip) v(in) v(qp) v(qn)
set tstop = 30e-9
tran 5p $tstop 0 5p
wrdata core_forward.txt v(ip)-v(in) v(qp)-v(qn)
echo "$tstop" > core_forward.stop
destroy all
alterparam kick=-1
reset
tran 5p $tstop 0 5p
wrdata core_reverse.txt v(ip)-v(in) v(qp)-v(qn)
echo "$tstop" > core_reverse.stop
.endc
.end
