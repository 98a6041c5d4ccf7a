wq_seq d_cosim smoke run

.param vddd=1.2

* stimulus
* refclk rises at 5 ns + k*25 ns, and the first amp_ok rise comes 0.5 ns after
* the edge at 55 ns so that this edge is missed.
vclk refclk 0 pwl(0 0 4.95n 0 5.05n {vddd} 17.45n {vddd} 17.55n 0 29.95n 0) r=4.95n
ven enable 0 pwl(0 0
+ 11.95n 0 12.05n {vddd} 199.95n {vddd} 200.05n 0
+ 261.95n 0 262.05n {vddd} 759.95n {vddd} 760.05n 0
+ 811.95n 0 812.05n {vddd} 1049.95n {vddd} 1050.05n 0)
vamp amp_ok 0 pwl(0 0
+ 55.45n 0 55.55n {vddd} 209.95n {vddd} 210.05n 0
+ 699.95n 0 700.05n {vddd} 884.95n {vddd} 885.05n 0
+ 955.45n 0 955.55n {vddd})

* bridges and sequencer
* adc_bridge reports a crossing only at the next accepted timepoint, so the
* step is held at 10 ps to keep the 0.5 ns edge placement honest.
ain [enable refclk amp_ok] [enable_d refclk_d amp_ok_d] to_logic
aseq [enable_d refclk_d amp_ok_d] [bias_en_d buf_en_d ready_d fault_d] sequencer
aout [bias_en_d buf_en_d ready_d fault_d] [bias_en buf_en ready fault] to_analog

.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model sequencer d_cosim simulation="$ROOT/build/rtl/wq_seq_cosim.so" delay=10p
.model to_analog dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p

.control
set num_threads=1
save enable refclk amp_ok bias_en buf_en ready fault
tran 10p 1100n 0 10p

* A d_cosim that fails to load only leaves its outputs low and the run goes
* on, so we stop here rather than print the all-zero figures below.
if vecmax(v(bias_en)) < 0.6
  echo "error: no output from the sequencer model"
  quit 1
end

* normal wake
meas tran bias_en_rise trig v(enable) val=0.6 rise=1 targ v(bias_en) val=0.6 rise=1
meas tran buf_en_wait trig v(amp_ok) val=0.6 rise=1 targ v(buf_en) val=0.6 rise=1
meas tran ready_wait trig v(amp_ok) val=0.6 rise=1 targ v(ready) val=0.6 rise=1
meas tran ready_time trig v(enable) val=0.6 rise=1 targ v(ready) val=0.6 rise=1
meas tran wake_fault max v(fault) from=0 to=200n
meas tran bias_en_fall trig v(enable) val=0.6 fall=1 targ v(bias_en) val=0.6 fall=1
meas tran ready_clear trig v(enable) val=0.6 fall=1 targ v(ready) val=0.6 fall=1
meas tran buf_en_clear trig v(enable) val=0.6 fall=1 targ v(buf_en) val=0.6 fall=1

* timeout
meas tran fault_time trig v(enable) val=0.6 rise=2 targ v(fault) val=0.6 rise=1
meas tran late_buf_en max v(buf_en) from=262n to=760n
meas tran late_ready max v(ready) from=262n to=760n
meas tran fault_clear trig v(enable) val=0.6 fall=2 targ v(fault) val=0.6 fall=1

* stale amp_ok at release
meas tran stale_buf_en max v(buf_en) from=812n to=975n
meas tran stale_ready max v(ready) from=812n to=1000n
meas tran rearm_ready_wait trig v(amp_ok) val=0.6 rise=3 targ v(ready) val=0.6 rise=2
meas tran rearm_fault max v(fault) from=812n to=1050n
meas tran final_ready max v(ready) from=1051n to=1100n
meas tran final_buf_en max v(buf_en) from=1051n to=1100n
meas tran final_bias_en max v(bias_en) from=1051n to=1100n

let bias_en_rise_ns = bias_en_rise * 1e9
let bias_en_fall_ns = bias_en_fall * 1e9
let buf_en_wait_ns = buf_en_wait * 1e9
let ready_wait_ns = ready_wait * 1e9
let ready_ns = ready_time * 1e9
let ready_clear_ns = ready_clear * 1e9
let buf_en_clear_ns = buf_en_clear * 1e9
let fault_ns = fault_time * 1e9
let fault_clear_ns = fault_clear * 1e9
let rearm_ready_wait_ns = rearm_ready_wait * 1e9

echo "bias_en_rise_ns = $&bias_en_rise_ns"
echo "buf_en_wait_ns = $&buf_en_wait_ns"
echo "ready_wait_ns = $&ready_wait_ns"
echo "ready_ns = $&ready_ns"
echo "wake_fault_v = $&wake_fault"
echo "bias_en_fall_ns = $&bias_en_fall_ns"
echo "ready_clear_ns = $&ready_clear_ns"
echo "buf_en_clear_ns = $&buf_en_clear_ns"
echo "fault_ns = $&fault_ns"
echo "late_buf_en_v = $&late_buf_en"
echo "late_ready_v = $&late_ready"
echo "fault_clear_ns = $&fault_clear_ns"
echo "stale_buf_en_v = $&stale_buf_en"
echo "stale_ready_v = $&stale_ready"
echo "rearm_ready_wait_ns = $&rearm_ready_wait_ns"
echo "rearm_fault_v = $&rearm_fault"
echo "final_ready_v = $&final_ready"
echo "final_buf_en_v = $&final_buf_en"
echo "final_bias_en_v = $&final_bias_en"
.endc

.end
