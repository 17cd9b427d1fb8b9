* switch: on-resistance of each switch type over the voltage it passes
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
xb1 hi 0 0 vdd vdd g sky130_fd_sc_hd__buf_2

* each switch passes vpass with 1 mV across it
vpass a 0 0.45
vd1 a b1 1m
xn b1 a g 0 sw_n
vd2 a b2 1m
xtg b2 a g vdd 0 sw_tg
vd3 a b3 1m
xch b3 open3 out3 open4 g 0 vdd 0 chop_out
rd3 out3 a 1

.control
dc vpass 0 1.25 10m
let rn = 1m/abs(i(vd1))/1e3
let rtg = 1m/abs(i(vd2))/1e3
let rch = 1m/abs(i(vd3))/1e3
let vp = v(a)
* op-amp side at vcmi, 0.3 to 0.6 V
meas dc ron_n max rn from=0.3 to=0.6
* input side of cs1 and cr1, 0 to 1.25 V
meas dc ron_in max rtg from=0 to=1.25
* output chopper, and the input side of cs2, vdd/2 +- 0.33 V
let lo = v(vdd)[0]/2 - 0.33
let hi = v(vdd)[0]/2 + 0.33
meas dc ron_out max rch from=$&lo to=$&hi
meas dc ron_cs2 max rtg from=$&lo to=$&hi
echo "ron_opamp_side_kohm = $&ron_n"
echo "ron_input_side_kohm = $&ron_in"
echo "ron_output_side_kohm = $&ron_out"
echo "ron_cs2_input_kohm = $&ron_cs2"
.endc
.end
