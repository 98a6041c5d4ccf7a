* Wader-Quad bench harness: supplies, reference, inputs, DUT, mixer loads and the kick
* The deck sets code, vt, kick and tkick, and drives bias_en and buf_en. trim is 0 unless
* the deck sets it.
.include cells/wader_quad.spice
.include benches/mixer_load.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* bias reference from its own bench supply, 500 kohm and 0.5 pF at the pin
vsref sref 0 1.2
iref sref ibias 100u
rref sref ibias 500k
cref ibias 0 0.5p

* vtune through 1 kohm
vvt vtsrc 0 {vt}
rvt vtsrc vtune 1k

* Static code and trim words as ideal levels on vddd. They stand for register outputs
* that hold still through a run, and a kit buffer on each bit added 44 transistors to
* every transient.
vcode0 code0 0 {vddd*(code - 2*floor(code/2))}
vcode1 code1 0 {vddd*(floor(code/2) - 2*floor(code/4))}
vcode2 code2 0 {vddd*floor(code/4)}

* trim from -64 to 63, two's complement
.param trim=0
.param trimw={trim + 128*(trim<0)}
vtrim0 trim0 0 {vddd*(trimw - 2*floor(trimw/2))}
vtrim1 trim1 0 {vddd*(floor(trimw/2) - 2*floor(trimw/4))}
vtrim2 trim2 0 {vddd*(floor(trimw/4) - 2*floor(trimw/8))}
vtrim3 trim3 0 {vddd*(floor(trimw/8) - 2*floor(trimw/16))}
vtrim4 trim4 0 {vddd*(floor(trimw/16) - 2*floor(trimw/32))}
vtrim5 trim5 0 {vddd*(floor(trimw/32) - 2*floor(trimw/64))}
vtrim6 trim6 0 {vddd*floor(trimw/64)}

* amp_ok into a kit cell
xok okout amp_ok vddd 0 sg13g2_buf_1

xdut vdda vddd 0 ibias vtune code0 code1 code2 trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ bias_en buf_en amp_ok lo_ip lo_in lo_qp lo_qn wader_quad

* mixer gates
xload_ip lo_ip 0 wq_mixer_load
xload_in lo_in 0 wq_mixer_load
xload_qp lo_qp 0 wq_mixer_load
xload_qn lo_qn 0 wq_mixer_load

* About 1 mV on the I tank at tkick. In reverse (kick < 0) Q is kicked first and I a
* quarter period later, the wrong way round.
.param kick_current=17u
ikick_i xdut.in xdut.ip pulse(0 {kick_current} {tkick + (kick<0)*tq} 20p 20p 100p 1)
ikick_q xdut.qn xdut.qp pulse(0 {kick_current*(kick<0)} {tkick} 20p 20p 100p 1)
