* clockgen: phases, chopper, dac selects, wake, clear, loss of ready and sleep

* CLK rises at 100 ns + k * 500 ns. EN rises at 2.02 us, CLR is high at the edge k = 12,
* READY drops from 7.9 us to 8.2 us, and EN falls at 11.72 us with the clock running.
* Gaps count a signal as on from 10% of VDD; delays are taken at VDD/2.

vdd vdd 0 {vdd}
* drivers and the RUN flip-flop have their own supply, so idd is the cell's alone
vdrv vdrv 0 {vdd}

* the sources drive kit inverters, so they are the inverse of the pins
vclk clks 0 pulse({vdd} 0 99.5n 1n 1n 249n 500n)
ven ens 0 pwl(0 {vdd} 2019.5n {vdd} 2020.5n 0 11719.5n 0 11720.5n {vdd})
vready readys 0 pwl(0 {vdd} 2049.5n {vdd} 2050.5n 0 7899.5n 0 7900.5n {vdd} 8199.5n {vdd} 8200.5n 0 11799.5n 0 11800.5n {vdd})
vclr clrs 0 pwl(0 {vdd} 5899.5n {vdd} 5900.5n 0 6299.5n 0 6300.5n {vdd})
vpat pats 0 pwl(0 0 2999.5n 0 3000.5n {vdd} 3999.5n {vdd} 4000.5n 0 4499.5n 0 4500.5n {vdd} 4999.5n {vdd} 5000.5n 0 6499.5n 0 6500.5n {vdd} 6999.5n {vdd} 7000.5n 0 7499.5n 0 7500.5n {vdd} 9499.5n {vdd} 9500.5n 0 9999.5n 0 10000.5n {vdd} 10999.5n {vdd} 11000.5n 0 11499.5n 0 11500.5n {vdd})

xiclk clks 0 0 vdrv vdrv CLK sky130_fd_sc_hd__inv_1
xien ens 0 0 vdrv vdrv EN sky130_fd_sc_hd__inv_1
xiready readys 0 0 vdrv vdrv READY sky130_fd_sc_hd__inv_1
xiclr clrs 0 0 vdrv vdrv CLR sky130_fd_sc_hd__inv_1

xdut CLK EN CLR READY BIT ck1 ck1d ck2 ck2d ch1 ch2 ckc da db rst RUN vdd 0 clockgen

* loads: 150 fF on each switch clock, 80 fF on da, db, ckc, rst (kit MIM capacitors)
xl1 ck1 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
xl2 ck1d 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
xl3 ck2 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
xl4 ck2d 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
xl5 ch1 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
xl6 ch2 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
xl7 da 0 sky130_fd_pr__cap_mim_m3_1 W=6.2 L=6.2 MF=1 m=1
xl8 db 0 sky130_fd_pr__cap_mim_m3_1 W=6.2 L=6.2 MF=1 m=1
xl9 ckc 0 sky130_fd_pr__cap_mim_m3_1 W=6.2 L=6.2 MF=1 m=1
xl10 rst 0 sky130_fd_pr__cap_mim_m3_1 W=6.2 L=6.2 MF=1 m=1
* RUN into a kit flip-flop, and a flip-flop that samples BIT on CLK rising as the decimator would
xlrun CLK RUN 0 0 vdrv vdrv run_q sky130_fd_sc_hd__dfxtp_1
xlbit CLK BIT 0 0 vdrv vdrv bit_q sky130_fd_sc_hd__dfxtp_1

* BIT as the comparator gives it: ckc, delayed about 5 ns (ideal buffer, RC, two kit inverters),
* clocks a kit flip-flop that takes the next bit of the pattern (cleared at power-up only), and a
* kit inverter drives the pin
eckc ckcbuf 0 ckc 0 1
rckc ckcbuf ckcr 6k
cckc ckcr 0 1p
xickc1 ckcr 0 0 vdrv vdrv ckcn sky130_fd_sc_hd__inv_1
xickc2 ckcn 0 0 vdrv vdrv ckc5 sky130_fd_sc_hd__inv_1
vpor por 0 pwl(0 0 5n 0 6n {vdd})
xcmp ckc5 pats por 0 0 vdrv vdrv cmp_q sky130_fd_sc_hd__dfrtp_1
xibit cmp_q 0 0 vdrv vdrv BIT sky130_fd_sc_hd__inv_1

