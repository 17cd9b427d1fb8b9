* first integrator: chopped ota1, cs1 = cr1 = 2 pF, ci1 = 20 pF per side

.subckt integ1 INP INN VREF VCMI VOCM outp outn vbn vbnc vbp vbpc ck1 ck1d ck2 ck2d ch1 ch2 da db rst VDD VSS

* amplifier, choppers and common-mode feedback
xota ip in vcmc vbn vbnc vbp vbpc op on VDD VSS ota1
xchin sp sn ip in ch1 ch2 VSS chop_in
xchout op on outp outn ch1 ch2 VDD VSS chop_out
xcmfb outp outn vcmc VOCM vbn ch1 ch2 VDD VSS cmfb

* integrating capacitors, top plate at the summing node
xcip sp outn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=20 m=20
xcin sn outp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=20 m=20

* input and reference capacitors share their top plates
xcsp tp bsp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=2 m=2
xcrp tp brp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=2 m=2
xcsn tn bsn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=2 m=2
xcrn tn brn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=2 m=2

* op-amp side, opened first by ck1 and ck2
xs1p tp VCMI ck1 VSS sw_n
xs2p tp sp ck2 VSS sw_n
xs1n tn VCMI ck1 VSS sw_n
xs2n tn sn ck2 VSS sw_n

* input side: each summing node takes the input against its complement
xs3p bsp INN ck1d VDD VSS sw_tg
xs4p bsp INP ck2d VDD VSS sw_tg
xs3n bsn INP ck1d VDD VSS sw_tg
xs4n bsn INN ck2d VDD VSS sw_tg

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
