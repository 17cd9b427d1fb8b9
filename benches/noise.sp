* noise: in-band input noise estimated from .noise, kT/C and sampled OTA1 shares

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vref vref 0 {vref}
vcm cm 0 dc 0.9 ac 1
vhi hi 0 {vdd}

* phase 2 held: ck2, ck2d and ch1 high, the rest low, through kit buffers
xb1 hi 0 0 vddb vddb high sky130_fd_sc_hd__buf_2
xb2 0 0 0 vddb vddb low sky130_fd_sc_hd__buf_2

* bias and common modes from the bias cell
xbias vref high low vbn vbnc vbp vbpc vcmi vocm ready vdd 0 bias

* sampling network in phase 1: input switch, 2 pF, op-amp-side switch to vcmi
xs1 bs cm high vdd 0 sw_tg
xcs ts bs sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=2 m=2
xs2 ts vcmi high 0 sw_n

* the first integrator in phase 2, from its own leaf cells
xota ip in vcmc vbn vbnc vbp vbpc op on vdd 0 ota1
xchin sp sn ip in high low 0 chop_in
xchout op on outp outn high low vdd 0 chop_out
xcmfb outp outn vcmc vocm vbn high low vdd 0 cmfb
xcip sp outn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=20 m=20
xcin sn outp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=20 m=20
xcsp tp bsp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=2 m=2
xcrp tp brp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=2 m=2
xcsn tn bsn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=2 m=2
xcrn tn brn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=2 m=2
xs2p tp sp high 0 sw_n
xs2n tn sn high 0 sw_n
xs4p bsp cm high vdd 0 sw_tg
xs4n bsn cm high vdd 0 sw_tg
xs5p brp vref high vdd 0 sw_tg
xs6n brn 0 high 0 sw_n
cl1 outp 0 0.6p
cl2 outn 0 0.6p

* operating point only: noiseless inductors close dc loops that the clock closes in the circuit
lfp outn shp 1e9
vsp shp sp 0.45
lfn outp shn 1e9
vsn shn sn 0.45
bserv serv 0 v = v(vbn) + 10*((v(outp)+v(outn))/2 - v(vocm))
lcm serv vcmc 1e9

.control
* phase 1: noise across Cs1 while it samples, integrated over all frequencies
op
noise v(ts,bs) vcm dec 20 1 100g 1
let sampled = onoise_total
set sampled_rms = "$&sampled"

* phase 2: Cs1 keeps the charge across it when ck2 opens, OTA1's wideband noise filtered
* by the switches; noise below the chop frequency is moved out of band by the chopper
op
noise v(tp,bsp) vcm dec 20 1meg 100g 1
let plates = onoise_total
set plates_rms = "$&plates"

* input-referred per cycle, with Cs1 = Cr1 on both sides: the noise across one capacitor
* from each phase; in band over OSR
let ktc = sqrt($sampled_rms^2/128)*1e6
let ota = sqrt($plates_rms^2/128)*1e6
let total = sqrt(ktc^2 + ota^2)
let sampled_uv = $sampled_rms*1e6
let plates_uv = $plates_rms*1e6
echo "sampled_ktc_rms_uv = $&sampled_uv"
echo "phase2_cap_rms_uv = $&plates_uv"
echo "ktc_uv = $&ktc"
echo "ota1_uv = $&ota"
echo "vn_uv = $&total"
.endc
.end
