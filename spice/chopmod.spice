* chopmod: second-order chopped switched-capacitor delta-sigma modulator

.subckt chopmod VDD VSS VREF INP INN CLK EN CLR BIT RUN

xbias VREF EN rst vbn vbnc vbp vbpc VCMI VOCM READY VDD VSS bias
xclk CLK EN CLR READY BIT ck1 ck1d ck2 ck2d ch1 ch2 ckc da db rst RUN VDD VSS clockgen

xint1 INP INN VREF VCMI VOCM x1p x1n vbn vbnc vbp vbpc ck1 ck1d ck2 ck2d ch1 ch2 da db rst VDD VSS integ1
xint2 x1p x1n VREF VCMI VOCM x2p x2n vbn vbnc vbp vbpc ck1 ck1d ck2 ck2d ch1 ch2 da db rst VDD VSS integ2
xcmp x2p x2n ckc BIT bitb VDD VSS comparator

xwires x1p x1n x2p x2n vbn vbnc vbp vbpc VCMI VOCM ck1 ck1d ck2 ck2d ch1 ch2 ckc da db rst VSS wire_loads

.ends
