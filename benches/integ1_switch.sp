* integ1_switch: on-resistance of the drawn first integrator's input-side transmission gates
* over the input range, both input phases closed; the rest of the block is idle
vdd vdd 0 {vdd}
vref vref 0 {vref}
vcmi vcmi 0 0.45
vocm vocm 0 {vdd/2}

* the OTA and the common-mode feedback are off: their bias lines at the rails
vbn vbn 0 0
vbnc vbnc 0 0
vbp vbp 0 {vdd}
vbpc vbpc 0 {vdd}

* both input-side phases closed, every other switch open, choppers in one state
vck1 ck1 0 0
vck2 ck2 0 0
vck1d ck1d 0 {vdd}
vck2d ck2d 0 {vdd}
vch1 ch1 0 {vdd}
vch2 ch2 0 0
vda da 0 0
vdb db 0 0
vrst rst 0 0

* the input pair 1 mV apart about a level swept over 0 to 1.25 V. The current from INP to INN
* takes two paths in parallel, each through two gates in series (INP to Cs1p's bottom plate
* to INN, and INP to Cs1n's to INN), so the pair's resistance equals one gate's
vc c 0 0.6
vinp inp c 0.5m
vinn inn c -0.5m

xdut inp inn vref vcmi vocm outp outn vbn vbnc vbp vbpc ck1 ck1d ck2 ck2d ch1 ch2 da db rst vdd 0
+ integ1

* nodes held only by capacitors need a path for the operating point; 1 TOhm loads nothing
.options rshunt=1e12

.control
dc vc 0 1.25 10m
let rpair = 1m/abs(i(vinp))/1e3
meas dc ron_max max rpair from=0.0 to=1.25
echo "ron_input_kohm = $&ron_max"
.endc
.end
