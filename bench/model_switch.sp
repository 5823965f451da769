* Switch on-resistance at the signal levels, for the model
.options num_threads=1

* Supplies
Vdda vdda 0 {vdd}

* Switches held on, each with a 1 mV probe across it
Va a 0 0.9
Vds ds a 1m
Vms ds ns 0
Xs ns a vdda 0 vdda 0 sw_s
Vdm dm a 1m
Vmm dm nm 0
Xm nm a vdda 0 vdda 0 sw_m
Vdl dl a 1m
Vml dl nl 0
Xl nl a vdda 0 vdda 0 sw_l

.control
* Sweep the input side past a full-scale input, 0.9 V plus and minus 0.25 V
dc Va 0.65 1.15 0.025
let sw_s = 1m / i(Vms)
let sw_m = 1m / i(Vmm)
let sw_l = 1m / i(Vml)
wrdata switch_resistance.txt sw_s sw_m sw_l
.endc
.end
