* wake: enable to settled common modes and valid decisions, after a long sleep
.param shift=0 clkoff=0 pulse=0 pulse_len=100n ramp=0
.param ten={2.1u + shift}

* a supply ramp of 1 us from 0.3 us in the ramp case, else steady
vdd vdd 0 pwl(0 {vdd*(1-ramp)} 0.3u {vdd*(1-ramp)} 1.3u {vdd})
vddb vddb 0 pwl(0 {vdd*(1-ramp)} 0.3u {vdd*(1-ramp)} 1.3u {vdd})
vrefs vrefs 0 {vref}
rref vrefs vref 50
cref vref 0 100p

vinp inps 0 {0.9 + 0.175*vref}
vinn inns 0 {0.9 - 0.175*vref}
rinp inps inp 1k
rinn inns inn 1k

* enable: an optional short pulse at 0.6 us, then high from ten; high throughout in the ramp case
vens ens 0 pwl(0 {vdd*(1-ramp)} 0.6u {vdd*(1-ramp)} 0.601u {vdd*(1-max(ramp,pulse))} {0.601u+pulse_len} {vdd*(1-max(ramp,pulse))} {0.602u+pulse_len} {vdd*(1-ramp)} {ten} {vdd*(1-ramp)} {ten+1n} 0)
xen ens 0 0 vddb vddb en sky130_fd_sc_hd__inv_1

* clock, stopped during the sleep in the clkoff case
vclks clks 0 pulse({vdd} 0 100n 1n 1n 249n 500n)
xclkr clks 0 0 vddb vddb clkr sky130_fd_sc_hd__inv_1
vgate gates 0 pwl(0 {vdd*(1-clkoff)} {ten} {vdd*(1-clkoff)} {ten+1n} {vdd})
xclk clkr gates 0 0 vddb vddb clk sky130_fd_sc_hd__and2_1
vclrs clrs 0 {vdd}
xclr clrs 0 0 vddb vddb clr sky130_fd_sc_hd__inv_1

.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/chopmod.spice
xdut vdd 0 vref inp inn clk en clr bit run chopmod
* BIT and RUN loaded as the decimator's flip-flop inputs load them
xlbit bit 0 sky130_fd_pr__cap_mim_m3_1 W=0.75 L=0.75 MF=1 m=1
xlrun run 0 sky130_fd_pr__cap_mim_m3_1 W=0.75 L=0.75 MF=1 m=1

* leakage has emptied every floating node of the integrators
.ic v(xdut.x1p)=0 v(xdut.x1n)=0 v(xdut.x2p)=0 v(xdut.x2n)=0
.ic v(xdut.xint1.sp)=0 v(xdut.xint1.sn)=0 v(xdut.xint2.sp)=0 v(xdut.xint2.sn)=0
.ic v(xdut.xint1.tp)=0 v(xdut.xint1.tn)=0 v(xdut.xint2.tp)=0 v(xdut.xint2.tn)=0
.ic v(xdut.xint1.xcmfb.a)=0 v(xdut.xint1.xcmfb.b)=0 v(xdut.xint2.xcmfb.a)=0 v(xdut.xint2.xcmfb.b)=0
.ic v(xdut.xint1.vcmc)=0 v(xdut.xint2.vcmc)=0

.include $ROOT/spice/step_control.spice

