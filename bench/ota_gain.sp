* OTA open-loop gain against output swing
.include $ROOT/bench/pins.spice
.options num_threads=1

* Supplies, bias and frozen phase A clocks
Vdda vdda 0 {vdd}
Ib vdda ibias 20u
Rib vdda ibias 10meg
Vcm vcm 0 0.9
Vph1 ph1 0 {vddd}
Vph1b ph1b 0 0
Vph2 ph2 0 0
Vph2b ph2b 0 {vddd}

Xbias vdda 0 ibias vbp vbcp vbcn vbn vbs bias_pins
Xota vdda 0 inp inn outp outn vcm vbp vbcp vbcn vbn vbs ph1 ph1b ph2 ph2b 0 vdda cm cm ota_pins

* Bench-only inverting stage with a gain of 100, driven differentially
Vdiff drive 0 0
Ep srcp vcm drive 0 0.5
En srcn vcm drive 0 -0.5
R1p srcp inn 10k
R1n srcn inp 10k
R2p inn outp 1meg
R2n inp outn 1meg

* Hold the sense node at the charge the refresh capacitors leave on it
Ecmset cmset 0 vol='(v(outp)+v(outn))/2 - v(vcm) + v(vbn)'
Rcmset cmset cm 1g

.control
set num_threads=1
dc Vdiff -12m 12m 0.1m

* Differentiate the output against the OTA input
let vo = v(outp) - v(outn)
let vi = v(inp) - v(inn)
let a = abs(deriv(vo)/deriv(vi))
let adb = db(a)
meas dc a_mid find adb when vo=0

* Take the worst gain over 0.35 V per output either side of vcm
let x_lo = 0
let x_hi = 0
meas dc x_lo when vo=-0.7
meas dc x_hi when vo=0.7
if x_lo = 0 or x_hi = 0
  echo "Error: the output never reaches 0.7 V differential"
else
  meas dc a_min min adb from=$&x_lo to=$&x_hi
  echo "ota_gain_db = $&a_mid"
  echo "ota_gain_min_db = $&a_min"
end
.endc
.end
