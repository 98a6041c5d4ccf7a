Wader-Quad wake bench, whole macro with the sequencer
.param code=3 vt=0.6 kick=1 tkick=1u tq=102p ten=2n tdclk=10n
.include benches/harness.spice

* bench-side cells on their own supply, so wake.power_mw holds the macro alone
vddb vddb 0 {vddd}

* enable and refclk through kit cells
ven ensrc 0 pwl(0 0 {ten} 0 {ten+100p} {vddd})
xen enable ensrc vddb 0 sg13g2_buf_1
vclk clksrc 0 pulse(0 {vddd} {tdclk} 100p 100p 12.4n 25n)
xclk refclk clksrc vddb 0 sg13g2_buf_1

* sequencer in d_cosim
.include benches/sequencer.spice
.model sequencer d_cosim simulation="$ROOT/build/rtl/wq_seq_cosim.so" delay=10p

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(ibias) v(enable) v(refclk) v(clksrc) v(amp_ok)
+ v(buf_en) v(ready) v(fault) v(vdda) v(vddd) vdda#branch vddd#branch

* Times pass from one analysis to the next in control variables, because a plot's
* vectors are gone after the next tran. Comparisons use gt, since > redirects.

* The refclk edge of the slowest and fastest phases lies this close to amp_ok at the
* flop. An edge missed by less comes later still, so the phase sweep found ready up to
* 0.45 ns later than with the first cut's 0.5 ns.
set edge_gap = 50e-12

* pass 1, no kick: when the core's tail current reaches half its final value
alterparam tkick=1u
reset
set tstop = 30e-9
tran 20p $tstop 0 50p
let vhalf = mean(v(vddd))/2
meas tran ifinal avg i(vdda) from=25n to=30n
let ihalf = ifinal/2
meas tran thalf when i(vdda)=$&ihalf fall=1
meas tran tenable when v(enable)=$&vhalf rise=1
wrdata wake_bias.txt v(ibias)
echo "$tstop" > wake_bias.stop
set t_half = $&thalf
set t_enable = $&tenable
destroy all

* Pass 2, kick at t_half: when amp_ok crosses the flop's threshold, and the clock cell's
* delay. The pass halts once amp_ok is past 0.9 V, above half of vddd at every corner,
* and runs to 55 ns at most (amp_ok comes by about 42 ns at the slow corner).
alterparam tkick=$t_half
reset
stop when v(amp_ok) > 0.9
tran 5p 55n 0 5p
delete all
let vhalf = mean(v(vddd))/2
meas tran tok when v(amp_ok)=$&vhalf rise=1
meas tran dclk trig v(clksrc) val=$&vhalf rise=1 targ v(refclk) val=$&vhalf rise=1
let edge = tok - $edge_gap - dclk - 50e-12
let tdslow = edge - 25e-9*floor(edge/25e-9)
set t_dslow = $&tdslow
set d_clk = $&dclk
destroy all

* Pass 3, slowest phase: a refclk edge just before amp_ok at the flop, so it is missed.
* A Verilated flop has no setup window, so an edge just after would be the fastest case.
alterparam tdclk=$t_dslow
reset
set tstop = 140e-9
tran 5p $tstop 0 5p
let vhalf = mean(v(vddd))/2
meas tran tok3 when v(amp_ok)=$&vhalf rise=1
meas tran tbuf3 when v(buf_en)=$&vhalf rise=1
meas tran tready3 when v(ready)=$&vhalf rise=1
meas tran ia avg i(vdda) from=130n to=140n
meas tran id avg i(vddd) from=130n to=140n
let power = 1e3*(abs(ia)*mean(v(vdda)) + abs(id)*mean(v(vddd)))
let cycle = tok3 - $t_dslow - 50e-12 - $d_clk
let lead = cycle - 25e-9*floor(cycle/25e-9)
let missed = (tbuf3 - tok3) gt 12.5e-9
wrdata wake_slow.txt v(lo_ip)-v(lo_in) v(lo_qp)-v(lo_qn)
echo "$tstop" > wake_slow.stop
set t_ok3 = $&tok3
set t_ready3 = $&tready3
set power_s = $&power
set lead_s = $&lead
set missed_s = $&missed
destroy all

* pass 4, reverse kick: when amp_ok comes, halting as in pass 2
alterparam kick=-1
reset
stop when v(amp_ok) > 0.9
tran 5p 55n 0 5p
delete all
let vhalf = mean(v(vddd))/2
meas tran tokr when v(amp_ok)=$&vhalf rise=1
let edge = tokr + $edge_gap - $d_clk - 50e-12
let tdfast = edge - 25e-9*floor(edge/25e-9)
set t_dfast = $&tdfast
destroy all

* pass 5, reverse kick and the fastest phase: an edge just after amp_ok, least settling time
alterparam tdclk=$t_dfast
reset
set tstop = 110e-9
tran 5p $tstop 0 5p
let vhalf = mean(v(vddd))/2
meas tran tready5 when v(ready)=$&vhalf rise=1
wrdata wake_fast.txt v(lo_ip)-v(lo_in) v(lo_qp)-v(lo_qn)
echo "$tstop" > wake_fast.stop

* figures
let ready_ns = ($t_ready3 - $t_enable)*1e9
let ready_fast_ns = (tready5 - $t_enable)*1e9
let amp_ok_ns = ($t_ok3 - $t_enable)*1e9
let kick_ns = ($t_half - $t_enable)*1e9
let edge_lead_ns = $lead_s*1e9
echo "ready_ns = $&ready_ns"
echo "ready_fast_ns = $&ready_fast_ns"
echo "amp_ok_ns = $&amp_ok_ns"
echo "kick_ns = $&kick_ns"
echo "edge_lead_ns = $&edge_lead_ns"
echo "missed_edge = $missed_s"
echo "power_mw = $power_s"
echo "t_enable $t_enable" > wake_marks.txt
echo "t_ready_slow $t_ready3" >> wake_marks.txt
echo "t_ready_fast $&tready5" >> wake_marks.txt
.endc
.end
