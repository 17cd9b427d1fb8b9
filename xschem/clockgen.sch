v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clockgen: two-phase clock, chopper and DAC select generator of chopmod, of own devices (second revision: delays from chains of plain long-channel inverters)} 0 -500 0 0 0.6 0.6 {}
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
C {devices/iopin.sym} -400 -150 0 0 {name=p16 lab=VDD}
C {devices/iopin.sym} -400 -120 0 0 {name=p17 lab=VSS}
T {input: the clock is gated at the pin while EN is low; rbb (EN and READY not both high) clears} 0 -400 0 0 0.3 0.3 {}
C {nand2.sym} 0 -300 0 0 {name=x_rbb}
C {devices/lab_pin.sym} -30 -340 0 0 {name=l1 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -30 -320 0 0 {name=l2 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} -30 -260 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 30 -340 0 1 {name=l4 sig_type=std_logic lab=rbb}
C {devices/lab_pin.sym} 30 -300 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {inv.sym} 0 -160 0 0 {name=x_rb}
C {devices/lab_pin.sym} -30 -200 0 0 {name=l6 sig_type=std_logic lab=rbb}
C {devices/lab_pin.sym} -30 -120 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 30 -200 0 1 {name=l8 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 30 -160 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {nand2.sym} 0 -20 0 0 {name=x_gate}
C {devices/lab_pin.sym} -30 -60 0 0 {name=l10 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -30 -40 0 0 {name=l11 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -30 20 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 30 -60 0 1 {name=l13 sig_type=std_logic lab=gclkb}
C {devices/lab_pin.sym} 30 -20 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {gclkb drives the run2 flip-flop, n2 and the g0 driver} 70 -60 0 0 0.2 0.2 {}
C {drv.sym} 0 120 0 0 {name=x_g0}
C {devices/lab_pin.sym} -30 80 0 0 {name=l15 sig_type=std_logic lab=gclkb}
C {devices/lab_pin.sym} -30 160 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 30 80 0 1 {name=l17 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 30 120 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {g0 clocks three flip-flops and starts the delay chain} 70 80 0 0 0.2 0.2 {}
T {synchroniser and reset counter of own flip-flops (flop.sch), cleared by rb at their slaves (their clock g0 is low in sleep), Gray 00 01 11 10: q3 rises at the third edge; CLR at an edge returns to 11. Every flip-flop input comes from a driver, which writes the 72 fF master node within the 2 ns edge} 600 -400 0 0 0.3 0.3 {}
C {nor2.sym} 600 -300 0 0 {name=x_d0x}
C {devices/lab_pin.sym} 570 -340 0 0 {name=l19 sig_type=std_logic lab=CLR}
C {devices/lab_pin.sym} 570 -320 0 0 {name=l20 sig_type=std_logic lab=b1s}
C {devices/lab_pin.sym} 570 -260 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 630 -340 0 1 {name=l22 sig_type=std_logic lab=d0b}
C {devices/lab_pin.sym} 630 -300 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {drv.sym} 600 -160 0 0 {name=x_d0}
C {devices/lab_pin.sym} 570 -200 0 0 {name=l24 sig_type=std_logic lab=d0b}
C {devices/lab_pin.sym} 570 -120 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 630 -200 0 1 {name=l26 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 630 -160 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {d0 = CLR or not b1} 670 -200 0 0 0.2 0.2 {}
C {flop.sym} 600 -20 0 0 {name=x_b0}
C {devices/lab_pin.sym} 570 -60 0 0 {name=l28 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 570 -40 0 0 {name=l29 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 570 -20 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 0 0 0 {name=l31 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 570 20 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 630 -60 0 1 {name=l33 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 630 -40 0 1 {name=l34 sig_type=std_logic lab=b0s}
C {devices/lab_pin.sym} 630 -20 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {nor2.sym} 600 120 0 0 {name=x_d1x}
C {devices/lab_pin.sym} 570 80 0 0 {name=l36 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 570 100 0 0 {name=l37 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 570 160 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 630 80 0 1 {name=l39 sig_type=std_logic lab=d1b}
C {devices/lab_pin.sym} 630 120 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {drv.sym} 600 260 0 0 {name=x_d1}
C {devices/lab_pin.sym} 570 220 0 0 {name=l41 sig_type=std_logic lab=d1b}
C {devices/lab_pin.sym} 570 300 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 630 220 0 1 {name=l43 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 630 260 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {d1 = b0 or b1} 670 220 0 0 0.2 0.2 {}
C {flop.sym} 600 400 0 0 {name=x_b1}
C {devices/lab_pin.sym} 570 360 0 0 {name=l45 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 570 380 0 0 {name=l46 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 570 400 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 420 0 0 {name=l48 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 570 440 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 630 360 0 1 {name=l50 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 630 380 0 1 {name=l51 sig_type=std_logic lab=b1s}
C {devices/lab_pin.sym} 630 400 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {nand2.sym} 600 540 0 0 {name=x_q3x}
C {devices/lab_pin.sym} 570 500 0 0 {name=l53 sig_type=std_logic lab=b0s}
C {devices/lab_pin.sym} 570 520 0 0 {name=l54 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 570 580 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 630 500 0 1 {name=l56 sig_type=std_logic lab=q3b}
C {devices/lab_pin.sym} 630 540 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {drv.sym} 600 680 0 0 {name=x_q3}
C {devices/lab_pin.sym} 570 640 0 0 {name=l58 sig_type=std_logic lab=q3b}
C {devices/lab_pin.sym} 570 720 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 630 640 0 1 {name=l60 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 630 680 0 1 {name=l61 sig_type=std_logic lab=VDD}
T {q3 = b1 and not b0} 670 640 0 0 0.2 0.2 {}
C {drv.sym} 600 820 0 0 {name=x_rst}
C {devices/lab_pin.sym} 570 780 0 0 {name=l62 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 570 860 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 630 780 0 1 {name=l64 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 630 820 0 1 {name=l65 sig_type=std_logic lab=VDD}
T {rst drives the reset switches of both integrators} 670 780 0 0 0.2 0.2 {}
T {run2 (phase 2 allowed): q3 taken at the CLK fall, so it holds through phase 2 and its end; RUN: q3 taken at the next CLK rise, then held by its own output} 1200 -400 0 0 0.3 0.3 {}
C {flop.sym} 1200 -300 0 0 {name=x_run2}
C {devices/lab_pin.sym} 1170 -340 0 0 {name=l66 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1170 -320 0 0 {name=l67 sig_type=std_logic lab=gclkb}
C {devices/lab_pin.sym} 1170 -300 0 0 {name=l68 sig_type=std_logic lab=rbb}
C {devices/lab_pin.sym} 1170 -280 0 0 {name=l69 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1170 -260 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1230 -340 0 1 {name=l71 sig_type=std_logic lab=run2}
C {devices/lab_pin.sym} 1230 -320 0 1 {name=l72 sig_type=std_logic lab=run2s}
C {devices/lab_pin.sym} 1230 -300 0 1 {name=l73 sig_type=std_logic lab=VDD}
T {run2 clears its master too (rbb), because its clock, gclkb, is high in sleep} 1270 -340 0 0 0.2 0.2 {}
C {nor2.sym} 1200 -160 0 0 {name=x_runx}
C {devices/lab_pin.sym} 1170 -200 0 0 {name=l74 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1170 -180 0 0 {name=l75 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 1170 -120 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1230 -200 0 1 {name=l77 sig_type=std_logic lab=runb}
C {devices/lab_pin.sym} 1230 -160 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {drv.sym} 1200 -20 0 0 {name=x_runin}
C {devices/lab_pin.sym} 1170 -60 0 0 {name=l79 sig_type=std_logic lab=runb}
C {devices/lab_pin.sym} 1170 20 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1230 -60 0 1 {name=l81 sig_type=std_logic lab=runin}
C {devices/lab_pin.sym} 1230 -20 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {runin = q3 or RUN} 1270 -60 0 0 0.2 0.2 {}
C {flop.sym} 1200 120 0 0 {name=x_run}
C {devices/lab_pin.sym} 1170 80 0 0 {name=l83 sig_type=std_logic lab=runin}
C {devices/lab_pin.sym} 1170 100 0 0 {name=l84 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 1170 120 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1170 140 0 0 {name=l86 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1170 160 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1230 80 0 1 {name=l88 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 1230 100 0 1 {name=l89 sig_type=std_logic lab=runs}
C {devices/lab_pin.sym} 1230 120 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {flip-flops of own devices whose keepers cannot cross half the supply within one 10 ns step (flop.sch)} 1200 200 0 0 0.2 0.2 {}
T {delay chains of dly stages (about 0.5 ns each at ff_cold, 0.67 ns at ff_hot, 1 ns at ss_cold); these long devices are fastest at ff_cold, where the gap and skew are smallest} 1800 -400 0 0 0.3 0.3 {}
C {dly.sym} 1800 -300 0 0 {name=x_d1_0}
C {devices/lab_pin.sym} 1770 -340 0 0 {name=l91 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 1770 -260 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1830 -340 0 1 {name=l93 sig_type=std_logic lab=g0_1}
C {devices/lab_pin.sym} 1830 -300 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {g0 to g1, 4 stages: ck2 ahead of ck2d and ck1 ahead of ck1d (skew) by 2.18 ns at ff_cold, against 2 (clockgen bench)} 1870 -340 0 0 0.2 0.2 {}
C {dly.sym} 1800 -160 0 0 {name=x_d1_1}
C {devices/lab_pin.sym} 1770 -200 0 0 {name=l95 sig_type=std_logic lab=g0_1}
C {devices/lab_pin.sym} 1770 -120 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1830 -200 0 1 {name=l97 sig_type=std_logic lab=g0_2}
C {devices/lab_pin.sym} 1830 -160 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {dly.sym} 1800 -20 0 0 {name=x_d1_2}
C {devices/lab_pin.sym} 1770 -60 0 0 {name=l99 sig_type=std_logic lab=g0_2}
C {devices/lab_pin.sym} 1770 20 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1830 -60 0 1 {name=l101 sig_type=std_logic lab=g0_3}
C {devices/lab_pin.sym} 1830 -20 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {dly.sym} 1800 120 0 0 {name=x_d1_3}
C {devices/lab_pin.sym} 1770 80 0 0 {name=l103 sig_type=std_logic lab=g0_3}
C {devices/lab_pin.sym} 1770 160 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1830 80 0 1 {name=l105 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1830 120 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {dly.sym} 1800 260 0 0 {name=x_d2_0}
C {devices/lab_pin.sym} 1770 220 0 0 {name=l107 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1770 300 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1830 220 0 1 {name=l109 sig_type=std_logic lab=g1_1}
C {devices/lab_pin.sym} 1830 260 0 1 {name=l110 sig_type=std_logic lab=VDD}
T {g1 to g2, 8 stages: the gap between the phases, 3.80 ns at ff_cold, against 3 (clockgen bench)} 1870 220 0 0 0.2 0.2 {}
C {dly.sym} 1800 400 0 0 {name=x_d2_1}
C {devices/lab_pin.sym} 1770 360 0 0 {name=l111 sig_type=std_logic lab=g1_1}
C {devices/lab_pin.sym} 1770 440 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1830 360 0 1 {name=l113 sig_type=std_logic lab=g1_2}
C {devices/lab_pin.sym} 1830 400 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {dly.sym} 1800 540 0 0 {name=x_d2_2}
C {devices/lab_pin.sym} 1770 500 0 0 {name=l115 sig_type=std_logic lab=g1_2}
C {devices/lab_pin.sym} 1770 580 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1830 500 0 1 {name=l117 sig_type=std_logic lab=g1_3}
C {devices/lab_pin.sym} 1830 540 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {dly.sym} 1800 680 0 0 {name=x_d2_3}
C {devices/lab_pin.sym} 1770 640 0 0 {name=l119 sig_type=std_logic lab=g1_3}
C {devices/lab_pin.sym} 1770 720 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1830 640 0 1 {name=l121 sig_type=std_logic lab=g1_4}
C {devices/lab_pin.sym} 1830 680 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {dly.sym} 1800 820 0 0 {name=x_d2_4}
C {devices/lab_pin.sym} 1770 780 0 0 {name=l123 sig_type=std_logic lab=g1_4}
C {devices/lab_pin.sym} 1770 860 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1830 780 0 1 {name=l125 sig_type=std_logic lab=g1_5}
C {devices/lab_pin.sym} 1830 820 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {dly.sym} 1800 960 0 0 {name=x_d2_5}
C {devices/lab_pin.sym} 1770 920 0 0 {name=l127 sig_type=std_logic lab=g1_5}
C {devices/lab_pin.sym} 1770 1000 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1830 920 0 1 {name=l129 sig_type=std_logic lab=g1_6}
C {devices/lab_pin.sym} 1830 960 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {dly.sym} 1800 1100 0 0 {name=x_d2_6}
C {devices/lab_pin.sym} 1770 1060 0 0 {name=l131 sig_type=std_logic lab=g1_6}
C {devices/lab_pin.sym} 1770 1140 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1830 1060 0 1 {name=l133 sig_type=std_logic lab=g1_7}
C {devices/lab_pin.sym} 1830 1100 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {dly.sym} 1800 1240 0 0 {name=x_d2_7}
C {devices/lab_pin.sym} 1770 1200 0 0 {name=l135 sig_type=std_logic lab=g1_7}
C {devices/lab_pin.sym} 1770 1280 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1830 1200 0 1 {name=l137 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1830 1240 0 1 {name=l138 sig_type=std_logic lab=VDD}
T {delay chains, continued: g2 to g3, 14 stages, with the comparator pulse, the chopper clock and the input-side closing in that order} 2400 -400 0 0 0.3 0.3 {}
C {dly.sym} 2400 -300 0 0 {name=x_d3_0}
C {devices/lab_pin.sym} 2370 -340 0 0 {name=l139 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 2370 -260 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2430 -340 0 1 {name=l141 sig_type=std_logic lab=g2_1}
C {devices/lab_pin.sym} 2430 -300 0 1 {name=l142 sig_type=std_logic lab=VDD}
T {ckc ends when g2_5 falls, five stages after g2: a pulse of about 2.5 ns at ff_cold, where the comparator resolves 1 mV in 0.72 ns, and 5.5 ns at ss_cold, where it takes 2.2 ns} 2470 -340 0 0 0.2 0.2 {}
C {dly.sym} 2400 -160 0 0 {name=x_d3_1}
C {devices/lab_pin.sym} 2370 -200 0 0 {name=l143 sig_type=std_logic lab=g2_1}
C {devices/lab_pin.sym} 2370 -120 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2430 -200 0 1 {name=l145 sig_type=std_logic lab=g2_2}
C {devices/lab_pin.sym} 2430 -160 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {dly.sym} 2400 -20 0 0 {name=x_d3_2}
C {devices/lab_pin.sym} 2370 -60 0 0 {name=l147 sig_type=std_logic lab=g2_2}
C {devices/lab_pin.sym} 2370 20 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2430 -60 0 1 {name=l149 sig_type=std_logic lab=g2_3}
C {devices/lab_pin.sym} 2430 -20 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {dly.sym} 2400 120 0 0 {name=x_d3_3}
C {devices/lab_pin.sym} 2370 80 0 0 {name=l151 sig_type=std_logic lab=g2_3}
C {devices/lab_pin.sym} 2370 160 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2430 80 0 1 {name=l153 sig_type=std_logic lab=g2_4}
C {devices/lab_pin.sym} 2430 120 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {dly.sym} 2400 260 0 0 {name=x_d3_4}
C {devices/lab_pin.sym} 2370 220 0 0 {name=l155 sig_type=std_logic lab=g2_4}
C {devices/lab_pin.sym} 2370 300 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2430 220 0 1 {name=l157 sig_type=std_logic lab=g2_5}
C {devices/lab_pin.sym} 2430 260 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {dly.sym} 2400 400 0 0 {name=x_d3_5}
C {devices/lab_pin.sym} 2370 360 0 0 {name=l159 sig_type=std_logic lab=g2_5}
C {devices/lab_pin.sym} 2370 440 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2430 360 0 1 {name=l161 sig_type=std_logic lab=g2_6}
C {devices/lab_pin.sym} 2430 400 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {dly.sym} 2400 540 0 0 {name=x_d3_6}
C {devices/lab_pin.sym} 2370 500 0 0 {name=l163 sig_type=std_logic lab=g2_6}
C {devices/lab_pin.sym} 2370 580 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2430 500 0 1 {name=l165 sig_type=std_logic lab=g2_7}
C {devices/lab_pin.sym} 2430 540 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {dly.sym} 2400 680 0 0 {name=x_d3_7}
C {devices/lab_pin.sym} 2370 640 0 0 {name=l167 sig_type=std_logic lab=g2_7}
C {devices/lab_pin.sym} 2370 720 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2430 640 0 1 {name=l169 sig_type=std_logic lab=g2_8}
C {devices/lab_pin.sym} 2430 680 0 1 {name=l170 sig_type=std_logic lab=VDD}
T {late (the chopper clock) rises from g2_8, three stages after the comparator pulse ends, so the SR latch holds BIT before x2 moves} 2470 640 0 0 0.2 0.2 {}
C {dly.sym} 2400 820 0 0 {name=x_d3_8}
C {devices/lab_pin.sym} 2370 780 0 0 {name=l171 sig_type=std_logic lab=g2_8}
C {devices/lab_pin.sym} 2370 860 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2430 780 0 1 {name=l173 sig_type=std_logic lab=g2_9}
C {devices/lab_pin.sym} 2430 820 0 1 {name=l174 sig_type=std_logic lab=VDD}
C {dly.sym} 2400 960 0 0 {name=x_d3_9}
C {devices/lab_pin.sym} 2370 920 0 0 {name=l175 sig_type=std_logic lab=g2_9}
C {devices/lab_pin.sym} 2370 1000 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2430 920 0 1 {name=l177 sig_type=std_logic lab=g2_10}
C {devices/lab_pin.sym} 2430 960 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {dly.sym} 2400 1100 0 0 {name=x_d3_10}
C {devices/lab_pin.sym} 2370 1060 0 0 {name=l179 sig_type=std_logic lab=g2_10}
C {devices/lab_pin.sym} 2370 1140 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2430 1060 0 1 {name=l181 sig_type=std_logic lab=g2_11}
C {devices/lab_pin.sym} 2430 1100 0 1 {name=l182 sig_type=std_logic lab=VDD}
C {dly.sym} 2400 1240 0 0 {name=x_d3_11}
C {devices/lab_pin.sym} 2370 1200 0 0 {name=l183 sig_type=std_logic lab=g2_11}
C {devices/lab_pin.sym} 2370 1280 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2430 1200 0 1 {name=l185 sig_type=std_logic lab=g2_12}
C {devices/lab_pin.sym} 2430 1240 0 1 {name=l186 sig_type=std_logic lab=VDD}
C {dly.sym} 2400 1380 0 0 {name=x_d3_12}
C {devices/lab_pin.sym} 2370 1340 0 0 {name=l187 sig_type=std_logic lab=g2_12}
C {devices/lab_pin.sym} 2370 1420 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2430 1340 0 1 {name=l189 sig_type=std_logic lab=g2_13}
C {devices/lab_pin.sym} 2430 1380 0 1 {name=l190 sig_type=std_logic lab=VDD}
C {dly.sym} 2400 1520 0 0 {name=x_d3_13}
C {devices/lab_pin.sym} 2370 1480 0 0 {name=l191 sig_type=std_logic lab=g2_13}
C {devices/lab_pin.sym} 2370 1560 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2430 1480 0 1 {name=l193 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 2430 1520 0 1 {name=l194 sig_type=std_logic lab=VDD}
T {g3 (ck1d rising) comes six stages after late, once the choppers have swapped: a chopper swap while OTA1 still recovers from the load that ck1d puts on x1 (the second integrator sampling it) took 0.7% of x1 a cycle in a conversion at tt, with late 4 stages after g3 (scratch cut runs)} 2470 1480 0 0 0.2 0.2 {}
C {inv.sym} 2400 1660 0 0 {name=x_lateb}
C {devices/lab_pin.sym} 2370 1620 0 0 {name=l195 sig_type=std_logic lab=g2_8}
C {devices/lab_pin.sym} 2370 1700 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2430 1620 0 1 {name=l197 sig_type=std_logic lab=lateb}
C {devices/lab_pin.sym} 2430 1660 0 1 {name=l198 sig_type=std_logic lab=VDD}
T {a light load on the tap: a driver there gave g2_7 an edge of 1.83 ns at ss_cold} 2470 1620 0 0 0.2 0.2 {}
C {drv.sym} 2400 1800 0 0 {name=x_late}
C {devices/lab_pin.sym} 2370 1760 0 0 {name=l199 sig_type=std_logic lab=lateb}
C {devices/lab_pin.sym} 2370 1840 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2430 1760 0 1 {name=l201 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 2430 1800 0 1 {name=l202 sig_type=std_logic lab=VDD}
T {late clocks the chopper flip-flop, a load no dly stage may carry within a 2 ns edge} 2470 1760 0 0 0.2 0.2 {}
C {inv.sym} 2400 1940 0 0 {name=x_g1b}
C {devices/lab_pin.sym} 2370 1900 0 0 {name=l203 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 2370 1980 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2430 1900 0 1 {name=l205 sig_type=std_logic lab=g1b}
C {devices/lab_pin.sym} 2430 1940 0 1 {name=l206 sig_type=std_logic lab=VDD}
C {inv.sym} 2400 2080 0 0 {name=x_g2b}
C {devices/lab_pin.sym} 2370 2040 0 0 {name=l207 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 2370 2120 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2430 2040 0 1 {name=l209 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 2430 2080 0 1 {name=l210 sig_type=std_logic lab=VDD}
C {inv.sym} 2400 2220 0 0 {name=x_g3b}
C {devices/lab_pin.sym} 2370 2180 0 0 {name=l211 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 2370 2260 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2430 2180 0 1 {name=l213 sig_type=std_logic lab=g3b}
C {devices/lab_pin.sym} 2430 2220 0 1 {name=l214 sig_type=std_logic lab=VDD}
T {phases: ck1 = g0.g2.rb, ck1d = g1.g3.rb, ckc = ck1.q3 until g2_5 falls, ck2 = !g0.!g2.run2, ck2d = !g1.!g3.run2} 3000 -400 0 0 0.3 0.3 {}
C {nand3.sym} 3000 -300 0 0 {name=x_n1}
C {devices/lab_pin.sym} 2970 -340 0 0 {name=l215 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 2970 -320 0 0 {name=l216 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 2970 -300 0 0 {name=l217 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 2970 -260 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3030 -340 0 1 {name=l219 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 3030 -300 0 1 {name=l220 sig_type=std_logic lab=VDD}
T {rb, not q3: phase 1 runs through the reset count, so cs and cr sit at their phase-1 charge when rst releases} 3070 -340 0 0 0.2 0.2 {}
C {drv.sym} 3000 -160 0 0 {name=x_ck1}
C {devices/lab_pin.sym} 2970 -200 0 0 {name=l221 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2970 -120 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3030 -200 0 1 {name=l223 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} 3030 -160 0 1 {name=l224 sig_type=std_logic lab=VDD}
C {nand3.sym} 3000 -20 0 0 {name=x_n1d}
C {devices/lab_pin.sym} 2970 -60 0 0 {name=l225 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 2970 -40 0 0 {name=l226 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 2970 -20 0 0 {name=l227 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 2970 20 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3030 -60 0 1 {name=l229 sig_type=std_logic lab=n1d}
C {devices/lab_pin.sym} 3030 -20 0 1 {name=l230 sig_type=std_logic lab=VDD}
T {rb as for n1} 3070 -60 0 0 0.2 0.2 {}
C {drv.sym} 3000 120 0 0 {name=x_ck1d}
C {devices/lab_pin.sym} 2970 80 0 0 {name=l231 sig_type=std_logic lab=n1d}
C {devices/lab_pin.sym} 2970 160 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3030 80 0 1 {name=l233 sig_type=std_logic lab=ck1d}
C {devices/lab_pin.sym} 3030 120 0 1 {name=l234 sig_type=std_logic lab=VDD}
C {nand3.sym} 3000 260 0 0 {name=x_nc}
C {devices/lab_pin.sym} 2970 220 0 0 {name=l235 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} 2970 240 0 0 {name=l236 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 2970 260 0 0 {name=l237 sig_type=std_logic lab=g2_5}
C {devices/lab_pin.sym} 2970 300 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3030 220 0 1 {name=l239 sig_type=std_logic lab=ncb}
C {devices/lab_pin.sym} 3030 260 0 1 {name=l240 sig_type=std_logic lab=VDD}
T {phase 1 after release only, and only until g2_5 falls, so the SR latch holds BIT before the chopper swaps} 3070 220 0 0 0.2 0.2 {}
C {drv.sym} 3000 400 0 0 {name=x_ckc}
C {devices/lab_pin.sym} 2970 360 0 0 {name=l241 sig_type=std_logic lab=ncb}
C {devices/lab_pin.sym} 2970 440 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3030 360 0 1 {name=l243 sig_type=std_logic lab=ckc}
C {devices/lab_pin.sym} 3030 400 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {nand3.sym} 3000 540 0 0 {name=x_n2}
C {devices/lab_pin.sym} 2970 500 0 0 {name=l245 sig_type=std_logic lab=gclkb}
C {devices/lab_pin.sym} 2970 520 0 0 {name=l246 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 2970 540 0 0 {name=l247 sig_type=std_logic lab=run2}
C {devices/lab_pin.sym} 2970 580 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3030 500 0 1 {name=l249 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 3030 540 0 1 {name=l250 sig_type=std_logic lab=VDD}
C {drv.sym} 3000 680 0 0 {name=x_ck2}
C {devices/lab_pin.sym} 2970 640 0 0 {name=l251 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2970 720 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3030 640 0 1 {name=l253 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} 3030 680 0 1 {name=l254 sig_type=std_logic lab=VDD}
C {nand3.sym} 3000 820 0 0 {name=x_n2d}
C {devices/lab_pin.sym} 2970 780 0 0 {name=l255 sig_type=std_logic lab=g1b}
C {devices/lab_pin.sym} 2970 800 0 0 {name=l256 sig_type=std_logic lab=g3b}
C {devices/lab_pin.sym} 2970 820 0 0 {name=l257 sig_type=std_logic lab=run2}
C {devices/lab_pin.sym} 2970 860 0 0 {name=l258 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3030 780 0 1 {name=l259 sig_type=std_logic lab=n2d}
C {devices/lab_pin.sym} 3030 820 0 1 {name=l260 sig_type=std_logic lab=VDD}
C {drv.sym} 3000 960 0 0 {name=x_ck2d}
C {devices/lab_pin.sym} 2970 920 0 0 {name=l261 sig_type=std_logic lab=n2d}
C {devices/lab_pin.sym} 2970 1000 0 0 {name=l262 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3030 920 0 1 {name=l263 sig_type=std_logic lab=ck2d}
C {devices/lab_pin.sym} 3030 960 0 1 {name=l264 sig_type=std_logic lab=VDD}
T {DAC selects: BIT high selects da in late phase 1 (with ck1d, which rises after late and the chopper swap) and db in phase 2 (ck2d); BIT low the reverse} 3600 -400 0 0 0.3 0.3 {}
C {inv.sym} 3600 -300 0 0 {name=x_bitb}
C {devices/lab_pin.sym} 3570 -340 0 0 {name=l265 sig_type=std_logic lab=BIT}
C {devices/lab_pin.sym} 3570 -260 0 0 {name=l266 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3630 -340 0 1 {name=l267 sig_type=std_logic lab=bitb}
C {devices/lab_pin.sym} 3630 -300 0 1 {name=l268 sig_type=std_logic lab=VDD}
C {mux.sym} 3600 -160 0 0 {name=x_da}
C {devices/lab_pin.sym} 3570 -200 0 0 {name=l269 sig_type=std_logic lab=BIT}
C {devices/lab_pin.sym} 3570 -180 0 0 {name=l270 sig_type=std_logic lab=bitb}
C {devices/lab_pin.sym} 3570 -160 0 0 {name=l271 sig_type=std_logic lab=n2d}
C {devices/lab_pin.sym} 3570 -140 0 0 {name=l272 sig_type=std_logic lab=n1d}
C {devices/lab_pin.sym} 3570 -120 0 0 {name=l273 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3630 -200 0 1 {name=l274 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 3630 -160 0 1 {name=l275 sig_type=std_logic lab=VDD}
T {da = ck1d while BIT is high, ck2d while it is low} 3670 -200 0 0 0.2 0.2 {}
C {mux.sym} 3600 -20 0 0 {name=x_db}
C {devices/lab_pin.sym} 3570 -60 0 0 {name=l276 sig_type=std_logic lab=BIT}
C {devices/lab_pin.sym} 3570 -40 0 0 {name=l277 sig_type=std_logic lab=bitb}
C {devices/lab_pin.sym} 3570 -20 0 0 {name=l278 sig_type=std_logic lab=n1d}
C {devices/lab_pin.sym} 3570 0 0 0 {name=l279 sig_type=std_logic lab=n2d}
C {devices/lab_pin.sym} 3570 20 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3630 -60 0 1 {name=l281 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 3630 -20 0 1 {name=l282 sig_type=std_logic lab=VDD}
T {db = ck2d while BIT is high, ck1d while it is low} 3670 -60 0 0 0.2 0.2 {}
T {chopper: toggles on late; break-before-make through three delay stages from each line to the other} 4200 -400 0 0 0.3 0.3 {}
C {flop.sym} 4200 -300 0 0 {name=x_chq}
C {devices/lab_pin.sym} 4170 -340 0 0 {name=l283 sig_type=std_logic lab=dq}
C {devices/lab_pin.sym} 4170 -320 0 0 {name=l284 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 4170 -300 0 0 {name=l285 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4170 -280 0 0 {name=l286 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 4170 -260 0 0 {name=l287 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4230 -340 0 1 {name=l288 sig_type=std_logic lab=cq}
C {devices/lab_pin.sym} 4230 -320 0 1 {name=l289 sig_type=std_logic lab=cqs}
C {devices/lab_pin.sym} 4230 -300 0 1 {name=l290 sig_type=std_logic lab=VDD}
T {cleared by EN: ch2 on in sleep} 4270 -340 0 0 0.2 0.2 {}
C {drv.sym} 4200 -160 0 0 {name=x_dq}
C {devices/lab_pin.sym} 4170 -200 0 0 {name=l291 sig_type=std_logic lab=cq}
C {devices/lab_pin.sym} 4170 -120 0 0 {name=l292 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4230 -200 0 1 {name=l293 sig_type=std_logic lab=dq}
C {devices/lab_pin.sym} 4230 -160 0 1 {name=l294 sig_type=std_logic lab=VDD}
T {toggle input of its own: on the flip-flop output ch2 took the master charge as late fell, raising the chopper line to 0.2 V (first design)} 4270 -200 0 0 0.2 0.2 {}
C {inv.sym} 4200 -20 0 0 {name=x_cqb}
C {devices/lab_pin.sym} 4170 -60 0 0 {name=l295 sig_type=std_logic lab=cq}
C {devices/lab_pin.sym} 4170 20 0 0 {name=l296 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4230 -60 0 1 {name=l297 sig_type=std_logic lab=cqb}
C {devices/lab_pin.sym} 4230 -20 0 1 {name=l298 sig_type=std_logic lab=VDD}
C {nand2.sym} 4200 120 0 0 {name=x_x1}
C {devices/lab_pin.sym} 4170 80 0 0 {name=l299 sig_type=std_logic lab=cq}
C {devices/lab_pin.sym} 4170 100 0 0 {name=l300 sig_type=std_logic lab=f2b}
C {devices/lab_pin.sym} 4170 160 0 0 {name=l301 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4230 80 0 1 {name=l302 sig_type=std_logic lab=x1b}
C {devices/lab_pin.sym} 4230 120 0 1 {name=l303 sig_type=std_logic lab=VDD}
T {ch1 rises only once f2b shows ch2 low} 4270 80 0 0 0.2 0.2 {}
C {drv.sym} 4200 260 0 0 {name=x_ch1}
C {devices/lab_pin.sym} 4170 220 0 0 {name=l304 sig_type=std_logic lab=x1b}
C {devices/lab_pin.sym} 4170 300 0 0 {name=l305 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4230 220 0 1 {name=l306 sig_type=std_logic lab=ch1}
C {devices/lab_pin.sym} 4230 260 0 1 {name=l307 sig_type=std_logic lab=VDD}
C {nand2.sym} 4200 400 0 0 {name=x_x2}
C {devices/lab_pin.sym} 4170 360 0 0 {name=l308 sig_type=std_logic lab=cqb}
C {devices/lab_pin.sym} 4170 380 0 0 {name=l309 sig_type=std_logic lab=f1b}
C {devices/lab_pin.sym} 4170 440 0 0 {name=l310 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4230 360 0 1 {name=l311 sig_type=std_logic lab=x2b}
C {devices/lab_pin.sym} 4230 400 0 1 {name=l312 sig_type=std_logic lab=VDD}
T {ch2 rises only once f1b shows ch1 low} 4270 360 0 0 0.2 0.2 {}
C {drv.sym} 4200 540 0 0 {name=x_ch2}
C {devices/lab_pin.sym} 4170 500 0 0 {name=l313 sig_type=std_logic lab=x2b}
C {devices/lab_pin.sym} 4170 580 0 0 {name=l314 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4230 500 0 1 {name=l315 sig_type=std_logic lab=ch2}
C {devices/lab_pin.sym} 4230 540 0 1 {name=l316 sig_type=std_logic lab=VDD}
C {dly.sym} 4200 680 0 0 {name=x_f1_0}
C {devices/lab_pin.sym} 4170 640 0 0 {name=l317 sig_type=std_logic lab=ch1}
C {devices/lab_pin.sym} 4170 720 0 0 {name=l318 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4230 640 0 1 {name=l319 sig_type=std_logic lab=f1_1}
C {devices/lab_pin.sym} 4230 680 0 1 {name=l320 sig_type=std_logic lab=VDD}
T {three stages from each line to the other: about 2 ns of break before make at 10% of VDD (one stage left 0.4 ns at tt)} 4270 640 0 0 0.2 0.2 {}
C {dly.sym} 4200 820 0 0 {name=x_f1_1}
C {devices/lab_pin.sym} 4170 780 0 0 {name=l321 sig_type=std_logic lab=f1_1}
C {devices/lab_pin.sym} 4170 860 0 0 {name=l322 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4230 780 0 1 {name=l323 sig_type=std_logic lab=f1_2}
C {devices/lab_pin.sym} 4230 820 0 1 {name=l324 sig_type=std_logic lab=VDD}
C {dly.sym} 4200 960 0 0 {name=x_f1_2}
C {devices/lab_pin.sym} 4170 920 0 0 {name=l325 sig_type=std_logic lab=f1_2}
C {devices/lab_pin.sym} 4170 1000 0 0 {name=l326 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4230 920 0 1 {name=l327 sig_type=std_logic lab=f1b}
C {devices/lab_pin.sym} 4230 960 0 1 {name=l328 sig_type=std_logic lab=VDD}
C {dly.sym} 4200 1100 0 0 {name=x_f2_0}
C {devices/lab_pin.sym} 4170 1060 0 0 {name=l329 sig_type=std_logic lab=ch2}
C {devices/lab_pin.sym} 4170 1140 0 0 {name=l330 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4230 1060 0 1 {name=l331 sig_type=std_logic lab=f2_1}
C {devices/lab_pin.sym} 4230 1100 0 1 {name=l332 sig_type=std_logic lab=VDD}
C {dly.sym} 4200 1240 0 0 {name=x_f2_1}
C {devices/lab_pin.sym} 4170 1200 0 0 {name=l333 sig_type=std_logic lab=f2_1}
C {devices/lab_pin.sym} 4170 1280 0 0 {name=l334 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4230 1200 0 1 {name=l335 sig_type=std_logic lab=f2_2}
C {devices/lab_pin.sym} 4230 1240 0 1 {name=l336 sig_type=std_logic lab=VDD}
C {dly.sym} 4200 1380 0 0 {name=x_f2_2}
C {devices/lab_pin.sym} 4170 1340 0 0 {name=l337 sig_type=std_logic lab=f2_2}
C {devices/lab_pin.sym} 4170 1420 0 0 {name=l338 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4230 1340 0 1 {name=l339 sig_type=std_logic lab=f2b}
C {devices/lab_pin.sym} 4230 1380 0 1 {name=l340 sig_type=std_logic lab=VDD}
