ctia_limiter block bench
* ============================================================================
* limiter_block.spice     ctia_limiter servo, clamp and off-state checks
* ============================================================================

.param vref=1.1 iblim=100n iphoto=150p iaval=5u vbr=7

* ---------------------------------------------------------------- detector
* Cathode on the bias node, anode on DET. The avalanche branch is armed only
* while TRIG is high, so the clamp case is a one-shot event.
.subckt detector vbias det trig iphoto=150p
Cdet   vbias det 0.5p
Vsense vbias diode 0
Iph    diode det {iphoto}
Bav    diode det I = {iaval}*(1+tanh((v(vbias)-v(det)-{vbr})/0.05))/2*v(trig)
.ends

* ---------------------------------------------------------------- shared sources
Vref   vref_s 0 {vref}
Vtrig0 trig0 0 0
Ven    en_s 0 {vdd}
Vib    vdd_ib 0 {vdd}

* ---------------------------------------------------------------- A: static operation
* Reset for 15 us to start the servo, then 3.0 and 3.3 uA into DET for the
* conductance at IN = VREF.
Vdda   vdd_a 0 {vdd}
Vhva   vhv_s_a 0 {vhv}
Rhva   vhv_s_a vhv_a 1k
Rena   en_s en_a 50
Vrsta  rst_s_a 0 pwl(0 {vdd} 15u {vdd} 15.001u 0)
Rrsta  rst_s_a rst_a 50
Rrefa  vref_s vref_a 1k
Rina   vref_s in_a 1k
Iba    vdd_ib ib_a {iblim}
Xdeta  vhv_a det_a trig0 detector iphoto={iphoto}
Ista   det_a 0 pwl(0 0 40u 0 40.1u -3u 50u -3u 50.1u -3.3u)
Xa     vdd_a 0 vhv_a en_a rst_a vref_a det_a in_a ib_a ctia_limiter

* ---------------------------------------------------------------- B: capacity with DET at 2 V
* 100 ohm on IN keeps IN within 6 mV of VREF at the full current.
Vddb   vdd_b 0 {vdd}
Vhvb   vhv_b 0 {vhv}
Vdetb  det_s_b 0 pwl(0 1.1 30u 1.1 31u 2)
Rdetb  det_s_b det_b 10
Rrstb  rst_s_a rst_b 50
Rrefb  vref_s vref_b 1k
Rinb   vref_s in_b 100
Ibb    vdd_ib ib_b {iblim}
Xb     vdd_b 0 vhv_b en_s rst_b vref_b det_b in_b ib_b ctia_limiter

* ---------------------------------------------------------------- C: clamp and recovery
* IN is tied to VREF through the switch while RST is high and floats
* otherwise, so nothing sinks it once the avalanche starts at 30 us. The
* trigger drops at 92 us and one 2 us reset follows at 95 us.
Vddc   vdd_c 0 {vdd}
Vhvc   vhv_s_c 0 {vhv}
Rhvc   vhv_s_c vhv_c 1k
Vrstc  rst_s_c 0 pwl(0 {vdd} 15u {vdd} 15.001u 0 95u 0 95.001u {vdd} 97u {vdd} 97.001u 0)
Rrstc  rst_s_c rst_c 50
Rrefc  vref_s vref_c 1k
Cinc   in_c 0 0.5p
Sinc   in_c in_r_c rst_c 0 swreset
Rinc   vref_s in_r_c 1k
Ibc    vdd_ib ib_c {iblim}
Vtrigc trig_c 0 pwl(0 0 30u 0 30.001u 1 92u 1 92.001u 0)
Xdetc  vhv_c det_c trig_c detector iphoto={iphoto}
Xc     vdd_c 0 vhv_c en_s rst_c vref_c det_c in_c ib_c ctia_limiter
.model swreset sw vt=0.9 vh=0.1 ron=10 roff=1e15

