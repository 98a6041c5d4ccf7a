Wader-Quad tank node load of the buffers and the monitor, ac
.include benches/mixer_load.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* bias from the reference pin, enabled
iref vdda ibias 100u
xbias vdda 0 ibias nbuf nmon vddd 0 0 wq_bias

* I tank driven differentially on its DC level, Q held at vdda
vip vtp ip dc 0 ac 1
vin vtn in dc 0 ac -1
vsp vtp vdda 0
vsn vtn vdda 0
vqp vdda qp 0
vqn vdda qn 0

* both buffers on into their mixer loads, monitor sensing I
xbuf_i vdda 0 ip in nbuf vddd lo_ip lo_in wq_buffer
xbuf_q vdda 0 qp qn nbuf vddd lo_qp lo_qn wq_buffer
xmon vdda 0 ip in qp qn nmon 0 ok wq_monitor
xl1 lo_ip 0 wq_mixer_load
xl2 lo_in 0 wq_mixer_load
xl3 lo_qp 0 wq_mixer_load
xl4 lo_qn 0 wq_mixer_load

.control
set num_threads=1
ac lin 1 2.442g 2.442g
let c_ip_ff = -imag(i(vip))/(2*pi*frequency)*1e15
let c_in_ff = imag(i(vin))/(2*pi*frequency)*1e15
echo "c_ip_ff = $&c_ip_ff"
echo "c_in_ff = $&c_in_ff"
.endc
.end
