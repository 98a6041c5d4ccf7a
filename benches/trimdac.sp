Wader-Quad trim DAC bench: the coupling currents at every trim code, DC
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

* Trim code through kit cells and the top level's decoder, on vddd. One dc sweep of
* vcode steps every code, and the bits follow it, so each point starts from the last.
vcode code 0 0
bword word 0 v = floor(v(code) + 0.5) + (v(code) < -0.5 ? 128 : 0)
btrim0 t0src 0 v = {vddd}*(floor(v(word)/1 + 1e-3) - 2*floor(v(word)/2 + 1e-3))
btrim1 t1src 0 v = {vddd}*(floor(v(word)/2 + 1e-3) - 2*floor(v(word)/4 + 1e-3))
btrim2 t2src 0 v = {vddd}*(floor(v(word)/4 + 1e-3) - 2*floor(v(word)/8 + 1e-3))
btrim3 t3src 0 v = {vddd}*(floor(v(word)/8 + 1e-3) - 2*floor(v(word)/16 + 1e-3))
btrim4 t4src 0 v = {vddd}*(floor(v(word)/16 + 1e-3) - 2*floor(v(word)/32 + 1e-3))
btrim5 t5src 0 v = {vddd}*(floor(v(word)/32 + 1e-3) - 2*floor(v(word)/64 + 1e-3))
btrim6 t6src 0 v = {vddd}*(floor(v(word)/64 + 1e-3) - 2*floor(v(word)/128 + 1e-3))
xdt0 trim0 t0src vddd 0 sg13g2_buf_1
xdt1 trim1 t1src vddd 0 sg13g2_buf_1
xdt2 trim2 t2src vddd 0 sg13g2_buf_1
xdt3 trim3 t3src vddd 0 sg13g2_buf_1
xdt4 trim4 t4src vddd 0 sg13g2_buf_1
xdt5 trim5 t5src vddd 0 sg13g2_buf_1
xdt6 trim6 t6src vddd 0 sg13g2_buf_1
xdec trim0 trim1 trim2 trim3 trim4 trim5 trim6 vddd ti0 ti1 ti2 ti3 ti4 ti5 ti6
+ tq0 tq1 tq2 tq3 tq4 tq5 tq6 vddd 0 wq_trim_decoder

.control
set num_threads=1
option numdgt=9
dc vcode -64 63 1
let i_tank_i = i(vip) + i(vin)
let i_tank_q = i(vqp) + i(vqn)
let codes = v(code)
echo "code i_tank_i i_tank_q" > trimdac.txt
let index = 0
while index < length(codes)
  let code = floor(codes[index] + 0.5)
  let current_i = i_tank_i[index]
  let current_q = i_tank_q[index]
  echo "$&code $&current_i $&current_q" >> trimdac.txt
  let index = index + 1
end
.endc
.end
