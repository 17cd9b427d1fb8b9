comparator decision time at +-1 mV with the sr latch load

.param vcm={vdd/2}

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* clock: ck high for 4 ns at half the rail, rising at 251 ns and every 500 ns after. ckc from the
* clock generator lasts 5.1 ns at tt and 3.6 ns at ff_cold, where the comparator is fastest, and
* 8 ns at ss_cold, where it is slowest; the sr latch holds the decision after the pulse.
vckb ckb 0 pulse({vdd} 0 250n 1n 1n 3n 500n)
xck ckb 0 0 vdd vdd ck sky130_fd_sc_hd__inv_1

* differential input: +1 mV presets the latch, then -1, +1, -1, +1 mV
vstep step 0 pwl(0 1m 550n 1m 551n -1m 1050n -1m 1051n 1m 1550n 1m 1551n -1m
+ 2050n -1m 2051n 1m 2550n 1m 2551n 0)

* offset search from 2.75 us: each decision moves the input against itself, by 8 mV halving every cycle
vwindow window 0 pulse(0 1 2850n 1n 1n 40n 500n)
bsearch 0 search i = -v(window)*(2*v(outp)/v(vdd) - 1)*8m*pow(0.5, floor((time - 2800n)/500n))*1p/41n
csearch search 0 1p
rsearch search 0 1T

bsp sp 0 v = vcm + 0.5*(v(step) + v(search))
bsn sn 0 v = vcm - 0.5*(v(step) + v(search))
rinp sp inp 5k
rinn sn inn 5k
cinp inp 0 1p
cinn inn 0 1p

xdut inp inn ck outp outn vddc 0 comparator

* loads: bit flop, two dac select gates, and the complement gate
xflop 0 outp 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
xselp outp vdd 0 0 vdd vdd selp sky130_fd_sc_hd__nand2_1
xsela outp vdd 0 0 vdd vdd sela sky130_fd_sc_hd__nand2_1
xseln outn vdd 0 0 vdd vdd seln sky130_fd_sc_hd__nand2_1

* keep reltol tight: at the default 1e-3 the solver alone moved the trip point by 0.6 to 0.8 mV
.option reltol=1e-5

.save v(ck) v(outp) v(outn) v(search) v(vdd) i(vddc)
.tran 0.1n 7.4u 0 0.1n

.control
run

meas tran vsup find v(vdd) at=10n
let half = 0.5*vsup
let high = 0.9*vsup
let low = 0.1*vsup
let worst = 0

* decisions 2 to 5; odd ones have INP above INN
let n = 2
repeat 4
  meas tran tck when v(ck)=$&half rise=$&n
  let tend = tck + 200n
  let up = n - 2*floor(n/2)
  if up > 0
    meas tran rise0 find v(outp) at=$&tck
    meas tran rise1 find v(outp) at=$&tend
    meas tran fall0 find v(outn) at=$&tck
    meas tran fall1 find v(outn) at=$&tend
  else
    meas tran rise0 find v(outn) at=$&tck
    meas tran rise1 find v(outn) at=$&tend
    meas tran fall0 find v(outp) at=$&tck
    meas tran fall1 find v(outp) at=$&tend
  end
  if rise0 < low & rise1 > high & fall0 > high & fall1 < low
    if up > 0
      meas tran trise when v(outp)=$&high rise=1 td=$&tck
      meas tran tfall when v(outn)=$&low fall=1 td=$&tck
    else
      meas tran trise when v(outn)=$&high rise=1 td=$&tck
      meas tran tfall when v(outp)=$&low fall=1 td=$&tck
    end
    let delay = 1e9*(max(trise, tfall) - tck)
  else
    let delay = 1000
  end
  echo "decision $&n: $&delay ns"
  if delay > worst
    let worst = delay
  end
  let n = n + 1
end

* supply over the four judged cycles
meas tran iavg avg i(vddc) from=500n to=2500n
let idd = -1e6*iavg

* trip point left by the search
meas tran vtrip find v(search) at=7.35u
let offset = 1e3*vtrip

echo "t_resolve_ns = $&worst"
echo "offset_mv = $&offset"
echo "idd_ua = $&idd"
.endc

.end
