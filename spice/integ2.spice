* second integrator: chopped ota2, cs2 : cr2 : ci2 = 5 : 1 : 10 units of 100 fF

.subckt integ2 X1P X1N VREF VCMI VOCM outp outn vbn vbnc vbp vbpc ck1 ck1d ck2 ck2d ch1 ch2 da db rst VDD VSS

* amplifier, choppers and common-mode feedback
xota ip in vcmc vbn vbnc vbp vbpc op on VDD VSS ota2
xchin sp sn ip in ch1 ch2 VSS chop_in
xchout op on outp outn ch1 ch2 VDD VSS chop_out
xcmfb outp outn vcmc VOCM vbn ch1 ch2 VDD VSS cmfb

* integrating capacitors, top plate at the summing node
xcip sp outn sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=10 m=10
xcin sn outp sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=10 m=10

* sampling and reference capacitors share their top plates
xcsp tp bsp sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=5 m=5
xcrp tp brp sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xcsn tn bsn sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=5 m=5
xcrn tn brn sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1

* op-amp side
xs1p tp VCMI ck1 VSS sw_n
xs2p tp sp ck2 VSS sw_n
xs1n tn VCMI ck1 VSS sw_n
xs2n tn sn ck2 VSS sw_n

* bottom-plate sampling of x1, input plates shorted in phase 2
xs3p bsp X1N ck1d VDD VSS sw_tg
xs3n bsn X1P ck1d VDD VSS sw_tg
xs4 bsp bsn ck2d VDD VSS sw_tg

* reference, cross-coupled by the dac selects
xs5p brp VREF da VDD VSS sw_tg
xs6p brp VSS db VSS sw_n
xs5n brn VREF db VDD VSS sw_tg
xs6n brn VSS da VSS sw_n

* reset: summing nodes to vcmi, outputs shorted
xs7p sp VCMI rst VSS sw_n
xs7n sn VCMI rst VSS sw_n
xs8 outp outn rst VDD VSS sw_tg

.ends
