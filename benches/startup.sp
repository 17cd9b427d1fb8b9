bias start-up from the zero-current state, by enable and by supply ramps

.subckt rig vdut vaux en_in rst_in vsrc nd pd vbn vbp vcmi vocm ready
rref vsrc vref 50
cref vref 0 100p
xen en_in 0 0 vaux vaux en sky130_fd_sc_hd__inv_1
xrst rst_in 0 0 vaux vaux rst sky130_fd_sc_hd__inv_1
xdut vref en rst vbn vbnc vbp vbpc vcmi vocm ready vdut 0 bias

* one probe stack a polarity, a unit under its cascode
xnu nmid vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xnc nd vbnc nmid 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xpu pmid vbp vaux vaux sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xpc pd vbpc pmid vaux sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1

* about 1 pF on each bias line
xcn vbn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mf=1 m=1
xcnc vbnc 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mf=1 m=1
xcp vbp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mf=1 m=1
xcpc vbpc 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mf=1 m=1
.ends

vref vsrc 0 {vref}

* enable case: en rises at 1 us, rst falls at 4 us, both back to sleep at 8 us
vdut_e vdut_e 0 {vdd}
vaux_e vaux_e 0 {vdd}
ven_e en_e 0 pulse({vdd} 0 1u 1n 1n 7u 100u)
vrst_e rst_e 0 pulse(0 {vdd} 4u 1n 1n 4u 100u)
vn_e nd_e vaux_e 0
vp_e pd_e 0 0
xe vdut_e vaux_e en_e rst_e vsrc nd_e pd_e vbn_e vbp_e vcmi_e vocm_e ready_e rig

* supply ramp of 1 us from 10 ns, enable high
vdut_f vdut_f 0 pwl(0 0 10n 0 1.01u {vdd})
vaux_f vaux_f 0 pwl(0 0 10n 0 1.01u {vdd})
vn_f nd_f vaux_f 0
vp_f pd_f 0 0
xf vdut_f vaux_f 0 0 vsrc nd_f pd_f vbn_f vbp_f vcmi_f vocm_f ready_f rig

* supply ramp of 1 ms from 10 ns, enable high
vdut_s vdut_s 0 pwl(0 0 10n 0 1.00001m {vdd})
vaux_s vaux_s 0 pwl(0 0 10n 0 1.00001m {vdd})
vn_s nd_s vaux_s 0
vp_s pd_s 0 0
xs vdut_s vaux_s 0 0 vsrc nd_s pd_s vbn_s vbp_s vcmi_s vocm_s ready_s rig

* working current: the same rig forced on at the start, so its own start-up plays no part
vdut_w vdut_w 0 {vdd}
vaux_w vaux_w 0 {vdd}
vrst_w rst_w 0 {vdd}
vn_w nd_w vaux_w 0
vp_w pd_w 0 0
xw vdut_w vaux_w 0 rst_w vsrc nd_w pd_w vbn_w vbp_w vcmi_w vocm_w ready_w rig
.ic v(vbn_w)=0.75 v(vbp_w)={vdd-1.25}

.control
save vdut_e#branch vdut_w#branch vn_e#branch vp_e#branch vn_f#branch vp_f#branch vn_w#branch vp_w#branch vn_s#branch vp_s#branch ready_e vbn_e vbp_e vcmi_e vocm_e xe.nmid xe.pmid xe.vbnc xe.vbpc vdut_e vaux_f vaux_s
tran 1n 10u 0 2n

* working current at this corner
meas tran iwn find vn_w#branch at=9.9u
meas tran iwp find vp_w#branch at=9.9u
let iwn = -iwn
let fail = 1000
let vdd = vdut_e[0]
let half = vdd / 2

