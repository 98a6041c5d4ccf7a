Wader-Quad trim DAC bench: the coupling currents at every trim code, DC
.param trim=0
.param trimw={trim + 128*(trim<0)}
.include cells/wader_quad.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vtune vtune 0 0.6

* bench bias: 100 uA into the reference unit, footer on
iref vdda nbias 100u
xref nbias nbias ref_ft 0 sg13_lv_nmos w=5u l=0.5u ng=1
xref_foot ref_ft vddd 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1

* Tank nodes at vdda through ammeters, as the coils hold them at DC. Only the coupling
* tails change with the code, so the steps of the I - Q difference are the trim's own.
vip vdda ip 0
vin vdda in 0
vqp vdda qp 0
vqn vdda qn 0
xcore ip in qp qn vtune nbias vddd ti0 ti1 ti2 ti3 ti4 ti5 ti6 tq0 tq1 tq2 tq3 tq4 tq5 tq6 0 wq_core

* trim code through kit cells and the top level's decoder, on vddd
vtrim0 t0src 0 {vddd*(trimw - 2*floor(trimw/2))}
vtrim1 t1src 0 {vddd*(floor(trimw/2) - 2*floor(trimw/4))}
vtrim2 t2src 0 {vddd*(floor(trimw/4) - 2*floor(trimw/8))}
vtrim3 t3src 0 {vddd*(floor(trimw/8) - 2*floor(trimw/16))}
vtrim4 t4src 0 {vddd*(floor(trimw/16) - 2*floor(trimw/32))}
vtrim5 t5src 0 {vddd*(floor(trimw/32) - 2*floor(trimw/64))}
vtrim6 t6src 0 {vddd*floor(trimw/64)}
xdt0 trim0 t0src vddd 0 sg13g2_buf_1
xdt1 trim1 t1src vddd 0 sg13g2_buf_1
xdt2 trim2 t2src vddd 0 sg13g2_buf_1
xdt3 trim3 t3src vddd 0 sg13g2_buf_1
xdt4 trim4 t4src vddd 0 sg13g2_buf_1
xdt5 trim5 t5src vddd 0 sg13g2_buf_1
xdt6 trim6 t6src vddd 0 sg13g2_buf_1
xdec trim0 trim1 trim2 trim3 trim4 trim5 trim6 0 ti0 ti1 ti2 ti3 ti4 ti5 ti6
+ tq0 tq1 tq2 tq3 tq4 tq5 tq6 vddd 0 wq_trim_decoder

.control
set num_threads=1
option numdgt=9

* The code's bits are altered on the sources, so the circuit is parsed once.
op
let supply = v(vddd)
set supply = $&supply
destroy all
echo "code i_tank_i i_tank_q" > trimdac.txt
let code = -64
while code < 64
  let word = code + 128*(code lt 0)
  let bit = 0
  let weight = 1
  while bit < 7
    let level = $supply*(floor(word/weight) - 2*floor(word/(2*weight)))
    alter vtrim$&bit dc = $&level
    let bit = bit + 1
    let weight = 2*weight
  end
  op
  let i_tank_i = i(vip) + i(vin)
  let i_tank_q = i(vqp) + i(vqn)
  echo "$&code $&i_tank_i $&i_tank_q" >> trimdac.txt
  destroy all
  let code = code + 1
end
.endc
.end
