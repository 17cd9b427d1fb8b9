* noise: in-band input noise of the first integrator, an estimate from .noise of the differential charge

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vref vref 0 {vref}
vcm cm 0 dc 0.9 ac 1

* phase lines through kit buffers, held in phase 1 or, with hold2 = 1, in phase 2; bit high,
* so da joins phase 1 and db phase 2
.param hold2=0
vone one 0 {vdd}
vph1 p1 0 {vdd*(1-hold2)}
vph2 p2 0 {vdd*hold2}
xbh one 0 0 vddb vddb high sky130_fd_sc_hd__buf_2
xbl 0 0 0 vddb vddb low sky130_fd_sc_hd__buf_2
xb1 p1 0 0 vddb vddb phase1 sky130_fd_sc_hd__buf_2
xb2 p2 0 0 vddb vddb phase2 sky130_fd_sc_hd__buf_2

.include $ROOT/spice/integ1.spice
.include $ROOT/spice/wire_loads.spice
xbias vref high low vbn vbnc vbp vbpc vcmi vocm ready vdd 0 bias
xi1 cm cm vref vcmi vocm x1p x1n vbn vbnc vbp vbpc phase1 phase1 phase2 phase2 high low phase1 phase2 low vdd 0 integ1
xw x1p x1n 0 0 vbn vbnc vbp vbpc vcmi vocm phase1 phase1 phase2 phase2 high low 0 phase1 phase2 low 0 wire_loads

* operating point only: noiseless 1 GH inductors close the dc loops that the clock closes in
* the circuit, with the summing nodes at vcmi and the outputs at vocm, and are open at every
* frequency that the analysis integrates
lfp x1n shp 1e9
esp shp xi1.sp vocm vcmi 1
lfn x1p shn 1e9
esn shn xi1.sn vocm vcmi 1
bserv serv 0 v = max(0, min(v(vdd), v(vbn) + 10*((v(x1p)+v(x1n))/2 - v(vocm))))
lcm serv xi1.vcmc 1e9

* The beta multiplier also has a zero-current state, and at some corners the operating point
* landed there, held by a common-mode servo driven below ground that opened the cmfb switch
* to vbn. The servo is clamped to the rails, the guesses below lead to the working state, and
* the control section checks that it got there.
.nodeset v(vbn)=0.75 v(vbnc)=1.1 v(vbp)={vdd-1.25} v(vbpc)={vdd-1.55} v(xi1.vcmc)=0.75

* Differential charge on the top plates, (Cs1 + Cr1) v(tp) - Cs1 v(bsp) - Cr1 v(brp) less the
* same on the n side, over 2 Cs1: the differential input that would move x1 as far. Noise that
* reaches both sides alike, as from the bias lines, cancels here as it does in the integrator.
eqs1 q1 0 xi1.tp xi1.bsp 0.5
eqr1 q2 q1 xi1.tp xi1.brp 0.5
eqs2 q3 q2 xi1.bsn xi1.tn 0.5
eqr2 q q3 xi1.brn xi1.tn 0.5

* A 10 GOhm shunt on every node lets the operating point converge at ss_cold and with slow
* transistors and low resistors, where it failed; the figures at the other corners move by
* less than 0.001 uV.
.options rshunt=1e10

.control
* Phase 1: the charge that the top plates keep when ck1 opens, over all frequencies. Phase 2:
* the charge that they keep when ck2 opens, which the integrating capacitors miss. OTA1's
* noise below the chop frequency is moved to fs/2 by the choppers, so phase 2 starts at 1 MHz.
* At ss_cold a second operating point on the same circuit failed to converge where the first
* did, so every analysis below starts from a reset circuit, which also makes the operating
* point that is checked the same as the one that .noise finds.
set working = 1
op
let offset = abs((v(x1p) + v(x1n))/2 - v(vocm))
if offset > 0.01
  set working = 0
end
if v(vbn) < 0.4
  set working = 0
end
reset
noise v(q) vcm dec 20 1 100g 1
let sampled = onoise_total
set sampled_rms = "$&sampled"

alterparam hold2 = 1
reset
op
let offset = abs((v(x1p) + v(x1n))/2 - v(vocm))
if offset > 0.01
  set working = 0
end
if v(vbn) < 0.4
  set working = 0
end
reset
noise v(q) vcm dec 20 1meg 100g 1
let sampled = $sampled_rms
let held = onoise_total
let amplifier = 0
foreach device xm0.msky130_fd_pr__pfet_01v8 xm9.msky130_fd_pr__pfet_01v8 xm10.msky130_fd_pr__pfet_01v8 xm11.msky130_fd_pr__pfet_01v8 xm12.msky130_fd_pr__pfet_01v8 xm1.msky130_fd_pr__pfet_01v8_lvt xm2.msky130_fd_pr__pfet_01v8_lvt xm3.msky130_fd_pr__nfet_01v8 xm4.msky130_fd_pr__nfet_01v8 xm5.msky130_fd_pr__nfet_01v8 xm6.msky130_fd_pr__nfet_01v8 xm7.msky130_fd_pr__nfet_01v8 xm8.msky130_fd_pr__nfet_01v8
  let amplifier = amplifier + onoise_total.m.xi1.xota.$device^2
end

* In band over OSR = 128. OTA1's share is its own devices in phase 2, and the kT/C share is every
* other device of both phases. By hand at tt, OTA1's input devices carry 55 uA at 0.59 mS each
* (moderate inversion) and its sinks and sources add 2.6 times that in noise current, so with a
* feedback factor of 0.82 and about 4 pF of load 2kT(2/3)(1 + 2.6)(0.82)/(4 pF) gives 63 uV rms
* per sample across the summing nodes. Both phases' kT/C give 2kT/(Cs1 OSR), 5.7 uV in band.
let ota = sqrt(amplifier/128)*1e6
let ktc = sqrt((sampled^2 + held^2 - amplifier)/128)*1e6
let total = sqrt((sampled^2 + held^2)/128)*1e6
let sampled_uv = sampled*1e6
let held_uv = held*1e6
let amplifier_uv = sqrt(amplifier)*1e6
if $working
  echo "phase1_rms_uv = $&sampled_uv"
  echo "phase2_rms_uv = $&held_uv"
  echo "ota1_rms_uv = $&amplifier_uv"
  echo "ktc_uv = $&ktc"
  echo "ota1_uv = $&ota"
  echo "vn_uv = $&total"
else
  echo "noise: the bias or OTA1 is off at an operating point, so no figure"
end
.endc
.end