.control
set noaskquit
* a 0.2 ns step limit: with ngspice's default step control (1 ns here) the kit flip-flops can miss or
* gain a clock edge numerically (seen at ff_cold); 0.2 ns matched a 0.05 ns reference at tt, ff_cold
* and ss_cold within 0.1 ns
tran 0.2n 13.7u

meas tran iavg_run avg i(vdd) from=3.6u to=5.6u
meas tran iavg_sleep1 avg i(vdd) from=0.6u to=1.6u
meas tran iavg_sleep2 avg i(vdd) from=12.6u to=13.6u
let idd_ua = -iavg_run*1e6
* leakage only: its size, from the larger window (a cold corner's average can come out a hair negative)
let idd_sleep_ua = abs(iavg_sleep1)*1e6
if abs(iavg_sleep2)*1e6 gt idd_sleep_ua
  let idd_sleep_ua = abs(iavg_sleep2)*1e6
end

let vd = vecmax(v(vdd))
let th = 0.5*vd
let tl = 0.1*vd

* Edge times are interpolated between samples. In each block below, y is the waveform, w the
* window (0/1 over time) and lev the level: the 'off' block gives t_x, the moment y last falls
* through lev in w (0 if it is never above lev there); the 'on' block gives t_x, the moment y
* first rises through lev in w (1 s if never).
let gap_ns = 1e9
let skew_ns = 1e9
let dac_gap_ns = 1e9
let chop_gap_ns = 1e9
let t_chop_ns = 1e9
let t_late_ns = 1e9
let bprev = 0
set y2n = da
let k = 1
while k lt 27
  let t0 = 100e-9 + k*500e-9
  * the decision that cycle k's DAC selects use, read in mid phase 1: BIT high selects da in
  * late phase 1 (x1n) and db in phase 2 (x2n); y2n is the phase-2 select of cycle k-1
  let bk = vecmax((v(bit) gt th) and (time ge t0+149e-9) and (time le t0+151e-9))
  if bk gt 0.5
    set x1n = da
    set x2n = db
  else
    set x1n = db
    set x2n = da
  end

  * window A: phase 2 of cycle k-1 ends, phase 1 of cycle k starts. When y2n and x1n are one
  * wire, its phase-2 part is the part before t0+10ns and its late-phase-1 part the rest (ck2d
  * falls by about 5 ns after CLK at ss_cold, and late phase 1 starts after 12 ns at ff_hot).
  let w = (time ge t0-100e-9) and (time le t0+200e-9)
  let yo = v($y2n)
  let yn = v($x1n)
  if bprev ne bk
    let yo = v($y2n)*(time lt t0+10e-9)
    let yn = v($x1n)*(time ge t0+10e-9)
  end
  let lev = tl
  let told = 0
  foreach s v(ck2) v(ck2d) yo
    let y = $s
    let t_a = vecmax(time*((y gt lev) and w))
    let t_x = 0
    if t_a gt 0
      let t_x = t_a
      let t_b = vecmin(time + not((time gt t_a) and w))
      if t_b lt 1
        let y_a = vecmax(y*(time eq t_a)) + vecmin(y*(time eq t_a))
        let y_b = vecmax(y*(time eq t_b)) + vecmin(y*(time eq t_b))
        let t_x = t_a + (lev - y_a)*(t_b - t_a)/(y_b - y_a)
      end
    end
    if t_x gt told
      let told = t_x
    end
  end
  let tnew = 1
  foreach s v(ck1) v(ck1d) v(ckc) yn
    let y = $s
    let t_b = vecmin(time + not((y gt lev) and w))
    let t_x = t_b
    if t_b lt 1
      let t_a = vecmax(time*((time lt t_b) and w))
      if t_a gt 0
        let y_a = vecmax(y*(time eq t_a)) + vecmin(y*(time eq t_a))
        let y_b = vecmax(y*(time eq t_b)) + vecmin(y*(time eq t_b))
        let t_x = t_a + (lev - y_a)*(t_b - t_a)/(y_b - y_a)
      end
    end
    if t_x lt tnew
      let tnew = t_x
    end
  end
  let g = (tnew - told)*1e9
  if g lt gap_ns
    let gap_ns = g
  end
  if bprev eq bk
    let y = v($y2n)
    let t_a = vecmax(time*((y gt lev) and w))
    let t_x = 0
    if t_a gt 0
      let t_x = t_a
      let t_b = vecmin(time + not((time gt t_a) and w))
      if t_b lt 1
        let y_a = vecmax(y*(time eq t_a)) + vecmin(y*(time eq t_a))
        let y_b = vecmax(y*(time eq t_b)) + vecmin(y*(time eq t_b))
        let t_x = t_a + (lev - y_a)*(t_b - t_a)/(y_b - y_a)
      end
    end
    let told = t_x
    let y = v($x1n)
    let t_b = vecmin(time + not((y gt lev) and w))
    let t_x = t_b
    if t_b lt 1
      let t_a = vecmax(time*((time lt t_b) and w))
      if t_a gt 0
        let y_a = vecmax(y*(time eq t_a)) + vecmin(y*(time eq t_a))
        let y_b = vecmax(y*(time eq t_b)) + vecmin(y*(time eq t_b))
        let t_x = t_a + (lev - y_a)*(t_b - t_a)/(y_b - y_a)
      end
    end
    let g = (t_x - told)*1e9
    if g lt dac_gap_ns
      let dac_gap_ns = g
    end
  end
  * ck2 to ck2d, where both were high 50 ns before CLK rose
  let lev = th
  let on2 = vecmax((v(ck2) gt th) and (v(ck2d) gt th) and (time ge t0-51e-9) and (time le t0-49e-9))
  if on2 gt 0
    let w = (time ge t0-50e-9) and (time le t0+200e-9)
    let y = v(ck2)
    let t_a = vecmax(time*((y gt lev) and w))
    let t_x = 0
    if t_a gt 0
      let t_x = t_a
      let t_b = vecmin(time + not((time gt t_a) and w))
      if t_b lt 1
        let y_a = vecmax(y*(time eq t_a)) + vecmin(y*(time eq t_a))
        let y_b = vecmax(y*(time eq t_b)) + vecmin(y*(time eq t_b))
        let t_x = t_a + (lev - y_a)*(t_b - t_a)/(y_b - y_a)
      end
    end
    let t_f = t_x
    let y = v(ck2d)
    let t_a = vecmax(time*((y gt lev) and w))
    let t_x = 0
    if t_a gt 0
      let t_x = t_a
      let t_b = vecmin(time + not((time gt t_a) and w))
      if t_b lt 1
        let y_a = vecmax(y*(time eq t_a)) + vecmin(y*(time eq t_a))
        let y_b = vecmax(y*(time eq t_b)) + vecmin(y*(time eq t_b))
        let t_x = t_a + (lev - y_a)*(t_b - t_a)/(y_b - y_a)
      end
    end
    let g = (t_x - t_f)*1e9
    if g lt skew_ns
      let skew_ns = g
    end
  end

  * window B: phase 1 of cycle k ends, phase 2 starts
  let w = (time ge t0+150e-9) and (time le t0+450e-9)
  let lev = tl
  let told = 0
  foreach s v(ck1) v(ck1d) v(ckc) v($x1n)
    let y = $s
    let t_a = vecmax(time*((y gt lev) and w))
    let t_x = 0
    if t_a gt 0
      let t_x = t_a
      let t_b = vecmin(time + not((time gt t_a) and w))
      if t_b lt 1
        let y_a = vecmax(y*(time eq t_a)) + vecmin(y*(time eq t_a))
        let y_b = vecmax(y*(time eq t_b)) + vecmin(y*(time eq t_b))
        let t_x = t_a + (lev - y_a)*(t_b - t_a)/(y_b - y_a)
      end
    end
    if t_x gt told
      let told = t_x
    end
  end
  let tnew = 1
  foreach s v(ck2) v(ck2d) v($x2n)
    let y = $s
    let t_b = vecmin(time + not((y gt lev) and w))
    let t_x = t_b
    if t_b lt 1
      let t_a = vecmax(time*((time lt t_b) and w))
      if t_a gt 0
        let y_a = vecmax(y*(time eq t_a)) + vecmin(y*(time eq t_a))
        let y_b = vecmax(y*(time eq t_b)) + vecmin(y*(time eq t_b))
        let t_x = t_a + (lev - y_a)*(t_b - t_a)/(y_b - y_a)
      end
    end
    if t_x lt tnew
      let tnew = t_x
    end
  end
  let g = (tnew - told)*1e9
  if g lt gap_ns
    let gap_ns = g
  end
  let y = v($x1n)
  let t_a = vecmax(time*((y gt lev) and w))
  let t_x = 0
  if t_a gt 0
    let t_x = t_a
    let t_b = vecmin(time + not((time gt t_a) and w))
    if t_b lt 1
      let y_a = vecmax(y*(time eq t_a)) + vecmin(y*(time eq t_a))
      let y_b = vecmax(y*(time eq t_b)) + vecmin(y*(time eq t_b))
      let t_x = t_a + (lev - y_a)*(t_b - t_a)/(y_b - y_a)
    end
  end
  let told = t_x
  let y = v($x2n)
  let t_b = vecmin(time + not((y gt lev) and w))
  let t_x = t_b
  if t_b lt 1
    let t_a = vecmax(time*((time lt t_b) and w))
    if t_a gt 0
      let y_a = vecmax(y*(time eq t_a)) + vecmin(y*(time eq t_a))
      let y_b = vecmax(y*(time eq t_b)) + vecmin(y*(time eq t_b))
      let t_x = t_a + (lev - y_a)*(t_b - t_a)/(y_b - y_a)
    end
  end
  let g = (t_x - told)*1e9
  if (told gt 0) and (g lt dac_gap_ns)
    let dac_gap_ns = g
  end
  * ck1 to ck1d, where both were high 100 ns before CLK fell
  let lev = th
  let on1 = vecmax((v(ck1) gt th) and (v(ck1d) gt th) and (time ge t0+149e-9) and (time le t0+151e-9))
  if on1 gt 0
    let y = v(ck1)
    let t_a = vecmax(time*((y gt lev) and w))
    let t_x = 0
    if t_a gt 0
      let t_x = t_a
      let t_b = vecmin(time + not((time gt t_a) and w))
      if t_b lt 1
        let y_a = vecmax(y*(time eq t_a)) + vecmin(y*(time eq t_a))
        let y_b = vecmax(y*(time eq t_b)) + vecmin(y*(time eq t_b))
        let t_x = t_a + (lev - y_a)*(t_b - t_a)/(y_b - y_a)
      end
    end
    let t_f = t_x
    let y = v(ck1d)
    let t_a = vecmax(time*((y gt lev) and w))
    let t_x = 0
    if t_a gt 0
      let t_x = t_a
      let t_b = vecmin(time + not((time gt t_a) and w))
      if t_b lt 1
        let y_a = vecmax(y*(time eq t_a)) + vecmin(y*(time eq t_a))
        let y_b = vecmax(y*(time eq t_b)) + vecmin(y*(time eq t_b))
        let t_x = t_a + (lev - y_a)*(t_b - t_a)/(y_b - y_a)
      end
    end
    let g = (t_x - t_f)*1e9
    if g lt skew_ns
      let skew_ns = g
    end
  end

  * chopper swap and late phase 1, within phase 1 of cycle k
  let w = (time ge t0) and (time le t0+240e-9)
  let c = vecmax((v(ch1) gt th) and (time ge t0) and (time le t0+1e-9))
  set oldc = ch2
  set newc = ch1
  if c gt 0.5
    set oldc = ch1
    set newc = ch2
  end
  let lev = tl
  let y = v($newc)
  let t_b = vecmin(time + not((y gt lev) and w))
  let t_x = t_b
  if t_b lt 1
    let t_a = vecmax(time*((time lt t_b) and w))
    if t_a gt 0
      let y_a = vecmax(y*(time eq t_a)) + vecmin(y*(time eq t_a))
      let y_b = vecmax(y*(time eq t_b)) + vecmin(y*(time eq t_b))
      let t_x = t_a + (lev - y_a)*(t_b - t_a)/(y_b - y_a)
    end
  end
  let tnew = t_x
  if tnew lt 1
    let y = v($oldc)
    let t_a = vecmax(time*((y gt lev) and w))
    let t_x = 0
    if t_a gt 0
      let t_x = t_a
      let t_b = vecmin(time + not((time gt t_a) and w))
      if t_b lt 1
        let y_a = vecmax(y*(time eq t_a)) + vecmin(y*(time eq t_a))
        let y_b = vecmax(y*(time eq t_b)) + vecmin(y*(time eq t_b))
        let t_x = t_a + (lev - y_a)*(t_b - t_a)/(y_b - y_a)
      end
    end
    let g = (tnew - t_x)*1e9
    if g lt chop_gap_ns
      let chop_gap_ns = g
    end
    let lev = th
    let t_a = vecmax(time*((y gt lev) and w))
    let t_x = 0
    if t_a gt 0
      let t_x = t_a
      let t_b = vecmin(time + not((time gt t_a) and w))
      if t_b lt 1
        let y_a = vecmax(y*(time eq t_a)) + vecmin(y*(time eq t_a))
        let y_b = vecmax(y*(time eq t_b)) + vecmin(y*(time eq t_b))
        let t_x = t_a + (lev - y_a)*(t_b - t_a)/(y_b - y_a)
      end
    end
    let g = (t_x - t0)*1e9
    if g lt t_chop_ns
      let t_chop_ns = g
    end
  end
  let lev = th
  let w = (time ge t0+10e-9) and (time le t0+240e-9)
  let y = v($x1n)
  let t_b = vecmin(time + not((y gt lev) and w))
  let t_x = t_b
  if t_b lt 1
    let t_a = vecmax(time*((time lt t_b) and w))
    if t_a gt 0
      let y_a = vecmax(y*(time eq t_a)) + vecmin(y*(time eq t_a))
      let y_b = vecmax(y*(time eq t_b)) + vecmin(y*(time eq t_b))
      let t_x = t_a + (lev - y_a)*(t_b - t_a)/(y_b - y_a)
    end
  end
  let g = (t_x - t0)*1e9
  if g lt t_late_ns
    let t_late_ns = g
  end

  set y2n = $x2n
  let bprev = bk
  let k = k + 1
end

* da and db on together anywhere
let both = vecmax((v(da) gt tl) and (v(db) gt tl))
if both gt 0
  let dac_gap_ns = -1
end

* wake and stop
let ten = vecmin(time + not((v(en) gt th) and (time ge 1.9e-6)))
let trst = vecmin(time + not((v(rst) lt th) and (time ge ten)))
let t_release_us = (trst - ten)*1e6
let tdis = vecmin(time + not((v(en) lt th) and (time ge 11e-6)))
let anyon = (v(ck1) gt tl) or (v(ck1d) gt tl) or (v(ckc) gt tl) or (v(ck2) gt tl) or (v(ck2d) gt tl) or (v(da) gt tl) or (v(db) gt tl)
let t_stop_ns = (vecmax(time*(anyon and (time ge tdis))) - tdis)*1e9

* sleep: outputs low, chopper in one legal state
let sl = ((time ge 0.5e-6) and (time le 2.0e-6)) or (time ge 12.2e-6)
let sleep_on = vecmax(anyon and sl)
let chop_legal = 1 - vecmax((((v(ch1) gt th) + (v(ch2) gt th)) ne 1) and sl)
* chopper swaps while EN is high: one in each of the cycles k = 4 to 23, so 20
let c1s = v(ch1) gt th
let n = length(c1s)
let sw = abs(c1s[1,n-1] - c1s[0,n-2]) and (time[1,n-1] gt 2.02e-6) and (time[1,n-1] lt 11.72e-6)
let chop_swaps = mean(sw)*length(sw)

print gap_ns skew_ns dac_gap_ns chop_gap_ns t_chop_ns t_late_ns
print t_release_us t_stop_ns idd_ua idd_sleep_ua chop_legal sleep_on chop_swaps
.endc
.end
