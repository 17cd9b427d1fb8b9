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
T {inverting driver of own devices, for a switch clock line} -400 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -300 -250 0 0 {name=MP W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -280 -280 0 0 {name=lMP.t lab=VDD}
C {lab_pin.sym} -280 -220 0 0 {name=lMP.u lab=Y}
C {lab_pin.sym} -320 -250 0 0 {name=lMP.g lab=A}
C {lab_pin.sym} -280 -250 0 0 {name=lMP.b lab=VDD}
T {twice the nmos, for about equal edges} -260 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=lMN.t lab=Y}
C {lab_pin.sym} 20 -70 0 0 {name=lMN.u lab=VSS}
C {lab_pin.sym} -20 -100 0 0 {name=lMN.g lab=A}
C {lab_pin.sym} 20 -100 0 0 {name=lMN.b lab=VSS}
T {takes a switch clock line of about 150 fF (with its switch gates and wire) through VDD/2 in well under 1 ns at ss_cold} 40 -120 0 0 0.2 0.2 {}
