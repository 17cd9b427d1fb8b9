v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=A}
C {ipin.sym} -600 -270 0 0 {name=p2 lab=B}
C {opin.sym} -600 -240 0 0 {name=p3 lab=Y}
C {iopin.sym} -600 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -600 -180 0 0 {name=p5 lab=VSS}
T {two-input nand of own devices} -400 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -300 -250 0 0 {name=MPA W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -280 -280 0 0 {name=lMPA.t lab=VDD}
C {lab_pin.sym} -280 -220 0 0 {name=lMPA.u lab=Y}
C {lab_pin.sym} -320 -250 0 0 {name=lMPA.g lab=A}
C {lab_pin.sym} -280 -250 0 0 {name=lMPA.b lab=VDD}
T {as the inverter pmos} -260 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -250 0 0 {name=MPB W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=lMPB.t lab=VDD}
C {lab_pin.sym} 20 -220 0 0 {name=lMPB.u lab=Y}
C {lab_pin.sym} -20 -250 0 0 {name=lMPB.g lab=B}
C {lab_pin.sym} 20 -250 0 0 {name=lMPB.b lab=VDD}
T {as MPA} 40 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MNA W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=lMNA.t lab=Y}
C {lab_pin.sym} 320 -70 0 0 {name=lMNA.u lab=nab}
C {lab_pin.sym} 280 -100 0 0 {name=lMNA.g lab=A}
C {lab_pin.sym} 320 -100 0 0 {name=lMNA.b lab=VSS}
T {twice the inverter nmos, as two stand in series} 340 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MNB W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=lMNB.t lab=nab}
C {lab_pin.sym} 620 -70 0 0 {name=lMNB.u lab=VSS}
C {lab_pin.sym} 580 -100 0 0 {name=lMNB.g lab=B}
C {lab_pin.sym} 620 -100 0 0 {name=lMNB.b lab=VSS}
T {as MNA} 640 -120 0 0 0.2 0.2 {}
