v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=poutp lab=outp}
C {iopin.sym} -300 -70 0 0 {name=poutn lab=outn}
C {iopin.sym} -300 -40 0 0 {name=pvcmc lab=vcmc}
C {ipin.sym} -300 -10 0 0 {name=pVOCM lab=VOCM}
C {ipin.sym} -300 20 0 0 {name=pvbn lab=vbn}
C {ipin.sym} -300 50 0 0 {name=pch1 lab=ch1}
C {ipin.sym} -300 80 0 0 {name=pch2 lab=ch2}
C {iopin.sym} -300 110 0 0 {name=pVDD lab=VDD}
C {iopin.sym} -300 140 0 0 {name=pVSS lab=VSS}
T {two banks: one senses the outputs while the other is refreshed to vocm and vbn} -300 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -470 0 0 {name=M21p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -500 0 0 {name=lM21p.s lab=VDD}
C {lab_pin.sym} 20 -440 0 0 {name=lM21p.d lab=ch1b}
C {lab_pin.sym} -20 -470 0 0 {name=lM21p.g lab=ch1}
C {lab_pin.sym} 20 -470 0 0 {name=lM21p.b lab=VDD}
T {gate drivers, minimum size} 40 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -330 0 0 {name=M21n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -360 0 0 {name=lM21n.d lab=ch1b}
C {lab_pin.sym} 20 -300 0 0 {name=lM21n.s lab=VSS}
C {lab_pin.sym} -20 -330 0 0 {name=lM21n.g lab=ch1}
C {lab_pin.sym} 20 -330 0 0 {name=lM21n.b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -470 0 0 {name=M22p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -500 0 0 {name=lM22p.s lab=VDD}
C {lab_pin.sym} 320 -440 0 0 {name=lM22p.d lab=ch2b}
C {lab_pin.sym} 280 -470 0 0 {name=lM22p.g lab=ch2}
C {lab_pin.sym} 320 -470 0 0 {name=lM22p.b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -330 0 0 {name=M22n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -360 0 0 {name=lM22n.d lab=ch2b}
C {lab_pin.sym} 320 -300 0 0 {name=lM22n.s lab=VSS}
C {lab_pin.sym} 280 -330 0 0 {name=lM22n.g lab=ch2}
C {lab_pin.sym} 320 -330 0 0 {name=lM22n.b lab=VSS}
T {bank a, senses in ch1} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=lC1.t lab=ap}
C {lab_pin.sym} 1000 30 0 0 {name=lC1.b lab=a}
T {200 fF, about half the vcmc gate load} 1030 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=lC2.t lab=an}
C {lab_pin.sym} 1200 30 0 0 {name=lC2.b lab=a}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1n W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lM1n.d lab=ap}
C {lab_pin.sym} 20 30 0 0 {name=lM1n.s lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=lM1n.g lab=ch1}
C {lab_pin.sym} 20 0 0 0 {name=lM1n.b lab=VSS}
T {sense} 40 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M1p W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=lM1p.s lab=outp}
C {lab_pin.sym} 220 30 0 0 {name=lM1p.d lab=ap}
C {lab_pin.sym} 180 0 0 0 {name=lM1p.g lab=ch1b}
C {lab_pin.sym} 220 0 0 0 {name=lM1p.b lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=M3n W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=lM3n.d lab=an}
C {lab_pin.sym} 520 30 0 0 {name=lM3n.s lab=outn}
C {lab_pin.sym} 480 0 0 0 {name=lM3n.g lab=ch1}
C {lab_pin.sym} 520 0 0 0 {name=lM3n.b lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=M3p W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=lM3p.s lab=outn}
C {lab_pin.sym} 720 30 0 0 {name=lM3p.d lab=an}
C {lab_pin.sym} 680 0 0 0 {name=lM3p.g lab=ch1b}
C {lab_pin.sym} 720 0 0 0 {name=lM3p.b lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=lM5.d lab=a}
C {lab_pin.sym} 1420 30 0 0 {name=lM5.s lab=vcmc}
C {lab_pin.sym} 1380 0 0 0 {name=lM5.g lab=ch1}
C {lab_pin.sym} 1420 0 0 0 {name=lM5.b lab=VSS}
T {lvt, w = 4: vcmc sits at vbn (0.77 V at ss_cold), where a w = 1 standard device barely conducts and puts a pole near the cm crossover} 1440 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=M6n W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=lM6n.d lab=ap}
C {lab_pin.sym} 20 180 0 0 {name=lM6n.s lab=VOCM}
C {lab_pin.sym} -20 150 0 0 {name=lM6n.g lab=ch2}
C {lab_pin.sym} 20 150 0 0 {name=lM6n.b lab=VSS}
T {refresh} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 150 0 0 {name=M6p W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 120 0 0 {name=lM6p.s lab=VOCM}
C {lab_pin.sym} 220 180 0 0 {name=lM6p.d lab=ap}
C {lab_pin.sym} 180 150 0 0 {name=lM6p.g lab=ch2b}
C {lab_pin.sym} 220 150 0 0 {name=lM6p.b lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 150 0 0 {name=M8n W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 120 0 0 {name=lM8n.d lab=an}
C {lab_pin.sym} 520 180 0 0 {name=lM8n.s lab=VOCM}
C {lab_pin.sym} 480 150 0 0 {name=lM8n.g lab=ch2}
C {lab_pin.sym} 520 150 0 0 {name=lM8n.b lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 150 0 0 {name=M8p W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 120 0 0 {name=lM8p.s lab=VOCM}
C {lab_pin.sym} 720 180 0 0 {name=lM8p.d lab=an}
C {lab_pin.sym} 680 150 0 0 {name=lM8p.g lab=ch2b}
C {lab_pin.sym} 720 150 0 0 {name=lM8p.b lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 150 0 0 {name=M10 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 120 0 0 {name=lM10.d lab=a}
C {lab_pin.sym} 1420 180 0 0 {name=lM10.s lab=vbn}
C {lab_pin.sym} 1380 150 0 0 {name=lM10.g lab=ch2}
C {lab_pin.sym} 1420 150 0 0 {name=lM10.b lab=VSS}
T {as m5, so that the charge the two switches of a bank inject cancels} 1440 160 0 0 0.2 0.2 {}
T {bank b, senses in ch2} 0 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=lC3.t lab=bp}
C {lab_pin.sym} 1000 430 0 0 {name=lC3.b lab=b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=lC4.t lab=bn}
C {lab_pin.sym} 1200 430 0 0 {name=lC4.b lab=b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M11n W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=lM11n.d lab=bp}
C {lab_pin.sym} 20 430 0 0 {name=lM11n.s lab=outp}
C {lab_pin.sym} -20 400 0 0 {name=lM11n.g lab=ch2}
C {lab_pin.sym} 20 400 0 0 {name=lM11n.b lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=M11p W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=lM11p.s lab=outp}
C {lab_pin.sym} 220 430 0 0 {name=lM11p.d lab=bp}
C {lab_pin.sym} 180 400 0 0 {name=lM11p.g lab=ch2b}
C {lab_pin.sym} 220 400 0 0 {name=lM11p.b lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 400 0 0 {name=M13n W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=lM13n.d lab=bn}
C {lab_pin.sym} 520 430 0 0 {name=lM13n.s lab=outn}
C {lab_pin.sym} 480 400 0 0 {name=lM13n.g lab=ch2}
C {lab_pin.sym} 520 400 0 0 {name=lM13n.b lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 400 0 0 {name=M13p W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=lM13p.s lab=outn}
C {lab_pin.sym} 720 430 0 0 {name=lM13p.d lab=bn}
C {lab_pin.sym} 680 400 0 0 {name=lM13p.g lab=ch2b}
C {lab_pin.sym} 720 400 0 0 {name=lM13p.b lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 400 0 0 {name=M15 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=lM15.d lab=b}
C {lab_pin.sym} 1420 430 0 0 {name=lM15.s lab=vcmc}
C {lab_pin.sym} 1380 400 0 0 {name=lM15.g lab=ch2}
C {lab_pin.sym} 1420 400 0 0 {name=lM15.b lab=VSS}
T {as m5} 1440 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 550 0 0 {name=M16n W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 520 0 0 {name=lM16n.d lab=bp}
C {lab_pin.sym} 20 580 0 0 {name=lM16n.s lab=VOCM}
C {lab_pin.sym} -20 550 0 0 {name=lM16n.g lab=ch1}
C {lab_pin.sym} 20 550 0 0 {name=lM16n.b lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 550 0 0 {name=M16p W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 520 0 0 {name=lM16p.s lab=VOCM}
C {lab_pin.sym} 220 580 0 0 {name=lM16p.d lab=bp}
C {lab_pin.sym} 180 550 0 0 {name=lM16p.g lab=ch1b}
C {lab_pin.sym} 220 550 0 0 {name=lM16p.b lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 550 0 0 {name=M18n W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 520 0 0 {name=lM18n.d lab=bn}
C {lab_pin.sym} 520 580 0 0 {name=lM18n.s lab=VOCM}
C {lab_pin.sym} 480 550 0 0 {name=lM18n.g lab=ch1}
C {lab_pin.sym} 520 550 0 0 {name=lM18n.b lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 550 0 0 {name=M18p W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 520 0 0 {name=lM18p.s lab=VOCM}
C {lab_pin.sym} 720 580 0 0 {name=lM18p.d lab=bn}
C {lab_pin.sym} 680 550 0 0 {name=lM18p.g lab=ch1b}
C {lab_pin.sym} 720 550 0 0 {name=lM18p.b lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 550 0 0 {name=M20 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 520 0 0 {name=lM20.d lab=b}
C {lab_pin.sym} 1420 580 0 0 {name=lM20.s lab=vbn}
C {lab_pin.sym} 1380 550 0 0 {name=lM20.g lab=ch1}
C {lab_pin.sym} 1420 550 0 0 {name=lM20.b lab=VSS}
T {as m10} 1440 560 0 0 0.2 0.2 {}
