Wader-Quad LO buffer bench
.include benches/mixer_load.spice
.param f0=2.44e9 swing=1 en_on=1

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* tank at 0.8 V peak differential around vdda, 200 ohm a side
* The sources sit on their own ground-referred supplies, so i(vdda) is the followers' current alone.
vtank_p tank_p 0 dc {vdd} sin({vdd} {0.4*swing} {f0})
vtank_n tank_n 0 dc {vdd} sin({vdd} {-0.4*swing} {f0})
rtank_p tank_p inp 200
rtank_n tank_n inn 200
iac_p 0 inp dc 0 ac 1

* nbuf from a diode, 200 uA from its own bench supply
vsbuf sbuf 0 1.2
ibuf sbuf nbuf 200u
xbufdiode nbuf nbuf 0 0 sg13_lv_nmos w=10u l=0.5u ng=4

* en through a kit cell
ven ensrc 0 {vddd*en_on}
xen en ensrc vddd 0 sg13g2_buf_1

xdut vdda 0 inp inn nbuf en outp outn wq_buffer

* mixer gates
xload_p outp 0 wq_mixer_load
xload_n outn 0 wq_mixer_load

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(xdut.sp) v(xdut.sn) i(vdda)
tran 2p 50n 0 5p

* The window is 24 whole cycles, so the gate and drain charge currents average out of
* i(vdda). Averages are integrals over the masked window. meas is avoided because it
* prints every intermediate result as a figure.
let last = length(time) - 1
let on_start = 40n
let on_stop = on_start + 24/2.44e9
let window = (time ge on_start) * (time le on_stop)
let outside = 1 - window
let span = integ(window)

* swing and common mode at the mixer gate
let vin_diff = v(inp) - v(inn)
let vout_diff = v(outp) - v(outn)
let in_swing = vecmax(vin_diff*window - outside) - vecmin(vin_diff*window + outside)
let out_swing = vecmax(vout_diff*window - outside) - vecmin(vout_diff*window + outside)
let gain = out_swing/in_swing
let common_sum = integ((v(outp) + v(outn))/2*window)
let lo_mv = common_sum[last]/span[last]*1e3
echo "gain = $&gain"
echo "lo_mv = $&lo_mv"

* follower sources
let source_sum = integ((v(xdut.sp) + v(xdut.sn))/2*window)
let vsource_mv = source_sum[last]/span[last]*1e3
let sp_min = vecmin(v(xdut.sp)*window + 2*outside)
let sn_min = vecmin(v(xdut.sn)*window + 2*outside)
let vsource_min_mv = sp_min*1e3
if sn_min lt sp_min
  let vsource_min_mv = sn_min*1e3
end
echo "vsource_mv = $&vsource_mv"
echo "vsource_min_mv = $&vsource_min_mv"

* supply current, en high
let idd_sum = integ(i(vdda)*window)
let idd_ma = abs(idd_sum[last]/span[last])*1e3
echo "idd_ma = $&idd_ma"

* input capacitance at 2.44 GHz with en high, from the node admittance less the 200 ohm source
save v(inp)
ac lin 1 2.44e9 2.44e9
let y_inp = 1/v(inp) - 1/200
let cin_ff = imag(y_inp)/(2*pi*frequency)*1e15
echo "cin_ff = $&cin_ff"

* Supply current with en low, taken with the tank quiet as in power-down. With the swing
* left on, the off followers keep charging their sources in subthreshold, and i(vdda) was
* still falling 200 ns after en fell.
alterparam en_on=0
alterparam swing=0
reset
save i(vdda)
tran 10p 20n 0 100p
let last = length(time) - 1
let window = time ge 10n
let span = integ(window)
let idd_off_sum = integ(i(vdda)*window)
let idd_off_ua = abs(idd_off_sum[last]/span[last])*1e6
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
