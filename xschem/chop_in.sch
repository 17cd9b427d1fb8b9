v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=psp lab=sp}
C {iopin.sym} -300 -70 0 0 {name=psn lab=sn}
C {iopin.sym} -300 -40 0 0 {name=pip lab=ip}
C {iopin.sym} -300 -10 0 0 {name=pin lab=in}
C {ipin.sym} -300 20 0 0 {name=pch1 lab=ch1}
C {ipin.sym} -300 50 0 0 {name=pch2 lab=ch2}
C {iopin.sym} -300 80 0 0 {name=pVSS lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lM1.d lab=ip}
C {lab_pin.sym} 20 30 0 0 {name=lM1.s lab=sp}
C {lab_pin.sym} -20 0 0 0 {name=lM1.g lab=ch1}
C {lab_pin.sym} 20 0 0 0 {name=lM1.b lab=VSS}
T {minimum length at vcmi, matched quad} 40 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=lM2.d lab=in}
C {lab_pin.sym} 220 30 0 0 {name=lM2.s lab=sn}
C {lab_pin.sym} 180 0 0 0 {name=lM2.g lab=ch1}
C {lab_pin.sym} 220 0 0 0 {name=lM2.b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=lM3.d lab=in}
C {lab_pin.sym} 420 30 0 0 {name=lM3.s lab=sp}
C {lab_pin.sym} 380 0 0 0 {name=lM3.g lab=ch2}
C {lab_pin.sym} 420 0 0 0 {name=lM3.b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=lM4.d lab=ip}
C {lab_pin.sym} 620 30 0 0 {name=lM4.s lab=sn}
C {lab_pin.sym} 580 0 0 0 {name=lM4.g lab=ch2}
C {lab_pin.sym} 620 0 0 0 {name=lM4.b lab=VSS}
