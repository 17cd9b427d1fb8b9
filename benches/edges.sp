* edges: the clock generator's slowest gate-input edge, and its nodes at rest after EN falls
* 30 ns after a CLK rise (the second revision's sleep case)

* CLK rises at 100 ns + k * 500 ns. EN rises 20 ns after the rise k = 0, CLR is high at the
* rise k = 5, and EN falls 30 ns after the rise k = 7, while the delay chains run. The
* comparator itself, on +-20 mV that changes sign at each CLK fall, drives BIT, so BIT changes
* within the comparator pulse as in the modulator.

vdd vdd 0 {vdd}
vclk CLK 0 pulse(0 {vdd} 99.5n 1n 1n 249n 500n)
ven EN 0 pwl(0 0 119.5n 0 120.5n {vdd} 3629.5n {vdd} 3630.5n 0)
vready READY 0 {vdd}
vclr CLR 0 pwl(0 0 2449.5n 0 2450.5n {vdd} 2749.5n {vdd} 2750.5n 0)
vcm cm 0 0.9
vin inp cm pulse(-10m 10m 349.5n 1n 1n 499n 1000n)
ein inn cm inp cm -1

xdut CLK EN CLR READY BIT ck1 ck1d ck2 ck2d ch1 ch2 ckc da db rst RUN vdd 0 clockgen
xcmp inp inn ckc BIT bitn vdd 0 comparator

* loads as in the clockgen bench: 150 fF on each switch clock, 80 fF on da, db, ckc (besides
* the comparator), rst; RUN about the decimator flip-flop's input and its wire (kit MIM capacitors)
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
xl11 RUN 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1

.control
set noaskquit
set wr_singlescale
set wr_vecnames
* a 0.1 ns step limit, so that linear interpolation between points resolves edges of 1 ns
tran 0.1n 3.9u
* every gate input of the clock generator and its outputs (which drive switch gates); the
* record starts after the first CLK rise with EN high. The first two columns are VDD and EN.
wrdata edges.txt v(vdd) v(en) v(ck1) v(ck1d) v(ck2) v(ck2d) v(ch1) v(ch2) v(ckc) v(da) v(db) v(rst) v(run)
+ v(xdut.rbb) v(xdut.rb) v(xdut.gclkb) v(xdut.g0) v(xdut.d0b) v(xdut.d0) v(xdut.d1b) v(xdut.d1)
+ v(xdut.b0) v(xdut.b0s) v(xdut.b1) v(xdut.b1s) v(xdut.q3b) v(xdut.q3) v(xdut.run2) v(xdut.run2s)
+ v(xdut.runb) v(xdut.runin) v(xdut.runs)
+ v(xdut.g0_1) v(xdut.g0_2) v(xdut.g0_3) v(xdut.g1) v(xdut.g1_1) v(xdut.g1_2) v(xdut.g1_3) v(xdut.g1_4)
+ v(xdut.g1_5) v(xdut.g1_6) v(xdut.g1_7) v(xdut.g2) v(xdut.g2_1) v(xdut.g2_2) v(xdut.g2_3) v(xdut.g2_4)
+ v(xdut.g2_5) v(xdut.g2_6) v(xdut.g2_7) v(xdut.g2_8) v(xdut.g2_9) v(xdut.g2_10) v(xdut.g2_11) v(xdut.g2_12)
+ v(xdut.g2_13) v(xdut.g3) v(xdut.lateb) v(xdut.late) v(xdut.g1b) v(xdut.g2b) v(xdut.g3b)
+ v(xdut.n1) v(xdut.n1d) v(xdut.ncb) v(xdut.n2) v(xdut.n2d) v(xdut.bitb)
+ v(xdut.x_da.m) v(xdut.x_db.m) v(xdut.cq) v(xdut.cqs) v(xdut.dq) v(xdut.cqb) v(xdut.x1b) v(xdut.x2b)
+ v(xdut.f1_1) v(xdut.f1_2) v(xdut.f1b) v(xdut.f2_1) v(xdut.f2_2) v(xdut.f2b)
+ v(xdut.x_b0.ckb) v(xdut.x_b0.m) v(xdut.x_b0.mb) v(xdut.x_b1.ckb) v(xdut.x_b1.m) v(xdut.x_b1.mb)
+ v(xdut.x_run2.ckb) v(xdut.x_run2.m) v(xdut.x_run2.mb) v(xdut.x_run.ckb) v(xdut.x_run.m) v(xdut.x_run.mb)
+ v(xdut.x_chq.ckb) v(xdut.x_chq.m) v(xdut.x_chq.mb)
.endc
.end
