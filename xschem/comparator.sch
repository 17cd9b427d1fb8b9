v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1000 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} -1000 -150 0 0 {name=p2 lab=INN}
C {ipin.sym} -1000 -100 0 0 {name=p3 lab=CK}
C {opin.sym} -900 0 0 0 {name=p4 lab=OUTP}
C {opin.sym} -900 50 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -900 150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -900 200 0 0 {name=p7 lab=VSS}
T {precharge} -640 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -300 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 -300 0 0 {name=l1 lab=CK}
C {lab_pin.sym} -580 -330 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -580 -300 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -580 -270 0 1 {name=l4 lab=DP}
T {small: clears DP so no charge carries over} -640 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -300 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 -300 0 0 {name=l5 lab=CK}
C {lab_pin.sym} -380 -330 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -380 -300 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -380 -270 0 1 {name=l8 lab=LN}
T {small: precharges LN within a few ns} -440 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l9 lab=CK}
C {lab_pin.sym} 420 -330 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 420 -300 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 -270 0 1 {name=l12 lab=LP}
T {mirror of M5} 360 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l13 lab=CK}
C {lab_pin.sym} 620 -330 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 620 -300 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 620 -270 0 1 {name=l16 lab=DN}
T {mirror of M7} 560 -240 0 0 0.2 0.2 {}
T {cross-coupled latch} -240 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -300 0 0 {name=l17 lab=LP}
C {lab_pin.sym} -180 -330 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} -180 -300 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} -180 -270 0 1 {name=l20 lab=LN}
T {restores the losing side to VDD} -240 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l21 lab=LN}
C {lab_pin.sym} 220 -330 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 220 -300 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 220 -270 0 1 {name=l24 lab=LP}
T {mirror of M3} 160 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -100 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -100 0 0 {name=l25 lab=LP}
C {lab_pin.sym} -180 -130 0 1 {name=l26 lab=LN}
C {lab_pin.sym} -180 -100 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} -180 -70 0 1 {name=l28 lab=DP}
T {as wide as M3, sub-ns regeneration} -240 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l29 lab=LN}
C {lab_pin.sym} 220 -130 0 1 {name=l30 lab=LP}
C {lab_pin.sym} 220 -100 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 220 -70 0 1 {name=l32 lab=DN}
T {mirror of M11} 160 -40 0 0 0.2 0.2 {}
T {input pair and tail} -240 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 0 {name=M1 W=8 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 100 0 0 {name=l33 lab=INP}
C {lab_pin.sym} -180 70 0 1 {name=l34 lab=DP}
C {lab_pin.sym} -180 100 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} -180 130 0 1 {name=l36 lab=TAIL}
T {long and wide for matching: short devices mismatch far more in this kit} -240 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M2 W=8 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l37 lab=INN}
C {lab_pin.sym} 220 70 0 1 {name=l38 lab=DN}
C {lab_pin.sym} 220 100 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 220 130 0 1 {name=l40 lab=TAIL}
T {matched to M1} 160 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M9 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l41 lab=CK}
C {lab_pin.sym} 20 270 0 1 {name=l42 lab=TAIL}
C {lab_pin.sym} 20 300 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 330 0 1 {name=l44 lab=VSS}
T {half the pair width is enough for sub-ns decisions} -40 360 0 0 0.2 0.2 {}
T {buffers, equal loads on LN and LP whatever the latch state} 600 -260 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 700 -100 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 660 -100 0 0 {name=l51 lab=LN}
C {lab_pin.sym} 740 -100 0 1 {name=l52 lab=LNI}
T {unbuffered, the nand loads differ
by latch state and kept the old decision} 600 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 820 -100 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 780 -100 0 0 {name=l53 lab=LNI}
C {lab_pin.sym} 860 -100 0 1 {name=l54 lab=SETN}
C {sky130_stdcells/inv_1.sym} 700 100 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 660 100 0 0 {name=l55 lab=LP}
C {lab_pin.sym} 740 100 0 1 {name=l56 lab=LPI}
T {mirror of x3 and x4} 600 140 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 820 100 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 780 100 0 0 {name=l57 lab=LPI}
C {lab_pin.sym} 860 100 0 1 {name=l58 lab=RESETN}
T {nand sr latch, holds while SETN and RESETN are high} 1200 -200 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_1.sym} 1300 -100 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1240 -120 0 0 {name=l45 lab=SETN}
C {lab_pin.sym} 1240 -80 0 0 {name=l46 lab=OUTN}
C {lab_pin.sym} 1360 -100 0 1 {name=l47 lab=OUTP}
T {SETN low gives OUTP high} 1240 -50 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1300 100 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1240 80 0 0 {name=l48 lab=RESETN}
C {lab_pin.sym} 1240 120 0 0 {name=l49 lab=OUTP}
C {lab_pin.sym} 1360 100 0 1 {name=l50 lab=OUTN}
T {mirror of x1} 1240 150 0 0 0.2 0.2 {}
