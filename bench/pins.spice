* Cells under their coming pin lists

* The OTA gains vbs and brings its CMFB sense node (cms) and sink-gate node (cmg) out,
* for the user to join. Until then cms and cmg reach the two inner nodes, which the
* cell still joins through its own link.
.subckt ota_pins vdda vssa inp inn outp outn vcm vbp vbcp vbcn vbn vbs ph1 ph1b ph2 ph2b rst rstb cms cmg
xo vdda vssa inp inn outp outn vcm vbp vbcp vbcn vbn ph1 ph1b ph2 ph2b rst rstb ota
vsense cms xo.cmfb 0
vgate cmg xo.cmfbg 0
.ends

* The bias block gains its vbs output
.subckt bias_pins vdda vssa ibias vbp vbcp vbcn vbn vbs
xb vdda vssa ibias vbp vbcp vbcn vbn bias
.ends

* The recursion section brings out its feedback network's output (yp, yn) apart from
* the OTA outputs, and its OTA's cms, cmg and vbs
.subckt recursion_pins wp wn voutp voutn yp yn cms cmg vcm pa_e pa_l pb_e pb_l d2a_trk d2a_dmp
+ d2b_trk d2b_dmp rec_rst trim0 trim1 trim2 vbp vbcp vbcn vbn vbs vdda vssa vddd vssd
xr wp wn voutp voutn vcm pa_e pa_l pb_e pb_l d2a_trk d2a_dmp d2b_trk d2b_dmp rec_rst trim0 trim1 trim2
+ vbp vbcp vbcn vbn vdda vssa vddd vssd recursion
.ends
