comp_steps: the comparator alone under the whole-modulator benches' step control

* The convert, wake and offset benches take their time points from spice/step_control.spice:
* breakpoints every 2 ns from 6 to 34 ns after each CLK rise and ngspice's own steps between
* them. Where the comparator decides inside a 2 ns interval sets how long the steps across its
* regeneration are. Here its clock rises 25 ps later in each cycle than in the one before, so
* 80 cycles move the decision once over the whole grid interval; each of four input sizes gets
* those 80 cycles, and the input's sign goes + + - - so that each decision follows both states.

.param vcm={vdd/2}

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* clock: ck high for about 4 ns, rising about 114 ns into the first 500 ns cycle and 25 ps
* later each cycle (period 500.025 ns), so decision k falls 114 + 0.025 k ns into its cycle
vckb ckb 0 pulse({vdd} 0 113n 1n 1n 3n 500.025n)
xck ckb 0 0 vdd vdd ck sky130_fd_sc_hd__inv_1

* input size: 20, 10, 5 and 1 mV for 80 cycles each, changed between decisions
vamp amp 0 pwl(0 20m 40u 20m 40.001u 10m 80u 10m 80.001u 5m 120u 5m 120.001u 1m 161u 1m)
* sign: + for cycles 4j and 4j+1, - for 4j+2 and 4j+3, changed 186 ns after a decision
vsgn sgn 0 pulse(1 -1 800n 1n 1n 999.05n 2000.1n)
bx x 0 v = v(amp)*v(sgn)

* differential input about vdd/2 through the comp bench's source
bsp sp 0 v = vcm + 0.5*v(x)
bsn sn 0 v = vcm - 0.5*v(x)
rinp sp inp 5k
rinn sn inn 5k
cinp inp 0 1p
cinn inn 0 1p

xdut inp inn ck outp outn vddc 0 comparator

* the comp bench's output loads (three kit gates) and BIT's MIM load; in the modulator BIT drives
* the transmission gates of the clock generator's two DAC-select muxes and an inverter. The
* outputs reach the StrongARM only through the SR latch and its buffers
xselp outp vdd 0 0 vdd vdd selp sky130_fd_sc_hd__nand2_1
xsela outp vdd 0 0 vdd vdd sela sky130_fd_sc_hd__nand2_1
xseln outn vdd 0 0 vdd vdd seln sky130_fd_sc_hd__nand2_1
xlbit outp 0 sky130_fd_pr__cap_mim_m3_1 W=0.75 L=0.75 MF=1 m=1

.include $ROOT/spice/step_control.spice

.save v(ck) v(outp) v(x)
.tran 1n 160.05u 0 10n

.control
run
* every decision, for scripts/comp_steps.tcl: the clock, the bit, the input, and the clock again
* in the column where the whole-modulator records keep the chopper clock
wrdata decisions.txt v(ck) v(outp) v(x) v(ck)
.endc

.end
