v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=pa lab=a}
C {iopin.sym} -300 -70 0 0 {name=pb lab=b}
C {ipin.sym} -300 -40 0 0 {name=pck lab=ck}
C {iopin.sym} -300 -10 0 0 {name=pVDD lab=VDD}
C {iopin.sym} -300 20 0 0 {name=pVSS lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -370 0 0 {name=M3p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -400 0 0 {name=lM3p.s lab=VDD}
C {lab_pin.sym} 20 -340 0 0 {name=lM3p.d lab=ckb}
C {lab_pin.sym} -20 -370 0 0 {name=lM3p.g lab=ck}
C {lab_pin.sym} 20 -370 0 0 {name=lM3p.b lab=VDD}
T {gate driver, minimum size} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -230 0 0 {name=M3n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -260 0 0 {name=lM3n.d lab=ckb}
C {lab_pin.sym} 20 -200 0 0 {name=lM3n.s lab=VSS}
C {lab_pin.sym} -20 -230 0 0 {name=lM3n.g lab=ck}
C {lab_pin.sym} 20 -230 0 0 {name=lM3n.b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1n W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lM1n.d lab=a}
C {lab_pin.sym} 20 30 0 0 {name=lM1n.s lab=b}
C {lab_pin.sym} -20 0 0 0 {name=lM1n.g lab=ck}
C {lab_pin.sym} 20 0 0 0 {name=lM1n.b lab=VSS}
T {lvt pair, covers 0 to vdd at typical; ron about 1 kohm} 40 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M1p W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=lM1p.s lab=b}
C {lab_pin.sym} 220 30 0 0 {name=lM1p.d lab=a}
C {lab_pin.sym} 180 0 0 0 {name=lM1p.g lab=ckb}
C {lab_pin.sym} 220 0 0 0 {name=lM1p.b lab=VDD}