.save v(run) v(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ v(xdut.xint1.sp) v(xdut.xint1.sn) v(xdut.xint2.sp) v(xdut.xint2.sn) v(xdut.ckc) v(bit) v(xdut.ch1)
.tran 1n 9.7u 0 10n

.control
* cases: four enable phases, clock stopped in sleep, enable pulses of 100 and 300 ns, supply ramp
compose shifts values 0 125e-9 250e-9 375e-9 60e-9 200e-9 300e-9 0
compose clkoffs values 0 0 0 0 1 0 0 0
compose pulses values 0 0 0 0 0 1 1 0
compose lengths values 100e-9 100e-9 100e-9 100e-9 100e-9 100e-9 300e-9 100e-9
compose ramps values 0 0 0 0 0 0 0 1
let worst = 0
let case = 0
while case < 8
  let s = shifts[case]
  let c = clkoffs[case]
  let p = pulses[case]
  let l = lengths[case]
  let r = ramps[case]
  alterparam shift = $&s
  alterparam clkoff = $&c
  alterparam pulse = $&p
  alterparam pulse_len = $&l
  alterparam ramp = $&r
  reset
  run

  * enable, or the supply reaching its level in the ramp case
  if r > 0
    let tref = 1.3e-6
  else
    let tref = 2.1e-6 + s
  end

  * one sample a cycle at the end of phase 1, back from the last: output common modes within
  * 10 mV and summing-node common modes within 30 mV of their final values, both states
  * inside the swing the loop has at 0.7 of full scale, and RUN high
  let cycles = 19
  let settled = -1
  let cm1 = (v(xdut.x1p) + v(xdut.x1n))/2
  let cm2 = (v(xdut.x2p) + v(xdut.x2n))/2
  let cm3 = (v(xdut.xint1.sp) + v(xdut.xint1.sn))/2
  let cm4 = (v(xdut.xint2.sp) + v(xdut.xint2.sn))/2
  let x1 = v(xdut.x1p) - v(xdut.x1n)
  let x2 = v(xdut.x2p) - v(xdut.x2n)
  meas tran f1 find cm1 at=9.34u
  meas tran f2 find cm2 at=9.34u
  meas tran f3 find cm3 at=9.34u
  meas tran f4 find cm4 at=9.34u

  * the final values must be settled themselves: the mean of the last two samples (one of each
  * chopper state) may differ from the mean of the two before by a fifteenth of the window at most
  * (0.67 mV for the outputs, 2 mV for the summing nodes). On the 5 us tails seen after release that
  * leaves at most a third of the window to come. The old reset moved the summing nodes 3 to 5 mV here.
  meas tran e1 find cm1 at=8.84u
  meas tran e2 find cm2 at=8.84u
  meas tran e3 find cm3 at=8.84u
  meas tran e4 find cm4 at=8.84u
  meas tran g1 find cm1 at=8.34u
  meas tran g2 find cm2 at=8.34u
  meas tran g3 find cm3 at=8.34u
  meas tran g4 find cm4 at=8.34u
  meas tran h1 find cm1 at=7.84u
  meas tran h2 find cm2 at=7.84u
  meas tran h3 find cm3 at=7.84u
  meas tran h4 find cm4 at=7.84u
  let m1 = (f1 + e1 - g1 - h1)/2
  let m2 = (f2 + e2 - g2 - h2)/2
  let m3 = (f3 + e3 - g3 - h3)/2
  let m4 = (f4 + e4 - g4 - h4)/2
  let moving = 0
  if abs(m1) > 0.67e-3 | abs(m2) > 0.67e-3 | abs(m3) > 2e-3 | abs(m4) > 2e-3
    let moving = 1
  end
  let k = cycles - 1
  while k >= 0
    let ts = 0.1e-6 + k*500e-9 + 240e-9
    if ts < tref
      break
    end
    meas tran c1 find cm1 at=$&ts
    meas tran c2 find cm2 at=$&ts
    meas tran c3 find cm3 at=$&ts
    meas tran c4 find cm4 at=$&ts
    meas tran d1 find x1 at=$&ts
    meas tran d2 find x2 at=$&ts
    meas tran rn find v(run) at=$&ts
    meas tran vs find v(vdd) at=$&ts
    if abs(c1-f1) < 0.01 & abs(c2-f2) < 0.01 & abs(c3-f3) < 0.03 & abs(c4-f4) < 0.03 & abs(d1) < 0.558 & abs(d2) < 0.531 & rn > vs/2
      let settled = ts
    else
      break
    end
    let k = k - 1
  end

  if settled < 0 | moving > 0
    let t = 1000
  else
    let t = (settled - tref)*1e6
  end
  let m1 = m1*1e3
  let m2 = m2*1e3
  let m3 = m3*1e3
  let m4 = m4*1e3
  echo "wake case $&case: $&t us, common modes moved $&m1 $&m2 $&m3 $&m4 mV in the last us"

  * every decision of the case, for scripts/decisions.tcl
  wrdata decisions_{$&case}.txt v(xdut.ckc) v(bit) x2 v(xdut.ch1)
  if t > worst
    let worst = t
  end
  let case = case + 1
end
echo "t_wake_us = $&worst"
.endc
.end
