Wader-Quad tune bench
.param code=0 vt=0.2 kick=1 tkick=0.5n tq=102p
.include benches/harness.spice

* buffers and bias on from the start
xtie_bias bias_en vddd 0 sg13g2_tiehi
xtie_buf buf_en vddd 0 sg13g2_tiehi

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* frequency only
set tstop = 30e-9
foreach c 1 2 3 4 5 6
  foreach v 0.2 1.0
    alterparam code=$c
    alterparam vt=$v
    alterparam kick=1
    reset
    tran 5p $tstop 0 5p
    wrdata tune_c{$c}_v{$v}_k1.txt v(lo_ip)-v(lo_in) v(lo_qp)-v(lo_qn)
    echo "$tstop" > tune_c{$c}_v{$v}_k1.stop
    destroy all
  end
end

* band ends: frequency, amplitude and start-up from both kicks
set tstop = 40e-9
foreach c 0 7
  foreach v 0.2 1.0
    foreach k 1 -1
      alterparam code=$c
      alterparam vt=$v
      alterparam kick=$k
      reset
      tran 5p $tstop 0 5p
      wrdata tune_c{$c}_v{$v}_k{$k}.txt v(lo_ip)-v(lo_in) v(lo_qp)-v(lo_qn)
      echo "$tstop" > tune_c{$c}_v{$v}_k{$k}.stop
      destroy all
    end
  end
end
.endc
.end
