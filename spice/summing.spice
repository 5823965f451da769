* Summing integrator

.subckt summing sump sumn wp wn vcm pa_e pb_e rec_rst vbp vbcp vbcn vbn vbs vdda vssa vddd vssd

* Amplifier and C_FS
xsum vdda vssa sumn sump wp wn vcm vbp vbcp vbcn vbn vbs sum_ph1 sum_ph1b sum_ph2 sum_ph2b sum_pre sum_preb
+ sum_cm sum_cm ota
xcfs sump wp sumn wn cfs

* Reset of C_FS in phase B
xrst_p sump wp sum_rst sum_rstb vdda vssa sw_m
xrst_n sumn wn sum_rst sum_rstb vdda vssa sw_m

* Drivers
xrst_drv vddd pb_e sum_rst sum_rstb vddd vssd swdrv
xsum_ph1 vddd pa_e sum_ph1 sum_ph1b vddd vssd swdrv
xsum_ph2 vddd pb_e sum_ph2 sum_ph2b vddd vssd swdrv
* The OTA holds its outputs and CMFB at their operating point while the recursion is reset
xsum_pre vddd rec_rst sum_pre sum_preb vddd vssd swdrv

* Reset-loop compensation, 128 Cu a side
* In phase B the reset switch closes the loop at unity feedback, and the OTA's folding
* pole needs about 7 pF on each output there. Each plate's bottom is grounded in phase B
* only and floats in phase A, so the branch slews C_W alone while the taps dump.
xcomp_p wp comp_p sky130_fd_pr__cap_mim_m3_1 W=59.81 L=59.81 MF=1
xcomp_n wn comp_n sky130_fd_pr__cap_mim_m3_1 W=59.81 L=59.81 MF=1
* 20/0.15 in 4 fingers, far below the plate's reactance at the crossover
xcomp_sw_p comp_p sum_comp vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xcomp_sw_n comp_n sum_comp vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xcomp_drv vddd pb_e sum_comp sum_compb vddd vssd swdrv

* Estimated wire loads
* Figures from the recursion section's C-only extraction (make wires): 0.95 fF a top plate
* and 1.08 fF a bottom plate, and the reset switch's sw_m pins as extracted alone. Its
* coupling across the switch (6.25 fF) is counted on the output side.
* Summing node: 90 C_FS top plates (85.5 fF) and the reset switch's c side (4.59 fF)
cw_sump sump vssa 90.1f
cw_sumn sumn vssa 90.1f
* Output: 90 C_FS bottom plates (97.2 fF), the reset switch's x side (9.47 fF) and the
* compensation plate's top, taken as 128 units (121.6 fF)
cw_wp wp vssa 228f
cw_wn wn vssa 228f
.ends
