* Wader-Quad analog top level: blocks, lumped coils and interface cells

* Phase trim decoder: trim[6:0] in two's complement. A positive code switches its magnitude
* onto the I pair's units. A negative code switches its ones' complement onto the Q pair's
* units and adds the Q pair's extra unit, so code -1 is one Q unit and -64 is 64. Every line
* is low in power-down (en low), and the I pair's extra unit stays off as a matched dummy.
.subckt wq_trim_decoder trim0 trim1 trim2 trim3 trim4 trim5 trim6 en ti0 ti1 ti2 ti3 ti4 ti5 ti6
+ tq0 tq1 tq2 tq3 tq4 tq5 tq6 vddd vss
xinv0 trim0_b trim0 vddd vss sg13g2_inv_1
xinv1 trim1_b trim1 vddd vss sg13g2_inv_1
xinv2 trim2_b trim2 vddd vss sg13g2_inv_1
xinv3 trim3_b trim3 vddd vss sg13g2_inv_1
xinv4 trim4_b trim4 vddd vss sg13g2_inv_1
xinv5 trim5_b trim5 vddd vss sg13g2_inv_1
xinv6 trim6_b trim6 vddd vss sg13g2_inv_1

* side gates, high to hold a pair's lines off
xoff_i off_i trim6_b en vddd vss sg13g2_nand2_1
xoff_q off_q trim6 en vddd vss sg13g2_nand2_1

xi0 ti0 trim0_b off_i vddd vss sg13g2_nor2_1
xi1 ti1 trim1_b off_i vddd vss sg13g2_nor2_1
xi2 ti2 trim2_b off_i vddd vss sg13g2_nor2_1
xi3 ti3 trim3_b off_i vddd vss sg13g2_nor2_1
xi4 ti4 trim4_b off_i vddd vss sg13g2_nor2_1
xi5 ti5 trim5_b off_i vddd vss sg13g2_nor2_1
xtie_i6 ti6 vddd vss sg13g2_tielo

xq0 tq0 trim0 off_q vddd vss sg13g2_nor2_1
xq1 tq1 trim1 off_q vddd vss sg13g2_nor2_1
xq2 tq2 trim2 off_q vddd vss sg13g2_nor2_1
xq3 tq3 trim3 off_q vddd vss sg13g2_nor2_1
xq4 tq4 trim4 off_q vddd vss sg13g2_nor2_1
xq5 tq5 trim5 off_q vddd vss sg13g2_nor2_1
xq6 tq6 off_q vddd vss sg13g2_inv_1
.ends wq_trim_decoder

* The sequencer joins at bias_en, buf_en and amp_ok.
.subckt wader_quad vdda vddd vss ibias vtune code0 code1 code2
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 bias_en buf_en amp_ok lo_ip lo_in lo_qp lo_qn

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

* phase trim decoder, vddd
xtrim_dec trim0 trim1 trim2 trim3 trim4 trim5 trim6 en ti0 ti1 ti2 ti3 ti4 ti5 ti6
+ tq0 tq1 tq2 tq3 tq4 tq5 tq6 vddd vss wq_trim_decoder

* amplitude flag out, vddd
xbuf_ok amp_ok amp_ok_a vddd vss sg13g2_buf_1

* bias
xbias vdda vss ibias nbuf nmon en pd boost wq_bias

* tanks
xcoil_i ip in vdda wq_coil
xcoil_q qp qn vdda wq_coil
xcore ip in qp qn vtune ibias en ti0 ti1 ti2 ti3 ti4 ti5 ti6 tq0 tq1 tq2 tq3 tq4 tq5 tq6 vss wq_core
xbank_i ip in code0_i code1_i code2_i code0_b code1_b code2_b vss wq_bank
xbank_q qp qn code0_i code1_i code2_i code0_b code1_b code2_b vss wq_bank

* Tank wiring between the blocks (core to banks, coils, buffers and monitor), about
* 150 um of wide top metal a node. It is drawn only when the macro is assembled, so
* this estimate stays beside the extracted blocks.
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
