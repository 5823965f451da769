* mallard-decim top level

.subckt decim vinp vinn voutp voutn vcm ibias clk rst_n trim2 trim1 trim0 clk_adc vdda vssa vddd vssd

* Sequencer
* The bench or the user's netlist supplies the model seq_core_model, a d_cosim card that names the
* compiled schedule and enables of the sequencer (seq_core), so this level stays the same for every corner.
* The phase generator (seq_phases) runs at transistor level from the kit's cells, as synthesised.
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

* Numerator
xnum vinp vinn sump sumn vcm trk_e0 trk_e1 trk_e2 trk_l0 trk_l1 trk_l2 pa_e pa_l
+ trk0_0 trk0_1 trk0_2 trk0_3 trk0_4 trk0_5 trk0_6 trk0_7 trk0_8 trk0_9 trk1_0 trk1_1 trk1_2 trk1_3
+ trk1_4 trk1_5 trk1_6 trk1_7 trk1_8 trk1_9 trk1_10 trk1_11 trk1_12 trk1_13 trk2_0 trk2_1 trk2_2 trk2_3
+ trk2_4 trk2_5 trk2_6 trk2_7 trk2_8 dmp0_0 dmp0_1 dmp0_2 dmp0_3 dmp0_4 dmp0_5 dmp0_6 dmp0_7 dmp0_8
+ dmp0_9 dmp1_0 dmp1_1 dmp1_2 dmp1_3 dmp1_4 dmp1_5 dmp1_6 dmp1_7 dmp1_8 dmp1_9 dmp1_10 dmp1_11 dmp1_12
+ dmp1_13 dmp2_0 dmp2_1 dmp2_2 dmp2_3 dmp2_4 dmp2_5 dmp2_6 dmp2_7 dmp2_8
+ vdda vssa vddd vssd numerator

* Summing integrator
xsummer sump sumn wp wn vcm pa_e pb_e rec_rst vbp vbcp vbcn vbn vbs vdda vssa vddd vssd summing

* Recursion section
* The OTA outputs and the network's output join here, and so do the CMFB sense and sink-gate nodes
xrec wp wn voutp voutn voutp voutn rec_cm rec_cm vcm pa_e pa_l pb_e pb_l d2a_trk d2a_dmp d2b_trk d2b_dmp
+ rec_rst trim0 trim1 trim2 vbp vbcp vbcn vbn vbs vdda vssa vddd vssd recursion

* Bias
xbias vdda vssa ibias vbp vbcp vbcn vbn vbs bias

* ADC clock buffer
xclk_adc seq_clk_adc vddd clk_adc clk_adcb vddd vssd swdrv

* Estimated wire loads
* Figures from the recursion section's C-only extraction (make wires). The summing output
* runs about 400 um from the OTA across the recursion array to C_W, at 0.20 fF/um, the figure
* of the recursion's own outputs yp and yn less their plates and switch pins.
cw_wp wp vssa 80f
cw_wn wn vssa 80f
* Summing nodes from the numerator's edge to the OTA and C_FS, about 200 um at 0.21 fF/um,
* the figure of the recursion's summing nodes xs_p and xs_n
cw_sump sump vssa 42f
cw_sumn sumn vssa 42f
* Bias lines shared by both OTAs, about 300 um from the bias cell to each, at 0.16 fF/um,
* the figure of the recursion's drive and phase lines, which run in the same unshielded
* group. The recursion's own bias lines are about 30 um long, and their 32 to 505 fF
* are the OTA's wiring.
cw_vbp vbp vssa 96f
cw_vbcp vbcp vssa 96f
cw_vbcn vbcn vssa 96f
cw_vbn vbn vssa 96f
cw_vbs vbs vssa 96f
.ends decim
