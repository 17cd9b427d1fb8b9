* convert: whole modulator at a dc input, 256 bits after RUN
.param vin_fs=0

* supplies, the dut alone on vdd
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 50
cref vref 0 100p

* differential input about 0.9 V through 1 kOhm per side
vinp inps 0 {0.9 + vin_fs*vref/2}
vinn inns 0 {0.9 - vin_fs*vref/2}
rinp inps inp 1k
rinn inns inn 1k
vfs fs 0 {vin_fs}

* clock, enable and clear through kit inverters from 1 ns edges
vclks clks 0 pulse({vdd} 0 100n 1n 1n 249n 500n)
xclk clks 0 0 vddb vddb clk sky130_fd_sc_hd__inv_1
vens ens 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
xen ens 0 0 vddb vddb en sky130_fd_sc_hd__inv_1
vclrs clrs 0 {vdd}
xclr clrs 0 0 vddb vddb clr sky130_fd_sc_hd__inv_1

.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/chopmod.spice
xdut vdd 0 vref inp inn clk en clr bit run chopmod

* BIT and RUN loaded as the decimator's flip-flop inputs load them (1.68 fF in the kit's
* typical liberty); a kit flip-flop here misrecorded bits in simulation
xlbit bit 0 sky130_fd_pr__cap_mim_m3_1 W=0.75 L=0.75 MF=1 m=1
xlrun run 0 sky130_fd_pr__cap_mim_m3_1 W=0.75 L=0.75 MF=1 m=1

.include $ROOT/spice/step_control.spice

.save v(clk) v(run) v(fs) v(vrefs) v(vddb) i(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ v(xdut.ckc) v(bit) v(xdut.ch1) v(xdut.ch2) v(xdut.ck1) v(xdut.ck1d) v(xdut.ck2) v(xdut.ck2d)
+ v(xdut.da) v(xdut.db)

.control
run