* ---------------------------------------------------------------- H: clamp hold level
* As C, but 5 nA leaves IN from 30 us on, so IN settles where the clamp
* input lets the limiter pass that current.
Vddh   vdd_h 0 {vdd}
Vhvh   vhv_s_h 0 {vhv}
Rhvh   vhv_s_h vhv_h 1k
Rrsth  rst_s_a rst_h 50
Rrefh  vref_s vref_h 1k
Cinh   in_h 0 0.5p
Sinh   in_h in_r_h rst_h 0 swreset
Rinh   vref_s in_r_h 1k
Isinkh in_h 0 pwl(0 0 30u 0 30.1u 5n)
Ibh    vdd_ib ib_h {iblim}
Xdeth  vhv_h det_h trig_c detector iphoto={iphoto}
Xh     vdd_h 0 vhv_h en_s rst_h vref_h det_h in_h ib_h ctia_limiter

* ---------------------------------------------------------------- D: VHV up with VDD at 0
Vhvd   vhv_s_d 0 pwl(0 0 5u 0 15u {vhv})
Rhvd   vhv_s_d vhv_d 1k
Rrefd  vref_s vref_d 1k
Rind   vref_s in_d 1k
Rdd    vdd_d 0 50
Rend   en_d 0 50
Rrstd  rst_d 0 50
Rbd    ib_d 0 1g
Xdetd  vhv_d det_d en_s detector iphoto={iphoto}
Xd     vdd_d 0 vhv_d en_d rst_d vref_d det_d in_d ib_d ctia_limiter

* ---------------------------------------------------------------- E: EN low with VDD up
Vdde   vdd_e 0 {vdd}
Vhve   vhv_e 0 {vhv}
Rene   en_e 0 50
Rrste  rst_e 0 50
Rrefe  vref_s vref_e 1k
Rine   vref_s in_e 1k
Rbe    ib_e 0 1g
Xdete  vhv_e det_e trig0 detector iphoto={iphoto}
Xe     vdd_e 0 vhv_e en_e rst_e vref_e det_e in_e ib_e ctia_limiter

* ---------------------------------------------------------------- F: VHV at 3.3 V
Vddf   vdd_f 0 {vdd}
Vhvf   vhv_f 0 3.3
Vrstf  rst_s_f 0 pwl(0 {vdd} 15u {vdd} 15.001u 0)
Rrstf  rst_s_f rst_f 50
Rreff  vref_s vref_f 1k
Vdetf  det_s_f 0 pwl(0 1.1 30u 1.1 31u 2)
Rdetf  det_s_f det_f 10
Rinf   vref_s in_f 100
Ibf    vdd_ib ib_f {iblim}
Xf     vdd_f 0 vhv_f en_s rst_f vref_f det_f in_f ib_f ctia_limiter

* ---------------------------------------------------------------- G: leakage into IN, dark
Vddg   vdd_g 0 {vdd}
Vhvg   vhv_g 0 {vhv}
Rrstg  rst_s_a rst_g 50
Rrefg  vref_s vref_g 1k
Ring   vref_s in_r_g 1k
Vleakg in_g in_r_g 0
* The copy in 1 ohm makes the solver resolve the leakage to well below 1 pA.
Fleakg 0 leak_g Vleakg 1e9
Rleakg leak_g 0 1
Ibg    vdd_ib ib_g {iblim}
Xdetg  vhv_g det_g trig0 detector iphoto=0
Xg     vdd_g 0 vhv_g en_s rst_g vref_g det_g in_g ib_g ctia_limiter

* ---------------------------------------------------------------- analyses
* The slow servo nodes get a starting point for the first operating point.
.nodeset v(xa.vgl)=2.3 v(xb.vgl)=2.3 v(xc.vgl)=2.3 v(xf.vgl)=2.3 v(xg.vgl)=2.3
.nodeset v(xa.reps)=1.1 v(xb.reps)=1.1 v(xc.reps)=1.1 v(xf.reps)=1.1 v(xg.reps)=1.1
.nodeset v(xh.vgl)=2.3 v(xh.reps)=1.1 v(det_h)=1.1
.nodeset v(xd.vgl)=0 v(xe.vgl)=0 v(det_a)=1.1 v(det_c)=1.1 v(det_g)=1.1

.control
set num_threads=1

