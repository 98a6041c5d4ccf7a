Wader-Quad amplitude monitor bench

.param f0=2.44e9 amax=0.9 a0=2m tau=2.5n t_grow=1090n

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* power-down through a kit buffer
* The dc value puts the operating point for the ac run in the active state. The transient follows the pwl.
vpd_in pd_in 0 dc 0 pwl(0 {vddd} 40n {vddd} 40.1n 0 100n 0 100.1n {vddd} 140n {vddd} 140.1n 0 230n 0 230.1n {vddd} 235n {vddd} 235.1n 0)
xpd_buf pd pd_in vddd 0 sg13g2_buf_1

* bias line
* An ideal 10 uA into the diode, shunted to vss in power-down as the bias block does. cbias_line stands for the rest of the line.
vbias_sup bias_sup 0 2
ibias bias_sup nbias 10u
vbias_sense nbias bias_drain 0
xbias_diode bias_drain nbias 0 0 sg13_lv_nmos w=1u l=1u ng=1
xbias_shunt nbias pd 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
cbias_line nbias 0 30f

* tank envelope, peak differential
* Power-up into a quiet tank at 40 ns, into a full tank at 140 ns, a 5 ns power-down at 230 ns with the tank ringing down,
* then a 1 mV/ns ramp up and down for the thresholds, and growth with a 2.5 ns time constant from 1090 ns.
venv_pwl env_pwl 0 pwl(0 0 120n 0 120.5n {amax} 230n {amax} 231.3n 0.33 232.6n 0.12 233.9n 0.045 235n 0 300n 0 300.5n 0.30 600n 0.60 620n 0.60 1070n 0.15 1070.5n 0)
benv env 0 v = time < {t_grow} ? v(env_pwl) : {amax}/(1 + ({amax}/{a0} - 1)*exp(-(time - {t_grow})/{tau}))

* tank nodes around vdda through the tank impedance
bip ip_src 0 v = {vdd} + 0.5*v(env)*sin(2*pi*{f0}*time)
bin in_src 0 v = {vdd} - 0.5*v(env)*sin(2*pi*{f0}*time)
bqp qp_src 0 v = {vdd} + 0.5*v(env)*cos(2*pi*{f0}*time)
bqn qn_src 0 v = {vdd} - 0.5*v(env)*cos(2*pi*{f0}*time)
rip ip_src ip 200
rin in_src in 200
rqp qp_src qp 200
rqn qn_src qn 200
iac_ip 0 ip dc 0 ac 1
iac_qp 0 qp dc 0 ac 1

xdut vdda 0 ip in qp qn nbias pd amp_ok wq_monitor
xok_buf amp_ok_vddd amp_ok vddd 0 sg13g2_buf_1

.control
set num_threads=1
save v(env) v(pd) v(amp_ok) v(amp_ok_vddd) v(vdda) v(vddd) i(vdda) i(vbias_sense) v(xdut.hold_i)
tran 10p 1140n 0 20p

let idd = -i(vdda)
let half_d = v(vddd)[0]/2

* power-down current, quiet tank
meas tran idd_pd avg idd from=25n to=40n
let idd_pd_na = abs(idd_pd)*1e9
echo "idd_pd_na = $&idd_pd_na"

* power-up into a quiet tank
meas tran quiet_max max v(amp_ok) from=40n to=100n
let quiet_ok = quiet_max lt 0.2
echo "quiet_ok = $&quiet_ok"

* power-up into a full tank
meas tran rel_full when v(pd)=$&half_d fall=2
meas tran valid_full when i(vbias_sense)=9.5u rise=1 from=140n to=230n
meas tran early_max max v(amp_ok) from=$&rel_full to=$&valid_full
meas tran up_full when v(amp_ok_vddd)=$&half_d rise=1 from=140n
let early_ok = (early_max lt 0.2) * (up_full gt valid_full)
let bias_ns = (valid_full - rel_full)*1e9
let wake_ns = (up_full - rel_full)*1e9
echo "early_ok = $&early_ok"
echo "bias_ns = $&bias_ns"
echo "wake_ns = $&wake_ns"

* active current, quiet and full tank
meas tran idd_quiet avg idd from=80n to=100n
meas tran idd_full avg idd from=200n to=225n
let idd_ua = abs(idd_full)*1e6
if abs(idd_quiet) gt abs(idd_full)
  let idd_ua = abs(idd_quiet)*1e6
end
echo "idd_ua = $&idd_ua"

* 5 ns power-down from a full tank, released into a dead one
meas tran rel_short when v(pd)=$&half_d fall=3
meas tran hold_at_rel find v(xdut.hold_i) at=rel_short
meas tran ok_at_rel find v(amp_ok) at=rel_short
meas tran stale_max max v(amp_ok) from=$&rel_short to=300n
let stale_ok = (abs(hold_at_rel) lt 0.05) * (ok_at_rel lt 0.2) * (stale_max lt 0.2)
echo "stale_ok = $&stale_ok"
let hold_at_rel_mv = abs(hold_at_rel)*1e3
echo "hold_at_release_mv = $&hold_at_rel_mv"

* thresholds
meas tran t_rise when v(amp_ok_vddd)=$&half_d rise=1 from=300n to=620n
meas tran t_fall when v(amp_ok_vddd)=$&half_d fall=1 from=620n to=1070n
meas tran a_rise find v(env) at=t_rise
meas tran a_fall find v(env) at=t_fall
let threshold_mv = a_rise*1e3
let fall_mv = a_fall*1e3
let hysteresis_mv = (a_rise - a_fall)*1e3
echo "threshold_mv = $&threshold_mv"
echo "fall_mv = $&fall_mv"
echo "hysteresis_mv = $&hysteresis_mv"

* response to growth
meas tran t_cross when v(env)=0.45 rise=1 from=1085n
meas tran t_up when v(amp_ok_vddd)=$&half_d rise=1 from=1085n
let t_after = t_up + 1n
meas tran after_min min v(amp_ok_vddd) from=$&t_after to=1140n
let delay_ns = (t_up - t_cross)*1e9
let held_ok = after_min gt half_d
echo "delay_ns = $&delay_ns"
echo "held_ok = $&held_ok"

* tank load at 2.44 GHz, active, from the node admittance less the 200 ohm source
delete all
save v(ip) v(qp)
ac lin 1 2.44e9 2.44e9
let y_ip = 1/v(ip) - 1/200
let y_qp = 1/v(qp) - 1/200
let load_ip_ff = imag(y_ip)/(2*pi*frequency)*1e15
let load_qp_ff = imag(y_qp)/(2*pi*frequency)*1e15
let load_ip_kohm = 1e-3/real(y_ip)
echo "load_ip_ff = $&load_ip_ff"
echo "load_qp_ff = $&load_qp_ff"
echo "load_ip_kohm = $&load_ip_kohm"
.endc
.end
