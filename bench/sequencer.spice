* Sequencer for block benches

* The top level's sequencer lines, so that a block bench runs on the filter's own phases.
* The deck supplies the d_cosim model seq_core_model.
.subckt bench_sequencer clk rst_n trk_e0 trk_e1 trk_e2 trk_l0 trk_l1 trk_l2 pa_e pa_l pb_e pb_l
+ trk0_0 trk0_1 trk0_2 trk0_3 trk0_4 trk0_5 trk0_6 trk0_7 trk0_8 trk0_9 trk1_0 trk1_1 trk1_2 trk1_3
+ trk1_4 trk1_5 trk1_6 trk1_7 trk1_8 trk1_9 trk1_10 trk1_11 trk1_12 trk1_13 trk2_0 trk2_1 trk2_2
+ trk2_3 trk2_4 trk2_5 trk2_6 trk2_7 trk2_8 dmp0_0 dmp0_1 dmp0_2 dmp0_3 dmp0_4 dmp0_5 dmp0_6 dmp0_7
+ dmp0_8 dmp0_9 dmp1_0 dmp1_1 dmp1_2 dmp1_3 dmp1_4 dmp1_5 dmp1_6 dmp1_7 dmp1_8 dmp1_9 dmp1_10
+ dmp1_11 dmp1_12 dmp1_13 dmp2_0 dmp2_1 dmp2_2 dmp2_3 dmp2_4 dmp2_5 dmp2_6 dmp2_7 dmp2_8 d2a_trk
+ d2a_dmp d2b_trk d2b_dmp rec_rst clk_adc vddd vssd
aseq_in [clk rst_n] [d_clk d_rst_n] seq_in
aseq [d_clk d_rst_n]
+ [d_trk_request2 d_trk_request1 d_trk_request0 d_pa_request d_pb_request d_trk0_9 d_trk0_8 d_trk0_7
+ d_trk0_6 d_trk0_5 d_trk0_4 d_trk0_3 d_trk0_2 d_trk0_1 d_trk0_0 d_trk1_13 d_trk1_12 d_trk1_11
+ d_trk1_10 d_trk1_9 d_trk1_8 d_trk1_7 d_trk1_6 d_trk1_5 d_trk1_4 d_trk1_3 d_trk1_2 d_trk1_1
+ d_trk1_0 d_trk2_8 d_trk2_7 d_trk2_6 d_trk2_5 d_trk2_4 d_trk2_3 d_trk2_2 d_trk2_1 d_trk2_0 d_dmp0_9
+ d_dmp0_8 d_dmp0_7 d_dmp0_6 d_dmp0_5 d_dmp0_4 d_dmp0_3 d_dmp0_2 d_dmp0_1 d_dmp0_0 d_dmp1_13
+ d_dmp1_12 d_dmp1_11 d_dmp1_10 d_dmp1_9 d_dmp1_8 d_dmp1_7 d_dmp1_6 d_dmp1_5 d_dmp1_4 d_dmp1_3
+ d_dmp1_2 d_dmp1_1 d_dmp1_0 d_dmp2_8 d_dmp2_7 d_dmp2_6 d_dmp2_5 d_dmp2_4 d_dmp2_3 d_dmp2_2 d_dmp2_1
+ d_dmp2_0 d_d2a_trk d_d2a_dmp d_d2b_trk d_d2b_dmp d_rec_rst d_clk_adc] seq_core_model
aseq_out
+ [d_trk_request2 d_trk_request1 d_trk_request0 d_pa_request d_pb_request d_trk0_9 d_trk0_8 d_trk0_7
+ d_trk0_6 d_trk0_5 d_trk0_4 d_trk0_3 d_trk0_2 d_trk0_1 d_trk0_0 d_trk1_13 d_trk1_12 d_trk1_11
+ d_trk1_10 d_trk1_9 d_trk1_8 d_trk1_7 d_trk1_6 d_trk1_5 d_trk1_4 d_trk1_3 d_trk1_2 d_trk1_1
+ d_trk1_0 d_trk2_8 d_trk2_7 d_trk2_6 d_trk2_5 d_trk2_4 d_trk2_3 d_trk2_2 d_trk2_1 d_trk2_0 d_dmp0_9
+ d_dmp0_8 d_dmp0_7 d_dmp0_6 d_dmp0_5 d_dmp0_4 d_dmp0_3 d_dmp0_2 d_dmp0_1 d_dmp0_0 d_dmp1_13
+ d_dmp1_12 d_dmp1_11 d_dmp1_10 d_dmp1_9 d_dmp1_8 d_dmp1_7 d_dmp1_6 d_dmp1_5 d_dmp1_4 d_dmp1_3
+ d_dmp1_2 d_dmp1_1 d_dmp1_0 d_dmp2_8 d_dmp2_7 d_dmp2_6 d_dmp2_5 d_dmp2_4 d_dmp2_3 d_dmp2_2 d_dmp2_1
+ d_dmp2_0 d_d2a_trk d_d2a_dmp d_d2b_trk d_d2b_dmp d_rec_rst d_clk_adc]
+ [trk_request2 trk_request1 trk_request0 pa_request pb_request trk0_9 trk0_8 trk0_7 trk0_6 trk0_5
+ trk0_4 trk0_3 trk0_2 trk0_1 trk0_0 trk1_13 trk1_12 trk1_11 trk1_10 trk1_9 trk1_8 trk1_7 trk1_6
+ trk1_5 trk1_4 trk1_3 trk1_2 trk1_1 trk1_0 trk2_8 trk2_7 trk2_6 trk2_5 trk2_4 trk2_3 trk2_2 trk2_1
+ trk2_0 dmp0_9 dmp0_8 dmp0_7 dmp0_6 dmp0_5 dmp0_4 dmp0_3 dmp0_2 dmp0_1 dmp0_0 dmp1_13 dmp1_12
+ dmp1_11 dmp1_10 dmp1_9 dmp1_8 dmp1_7 dmp1_6 dmp1_5 dmp1_4 dmp1_3 dmp1_2 dmp1_1 dmp1_0 dmp2_8
+ dmp2_7 dmp2_6 dmp2_5 dmp2_4 dmp2_3 dmp2_2 dmp2_1 dmp2_0 d2a_trk d2a_dmp d2b_trk d2b_dmp rec_rst
+ seq_clk_adc] seq_out
.model seq_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model seq_out dac_bridge(out_low=0 out_high={vddd} out_undef=0 input_load=1e-15 t_rise=0.2n t_fall=0.2n)
xphases trk_request2 trk_request1 trk_request0 pa_request pb_request trk_e2 trk_e1 trk_e0 trk_l2 trk_l1
+ trk_l0 pa_e pa_l pb_e pb_l vddd vssd seq_phases
xclk_adc seq_clk_adc vddd clk_adc clk_adcb vddd vssd swdrv
.ends bench_sequencer
