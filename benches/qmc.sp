Wader-Quad quadrature bench with mismatch
* The worst setting of the search over codes 0, 7 and each corner's best code at both
* vtune ends, at typical and fast, 30 samples each (make qmc-setting, doc/qmc.rst)
.param code=0 vt=0.2 kick=1 tkick=0.5n tq=102p
.include benches/harness.spice

* buffers and bias on from the start
vbias_en bias_en 0 {vddd}
vbuf_en buf_en 0 {vddd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)

* Start-up ends by 19 ns and the phase has settled by 22 ns, so the post's last
* 8 ns end at 30 ns. Storing starts 1 ns ahead of that window. A 7 ps step
* reads the frequency 3 to 4 MHz low and moves the quadrature error by about
* 0.001 deg.
set tstop = 30e-9
tran 7p $tstop 21n 7p
wrdata qmc.txt v(lo_ip)-v(lo_in) v(lo_qp)-v(lo_qn)
echo "$tstop" > qmc.stop
.endc
.end
