Wader-Quad bias block bench

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* bias reference from its own bench supply, 500 kohm and 0.5 pF at the pin
vsref sref 0 1.2
iref sref nbias 100u
rref sref nbias 500k
cref nbias 0 0.5p

* enable at 200 ns, after a stretch of power-down
ven ensrc 0 pwl(0 0 200n 0 200.1n {vddd})
xen bias_en ensrc vddd 0 sg13g2_buf_1

* power-down, enable and boost pulse, built as in the top level
xinv_pd pd bias_en vddd 0 sg13g2_inv_1
xdly1 en_d1 bias_en vddd 0 sg13g2_dlygate4sd3_1
xdly2 en_d2 en_d1 vddd 0 sg13g2_dlygate4sd3_1
xnor_boost boost pd en_d2 vddd 0 sg13g2_nor2_1
xbuf_en en bias_en vddd 0 sg13g2_buf_1

xdut vdda 0 nbias nbuf nmon en pd boost wq_bias

* core tails on nbias, 2 x (8 + 2 + 2) units with their footers, drains at 0.3 V
vtail_drain tail_drain 0 0.3
xtail_i1 tail_drain nbias ti_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xtail_i2 tail_drain nbias ti_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xtail_i3 tail_drain nbias ti_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xtail_i4 tail_drain nbias ti_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xtail_i5 tail_drain nbias ti_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xtail_i6 tail_drain nbias ti_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xtail_i7 tail_drain nbias ti_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xtail_i8 tail_drain nbias ti_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xfoot_i ti_ft en 0 0 sg13_lv_nmos w=80u l=0.13u ng=40
xctail_ip1 tail_drain nbias cip_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xctail_ip2 tail_drain nbias cip_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xctail_in1 tail_drain nbias cin_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xctail_in2 tail_drain nbias cin_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xcfoot_ip cip_ft en 0 0 sg13_lv_nmos w=20u l=0.13u ng=10
xcfoot_in cin_ft en 0 0 sg13_lv_nmos w=20u l=0.13u ng=10
xtail_q1 tail_drain nbias tq_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xtail_q2 tail_drain nbias tq_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xtail_q3 tail_drain nbias tq_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xtail_q4 tail_drain nbias tq_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xtail_q5 tail_drain nbias tq_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xtail_q6 tail_drain nbias tq_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xtail_q7 tail_drain nbias tq_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xtail_q8 tail_drain nbias tq_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xfoot_q tq_ft en 0 0 sg13_lv_nmos w=80u l=0.13u ng=40
xctail_qp1 tail_drain nbias cqp_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xctail_qp2 tail_drain nbias cqp_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xctail_qn1 tail_drain nbias cqn_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xctail_qn2 tail_drain nbias cqn_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xcfoot_qp cqp_ft en 0 0 sg13_lv_nmos w=20u l=0.13u ng=10
xcfoot_qn cqn_ft en 0 0 sg13_lv_nmos w=20u l=0.13u ng=10

* buffer tails on nbuf, 2 buffers x 2 sides x 4 units with their footers, drains at 0.3 V
* The footers follow en here, because buf_en has no part in this bench.
vbuf_drain buf_drain 0 0.3
xbtail_ip1 buf_drain nbuf bip_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xbtail_ip2 buf_drain nbuf bip_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xbtail_ip3 buf_drain nbuf bip_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xbtail_ip4 buf_drain nbuf bip_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xbtail_in1 buf_drain nbuf bin_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xbtail_in2 buf_drain nbuf bin_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xbtail_in3 buf_drain nbuf bin_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xbtail_in4 buf_drain nbuf bin_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xbtail_qp1 buf_drain nbuf bqp_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xbtail_qp2 buf_drain nbuf bqp_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xbtail_qp3 buf_drain nbuf bqp_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xbtail_qp4 buf_drain nbuf bqp_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xbtail_qn1 buf_drain nbuf bqn_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xbtail_qn2 buf_drain nbuf bqn_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xbtail_qn3 buf_drain nbuf bqn_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xbtail_qn4 buf_drain nbuf bqn_ft 0 sg13_lv_nmos w=20u l=0.5u ng=8
xbfoot_ip bip_ft en 0 0 sg13_lv_nmos w=40u l=0.13u ng=20
xbfoot_in bin_ft en 0 0 sg13_lv_nmos w=40u l=0.13u ng=20
xbfoot_qp bqp_ft en 0 0 sg13_lv_nmos w=40u l=0.13u ng=20
xbfoot_qn bqn_ft en 0 0 sg13_lv_nmos w=40u l=0.13u ng=20

