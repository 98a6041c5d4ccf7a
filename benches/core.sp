Wader-Quad core bench: both oscillators on their banks and coils, from both kicks
.param kick=1 tq=102p trim=0

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vtune vtune 0 0.6

* bench bias: 100 uA into the reference unit, footer on
iref vdda nbias 100u
xref nbias nbias ref_ft 0 sg13_lv_nmos w=5u l=0.5u ng=1
xref_foot ref_ft vddd 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1
xcore ip in qp qn vtune nbias vddd ti0 ti1 ti2 ti3 ti4 ti5 ti6 tq0 tq1 tq2 tq3 tq4 tq5 tq6 0 wq_core

* Trim lines as the top level's decoder sets them: a positive code's magnitude on the I
* units, a negative code's ones' complement and the extra unit on the Q units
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
xcoil_i ip in vdda wq_coil
xcoil_q qp qn vdda wq_coil

* code 3
xbank_i ip in vddd vddd 0 0 0 vddd 0 wq_bank
xbank_q qp qn vddd vddd 0 0 0 vddd 0 wq_bank

* The top level's wire estimate (12 fF) and the buffers' and monitor's inputs, 26 fF a
* node at typical with both on into the mixer loads (make tank-load)
cip ip 0 38f
cin in 0 38f
cqp qp 0 38f
cqn qn 0 38f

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

* Both kicks at both full-scale trim codes. The trim moves the error by design, so the
* reverse kick is judged against the forward kick at the same code.
destroy all
alterparam kick=1
alterparam trim=63
reset
tran 5p $tstop 0 5p
wrdata core_forward_top.txt v(ip)-v(in) v(qp)-v(qn)
echo "$tstop" > core_forward_top.stop
destroy all
alterparam kick=-1
reset
tran 5p $tstop 0 5p
wrdata core_reverse_top.txt v(ip)-v(in) v(qp)-v(qn)
echo "$tstop" > core_reverse_top.stop
destroy all
alterparam kick=1
alterparam trim=-64
reset
tran 5p $tstop 0 5p
wrdata core_forward_bottom.txt v(ip)-v(in) v(qp)-v(qn)
echo "$tstop" > core_forward_bottom.stop
destroy all
alterparam kick=-1
reset
tran 5p $tstop 0 5p
wrdata core_reverse_bottom.txt v(ip)-v(in) v(qp)-v(qn)
echo "$tstop" > core_reverse_bottom.stop
.endc
.end
