* Wader-Quad analog top level: blocks, lumped coils and interface cells
* The sequencer joins at bias_en, buf_en and amp_ok.
.subckt wader_quad vdda vddd vss ibias vtune code0 code1 code2 bias_en buf_en amp_ok
+ lo_ip lo_in lo_qp lo_qn

* power-down and boost pulse, vddd
xinv_pd pd bias_en vddd vss sg13g2_inv_1
xdly1 en_d1 bias_en vddd vss sg13g2_dlygate4sd3_1
xdly2 en_d2 en_d1 vddd vss sg13g2_dlygate4sd3_1
xnor_boost boost pd en_d2 vddd vss sg13g2_nor2_1
xbuf_en en bias_en vddd vss sg13g2_buf_1
xbuf_ben buf_on buf_en vddd vss sg13g2_buf_1

* bank code, vddd
xinv_c0 code0_b code0 vddd vss sg13g2_inv_1
xinv_c1 code1_b code1 vddd vss sg13g2_inv_1
xinv_c2 code2_b code2 vddd vss sg13g2_inv_1
xinv_c0i code0_i code0_b vddd vss sg13g2_inv_1
xinv_c1i code1_i code1_b vddd vss sg13g2_inv_1
xinv_c2i code2_i code2_b vddd vss sg13g2_inv_1

* amplitude flag out, vddd
xbuf_ok amp_ok amp_ok_a vddd vss sg13g2_buf_1

* bias
xbias vdda vss ibias nbuf nmon en pd boost wq_bias

* tanks
xcoil_i ip in vdda wq_coil
xcoil_q qp qn vdda wq_coil
xcore ip in qp qn vtune ibias en vss wq_core
xbank_i ip in code0_i code1_i code2_i code0_b code1_b code2_b vss wq_bank
xbank_q qp qn code0_i code1_i code2_i code0_b code1_b code2_b vss wq_bank

* Tank wiring to the banks and coils, about 150 um of wide top metal a node. It stays
* outside the drawn core, so this estimate stays when the core is extracted.
cwire_ip ip vss 12f
cwire_in in vss 12f
cwire_qp qp vss 12f
cwire_qn qn vss 12f

* LO buffers
xbuf_i vdda vss ip in nbuf buf_on lo_ip lo_in wq_buffer
xbuf_q vdda vss qp qn nbuf buf_on lo_qp lo_qn wq_buffer

* amplitude monitor, I sensed, Q dummy
xmon vdda vss ip in qp qn nmon pd amp_ok_a wq_monitor
.ends wader_quad
