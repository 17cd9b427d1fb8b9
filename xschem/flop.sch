v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -600 -270 0 0 {name=p2 lab=CK}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=RM}
C {ipin.sym} -600 -210 0 0 {name=p4 lab=RSB}
C {opin.sym} -600 -180 0 0 {name=p5 lab=Q}
C {opin.sym} -600 -150 0 0 {name=p6 lab=QB}
C {iopin.sym} -600 -120 0 0 {name=p7 lab=VDD}
C {iopin.sym} -600 -90 0 0 {name=p8 lab=VSS}
T {local clock} -400 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -250 0 0 {name=MCP W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -280 0 0 {name=lMCP.t lab=VDD}
C {lab_pin.sym} -380 -220 0 0 {name=lMCP.u lab=ckb}
C {lab_pin.sym} -420 -250 0 0 {name=lMCP.g lab=CK}
C {lab_pin.sym} -380 -250 0 0 {name=lMCP.b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 -100 0 0 {name=MCN W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -130 0 0 {name=lMCN.t lab=ckb}
C {lab_pin.sym} -380 -70 0 0 {name=lMCN.u lab=VSS}
C {lab_pin.sym} -420 -100 0 0 {name=lMCN.g lab=CK}
C {lab_pin.sym} -380 -100 0 0 {name=lMCN.b lab=VSS}
T {next to the gates it drives, so both transmission gates switch within a few tens of ps} -360 -60 0 0 0.2 0.2 {}
T {master, transparent while CK is low} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=MT1P W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=lMT1P.t lab=m}
C {lab_pin.sym} 20 -220 0 0 {name=lMT1P.u lab=D}
C {lab_pin.sym} -20 -250 0 0 {name=lMT1P.g lab=CK}
C {lab_pin.sym} 20 -250 0 0 {name=lMT1P.b lab=VDD}
T {writes m within about 1 ns at ss and overpowers the keeper 20 times over} 40 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MT1N W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=lMT1N.t lab=D}
C {lab_pin.sym} 20 -70 0 0 {name=lMT1N.u lab=m}
C {lab_pin.sym} -20 -100 0 0 {name=lMT1N.g lab=ckb}
C {lab_pin.sym} 20 -100 0 0 {name=lMT1N.b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -250 0 0 {name=MF1P W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -280 0 0 {name=lMF1P.t lab=VDD}
C {lab_pin.sym} 220 -220 0 0 {name=lMF1P.u lab=mb}
C {lab_pin.sym} 180 -250 0 0 {name=lMF1P.g lab=m}
C {lab_pin.sym} 220 -250 0 0 {name=lMF1P.b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MF1N W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=lMF1N.t lab=mb}
C {lab_pin.sym} 220 -70 0 0 {name=lMF1N.u lab=VSS}
C {lab_pin.sym} 180 -100 0 0 {name=lMF1N.g lab=m}
C {lab_pin.sym} 220 -100 0 0 {name=lMF1N.b lab=VSS}
T {forward inverter drives the keeper gates and the slave gate} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=MK1P W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -280 0 0 {name=lMK1P.t lab=VDD}
C {lab_pin.sym} 420 -220 0 0 {name=lMK1P.u lab=m}
C {lab_pin.sym} 380 -250 0 0 {name=lMK1P.g lab=mb}
C {lab_pin.sym} 420 -250 0 0 {name=lMK1P.b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MK1N W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=lMK1N.t lab=m}
C {lab_pin.sym} 420 -70 0 0 {name=lMK1N.u lab=mk1ns}
C {lab_pin.sym} 380 -100 0 0 {name=lMK1N.g lab=mb}
C {lab_pin.sym} 420 -100 0 0 {name=lMK1N.b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=MK1NS W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 20 0 0 {name=lMK1NS.t lab=mk1ns}
C {lab_pin.sym} 420 80 0 0 {name=lMK1NS.u lab=VSS}
C {lab_pin.sym} 380 50 0 0 {name=lMK1NS.g lab=mb}
C {lab_pin.sym} 420 50 0 0 {name=lMK1NS.b lab=VSS}
T {keeper at ff_cold: 3.5 uA through the two nmos in series, 2.4 uA pmos, at VDD/2. 3.5 uA for a 10 ns step carries 35 fC, against 64 fC to take Cm (65 fF at ff_cold) across VDD/2, so the solver cannot flip m in one step} 440 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -150 0 0 {name=CM W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 -180 0 0 {name=lCM.t lab=m}
C {lab_pin.sym} 600 -120 0 0 {name=lCM.u lab=VSS}
T {72 fF (65 fF at ff_cold), the storage capacitance of the keeper rule; larger slows the writes past 2 ns at ss_cold} 640 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MRM W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=lMRM.t lab=m}
C {lab_pin.sym} 820 -70 0 0 {name=lMRM.u lab=VSS}
C {lab_pin.sym} 780 -100 0 0 {name=lMRM.g lab=RM}
C {lab_pin.sym} 820 -100 0 0 {name=lMRM.b lab=VSS}
T {reset to the value that D holds in reset, so it never fights the writer} 840 -60 0 0 0.2 0.2 {}
T {slave, transparent while CK is high} 0 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MT2P W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=lMT2P.t lab=QB}
C {lab_pin.sym} 20 280 0 0 {name=lMT2P.u lab=mb}
C {lab_pin.sym} -20 250 0 0 {name=lMT2P.g lab=ckb}
C {lab_pin.sym} 20 250 0 0 {name=lMT2P.b lab=VDD}
T {as the master gate} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MT2N W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=lMT2N.t lab=mb}
C {lab_pin.sym} 20 430 0 0 {name=lMT2N.u lab=QB}
C {lab_pin.sym} -20 400 0 0 {name=lMT2N.g lab=CK}
C {lab_pin.sym} 20 400 0 0 {name=lMT2N.b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 250 0 0 {name=MF2P W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 220 0 0 {name=lMF2P.t lab=VDD}
C {lab_pin.sym} 220 280 0 0 {name=lMF2P.u lab=Q}
C {lab_pin.sym} 180 250 0 0 {name=lMF2P.g lab=QB}
C {lab_pin.sym} 220 250 0 0 {name=lMF2P.b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MF2N W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=lMF2N.t lab=Q}
C {lab_pin.sym} 220 430 0 0 {name=lMF2N.u lab=VSS}
C {lab_pin.sym} 180 400 0 0 {name=lMF2N.g lab=QB}
C {lab_pin.sym} 220 400 0 0 {name=lMF2N.b lab=VSS}
T {drives Q and the keeper gates} 240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 0 {name=MK2P W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=lMK2P.t lab=VDD}
C {lab_pin.sym} 420 280 0 0 {name=lMK2P.u lab=QB}
C {lab_pin.sym} 380 250 0 0 {name=lMK2P.g lab=Q}
C {lab_pin.sym} 420 250 0 0 {name=lMK2P.b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MK2N W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=lMK2N.t lab=QB}
C {lab_pin.sym} 420 430 0 0 {name=lMK2N.u lab=mk2ns}
C {lab_pin.sym} 380 400 0 0 {name=lMK2N.g lab=Q}
C {lab_pin.sym} 420 400 0 0 {name=lMK2N.b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 550 0 0 {name=MK2NS W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 520 0 0 {name=lMK2NS.t lab=mk2ns}
C {lab_pin.sym} 420 580 0 0 {name=lMK2NS.u lab=VSS}
C {lab_pin.sym} 380 550 0 0 {name=lMK2NS.g lab=Q}
C {lab_pin.sym} 420 550 0 0 {name=lMK2NS.b lab=VSS}
T {as the master keeper} 440 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 350 0 0 {name=CS W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 320 0 0 {name=lCS.t lab=QB}
C {lab_pin.sym} 600 380 0 0 {name=lCS.u lab=VSS}
T {as Cm} 640 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 250 0 0 {name=MRS W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=lMRS.t lab=VDD}
C {lab_pin.sym} 820 280 0 0 {name=lMRS.u lab=QB}
C {lab_pin.sym} 780 250 0 0 {name=lMRS.g lab=RSB}
C {lab_pin.sym} 820 250 0 0 {name=lMRS.b lab=VDD}
T {RSB low holds Q low, faster than any keeper} 840 290 0 0 0.2 0.2 {}
