v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clockgen: two-phase clock, chopper and DAC select generator of chopmod (sky130_fd_sc_hd cells)} 0 -400 0 0 0.6 0.6 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p0 lab=CLK}
C {devices/ipin.sym} -400 -270 0 0 {name=p1 lab=EN}
C {devices/ipin.sym} -400 -240 0 0 {name=p2 lab=CLR}
C {devices/ipin.sym} -400 -210 0 0 {name=p3 lab=READY}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=BIT}
C {devices/opin.sym} -200 -300 0 0 {name=p5 lab=ck1}
C {devices/opin.sym} -200 -270 0 0 {name=p6 lab=ck1d}
C {devices/opin.sym} -200 -240 0 0 {name=p7 lab=ck2}
C {devices/opin.sym} -200 -210 0 0 {name=p8 lab=ck2d}
C {devices/opin.sym} -200 -180 0 0 {name=p9 lab=ch1}
C {devices/opin.sym} -200 -150 0 0 {name=p10 lab=ch2}
C {devices/opin.sym} -200 -120 0 0 {name=p11 lab=ckc}
C {devices/opin.sym} -200 -90 0 0 {name=p12 lab=da}
C {devices/opin.sym} -200 -60 0 0 {name=p13 lab=db}
C {devices/opin.sym} -200 -30 0 0 {name=p14 lab=rst}
C {devices/opin.sym} -200 0 0 0 {name=p15 lab=RUN}
C {devices/iopin.sym} -400 -120 0 0 {name=p16 lab=VDD}
C {devices/iopin.sym} -400 -90 0 0 {name=p17 lab=VSS}
T {input: the clock is gated at the pin while EN is low; rbb (EN and READY not both high) clears} 0 -340 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_1.sym} 100 -250 0 0 {name=x_rbb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 40 -270 0 0 {name=l1 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 40 -230 0 0 {name=l2 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 160 -250 0 1 {name=l3 sig_type=std_logic lab=rbb}
C {sky130_stdcells/inv_1.sym} 100 -140 0 0 {name=x_rb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 60 -140 0 0 {name=l4 sig_type=std_logic lab=rbb}
C {devices/lab_pin.sym} 140 -140 0 1 {name=l5 sig_type=std_logic lab=rb}
C {sky130_stdcells/nand2_1.sym} 100 -30 0 0 {name=x_gate VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 40 -50 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 40 -10 0 0 {name=l7 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 160 -30 0 1 {name=l8 sig_type=std_logic lab=gclkb}
C {sky130_stdcells/inv_2.sym} 100 80 0 0 {name=x_g0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 60 80 0 0 {name=l9 sig_type=std_logic lab=gclkb}
C {devices/lab_pin.sym} 140 80 0 1 {name=l10 sig_type=std_logic lab=g0}
T {synchroniser and reset counter of own flip-flops (flop.sch), cleared by rb at their slaves (their clock g0 is low in sleep), Gray 00 01 11 10: q3 rises at the third edge; CLR at an edge returns to 11} 600 -340 0 0 0.3 0.3 {}
C {flop.sym} 700 -250 0 0 {name=x_b0}
C {devices/lab_pin.sym} 670 -290 0 0 {name=lfb00 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 670 -270 0 0 {name=lfb01 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 670 -250 0 0 {name=lfb02 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 670 -230 0 0 {name=lfb03 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 670 -210 0 0 {name=lfb04 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 730 -290 0 1 {name=lfb05 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 730 -270 0 1 {name=lfb06 sig_type=std_logic lab=b0s}
C {devices/lab_pin.sym} 730 -250 0 1 {name=lfb07 sig_type=std_logic lab=VDD}
C {sky130_stdcells/nand2b_1.sym} 700 -140 0 0 {name=x_d0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 640 -160 0 0 {name=l15 sig_type=std_logic lab=CLR}
C {devices/lab_pin.sym} 640 -120 0 0 {name=l16 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 760 -140 0 1 {name=l17 sig_type=std_logic lab=d0}
C {flop.sym} 700 -30 0 0 {name=x_b1}
C {devices/lab_pin.sym} 670 -70 0 0 {name=lfb10 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 670 -50 0 0 {name=lfb11 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 670 -30 0 0 {name=lfb12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 670 -10 0 0 {name=lfb13 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 670 10 0 0 {name=lfb14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 730 -70 0 1 {name=lfb15 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 730 -50 0 1 {name=lfb16 sig_type=std_logic lab=b1s}
C {devices/lab_pin.sym} 730 -30 0 1 {name=lfb17 sig_type=std_logic lab=VDD}
C {sky130_stdcells/or2_1.sym} 700 80 0 0 {name=x_d1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 640 60 0 0 {name=l22 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 640 100 0 0 {name=l23 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 760 80 0 1 {name=l24 sig_type=std_logic lab=d1}
C {sky130_stdcells/nor2b_1.sym} 700 190 0 0 {name=x_q3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 640 170 0 0 {name=l25 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 640 210 0 0 {name=l26 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 760 190 0 1 {name=l27 sig_type=std_logic lab=q3}
C {sky130_stdcells/inv_1.sym} 700 300 0 0 {name=x_rst VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 660 300 0 0 {name=l28 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 740 300 0 1 {name=l29 sig_type=std_logic lab=rst}
T {run2 (phase 2 allowed): q3 taken at the CLK fall, so it holds through phase 2 and its end; RUN: q3 taken at the next CLK rise, then held by its own output} 1200 -340 0 0 0.3 0.3 {}
C {flop.sym} 1300 -200 0 0 {name=x_run2}
C {devices/lab_pin.sym} 1270 -240 0 0 {name=lfr20 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1270 -220 0 0 {name=lfr21 sig_type=std_logic lab=gclkb}
C {devices/lab_pin.sym} 1270 -200 0 0 {name=lfr22 sig_type=std_logic lab=rbb}
C {devices/lab_pin.sym} 1270 -180 0 0 {name=lfr23 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1270 -160 0 0 {name=lfr24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1330 -240 0 1 {name=lfr25 sig_type=std_logic lab=run2}
C {devices/lab_pin.sym} 1330 -220 0 1 {name=lfr26 sig_type=std_logic lab=run2s}
C {devices/lab_pin.sym} 1330 -200 0 1 {name=lfr27 sig_type=std_logic lab=VDD}
C {sky130_stdcells/or2_1.sym} 1300 0 0 0 {name=x_runin VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1240 -20 0 0 {name=lri0 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1240 20 0 0 {name=lri1 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 1360 0 0 1 {name=lri2 sig_type=std_logic lab=runin}
C {flop.sym} 1300 150 0 0 {name=x_run}
C {devices/lab_pin.sym} 1270 110 0 0 {name=lfrn0 sig_type=std_logic lab=runin}
C {devices/lab_pin.sym} 1270 130 0 0 {name=lfrn1 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 1270 150 0 0 {name=lfrn2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1270 170 0 0 {name=lfrn3 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1270 190 0 0 {name=lfrn4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1330 110 0 1 {name=lfrn5 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 1330 130 0 1 {name=lfrn6 sig_type=std_logic lab=runs}
C {devices/lab_pin.sym} 1330 150 0 1 {name=lfrn7 sig_type=std_logic lab=VDD}
T {flip-flops of own devices (flop.sch), whose keepers cannot cross half the supply within one 10 ns step; the kit latches here could. run2 clears its master too (rbb), because its clock, gclkb, is high in sleep} 1200 330 0 0 0.2 0.2 {}
T {tapped delay line: g1 (skew), g2 (non-overlap), g3 (late rise of the d copies)} 1800 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 -250 0 0 {name=R1 L=38 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 -220 0 0 {name=l47 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 1900 -280 0 0 {name=l48 sig_type=std_logic lab=gclkb}
C {devices/lab_pin.sym} 1880 -250 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -140 0 0 {name=C1 W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -170 0 0 {name=l50 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 1900 -110 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_stdcells/inv_1.sym} 1900 -30 0 0 {name=x_t1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1860 -30 0 0 {name=l52 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l53 sig_type=std_logic lab=g1}
C {sky130_stdcells/inv_1.sym} 1900 80 0 0 {name=x_t1b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1860 80 0 0 {name=l54 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1940 80 0 1 {name=l55 sig_type=std_logic lab=g1b}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 190 0 0 {name=R2 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 220 0 0 {name=l56 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1900 160 0 0 {name=l57 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1880 190 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 300 0 0 {name=C2 W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 270 0 0 {name=l59 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1900 330 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_stdcells/inv_1.sym} 1900 410 0 0 {name=x_t2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1860 410 0 0 {name=l61 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1940 410 0 1 {name=l62 sig_type=std_logic lab=g2b}
C {sky130_stdcells/inv_1.sym} 1900 520 0 0 {name=x_t2b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1860 520 0 0 {name=l63 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 1940 520 0 1 {name=l64 sig_type=std_logic lab=g2}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 630 0 0 {name=R3 L=38 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 660 0 0 {name=l65 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 1900 600 0 0 {name=l66 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 1880 630 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 740 0 0 {name=C3 W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 710 0 0 {name=l68 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 1900 770 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_stdcells/inv_1.sym} 1900 850 0 0 {name=x_t3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1860 850 0 0 {name=l70 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 1940 850 0 1 {name=l71 sig_type=std_logic lab=g3}
C {sky130_stdcells/inv_1.sym} 1900 960 0 0 {name=x_t3b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1860 960 0 0 {name=l72 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1940 960 0 1 {name=l73 sig_type=std_logic lab=g3b}
T {phases: ck1 = g0.g2.rb, ck1d = g1.g3.rb, ckc = g0.g2.q3 until ck1d, ck2 = !g0.!g2.run2, ck2d = !g1.!g3.run2} 2400 -340 0 0 0.3 0.3 {}
C {sky130_stdcells/nand3_1.sym} 2500 -250 0 0 {name=x_n1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2440 -290 0 0 {name=l74 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 2440 -250 0 0 {name=l75 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 2440 -210 0 0 {name=l76 sig_type=std_logic lab=rb}
T {rb, not q3: phase 1 runs through the reset count, so cs and cr sit at their phase-1 charge when rst releases. Left floating, their bottom plates pulled vcmi from 0.45 to 0.11 V at the first phase 1, and vcmi took about 6 us to recover} 2600 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2560 -250 0 1 {name=l77 sig_type=std_logic lab=n1}
C {sky130_stdcells/inv_1.sym} 2500 -140 0 0 {name=x_ck1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2460 -140 0 0 {name=l78 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2540 -140 0 1 {name=l79 sig_type=std_logic lab=ck1}
C {sky130_stdcells/nor2_1.sym} 2500 -30 0 0 {name=x_ckc VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2440 -50 0 0 {name=l80 sig_type=std_logic lab=n1q}
C {devices/lab_pin.sym} 2440 -10 0 0 {name=l80b sig_type=std_logic lab=ck1d}
C {devices/lab_pin.sym} 2560 -30 0 1 {name=l81 sig_type=std_logic lab=ckc}
T {ckc ends when ck1d rises, so the sr latch holds bit long before the chopper swaps} 2600 -20 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 2500 80 0 0 {name=x_n1d VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2440 40 0 0 {name=l82 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 2440 80 0 0 {name=l83 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 2440 120 0 0 {name=l84 sig_type=std_logic lab=rb}
T {rb as for n1} 2600 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2560 80 0 1 {name=l85 sig_type=std_logic lab=n1d}
C {sky130_stdcells/inv_1.sym} 2500 190 0 0 {name=x_ck1d VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2460 190 0 0 {name=l86 sig_type=std_logic lab=n1d}
C {devices/lab_pin.sym} 2540 190 0 1 {name=l87 sig_type=std_logic lab=ck1d}
C {sky130_stdcells/nand3_1.sym} 2500 300 0 0 {name=x_n2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2440 260 0 0 {name=l88 sig_type=std_logic lab=gclkb}
C {devices/lab_pin.sym} 2440 300 0 0 {name=l89 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 2440 340 0 0 {name=l90 sig_type=std_logic lab=run2}
C {devices/lab_pin.sym} 2560 300 0 1 {name=l91 sig_type=std_logic lab=n2}
C {sky130_stdcells/inv_1.sym} 2500 410 0 0 {name=x_ck2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2460 410 0 0 {name=l92 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2540 410 0 1 {name=l93 sig_type=std_logic lab=ck2}
C {sky130_stdcells/nand3_1.sym} 2500 520 0 0 {name=x_n2d VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2440 480 0 0 {name=l94 sig_type=std_logic lab=g1b}
C {devices/lab_pin.sym} 2440 520 0 0 {name=l95 sig_type=std_logic lab=g3b}
C {devices/lab_pin.sym} 2440 560 0 0 {name=l96 sig_type=std_logic lab=run2}
C {devices/lab_pin.sym} 2560 520 0 1 {name=l97 sig_type=std_logic lab=n2d}
C {sky130_stdcells/inv_1.sym} 2500 630 0 0 {name=x_ck2d VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2460 630 0 0 {name=l98 sig_type=std_logic lab=n2d}
C {devices/lab_pin.sym} 2540 630 0 1 {name=l99 sig_type=std_logic lab=ck2d}
C {sky130_stdcells/nand3_1.sym} 2500 760 0 0 {name=x_n1q VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2440 720 0 0 {name=l99a sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 2440 760 0 0 {name=l99b sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 2440 800 0 0 {name=l99c sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 2560 760 0 1 {name=l99d sig_type=std_logic lab=n1q}
T {phase 1 after release only: the comparator clock and run2} 2600 770 0 0 0.2 0.2 {}
T {late phase 1, about 27 ns after g2 rises (ck1 and ckc rise with g2): DAC selects and chopper clock} 3000 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3100 -250 0 0 {name=R4 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3100 -220 0 0 {name=l100 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 3100 -280 0 0 {name=l101 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 3080 -250 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 -140 0 0 {name=C4 W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3100 -170 0 0 {name=l103 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 3100 -110 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_stdcells/inv_1.sym} 3100 -30 0 0 {name=x_l1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3060 -30 0 0 {name=l105 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 3140 -30 0 1 {name=l106 sig_type=std_logic lab=la}
C {sky130_stdcells/inv_1.sym} 3100 80 0 0 {name=x_l2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3060 80 0 0 {name=l107 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 3140 80 0 1 {name=l108 sig_type=std_logic lab=lb}
C {sky130_stdcells/inv_1.sym} 3100 190 0 0 {name=x_l3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3060 190 0 0 {name=l109 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 3140 190 0 1 {name=l110 sig_type=std_logic lab=late}
C {sky130_stdcells/and2_1.sym} 3100 300 0 0 {name=x_lp1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3040 280 0 0 {name=l111 sig_type=std_logic lab=ck1d}
C {devices/lab_pin.sym} 3040 320 0 0 {name=l112 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 3160 300 0 1 {name=l113 sig_type=std_logic lab=lp1}
C {sky130_stdcells/mux2_1.sym} 3100 410 0 0 {name=x_da VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3060 390 0 0 {name=l114 sig_type=std_logic lab=ck2d}
C {devices/lab_pin.sym} 3060 430 0 0 {name=l115 sig_type=std_logic lab=lp1}
C {devices/lab_pin.sym} 3060 470 0 0 {name=l116 sig_type=std_logic lab=BIT}
C {devices/lab_pin.sym} 3140 410 0 1 {name=l117 sig_type=std_logic lab=da}
C {sky130_stdcells/mux2_1.sym} 3100 550 0 0 {name=x_db VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3060 530 0 0 {name=l118 sig_type=std_logic lab=lp1}
C {devices/lab_pin.sym} 3060 570 0 0 {name=l119 sig_type=std_logic lab=ck2d}
C {devices/lab_pin.sym} 3060 610 0 0 {name=l120 sig_type=std_logic lab=BIT}
C {devices/lab_pin.sym} 3140 550 0 1 {name=l121 sig_type=std_logic lab=db}
T {chopper: toggles on late; break-before-make through the RC copies f1, f2} 3600 -340 0 0 0.3 0.3 {}
C {flop.sym} 3700 -250 0 0 {name=x_chq}
C {devices/lab_pin.sym} 3670 -290 0 0 {name=l122 sig_type=std_logic lab=dq}
C {devices/lab_pin.sym} 3670 -270 0 0 {name=l123 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 3670 -250 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3670 -230 0 0 {name=l125 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3670 -210 0 0 {name=l125a sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3730 -290 0 1 {name=l125b sig_type=std_logic lab=cq}
C {devices/lab_pin.sym} 3730 -270 0 1 {name=l125c sig_type=std_logic lab=cqs}
C {devices/lab_pin.sym} 3730 -250 0 1 {name=l125d sig_type=std_logic lab=VDD}
T {flip-flop of own devices whose keepers cannot cross half the supply within one 10 ns step (flop.sch); the kit flip-flop here was flipped by the simulator} 3600 -420 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 3900 -140 0 0 {name=x_dq VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3860 -140 0 0 {name=ldq0 sig_type=std_logic lab=cq}
C {devices/lab_pin.sym} 3940 -140 0 1 {name=ldq1 sig_type=std_logic lab=dq}
T {toggle input of its own: as late falls, the master's capacitor meets the opposite level on d, and on ch2 that charge raised the chopper line to 0.2 V} 3800 -200 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 3700 -140 0 0 {name=x_chqb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3660 -140 0 0 {name=l126 sig_type=std_logic lab=cq}
C {devices/lab_pin.sym} 3740 -140 0 1 {name=l127 sig_type=std_logic lab=cqb}
C {sky130_stdcells/nor2_1.sym} 3700 -30 0 0 {name=x_ch1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3640 -50 0 0 {name=l128 sig_type=std_logic lab=cqb}
C {devices/lab_pin.sym} 3640 -10 0 0 {name=l129 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 3760 -30 0 1 {name=l130 sig_type=std_logic lab=ch1}
C {sky130_stdcells/nor2_1.sym} 3700 80 0 0 {name=x_ch2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3640 60 0 0 {name=l131 sig_type=std_logic lab=cq}
C {devices/lab_pin.sym} 3640 100 0 0 {name=l132 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 3760 80 0 1 {name=l133 sig_type=std_logic lab=ch2}
C {sky130_fd_pr/res_high_po_0p35.sym} 3700 190 0 0 {name=R5 L=28 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3700 220 0 0 {name=l134 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 3700 160 0 0 {name=l135 sig_type=std_logic lab=ch1}
C {devices/lab_pin.sym} 3680 190 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 300 0 0 {name=C5 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3700 270 0 0 {name=l137 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 3700 330 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3700 410 0 0 {name=R6 L=28 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3700 440 0 0 {name=l139 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 3700 380 0 0 {name=l140 sig_type=std_logic lab=ch2}
C {devices/lab_pin.sym} 3680 410 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 520 0 0 {name=C6 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3700 490 0 0 {name=l142 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 3700 550 0 0 {name=l143 sig_type=std_logic lab=VSS}