* enable case, judged up to 7.99 us
let en_n = abs(-vn_e#branch / iwn - 1)
let en_p = abs(vp_e#branch / iwp - 1)
meas tran en_n_end find en_n at=7.99u
meas tran en_p_end find en_p at=7.99u
let t_en = fail
if en_n_end < 0.1 & en_p_end < 0.1
  meas tran tnl when en_n=0.1 cross=last to=7.99u
  meas tran tpl when en_p=0.1 cross=last to=7.99u
  let t_en = (max(tnl, tpl) - 1e-6) * 1e6
end

* ramp of 1 us, judged from the start of the ramp
let f_n = abs(-vn_f#branch / iwn - 1)
let f_p = abs(vp_f#branch / iwp - 1)
meas tran f_n_end find f_n at=9.99u
meas tran f_p_end find f_p at=9.99u
let t_fast = fail
if f_n_end < 0.1 & f_p_end < 0.1
  meas tran tnf when f_n=0.1 cross=last
  meas tran tpf when f_p=0.1 cross=last
  let t_fast = (max(tnf, tpf) - 10e-9) * 1e6
end

* ready and currents
let t_ready = fail
if vecmax(ready_e) > half
  meas tran trdy when ready_e=$&half rise=1
  let t_ready = (trdy - 1e-6) * 1e6
end
meas tran iddon avg vdut_e#branch from=6u to=7.9u
meas tran iddoff avg vdut_e#branch from=9u to=10u
meas tran vdsn find xe.nmid at=7.9u
meas tran vsdp find xe.pmid at=7.9u
meas tran vcmi find vcmi_e at=7.9u
meas tran vocm find vocm_e at=7.9u
let idd = -iddon * 1e6
let idd_off = -iddoff * 1e6
let in_ua = iwn * 1e6
let ip_ua = iwp * 1e6
let vds_n = vdsn * 1e3
let vsd_p = (vdd - vsdp) * 1e3
let vcmi_mv = vcmi * 1e3
let vocm_mv = vocm * 1e3

* sleep rails after en falls at 8 us
meas tran offn find vbn_e at=9.9u
meas tran offnc find xe.vbnc at=9.9u
meas tran offp find vbp_e at=9.9u
meas tran offpc find xe.vbpc at=9.9u
meas tran offcm find vcmi_e at=9.9u
meas tran offocm find vocm_e at=9.9u
meas tran offrdy find ready_e at=9.9u
let off_dev = max(max(max(abs(offn), abs(offnc)), max(vdd - offp, vdd - offpc)), max(max(offcm, offocm), offrdy)) * 1e3

* ramp of 1 ms with a long tmax, judged from the end of the ramp, because from its start
* the figure would only time the ramp; the supply at which the current came in range is printed too
tran 100n 1.02m 0 500n
let s_n = abs(-vn_s#branch / tran1.iwn - 1)
let s_p = abs(vp_s#branch / tran1.iwp - 1)
meas tran s_n_end find s_n at=1.019m
meas tran s_p_end find s_p at=1.019m
let t_slow = tran1.fail
let v_slow = 0
if s_n_end < 0.1 & s_p_end < 0.1
  meas tran tns when s_n=0.1 cross=last
  meas tran tps when s_p=0.1 cross=last
  let t_slow = max(0, (max(tns, tps) - 1.00001e-3) * 1e6)
  let tin = max(tns, tps)
  meas tran vin find vaux_s at=$&tin
  let v_slow = vin
end

let t_start = max(tran1.t_en, max(tran1.t_fast, t_slow))
echo "t_start_us = $&t_start"
echo "t_en_us = $&tran1.t_en"
echo "t_ramp1u_us = $&tran1.t_fast"
echo "t_ramp1m_us = $&t_slow"
echo "vdd_ramp1m_v = $&v_slow"
echo "ready_us = $&tran1.t_ready"
echo "idd_ua = $&tran1.idd"
echo "idd_off_ua = $&tran1.idd_off"
echo "off_dev_mv = $&tran1.off_dev"
echo "in_ua = $&tran1.in_ua"
echo "ip_ua = $&tran1.ip_ua"
echo "vds_n_mv = $&tran1.vds_n"
echo "vsd_p_mv = $&tran1.vsd_p"
echo "vcmi_mv = $&tran1.vcmi_mv"
echo "vocm_mv = $&tran1.vocm_mv"
.endc
.end
