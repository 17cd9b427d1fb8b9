v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -1740 -760 0 0 0.2 0.2 {}
C {ipin.sym} -1700 -650 0 0 {name=p1 lab=VREF}
C {ipin.sym} -1700 -600 0 0 {name=p2 lab=EN}
C {ipin.sym} -1700 -550 0 0 {name=p3 lab=RST}
C {opin.sym} -1500 -650 0 0 {name=p4 lab=vbn}
C {opin.sym} -1500 -600 0 0 {name=p5 lab=vbnc}
C {opin.sym} -1500 -550 0 0 {name=p6 lab=vbp}
C {opin.sym} -1500 -500 0 0 {name=p7 lab=vbpc}
C {opin.sym} -1500 -450 0 0 {name=p8 lab=VCMI}
C {opin.sym} -1500 -400 0 0 {name=p9 lab=VOCM}
C {opin.sym} -1500 -350 0 0 {name=p10 lab=READY}
C {iopin.sym} -1700 -450 0 0 {name=p11 lab=VDD}
C {iopin.sym} -1700 -400 0 0 {name=p12 lab=VSS}
T {beta multiplier, 10 uA a branch} -1240 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1180 -600 0 0 {name=R1 W=1 L=21 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} -1180 -630 0 1 {name=l1 lab=rs}
C {lab_pin.sym} -1180 -570 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -1200 -600 0 0 {name=l3 lab=VSS}
T {l = 21 sets 10 uA at tt} -1090 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -430 0 0 {name=M4 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 -460 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} -1220 -430 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} -1180 -400 0 1 {name=l6 lab=nc}
C {lab_pin.sym} -1180 -430 0 1 {name=l7 lab=VDD}
T {p unit: mirrors m3 into the core diode} -1090 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -260 0 0 {name=M3 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 -290 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} -1220 -260 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} -1180 -230 0 1 {name=l10 lab=vbp}
C {lab_pin.sym} -1180 -260 0 1 {name=l11 lab=VDD}
T {p unit, diode: vbp} -1090 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 -90 0 0 {name=M1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 -120 0 1 {name=l12 lab=vbn}
C {lab_pin.sym} -1220 -90 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} -1180 -60 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} -1180 -90 0 1 {name=l15 lab=VSS}
T {n unit, diode: vbn} -1090 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 80 0 0 {name=M2 W=8 L=1 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 50 0 1 {name=l16 lab=vbp}
C {lab_pin.sym} -1220 80 0 0 {name=l17 lab=nc}
C {lab_pin.sym} -1180 110 0 1 {name=l18 lab=rs}
C {lab_pin.sym} -1180 80 0 1 {name=l19 lab=VSS}
T {eight times m26 in weak inversion: i r is then set by vt ln 8, so low resistors raise the current by a sixth, not a half} -1090 60 0 0 0.2 0.2 {}
T {start-up kick} -440 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -600 0 0 {name=M6 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -630 0 1 {name=l20 lab=vbp}
C {lab_pin.sym} -420 -600 0 0 {name=l21 lab=kick}
C {lab_pin.sym} -380 -570 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} -380 -600 0 1 {name=l23 lab=VSS}
T {about 55 uA: overpowers m3 and pulls vbp low} -290 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -430 0 0 {name=M5 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -460 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} -420 -430 0 0 {name=l25 lab=vbpc}
C {lab_pin.sym} -380 -400 0 1 {name=l26 lab=kdly}
C {lab_pin.sym} -380 -430 0 1 {name=l27 lab=VDD}
T {small: vbpc only falls once the n side carries current} -290 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -380 -260 0 0 {name=C4 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -380 -290 0 1 {name=l28 lab=kdly}
C {lab_pin.sym} -380 -230 0 1 {name=l29 lab=VSS}
T {0.2 pF, a kick of about 0.2 us at tt} -290 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -90 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -120 0 1 {name=l30 lab=kdly}
C {lab_pin.sym} -420 -90 0 0 {name=l31 lab=enb}
C {lab_pin.sym} -380 -60 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} -380 -90 0 1 {name=l33 lab=VSS}
T {minimum: rearms the kick in sleep} -290 -110 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} -360 80 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -420 60 0 0 {name=l34 lab=kdly}
C {lab_pin.sym} -420 100 0 0 {name=l35 lab=enb}
C {lab_pin.sym} -300 80 0 1 {name=l36 lab=kick}
T {kick while enabled and kdly low} -200 60 0 0 0.2 0.2 {}
T {cascode gates, 5 uA each} 360 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=M7 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 380 -600 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 420 -570 0 1 {name=l39 lab=vbnc}
C {lab_pin.sym} 420 -600 0 1 {name=l40 lab=VDD}
T {half p unit} 510 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -430 0 0 {name=M8 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -460 0 1 {name=l41 lab=vbnc}
C {lab_pin.sym} 380 -430 0 0 {name=l42 lab=vbnc}
C {lab_pin.sym} 420 -400 0 1 {name=l43 lab=nr}
C {lab_pin.sym} 420 -430 0 1 {name=l44 lab=VSS}
T {half n cascode, diode} 510 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 -260 0 0 {name=R2 W=0.35 L=47 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 420 -290 0 1 {name=l45 lab=nr}
C {lab_pin.sym} 420 -230 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 400 -260 0 0 {name=l47 lab=VSS}
T {n unit vds near 0.3 V at tt} 510 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 -90 0 0 {name=R3 W=0.35 L=65 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 420 -120 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 420 -60 0 1 {name=l49 lab=pr}
C {lab_pin.sym} 400 -90 0 0 {name=l50 lab=VSS}
T {p unit vsd near 0.28 V at tt} 510 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 80 0 0 {name=M9 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 50 0 1 {name=l51 lab=pr}
C {lab_pin.sym} 380 80 0 0 {name=l52 lab=vbpc}
C {lab_pin.sym} 420 110 0 1 {name=l53 lab=vbpc}
C {lab_pin.sym} 420 80 0 1 {name=l54 lab=VDD}
T {half p cascode, diode} 510 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=M10 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l55 lab=vbpc}
C {lab_pin.sym} 380 250 0 0 {name=l56 lab=vbn}
C {lab_pin.sym} 420 280 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 420 250 0 1 {name=l58 lab=VSS}
T {half n unit} 510 230 0 0 0.2 0.2 {}
T {sleep clamps} 1160 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -600 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 1 {name=l59 lab=vbn}
C {lab_pin.sym} 1180 -600 0 0 {name=l60 lab=enb}
C {lab_pin.sym} 1220 -570 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1220 -600 0 1 {name=l62 lab=VSS}
T {minimum length: rail within 30 ns with 1 pF} 1310 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -430 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -460 0 1 {name=l63 lab=vbnc}
C {lab_pin.sym} 1180 -430 0 0 {name=l64 lab=enb}
C {lab_pin.sym} 1220 -400 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1220 -430 0 1 {name=l66 lab=VSS}
T {as m11} 1310 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -260 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -290 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1180 -260 0 0 {name=l68 lab=EN}
C {lab_pin.sym} 1220 -230 0 1 {name=l69 lab=vbp}
C {lab_pin.sym} 1220 -260 0 1 {name=l70 lab=VDD}
T {as m11} 1310 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -90 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -120 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1180 -90 0 0 {name=l72 lab=EN}
C {lab_pin.sym} 1220 -60 0 1 {name=l73 lab=vbpc}
C {lab_pin.sym} 1220 -90 0 1 {name=l74 lab=VDD}
T {as m11} 1310 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 80 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 50 0 1 {name=l75 lab=VCMI}
C {lab_pin.sym} 1180 80 0 0 {name=l76 lab=enb}
C {lab_pin.sym} 1220 110 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1220 80 0 1 {name=l78 lab=VSS}
T {as m11} 1310 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l79 lab=VOCM}
C {lab_pin.sym} 1180 250 0 0 {name=l80 lab=enb}
C {lab_pin.sym} 1220 280 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=l82 lab=VSS}
T {as m11} 1310 230 0 0 0.2 0.2 {}
T {enable and ready} 1960 -760 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2020 -600 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1980 -600 0 0 {name=l83 lab=EN}
C {lab_pin.sym} 2060 -600 0 1 {name=l84 lab=enb}
T {smallest: light load} 2180 -620 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 2040 -430 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1980 -450 0 0 {name=l85 lab=RST}
C {lab_pin.sym} 1980 -410 0 0 {name=l86 lab=EN}
C {lab_pin.sym} 2100 -430 0 1 {name=l87 lab=rston}
T {strong vcmi while reset} 2200 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -260 0 0 {name=M15 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -290 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 1980 -260 0 0 {name=l89 lab=vbp}
C {lab_pin.sym} 2020 -230 0 1 {name=l90 lab=rdly}
C {lab_pin.sym} 2020 -260 0 1 {name=l91 lab=VDD}
T {weak copy of vbp, about 1 uA} 2110 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 -90 0 0 {name=C1 W=21 L=21 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2020 -120 0 1 {name=l92 lab=rdly}
C {lab_pin.sym} 2020 -60 0 1 {name=l93 lab=VSS}
T {0.9 pF: ready about 0.7 us after the kick at tt} 2110 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 80 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 50 0 1 {name=l94 lab=rdly}
C {lab_pin.sym} 1980 80 0 0 {name=l95 lab=enb}
C {lab_pin.sym} 2020 110 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 2020 80 0 1 {name=l97 lab=VSS}
T {minimum: clears the delay in sleep} 2110 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 250 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 220 0 1 {name=l98 lab=rdly}
C {lab_pin.sym} 1980 250 0 0 {name=l99 lab=kick}
C {lab_pin.sym} 2020 280 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 2020 250 0 1 {name=l101 lab=VSS}
T {minimum: holds it during the kick} 2110 230 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2020 420 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1980 420 0 0 {name=l102 lab=rdly}
C {lab_pin.sym} 2060 420 0 1 {name=l103 lab=rdyb}
T {threshold} 2180 400 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 2040 590 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1980 570 0 0 {name=l104 lab=rdyb}
C {lab_pin.sym} 1980 610 0 0 {name=l105 lab=enb}
C {lab_pin.sym} 2100 590 0 1 {name=l106 lab=READY}
T {low at once in sleep} 2200 570 0 0 0.2 0.2 {}
T {vcmi = vref / 2} 2760 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2820 -600 0 0 {name=R4 W=0.35 L=155 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2820 -630 0 1 {name=l107 lab=VREF}
C {lab_pin.sym} 2820 -570 0 1 {name=l108 lab=cw1}
C {lab_pin.sym} 2800 -600 0 0 {name=l109 lab=VSS}
T {150 kohm: 2.8 uA from vref while running} 2910 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -430 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -460 0 1 {name=l110 lab=cw1}
C {lab_pin.sym} 2780 -430 0 0 {name=l111 lab=EN}
C {lab_pin.sym} 2820 -400 0 1 {name=l112 lab=VCMI}
C {lab_pin.sym} 2820 -430 0 1 {name=l113 lab=VSS}
T {minimum: both switches sit at 0.45 V, so their ron cancel} 2910 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -260 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -290 0 1 {name=l114 lab=VCMI}
C {lab_pin.sym} 2780 -260 0 0 {name=l115 lab=EN}
C {lab_pin.sym} 2820 -230 0 1 {name=l116 lab=cw2}
C {lab_pin.sym} 2820 -260 0 1 {name=l117 lab=VSS}
T {as m17} 2910 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2820 -90 0 0 {name=R5 W=0.35 L=155 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2820 -120 0 1 {name=l118 lab=cw2}
C {lab_pin.sym} 2820 -60 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 2800 -90 0 0 {name=l120 lab=VSS}
T {as r4} 2910 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2820 80 0 0 {name=R6 W=1 L=7 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2820 50 0 1 {name=l121 lab=VREF}
C {lab_pin.sym} 2820 110 0 1 {name=l122 lab=cs1}
C {lab_pin.sym} 2800 80 0 0 {name=l123 lab=VSS}
T {2.5 kohm: absorbs the reset charge, 160 uA from vref} 2910 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 250 0 0 {name=M19 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 220 0 1 {name=l124 lab=cs1}
C {lab_pin.sym} 2780 250 0 0 {name=l125 lab=rston}
C {lab_pin.sym} 2820 280 0 1 {name=l126 lab=VCMI}
C {lab_pin.sym} 2820 250 0 1 {name=l127 lab=VSS}
T {w = 8: ron well under 2.5 kohm} 2910 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 420 0 0 {name=M20 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 390 0 1 {name=l128 lab=VCMI}
C {lab_pin.sym} 2780 420 0 0 {name=l129 lab=rston}
C {lab_pin.sym} 2820 450 0 1 {name=l130 lab=cs2}
C {lab_pin.sym} 2820 420 0 1 {name=l131 lab=VSS}
T {as m19} 2910 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2820 590 0 0 {name=R7 W=1 L=7 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2820 560 0 1 {name=l132 lab=cs2}
C {lab_pin.sym} 2820 620 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 2800 590 0 0 {name=l134 lab=VSS}
T {as r6} 2910 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 760 0 0 {name=C2 W=22.4 L=22.4 MF=5 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2820 730 0 1 {name=l135 lab=VCMI}
C {lab_pin.sym} 2820 790 0 1 {name=l136 lab=VSS}
T {5 pF for the switched top plates} 2910 740 0 0 0.2 0.2 {}
T {vocm = vdd / 2} 3560 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -600 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -630 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 3580 -600 0 0 {name=l138 lab=enb}
C {lab_pin.sym} 3620 -570 0 1 {name=l139 lab=om1}
C {lab_pin.sym} 3620 -600 0 1 {name=l140 lab=VDD}
T {enable switch} 3710 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3620 -430 0 0 {name=R8 W=0.35 L=195.8 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 3620 -460 0 1 {name=l141 lab=om1}
C {lab_pin.sym} 3620 -400 0 1 {name=l142 lab=VOCM}
C {lab_pin.sym} 3600 -430 0 0 {name=l143 lab=VSS}
T {shorter than r9 by the ron of m22 and the voltage coefficient} 3710 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3620 -260 0 0 {name=R9 W=0.35 L=200 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 3620 -290 0 1 {name=l144 lab=VOCM}
C {lab_pin.sym} 3620 -230 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 3600 -260 0 0 {name=l146 lab=VSS}
T {200 kohm: 4.5 uA from vdd} 3710 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3620 -90 0 0 {name=C3 W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3620 -120 0 1 {name=l147 lab=VOCM}
C {lab_pin.sym} 3620 -60 0 1 {name=l148 lab=VSS}
T {1 pF: within 10 mV 0.6 us after enable} 3710 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 250 0 0 {name=M26 W=8 L=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 220 0 1 {name=l149 lab=nc}
C {lab_pin.sym} -1220 250 0 0 {name=l150 lab=nc}
C {lab_pin.sym} -1180 280 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} -1180 250 0 1 {name=l152 lab=VSS}
T {core diode, 64 squares: weak inversion at 10 uA} -1090 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 420 0 0 {name=M27 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 390 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} -1220 420 0 0 {name=l154 lab=vbp}
C {lab_pin.sym} -1180 450 0 1 {name=l155 lab=vbn}
C {lab_pin.sym} -1180 420 0 1 {name=l156 lab=VDD}
T {p unit: feeds m1} -1090 400 0 0 0.2 0.2 {}
