v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=pop lab=op}
C {iopin.sym} -300 -70 0 0 {name=pon lab=on}
C {iopin.sym} -300 -40 0 0 {name=poutp lab=outp}
C {iopin.sym} -300 -10 0 0 {name=poutn lab=outn}
C {ipin.sym} -300 20 0 0 {name=pch1 lab=ch1}
C {ipin.sym} -300 50 0 0 {name=pch2 lab=ch2}
C {iopin.sym} -300 80 0 0 {name=pVDD lab=VDD}
C {iopin.sym} -300 110 0 0 {name=pVSS lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -370 0 0 {name=M9p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -400 0 0 {name=lM9p.s lab=VDD}
C {lab_pin.sym} 20 -340 0 0 {name=lM9p.d lab=ch1b}
C {lab_pin.sym} -20 -370 0 0 {name=lM9p.g lab=ch1}
C {lab_pin.sym} 20 -370 0 0 {name=lM9p.b lab=VDD}
T {gate drivers, minimum size} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -230 0 0 {name=M9n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -260 0 0 {name=lM9n.d lab=ch1b}
C {lab_pin.sym} 20 -200 0 0 {name=lM9n.s lab=VSS}
C {lab_pin.sym} -20 -230 0 0 {name=lM9n.g lab=ch1}
C {lab_pin.sym} 20 -230 0 0 {name=lM9n.b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -370 0 0 {name=M10p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -400 0 0 {name=lM10p.s lab=VDD}
C {lab_pin.sym} 320 -340 0 0 {name=lM10p.d lab=ch2b}
C {lab_pin.sym} 280 -370 0 0 {name=lM10p.g lab=ch2}
C {lab_pin.sym} 320 -370 0 0 {name=lM10p.b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -230 0 0 {name=M10n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -260 0 0 {name=lM10n.d lab=ch2b}
C {lab_pin.sym} 320 -200 0 0 {name=lM10n.s lab=VSS}
C {lab_pin.sym} 280 -230 0 0 {name=lM10n.g lab=ch2}
C {lab_pin.sym} 320 -230 0 0 {name=lM10n.b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1n W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lM1n.d lab=outp}
C {lab_pin.sym} 20 30 0 0 {name=lM1n.s lab=op}
C {lab_pin.sym} -20 0 0 0 {name=lM1n.g lab=ch1}
C {lab_pin.sym} 20 0 0 0 {name=lM1n.b lab=VSS}
T {wide lvt pairs: the ota output current flows through them} 40 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M1p W=16 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=lM1p.s lab=op}
C {lab_pin.sym} 220 30 0 0 {name=lM1p.d lab=outp}
C {lab_pin.sym} 180 0 0 0 {name=lM1p.g lab=ch1b}
C {lab_pin.sym} 220 0 0 0 {name=lM1p.b lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=M3n W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=lM3n.d lab=outn}
C {lab_pin.sym} 520 30 0 0 {name=lM3n.s lab=on}
C {lab_pin.sym} 480 0 0 0 {name=lM3n.g lab=ch1}
C {lab_pin.sym} 520 0 0 0 {name=lM3n.b lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=M3p W=16 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=lM3p.s lab=on}
C {lab_pin.sym} 720 30 0 0 {name=lM3p.d lab=outn}
C {lab_pin.sym} 680 0 0 0 {name=lM3p.g lab=ch1b}
C {lab_pin.sym} 720 0 0 0 {name=lM3p.b lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M5n W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=lM5n.d lab=outp}
C {lab_pin.sym} 20 230 0 0 {name=lM5n.s lab=on}
C {lab_pin.sym} -20 200 0 0 {name=lM5n.g lab=ch2}
C {lab_pin.sym} 20 200 0 0 {name=lM5n.b lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=M5p W=16 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=lM5p.s lab=on}
C {lab_pin.sym} 220 230 0 0 {name=lM5p.d lab=outp}
C {lab_pin.sym} 180 200 0 0 {name=lM5p.g lab=ch2b}
C {lab_pin.sym} 220 200 0 0 {name=lM5p.b lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 200 0 0 {name=M7n W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=lM7n.d lab=outn}
C {lab_pin.sym} 520 230 0 0 {name=lM7n.s lab=op}
C {lab_pin.sym} 480 200 0 0 {name=lM7n.g lab=ch2}
C {lab_pin.sym} 520 200 0 0 {name=lM7n.b lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 200 0 0 {name=M7p W=16 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=lM7p.s lab=op}
C {lab_pin.sym} 720 230 0 0 {name=lM7p.d lab=outn}
C {lab_pin.sym} 680 200 0 0 {name=lM7p.g lab=ch2b}
C {lab_pin.sym} 720 200 0 0 {name=lM7p.b lab=VDD}
