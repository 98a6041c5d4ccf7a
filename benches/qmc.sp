Wader-Quad quadrature bench with mismatch
* first guess at the worst setting: most capacitance, varactor at its largest share
.param code=7 vt=1.0 kick=1 tkick=0.5n tq=102p
.include benches/harness.spice

* buffers and bias on from the start
xtie_bias bias_en vddd 0 sg13g2_tiehi
xtie_buf buf_en vddd 0 sg13g2_tiehi

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
set tstop = 40e-9
tran 5p $tstop 0 5p
wrdata qmc.txt v(lo_ip)-v(lo_in) v(lo_qp)-v(lo_qn)
echo "$tstop" > qmc.stop
.endc
.end
