* Sequencer in d_cosim for the whole-circuit benches, its ports through kit cells on vddd
* The deck gives the model line, since $ROOT is filled in only there:
* .model sequencer d_cosim simulation="$ROOT/build/rtl/wq_seq_cosim.so" delay=10p
aadc [enable refclk amp_ok] [enable_d refclk_d amp_ok_d] bridge_in
.model bridge_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
aseq [enable_d refclk_d amp_ok_d] [bias_en_d buf_en_d ready_d fault_d] sequencer
adac [bias_en_d buf_en_d ready_d fault_d] [bias_en_a buf_en_a ready_a fault_a] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p
xseq_bias bias_en bias_en_a vddd 0 sg13g2_buf_1
xseq_buf buf_en buf_en_a vddd 0 sg13g2_buf_1
xseq_ready ready ready_a vddd 0 sg13g2_buf_1
xseq_fault fault fault_a vddd 0 sg13g2_buf_1

* ready and fault into kit cells on the bench's own supply vddb
xload_ready ready_out ready vddb 0 sg13g2_buf_1
xload_fault fault_out fault vddb 0 sg13g2_buf_1
