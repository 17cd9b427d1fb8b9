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
C {lab_pin.sym} -180 -330 0 1 {name=l18 lab=VP}
C {lab_pin.sym} -180 -300 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} -180 -270 0 1 {name=l20 lab=LN}
T {restores the losing side to VDD} -240 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l21 lab=LN}
C {lab_pin.sym} 220 -330 0 1 {name=l22 lab=VP}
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
T {unbuffered, the latch loads differ
by state and kept the old decision} 600 -60 0 0 0.2 0.2 {}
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
T {set and reset, SETN low gives OUTP high} 1200 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -300 0 0 {name=M13 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -300 0 0 {name=l59 lab=SETN}
C {lab_pin.sym} 1260 -330 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 1260 -300 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1260 -270 0 1 {name=l62 lab=STOREP}
T {twice M14 as the pfet is weaker,
340 uA at ss_cold against 2.6 uA of M18} 1200 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -100 0 0 {name=M14 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -100 0 0 {name=l63 lab=LNI}
C {lab_pin.sym} 1260 -130 0 1 {name=l64 lab=STOREN}
C {lab_pin.sym} 1260 -100 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1260 -70 0 1 {name=l66 lab=VSS}
T {690 uA at ss_cold, storage node
written in 0.5 ns at tt} 1200 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -300 0 0 {name=M15 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -300 0 0 {name=l67 lab=RESETN}
C {lab_pin.sym} 1460 -330 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 1460 -300 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1460 -270 0 1 {name=l70 lab=STOREN}
T {mirror of M13} 1400 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -100 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -100 0 0 {name=l71 lab=LPI}
C {lab_pin.sym} 1460 -130 0 1 {name=l72 lab=STOREP}
C {lab_pin.sym} 1460 -100 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1460 -70 0 1 {name=l74 lab=VSS}
T {mirror of M14} 1400 -40 0 0 0.2 0.2 {}
T {keepers, hold while SETN and RESETN are high} 1700 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -300 0 0 {name=M17 W=0.42 L=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -300 0 0 {name=l75 lab=STOREN}
C {lab_pin.sym} 1760 -330 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 1760 -300 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1760 -270 0 1 {name=l78 lab=STOREP}
T {1.1 uA at ff_cold, as long as M18} 1700 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -100 0 0 {name=M18 W=0.42 L=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -100 0 0 {name=l79 lab=STOREN}
C {lab_pin.sym} 1760 -130 0 1 {name=l80 lab=STOREP}
C {lab_pin.sym} 1760 -100 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1760 -70 0 1 {name=l82 lab=VSS}
T {5.9 uA at ff_cold, 59 fC in a 10 ns step
against 114 fC to take C1 to VDD/2.
L=20 fails to converge at ss with the
drain at 0 V, so L is 18} 1700 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -300 0 0 {name=M19 W=0.42 L=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -300 0 0 {name=l83 lab=STOREP}
C {lab_pin.sym} 1960 -330 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 1960 -300 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1960 -270 0 1 {name=l86 lab=STOREN}
T {mirror of M17} 1900 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -100 0 0 {name=M20 W=0.42 L=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -100 0 0 {name=l87 lab=STOREP}
C {lab_pin.sym} 1960 -130 0 1 {name=l88 lab=STOREN}
C {lab_pin.sym} 1960 -100 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1960 -70 0 1 {name=l90 lab=VSS}
T {mirror of M18} 1900 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 150 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1740 120 0 0 {name=l91 lab=STOREP}
C {lab_pin.sym} 1740 180 0 0 {name=l92 lab=VSS}
T {115 fF at ff_cold,
sets the keeper limit} 1770 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 150 0 0 {name=C2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1940 120 0 0 {name=l93 lab=STOREN}
C {lab_pin.sym} 1940 180 0 0 {name=l94 lab=VSS}
T {mirror of C1} 1970 160 0 0 0.2 0.2 {}
T {output buffers} 2200 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -300 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -300 0 0 {name=l95 lab=STOREP}
C {lab_pin.sym} 2260 -330 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 2260 -300 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 2260 -270 0 1 {name=l98 lab=BUFP}
T {twice M22 for equal edges} 2200 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -100 0 0 {name=M22 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -100 0 0 {name=l99 lab=STOREP}
C {lab_pin.sym} 2260 -130 0 1 {name=l100 lab=BUFP}
C {lab_pin.sym} 2260 -100 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 2260 -70 0 1 {name=l102 lab=VSS}
T {small, light load on STOREP} 2200 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -300 0 0 {name=M23 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -300 0 0 {name=l103 lab=BUFP}
C {lab_pin.sym} 2460 -330 0 1 {name=l104 lab=VDD}
C {lab_pin.sym} 2460 -300 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 2460 -270 0 1 {name=l106 lab=OUTP}
T {twice M24} 2400 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 -100 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -100 0 0 {name=l107 lab=BUFP}
C {lab_pin.sym} 2460 -130 0 1 {name=l108 lab=OUTP}
C {lab_pin.sym} 2460 -100 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 2460 -70 0 1 {name=l110 lab=VSS}
T {0.2 ns edges into the 30 fF
bit load at tt} 2400 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 100 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 100 0 0 {name=l111 lab=STOREN}
C {lab_pin.sym} 2260 70 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 2260 100 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 2260 130 0 1 {name=l114 lab=BUFN}
T {mirror of M21} 2200 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 300 0 0 {name=M26 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 300 0 0 {name=l115 lab=STOREN}
C {lab_pin.sym} 2260 270 0 1 {name=l116 lab=BUFN}
C {lab_pin.sym} 2260 300 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 2260 330 0 1 {name=l118 lab=VSS}
T {mirror of M22} 2200 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 100 0 0 {name=M27 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 100 0 0 {name=l119 lab=BUFN}
C {lab_pin.sym} 2460 70 0 1 {name=l120 lab=VDD}
C {lab_pin.sym} 2460 100 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 2460 130 0 1 {name=l122 lab=OUTN}
T {mirror of M23} 2400 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 300 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 300 0 0 {name=l123 lab=BUFN}
C {lab_pin.sym} 2460 270 0 1 {name=l124 lab=OUTN}
C {lab_pin.sym} 2460 300 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 2460 330 0 1 {name=l126 lab=VSS}
T {mirror of M24} 2400 360 0 0 0.2 0.2 {}
T {cross-coupled pmos cut off once a decision is latched} -240 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -550 0 0 {name=M29 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -580 0 0 {name=lM29.t lab=VDD}
C {lab_pin.sym} 20 -520 0 0 {name=lM29.u lab=VP}
C {lab_pin.sym} -20 -550 0 0 {name=lM29.g lab=DEC}
C {lab_pin.sym} 20 -550 0 0 {name=lM29.b lab=VDD}
T {After SETN or RESETN falls nothing can pull the winning side back up, so the latch has no other state for the solver to land in while CK stays high. Wide enough to feed M3 and M4 during regeneration} 40 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -730 0 0 {name=lM30.t lab=VDD}
C {lab_pin.sym} 420 -670 0 0 {name=lM30.u lab=DEC}
C {lab_pin.sym} 380 -700 0 0 {name=lM30.g lab=SETN}
C {lab_pin.sym} 420 -700 0 0 {name=lM30.b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=M31 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -730 0 0 {name=lM31.t lab=VDD}
C {lab_pin.sym} 620 -670 0 0 {name=lM31.u lab=DEC}
C {lab_pin.sym} 580 -700 0 0 {name=lM31.g lab=RESETN}
C {lab_pin.sym} 620 -700 0 0 {name=lM31.b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -550 0 0 {name=M32 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -580 0 0 {name=lM32.t lab=DEC}
C {lab_pin.sym} 420 -520 0 0 {name=lM32.u lab=decm}
C {lab_pin.sym} 380 -550 0 0 {name=lM32.g lab=SETN}
C {lab_pin.sym} 420 -550 0 0 {name=lM32.b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=M33 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=lM33.t lab=decm}
C {lab_pin.sym} 420 -370 0 0 {name=lM33.u lab=VSS}
C {lab_pin.sym} 380 -400 0 0 {name=lM33.g lab=RESETN}
C {lab_pin.sym} 420 -400 0 0 {name=lM33.b lab=VSS}
T {DEC = not (SETN and RESETN), minimum nand} 640 -560 0 0 0.2 0.2 {}
T {regeneration capacitors} -240 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 560 0 0 {name=C3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 530 0 0 {name=l93 lab=LN}
C {lab_pin.sym} -200 590 0 0 {name=l94 lab=VSS}
T {about 20 fF: slows the latch's regeneration at ff
to where ngspice's truncation check (trtol = 4) follows it;
without it 92 to 105 of 240 decisions at 5 to 20 mV went
wrong at ff (comp_steps); 35 fF stalls the latch at ss_cold} -160 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 560 0 0 {name=C4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 530 0 0 {name=l95 lab=LP}
C {lab_pin.sym} 200 590 0 0 {name=l96 lab=VSS}
T {mirror of C3} 240 520 0 0 0.2 0.2 {}