* ---- transient, sampled every 10 ns
tran 10n 110u
linearize v(xa.vgl) v(det_a) v(in_a) i(vhva) i(vdda) i(vdetb) v(xc.vgl) v(in_c) i(v.xdetc.vsense) v(xd.vgl) i(v.xdetd.vsense) v(xe.vgl) i(vdde) v(xf.vgl) i(vdetf) v(leak_g) v(in_h) i(v.xdeth.vsense)
define at(vec, t) vec[t/10n]
define mean_in(vec, t1, t2) mean(vec[t1/10n, t2/10n])
define max_in(vec, t1, t2) vecmax(vec[t1/10n, t2/10n])

* static state
let vgl_v   = at(v(xa.vgl), 35u)

* release of the reset boost at 15 us, settled before the T switch opens,
* then the drift that reaches IN while integrating
let vgl_release_mv = (at(v(xa.vgl), 15.3u) - at(v(xa.vgl), 14.9u))*1e3
let vgl_drift_mv   = (at(v(xa.vgl), 25u) - at(v(xa.vgl), 15.3u))*1e3
let ihv_na  = -mean_in(i(vhva), 25u, 35u)*1e9
let idd_na  = -mean_in(i(vdda), 25u, 35u)*1e9

* capacity and conductance at IN = VREF
let ilim_max_ua = -at(i(vdetb), 40u)*1e6
let vds_a   = v(det_a) - v(in_a)
let glim_us = 0.3/(at(vds_a, 59u) - at(vds_a, 49u))

* clamp from 30 us, reset from 95 to 97 us
* The servo sits higher in reset than while integrating, so recovery is
* judged against the level at the end of the first reset.
let vgl_before     = at(v(xc.vgl), 14.9u)
let vin_peak_v     = max_in(v(in_c), 30u, 92u)
let vin_clamp_v    = at(v(in_c), 90u)
let vgl_clamp_v    = at(v(xc.vgl), 90u)
let idet_clamp_na  = at(i(v.xdetc.vsense), 90u)*1e9
let vgl_recover_mv = abs(at(v(xc.vgl), 97u) - vgl_before)*1e3
let vin_hold_v     = at(v(in_h), 90u)
let idet_hold_na   = at(i(v.xdeth.vsense), 90u)*1e9

* off states
let vgl_off_v   = max_in(v(xd.vgl), 0, 110u)
let idet_off_na = at(i(v.xdetd.vsense), 100u)*1e9
let vgl_dis_v   = at(v(xe.vgl), 100u)
let idd_dis_na  = -mean_in(i(vdde), 60u, 100u)*1e9

* dark leakage into IN, in pA
let ileak_pa = abs(mean_in(v(leak_g), 80u, 100u))*1e3

* VHV at 3.3 V
let vgl_vhv33_v   = at(v(xf.vgl), 35u)
let ilim_vhv33_ua = -at(i(vdetf), 40u)*1e6

echo "ileak_pa = $&ileak_pa"
echo "vgl_v = $&vgl_v"
echo "vgl_release_mv = $&vgl_release_mv"
echo "vgl_drift_mv = $&vgl_drift_mv"
echo "ilim_max_ua = $&ilim_max_ua"
echo "glim_us = $&glim_us"
echo "ihv_na = $&ihv_na"
echo "idd_na = $&idd_na"
echo "vin_peak_v = $&vin_peak_v"
echo "vin_clamp_v = $&vin_clamp_v"
echo "vgl_clamp_v = $&vgl_clamp_v"
echo "idet_clamp_na = $&idet_clamp_na"
echo "vgl_recover_mv = $&vgl_recover_mv"
echo "vin_hold_v = $&vin_hold_v"
echo "idet_hold_na = $&idet_hold_na"
echo "vgl_off_v = $&vgl_off_v"
echo "idet_off_na = $&idet_off_na"
echo "vgl_dis_v = $&vgl_dis_v"
echo "idd_dis_na = $&idd_dis_na"
echo "vgl_vhv33_v = $&vgl_vhv33_v"
echo "ilim_vhv33_ua = $&ilim_vhv33_ua"
.endc
.end
