v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=pa lab=a}
C {iopin.sym} -300 -70 0 0 {name=pb lab=b}
C {ipin.sym} -300 -40 0 0 {name=pck lab=ck}
C {iopin.sym} -300 -10 0 0 {name=pVSS lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lM1.d lab=a}
C {lab_pin.sym} 20 30 0 0 {name=lM1.s lab=b}
C {lab_pin.sym} -20 0 0 0 {name=lM1.g lab=ck}
C {lab_pin.sym} 20 0 0 0 {name=lM1.b lab=VSS}
T {minimum length, summing nodes sit at vcmi with a volt of overdrive; width keeps injection small} 40 10 0 0 0.2 0.2 {}
