v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=pip lab=ip}
C {ipin.sym} -400 -270 0 0 {name=pin lab=in}
C {ipin.sym} -400 -240 0 0 {name=pvcmc lab=vcmc}
C {ipin.sym} -400 -210 0 0 {name=pvbn lab=vbn}
C {ipin.sym} -400 -180 0 0 {name=pvbnc lab=vbnc}
C {ipin.sym} -400 -150 0 0 {name=pvbp lab=vbp}
C {ipin.sym} -400 -120 0 0 {name=pvbpc lab=vbpc}
C {opin.sym} -400 0 0 0 {name=pop lab=op}
C {opin.sym} -400 30 0 0 {name=pon lab=on}
C {iopin.sym} -400 100 0 0 {name=pVDD lab=VDD}
C {iopin.sym} -400 130 0 0 {name=pVSS lab=VSS}
T {vbpc is unused and vbnc only decoupled here. OTA1 makes its own gate lines, because its sources, sinks} -400 170 0 0 0.2 0.2 {}
T {and cascodes run below the bias-unit density for headroom at 105 C.} -400 195 0 0 0.2 0.2 {}
T {tail and cascoded sources} 0 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -450 0 0 {name=M0 W=8 L=2 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -480 0 0 {name=lM0.s lab=VDD}
C {lab_pin.sym} 220 -420 0 0 {name=lM0.d lab=tail}
C {lab_pin.sym} 180 -450 0 0 {name=lM0.g lab=vbp}
C {lab_pin.sym} 220 -450 0 0 {name=lM0.b lab=VDD}
T {100 uA, 10 bias units} 240 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -450 0 0 {name=M9 W=8 L=2 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -480 0 0 {name=lM9.s lab=VDD}
C {lab_pin.sym} 720 -420 0 0 {name=lM9.d lab=pa}
C {lab_pin.sym} 680 -450 0 0 {name=lM9.g lab=vbp1}
C {lab_pin.sym} 720 -450 0 0 {name=lM9.b lab=VDD}
T {60 uA at a quarter of the unit density: low vdsat at 105 C} 740 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -450 0 0 {name=M10 W=8 L=2 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -480 0 0 {name=lM10.s lab=VDD}
C {lab_pin.sym} 1020 -420 0 0 {name=lM10.d lab=pb}
C {lab_pin.sym} 980 -450 0 0 {name=lM10.g lab=vbp1}
C {lab_pin.sym} 1020 -450 0 0 {name=lM10.b lab=VDD}
T {as m9} 1040 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=M11 W=8 L=1 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=lM11.s lab=pa}
C {lab_pin.sym} 720 -270 0 0 {name=lM11.d lab=on}
C {lab_pin.sym} 680 -300 0 0 {name=lM11.g lab=vbpc1}
C {lab_pin.sym} 720 -300 0 0 {name=lM11.b lab=VDD}
T {quarter density: vdsat 0.12 V at ss_hot} 740 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=M12 W=8 L=1 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=lM12.s lab=pb}
C {lab_pin.sym} 1020 -270 0 0 {name=lM12.d lab=op}
C {lab_pin.sym} 980 -300 0 0 {name=lM12.g lab=vbpc1}
C {lab_pin.sym} 1020 -300 0 0 {name=lM12.b lab=VDD}
T {as m11} 1040 -290 0 0 0.2 0.2 {}
T {input pair, well at its source} 0 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -250 0 0 {name=M1 W=20 L=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -280 0 0 {name=lM1.s lab=tail}
C {lab_pin.sym} 120 -220 0 0 {name=lM1.d lab=fn}
C {lab_pin.sym} 80 -250 0 0 {name=lM1.g lab=ip}
C {lab_pin.sym} 120 -250 0 0 {name=lM1.b lab=tail}
T {lvt for headroom at vcmi, wide for gm in weak inversion} 140 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -250 0 0 {name=M2 W=20 L=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -280 0 0 {name=lM2.s lab=tail}
C {lab_pin.sym} 320 -220 0 0 {name=lM2.d lab=fp}
C {lab_pin.sym} 280 -250 0 0 {name=lM2.g lab=in}
C {lab_pin.sym} 320 -250 0 0 {name=lM2.b lab=tail}
T {matched to M1} 340 -240 0 0 0.2 0.2 {}
T {folding sinks and cascodes} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=M5 W=8 L=1 nf=1 mult=18 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=lM5.d lab=on}
C {lab_pin.sym} 720 -70 0 0 {name=lM5.s lab=fn}
C {lab_pin.sym} 680 -100 0 0 {name=lM5.g lab=vbnc1}
C {lab_pin.sym} 720 -100 0 0 {name=lM5.b lab=VSS}
T {a sixth of the unit density at L = 1: vdsat 0.09 V at ss_hot, small gate load on fn for the phase margin} 740 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=M6 W=8 L=1 nf=1 mult=18 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=lM6.d lab=op}
C {lab_pin.sym} 1020 -70 0 0 {name=lM6.s lab=fp}
C {lab_pin.sym} 980 -100 0 0 {name=lM6.g lab=vbnc1}
C {lab_pin.sym} 1020 -100 0 0 {name=lM6.b lab=VSS}
T {as m5} 1040 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 50 0 0 {name=M3 W=8 L=4 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 20 0 0 {name=lM3.d lab=fn}
C {lab_pin.sym} 620 80 0 0 {name=lM3.s lab=VSS}
C {lab_pin.sym} 580 50 0 0 {name=lM3.g lab=vbn1}
C {lab_pin.sym} 620 50 0 0 {name=lM3.b lab=VSS}
T {fixed share, 60 uA at a quarter density, long for low gds} 640 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 50 0 0 {name=M4 W=8 L=4 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 20 0 0 {name=lM4.d lab=fp}
C {lab_pin.sym} 1120 80 0 0 {name=lM4.s lab=VSS}
C {lab_pin.sym} 1080 50 0 0 {name=lM4.g lab=vbn1}
C {lab_pin.sym} 1120 50 0 0 {name=lM4.b lab=VSS}
T {as m3} 1140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 50 0 0 {name=M7 W=4 L=2 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 20 0 0 {name=lM7.d lab=fn}
C {lab_pin.sym} 820 80 0 0 {name=lM7.s lab=VSS}
C {lab_pin.sym} 780 50 0 0 {name=lM7.g lab=vcmc}
C {lab_pin.sym} 820 50 0 0 {name=lM7.b lab=VSS}
T {cmfb share, 50 uA at vcmc = vbn} 840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 50 0 0 {name=M8 W=4 L=2 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 20 0 0 {name=lM8.d lab=fp}
C {lab_pin.sym} 1320 80 0 0 {name=lM8.s lab=VSS}
C {lab_pin.sym} 1280 50 0 0 {name=lM8.g lab=vcmc}
C {lab_pin.sym} 1320 50 0 0 {name=lM8.b lab=VSS}
T {cmfb share, 50 uA at vcmc = vbn} 1340 60 0 0 0.2 0.2 {}
T {local gate lines, 10 uA each} 1700 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -450 0 0 {name=M13 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -480 0 0 {name=lM13.d lab=vbp1}
C {lab_pin.sym} 1820 -420 0 0 {name=lM13.s lab=VSS}
C {lab_pin.sym} 1780 -450 0 0 {name=lM13.g lab=vbn}
C {lab_pin.sym} 1820 -450 0 0 {name=lM13.b lab=VSS}
T {n unit} 1840 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -450 0 0 {name=M14 W=8 L=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -480 0 0 {name=lM14.s lab=VDD}
C {lab_pin.sym} 2220 -420 0 0 {name=lM14.d lab=vbp1}
C {lab_pin.sym} 2180 -450 0 0 {name=lM14.g lab=vbp1}
C {lab_pin.sym} 2220 -450 0 0 {name=lM14.b lab=VDD}
T {diode, 4 units: sets the density of m9 and m10} 2240 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=M19 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 0 {name=lM19.s lab=VDD}
C {lab_pin.sym} 1820 -270 0 0 {name=lM19.d lab=vbn1}
C {lab_pin.sym} 1780 -300 0 0 {name=lM19.g lab=vbp}
C {lab_pin.sym} 1820 -300 0 0 {name=lM19.b lab=VDD}
T {p unit} 1840 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -300 0 0 {name=M20 W=8 L=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 0 {name=lM20.d lab=vbn1}
C {lab_pin.sym} 2220 -270 0 0 {name=lM20.s lab=VSS}
C {lab_pin.sym} 2180 -300 0 0 {name=lM20.g lab=vbn1}
C {lab_pin.sym} 2220 -300 0 0 {name=lM20.b lab=VSS}
T {diode, replica of m3 at the same density} 2240 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -150 0 0 {name=M15 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -180 0 0 {name=lM15.d lab=vbpc1}
C {lab_pin.sym} 1820 -120 0 0 {name=lM15.s lab=VSS}
C {lab_pin.sym} 1780 -150 0 0 {name=lM15.g lab=vbn}
C {lab_pin.sym} 1820 -150 0 0 {name=lM15.b lab=VSS}
T {n unit} 1840 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -150 0 0 {name=M16 W=8 L=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -180 0 0 {name=lM16.s lab=pr}
C {lab_pin.sym} 2220 -120 0 0 {name=lM16.d lab=vbpc1}
C {lab_pin.sym} 2180 -150 0 0 {name=lM16.g lab=vbpc1}
C {lab_pin.sym} 2220 -150 0 0 {name=lM16.b lab=VDD}
T {diode, replica of m11 at the same density} 2240 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 -150 0 0 {name=R1 W=0.35 L=24 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2600 -180 0 1 {name=lR1.a lab=VDD}
C {lab_pin.sym} 2600 -120 0 1 {name=lR1.c lab=pr}
C {lab_pin.sym} 2580 -150 0 0 {name=lR1.b lab=VSS}
T {25 kohm: m9 and m10 get 0.13 V above vdsat at ss_hot} 2640 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M17 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=lM17.s lab=VDD}
C {lab_pin.sym} 1820 30 0 0 {name=lM17.d lab=vbnc1}
C {lab_pin.sym} 1780 0 0 0 {name=lM17.g lab=vbp}
C {lab_pin.sym} 1820 0 0 0 {name=lM17.b lab=VDD}
T {p unit} 1840 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M18 W=8 L=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=lM18.d lab=vbnc1}
C {lab_pin.sym} 2220 30 0 0 {name=lM18.s lab=nr}
C {lab_pin.sym} 2180 0 0 0 {name=lM18.g lab=vbnc1}
C {lab_pin.sym} 2220 0 0 0 {name=lM18.b lab=VSS}
T {diode, replica of m5 at the same density} 2240 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 0 0 0 {name=R2 W=0.35 L=26 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 1 {name=lR2.a lab=nr}
C {lab_pin.sym} 2600 30 0 1 {name=lR2.c lab=VSS}
C {lab_pin.sym} 2580 0 0 0 {name=lR2.b lab=VSS}
T {27 kohm: fn near 0.3 V at ss_hot, where m7 stays saturated} 2640 -10 0 0 0.2 0.2 {}
T {shared-line decoupling} 1700 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=C1 W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 270 0 1 {name=lC1.a lab=vbn}
C {lab_pin.sym} 1800 330 0 1 {name=lC1.c lab=VSS}
T {1 pF: holds vbn against the cmfb refresh charge} 1840 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 450 0 0 {name=C2 W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 420 0 1 {name=lC2.a lab=vbnc}
C {lab_pin.sym} 1800 480 0 1 {name=lC2.c lab=VSS}
T {1 pF: steadies vbnc, which only OTA2 and the bias replica load} 1840 440 0 0 0.2 0.2 {}
