* OTA transfer over the output swing, for the model
.options num_threads=1

* Supplies, bias and frozen CMFB phases (ph1 on)
Vdda vdda 0 {vdd}
Ib vdda ibias 20u
Rib vdda ibias 10meg
Vcm vcm 0 0.9
Vph1 ph1 0 {vddd}
Vph1b ph1b 0 0
Vph2 ph2 0 0
Vph2b ph2b 0 {vddd}
Xbias vdda 0 ibias vbp vbcp vbcn vbn vbs bias

* Hold the differential output at vset with a DC-only loop, so that the input carries
* what the OTA needs for that output
Vset vset 0 0
Xo vdda 0 inp inn outp outn vcm vbp vbcp vbcn vbn vbs ph1 ph1b ph2 ph2b 0 vdda cms cmg ota
Efp fbp 0 vol='v(outn) + v(vset)/2'
Efn fbn 0 vol='v(outp) - v(vset)/2'
Rfp fbp inp 1
Rfn fbn inn 1
Clp outp 0 3p
Cln outn 0 3p
* Hold the sense node at the charge the refresh capacitors leave on it
Ecm cmset 0 vol='(v(outp)+v(outn))/2 - v(vcm) + v(vbs)'
Rcm cmset cms 1g
Rjoin cms cmg 1

* Second copy for the input capacitance, inputs driven at vcm and held by the same kind of loop
Xc vdda 0 cinp cinn coutp coutn vcm vbp vbcp vbcn vbn vbs ph1 ph1b ph2 ph2b 0 vdda ccms ccmg ota
Ecfp cfbp 0 vol='v(coutn)'
Ecfn cfbn 0 vol='v(coutp)'
Lcp cfbp cdcp 1e6
Lcn cfbn cdcn 1e6
Ccp cdcp 0 1
Ccn cdcn 0 1
Vacp cdcp cinp dc 0 ac 0.5
Vacn cdcn cinn dc 0 ac -0.5
Clcp coutp 0 3p
Clcn coutn 0 3p
Eccm ccmset 0 vol='(v(coutp)+v(coutn))/2 - v(vcm) + v(vbs)'
Rccm ccmset ccms 1g
Rcjoin ccms ccmg 1

.control
* Sweep the output over more than the full swing
dc Vset -0.9 0.9 0.025
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let ocm = (v(outp) + v(outn))/2 - v(vcm)
wrdata ota_transfer.txt vin vout ocm

* Take the input capacitance of one side at 1 MHz
ac lin 1 1meg 1meg
let cin = abs(imag(vacp#branch)) / (2 * pi * 1e6 * 0.5)
let cin_ff = cin * 1e15
echo "ota_input_capacitance_ff = $&cin_ff"
.endc
.end
