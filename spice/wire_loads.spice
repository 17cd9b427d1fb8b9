* estimated wiring of the top level, until the layout is extracted
* kept apart from the blocks so that their netlists still match a layout

.subckt wire_loads x1p x1n x2p x2n vbn vbnc vbp vbpc VCMI VOCM ck1 ck1d ck2 ck2d ch1 ch2 ckc da db rst VSS

* integrator outputs, about 150 um of metal 2 each
cw1 x1p VSS 20f
cw2 x1n VSS 20f
cw3 x2p VSS 20f
cw4 x2n VSS 20f

* bias and common-mode lines run to both integrators
cw5 vbn VSS 40f
cw6 vbnc VSS 40f
cw7 vbp VSS 40f
cw8 vbpc VSS 40f
cw9 VCMI VSS 60f
cw10 VOCM VSS 60f

* phase lines span both integrators, about 400 um each
cw11 ck1 VSS 60f
cw12 ck1d VSS 60f
cw13 ck2 VSS 60f
cw14 ck2d VSS 60f
cw15 ch1 VSS 60f
cw16 ch2 VSS 60f
cw17 ckc VSS 20f
cw18 da VSS 60f
cw19 db VSS 60f
cw20 rst VSS 60f

.ends