* Trim units on nbias, every unit on: 65 units of 0.38 um on each of the four coupling
* sources, more than either full-scale code turns on. Drains on their own source, so the
* tail figures stay the tails'.
vtrim_drain trim_drain 0 0.3
xtrim_ip trim_drain nbias trim_ip_ft 0 sg13_lv_nmos w=24.7u l=0.5u ng=65
xtrim_in trim_drain nbias trim_in_ft 0 sg13_lv_nmos w=24.7u l=0.5u ng=65
xtrim_qp trim_drain nbias trim_qp_ft 0 sg13_lv_nmos w=24.7u l=0.5u ng=65
xtrim_qn trim_drain nbias trim_qn_ft 0 sg13_lv_nmos w=24.7u l=0.5u ng=65
xtfoot_ip trim_ip_ft en 0 0 sg13_lv_nmos w=24.7u l=0.13u ng=65
xtfoot_in trim_in_ft en 0 0 sg13_lv_nmos w=24.7u l=0.13u ng=65
xtfoot_qp trim_qp_ft en 0 0 sg13_lv_nmos w=24.7u l=0.13u ng=65
xtfoot_qn trim_qn_ft en 0 0 sg13_lv_nmos w=24.7u l=0.13u ng=65

* Monitor gates on nmon. The first unit's drain is read, since the monitor line's
* diode sits inside the block, where the extracted netlist keeps no device names.
vmon_drain mon_drain 0 0.3
xmon1 mon_drain nmon 0 0 sg13_lv_nmos w=1u l=1u ng=1
xmon2 0 nmon 0 0 sg13_lv_nmos w=1u l=1u ng=1
xmon3 0 nmon 0 0 sg13_lv_nmos w=1u l=1u ng=1
xmon4 0 nmon 0 0 sg13_lv_nmos w=1u l=1u ng=1
xmon5 0 nmon 0 0 sg13_lv_nmos w=1u l=1u ng=1
xmon6 0 nmon 0 0 sg13_lv_nmos w=1u l=1u ng=1
xmon7 0 nmon 0 0 sg13_lv_nmos w=1u l=1u ng=1
xmon8 0 nmon 0 0 sg13_lv_nmos w=1u l=1u ng=1
xmon9 0 nmon 0 0 sg13_lv_nmos w=1u l=1u ng=1
xmon10 0 nmon 0 0 sg13_lv_nmos w=1u l=1u ng=1
xmon11 0 nmon 0 0 sg13_lv_nmos w=1u l=1u ng=1
xmon12 0 nmon 0 0 sg13_lv_nmos w=1u l=1u ng=1

.control
set num_threads=1
save v(vddd) v(nbias) v(bias_en) i(vdda) i(vtail_drain) i(vbuf_drain) i(vtrim_drain) i(vmon_drain)
tran 20p 450n 0 50p

* Averages are integrals over masked windows. meas is avoided because it prints every
* intermediate result as a figure.
let last = length(time) - 1
let pd_window = (time ge 100n) * (time le 200n)
let on_window = (time ge 430n)
let pd_span = integ(pd_window)
let on_span = integ(on_window)

* power-down
let idd_pd_sum = integ(i(vdda)*pd_window)
let vibias_pd_sum = integ(v(nbias)*pd_window)
let idd_pd_na = abs(idd_pd_sum[last]/pd_span[last])*1e9
let vibias_pd_mv = vibias_pd_sum[last]/pd_span[last]*1e3

* settling and overshoot of nbias after enable
let half_d = v(vddd)[0]/2
let index = vector(length(time))
let en_low = v(bias_en) lt half_d
let en_index = vecmax(index*en_low)
let t_en = time[en_index]
let nbias_sum = integ(v(nbias)*on_window)
let nbias_final = nbias_sum[last]/on_span[last]
let nbias_error = abs(v(nbias) - nbias_final)
let outside = nbias_error gt 0.05*nbias_final
let out_index = vecmax(index*outside)
let step_fraction = (nbias_error[out_index] - 0.05*nbias_final)/(nbias_error[out_index] - nbias_error[out_index + 1])
let t_in = time[out_index] + step_fraction*(time[out_index + 1] - time[out_index])
let after_enable = time gt t_en
let nbias_peak = vecmax(v(nbias)*after_enable)
let nbias_settle_ns = (t_in - t_en)*1e9
* rounded to 0.1 mV, about the accuracy that reltol gives on this line
let nbias_overshoot_mv = floor((nbias_peak - nbias_final)*1e4 + 0.5)/10

* unit currents, settled
let tail_sum = integ(i(vtail_drain)*on_window)
let buf_sum = integ(i(vbuf_drain)*on_window)
let mon_sum = integ(i(vmon_drain)*on_window)
let trim_sum = integ(i(vtrim_drain)*on_window)
let tail_unit_ua = abs(tail_sum[last]/on_span[last])/24*1e6
let buf_unit_ua = abs(buf_sum[last]/on_span[last])/16*1e6
let mon_ua = abs(mon_sum[last]/on_span[last])*1e6
let trim_unit_ua = abs(trim_sum[last]/on_span[last])/260*1e6

echo "nbias_settle_ns = $&nbias_settle_ns"
echo "nbias_overshoot_mv = $&nbias_overshoot_mv"
echo "tail_unit_ua = $&tail_unit_ua"
echo "buf_unit_ua = $&buf_unit_ua"
echo "mon_ua = $&mon_ua"
echo "trim_unit_ua = $&trim_unit_ua"
echo "idd_pd_na = $&idd_pd_na"
echo "vibias_pd_mv = $&vibias_pd_mv"
.endc
.end
