Wader-Quad power-down bench
.param code=7 vt=1.0 kick=1 tkick=1u tq=102p
.include benches/harness.spice

* held in power-down, then woken at 300 ns with the buffers still off
ven ensrc 0 pwl(0 0 300n 0 300.1n {vddd})
xen bias_en ensrc vddd 0 sg13g2_buf_1
vbuf_en buf_en 0 0

.control
tran 50p 340n 0 1n
meas tran idd_a avg i(vdda) from=150n to=300n
meas tran ddd_a avg i(vddd) from=150n to=300n
meas tran vibias avg v(ibias) from=150n to=300n
meas tran wake_a min i(vdda) from=300n to=340n
let idd_ua = abs(idd_a)*1e6
let iddd_ua = abs(ddd_a)*1e6
let vibias_mv = vibias*1e3
let wake_peak_ma = abs(wake_a)*1e3
echo "idd_ua = $&idd_ua"
echo "iddd_ua = $&iddd_ua"
echo "vibias_mv = $&vibias_mv"
echo "wake_peak_ma = $&wake_peak_ma"
.endc
.end
