* anitrak_seq by d_cosim in Icarus

* bridges, 200 ps edges, no unknown band at the inputs
* One threshold for both input levels avoids X on slow edges, which Icarus
* would count as a second clock edge.
.model seq_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise=200p t_fall=200p)

* sequencer, 300 ps clock to output
.model seq_logic d_cosim simulation="ivlng" delay=300p
+ sim_args=["$ROOT/build/seq/anitrak_seq.vvp"]

Aseq_adc [seq_clk seq_rst_n seq_test_en] [seq_clk_d seq_rst_n_d seq_test_en_d] seq_adc
Aseq [seq_clk_d seq_rst_n_d seq_test_en_d] [seq_freeze_d seq_tst_d] seq_logic
Aseq_dac [seq_freeze_d seq_tst_d] [seq_freeze_a seq_tst_a] seq_dac
Rseq_freeze seq_freeze_a seq_freeze 50
Rseq_tst seq_tst_a seq_tst 50
