Wader-Quad re-enable bench, whole macro with the sequencer
.param code=3 vt=0.6 kick=1 tq=102p ten=2n tfall=100n toff=5n
.param trelease={tfall+toff}
* Each kick comes 4.6 ns after a release, where the wake bench finds the tail current back at half.
.param tkick={ten + 4.6n}
.param tdclk={trelease + 0.5n - 25n*floor((trelease + 0.5n)/25n)}
.param tstop={trelease + 130n}
* tstop as a vector too, so the control block can write it beside the record
.csparam tstop={tstop}
.include benches/harness.spice

* bench-side cells on their own supply
vddb vddb 0 {vddd}

* enable up, down for toff, up again, with a refclk edge 0.5 ns after the second release
* Both sources go through the same kit buffer, so the 0.5 ns between them holds at the cell outputs.
ven ensrc 0 pwl(0 0 {ten} 0 {ten+100p} {vddd} {tfall} {vddd} {tfall+100p} 0 {trelease} 0 {trelease+100p} {vddd})
xen enable ensrc vddb 0 sg13g2_buf_1
vclk clksrc 0 pulse(0 {vddd} {tdclk} 100p 100p 12.4n 25n)
xclk refclk clksrc vddb 0 sg13g2_buf_1

* second kick on the I tank, same size as the harness kick
ikick_again xdut.in xdut.ip pulse(0 17u {trelease + 4.6n} 20p 20p 100p 1)

* sequencer in d_cosim
.include benches/sequencer.spice
.model sequencer d_cosim simulation="$ROOT/build/rtl/wq_seq_cosim.so" delay=10p

* The record ends 130 ns after the second release, so a ready three refclk edges out
* still has about 50 ns of record behind it for the final amplitude.
.tran 5p {tstop} 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(enable) v(refclk) v(amp_ok) v(ready) v(fault)
+ v(vddd) v(xdut.xmon.hold_i) v(xdut.ip) v(xdut.in)

run
let vhalf = mean(v(vddd))/2

* enable edges, and the first ready, which must come before enable falls
meas tran tenable when v(enable)=$&vhalf rise=1
meas tran tfalling when v(enable)=$&vhalf fall=1
meas tran trel when v(enable)=$&vhalf rise=2
meas tran tready1 when v(ready)=$&vhalf rise=1
meas tran tcleared when v(ready)=$&vhalf fall=1

* the first refclk edge after the second release, and what the flop sees there
meas tran tedge when v(refclk)=$&vhalf rise=1 from=$&trel
meas tran ok_edge find v(amp_ok) at=$&tedge
meas tran hold_rel find v(xdut.xmon.hold_i) at=$&trel
let tbefore = trel - 1e-9
let tank = v(xdut.ip) - v(xdut.in)
meas tran tank_rel max tank from=$&tbefore to=$&trel

* amp_ok and ready after the second release
meas tran tok when v(amp_ok)=$&vhalf rise=1 from=$&trel
meas tran tready2 when v(ready)=$&vhalf rise=1 from=$&trel

let last = length(v(fault)) - 1
let fault = v(fault)[last] gt vhalf
let ready_ns = (tready2 - trel)*1e9
let amp_ok_low_at_release = ok_edge lt vhalf
let edge_after_release_ns = (tedge - trel)*1e9
let hold_at_release_mv = abs(hold_rel)*1e3
let tank_at_release_mv = abs(tank_rel)*1e3
let amp_ok_ns = (tok - trel)*1e9
echo "ready_ns = $&ready_ns"
echo "amp_ok_low_at_release = $&amp_ok_low_at_release"
echo "fault = $&fault"
echo "edge_after_release_ns = $&edge_after_release_ns"
echo "hold_at_release_mv = $&hold_at_release_mv"
echo "tank_at_release_mv = $&tank_at_release_mv"
echo "amp_ok_ns = $&amp_ok_ns"

wrdata reenable_lo.txt v(lo_ip)-v(lo_in) v(lo_qp)-v(lo_qn)
echo "$&tstop" > reenable_lo.stop
echo "t_enable $&tenable" > reenable_marks.txt
echo "t_fall $&tfalling" >> reenable_marks.txt
echo "t_ready_first $&tready1" >> reenable_marks.txt
echo "t_cleared $&tcleared" >> reenable_marks.txt
echo "t_release $&trel" >> reenable_marks.txt
echo "t_edge $&tedge" >> reenable_marks.txt
echo "t_ready $&tready2" >> reenable_marks.txt
.endc
.end
