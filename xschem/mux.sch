v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=S}
C {ipin.sym} -600 -270 0 0 {name=p2 lab=SB}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=A0B}
C {ipin.sym} -600 -210 0 0 {name=p4 lab=A1B}
C {opin.sym} -600 -180 0 0 {name=p5 lab=Y}
C {iopin.sym} -600 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -120 0 0 {name=p7 lab=VSS}
T {DAC select: Y = not A1B while S is high, not A0B while S is low (transmission gates and a driver)} -400 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -300 -250 0 0 {name=MP1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -280 -280 0 0 {name=lMP1.t lab=A1B}
C {lab_pin.sym} -280 -220 0 0 {name=lMP1.u lab=m}
C {lab_pin.sym} -320 -250 0 0 {name=lMP1.g lab=SB}
C {lab_pin.sym} -280 -250 0 0 {name=lMP1.b lab=VDD}
T {passes A1B while S is high; minimum pair, it only charges the driver gate} -260 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=lMN1.t lab=A1B}
C {lab_pin.sym} 20 -70 0 0 {name=lMN1.u lab=m}
C {lab_pin.sym} -20 -100 0 0 {name=lMN1.g lab=S}
C {lab_pin.sym} 20 -100 0 0 {name=lMN1.b lab=VSS}
T {as MP1} 40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -250 0 0 {name=MP0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -280 0 0 {name=lMP0.t lab=A0B}
C {lab_pin.sym} 320 -220 0 0 {name=lMP0.u lab=m}
C {lab_pin.sym} 280 -250 0 0 {name=lMP0.g lab=S}
C {lab_pin.sym} 320 -250 0 0 {name=lMP0.b lab=VDD}
T {passes A0B while S is low; both inputs are high whenever S changes, so the pair never shorts two levels} 340 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MN0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=lMN0.t lab=A0B}
C {lab_pin.sym} 620 -70 0 0 {name=lMN0.u lab=m}
C {lab_pin.sym} 580 -100 0 0 {name=lMN0.g lab=SB}
C {lab_pin.sym} 620 -100 0 0 {name=lMN0.b lab=VSS}
T {as MP0} 640 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -250 0 0 {name=MPY W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 920 -280 0 0 {name=lMPY.t lab=VDD}
C {lab_pin.sym} 920 -220 0 0 {name=lMPY.u lab=Y}
C {lab_pin.sym} 880 -250 0 0 {name=lMPY.g lab=m}
C {lab_pin.sym} 920 -250 0 0 {name=lMPY.b lab=VDD}
T {twice MNY, for about equal edges} 940 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MNY W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=lMNY.t lab=Y}
C {lab_pin.sym} 1220 -70 0 0 {name=lMNY.u lab=VSS}
C {lab_pin.sym} 1180 -100 0 0 {name=lMNY.g lab=m}
C {lab_pin.sym} 1220 -100 0 0 {name=lMNY.b lab=VSS}
T {a DAC select line of about 80 fF through VDD/2 within 1 ns at ss_cold} 1240 -120 0 0 0.2 0.2 {}
