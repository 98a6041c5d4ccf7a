Wader-Quad tune bench
.param code=0 vt=0.2 kick=1 tkick=0.5n tq=102p
.include benches/harness.spice

* buffers and bias on from the start
vbias_en bias_en 0 {vddd}
vbuf_en buf_en 0 {vddd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* Frequency only, from a kick of about 30 mV, which settles the amplitude by 14 ns.
* Against the 1 mV kick and 30 ns, the frequency moved by 0.14 MHz at most (codes 1
* and 6, both vtune ends, fast corner).
set tstop = 22e-9
alterparam kick_current=510u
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
alterparam kick_current=17u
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
