* Switch and driver block figures
.options num_threads=1

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcm cms 0 0.9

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

* Driver closing and opening one sw_l pair on 17 units, fed from 50 ohm
Ven ens 0 {vddd}
Vph phs 0 pwl(0 0 5n 0 5.2n {vddd} 25n {vddd} 25.2n 0)
Ren ens en 50
Rph phs ph 50
Xd en ph on onb vddd 0 swdrv
Con on 0 20f
Conb onb 0 20f
Rsrc cms x 50
Xhold hold x on onb vdda 0 sw_l
Xother other cms on onb vdda 0 sw_l
Cother other 0 0.95p
* One plate with the area of 17 units, each 5.3 um square as drawn
XC hold 0 sky130_fd_pr__cap_mim_m3_1 W=21.70 L=21.70 MF=1 m=1

.control
* Measure on-resistance over the input range
dc Va 0.5 1.3 0.4
let rs = 1m/i(Vms)
let rm = 1m/i(Vmm)
let rl = 1m/i(Vml)
meas dc sw_s_ron_mid_ohm find rs at=0.9
meas dc sw_m_ron_mid_ohm find rm at=0.9
meas dc sw_l_ron_low_ohm find rl at=0.5
meas dc sw_l_ron_mid_ohm find rl at=0.9
meas dc sw_l_ron_high_ohm find rl at=1.3
let sw_l_ron_spread = vecmax(rl)/vecmin(rl)
print sw_l_ron_spread

* Measure driver edges and the step left on the capacitor
tran 5p 40n
let von = v(on)/v(vddd)
let vonb = v(onb)/v(vddd)
meas tran t_on_rise when von=0.5 rise=1
meas tran t_onb_fall when vonb=0.5 fall=1
meas tran t_on_fall when von=0.5 fall=1
meas tran t_onb_rise when vonb=0.5 rise=1
meas tran v_hold find v(hold) at=39n
meas tran v_ref find v(x) at=39n
let swdrv_skew_close_ps = abs(t_on_rise - t_onb_fall)*1e12
let swdrv_skew_open_ps = abs(t_on_fall - t_onb_rise)*1e12
let swdrv_delay_ps = (t_on_fall - 25.1n)*1e12
let sw_l_inject_mv = abs(v_hold - v_ref)*1e3
print swdrv_skew_close_ps swdrv_skew_open_ps swdrv_delay_ps sw_l_inject_mv
.endc
.end
