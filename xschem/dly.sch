v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=A}
C {opin.sym} -600 -270 0 0 {name=p2 lab=Y}
C {iopin.sym} -600 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -600 -210 0 0 {name=p4 lab=VSS}
T {delay stage of own long-channel devices: no RC line, no starved stage, no Schmitt trigger} -400 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -250 0 0 {name=MP W=1.26 L=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -280 0 0 {name=lMP.t lab=VDD}
C {lab_pin.sym} -280 -220 0 0 {name=lMP.u lab=Y}
C {lab_pin.sym} -320 -250 0 0 {name=lMP.g lab=A}
C {lab_pin.sym} -280 -250 0 0 {name=lMP.b lab=VDD}
T {three times the nmos, as the long pmos is the weaker: rise and fall within 2:1} -260 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN W=0.42 L=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=lMN.t lab=Y}
C {lab_pin.sym} 20 -70 0 0 {name=lMN.u lab=VSS}
C {lab_pin.sym} -20 -100 0 0 {name=lMN.g lab=A}
C {lab_pin.sym} 20 -100 0 0 {name=lMN.b lab=VSS}
T {1.2 um: about 0.5 ns a stage at ff_cold (the fastest corner for it), 0.67 ns at ff_hot and 1 ns at ss_cold, with 10-90% edges of 1.2 ns at ss_cold in a chain of its own kind (scratch runs), leaving room for the gates a tap also drives; at 1.3 um a tapped stage gave 1.4 ns at tt} 40 -120 0 0 0.2 0.2 {}
