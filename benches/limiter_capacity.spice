ctia_limiter capacity bench
* ============================================================================
* limiter_capacity.spice  limiter current into IN held at VREF
* ============================================================================

.param vref=1.1 iblim=100n vdet=3

* ---------------------------------------------------------------- supplies
Vdd    vdd 0 {vdd}
Vhv    vhv_s 0 {vhv}
Rhv    vhv_s vhv 1k
Ven    en_s 0 {vdd}
Ren    en_s en 50
Rrst   rst 0 50

* ---------------------------------------------------------------- bias
Vib    vdd_ib 0 {vdd}
Ib     vdd_ib ib {iblim}

* ---------------------------------------------------------------- reference and IN
* IN sits on the reference source through the ammeter, so the whole limiter
* current reaches it at IN = VREF.
Vref   vref_s 0 {vref}
Rref   vref_s vref 1k
Vamm   in vref_s 0

* ---------------------------------------------------------------- detector side
* DET starts at VREF and rises to 3 V at 10 us, so the servo settles again
* after the step that couples into VGL.
Vdet   det_s 0 pwl(0 {vref} 10u {vref} 11u {vdet})
Rdet   det_s det 1k

Xlim   vdd 0 vhv en rst vref det in ib ctia_limiter

* ---------------------------------------------------------------- analysis
* VGL has no reset to start from here, so the servo nodes get a starting
* point. The figures are averaged from 90 to 100 us, long after the step.
.nodeset v(xlim.vgl)=2.3 v(xlim.reps)=1.1

.control
set num_threads=1
tran 10n 100u
linearize i(vamm) i(vhv) v(xlim.vgl)
define mean_in(vec, t1, t2) mean(vec[t1/10n, t2/10n])

let capacity_ua  = mean_in(i(vamm), 90u, 100u)*1e6
let ihv_na       = -mean_in(i(vhv), 90u, 100u)*1e9
let vgl_v        = mean_in(v(xlim.vgl), 90u, 100u)
let vgl_drift_mv = (mean_in(v(xlim.vgl), 90u, 100u) - mean_in(v(xlim.vgl), 70u, 80u))*1e3

echo "capacity_ua = $&capacity_ua"
echo "ihv_na = $&ihv_na"
echo "vgl_v = $&vgl_v"
echo "vgl_drift_mv = $&vgl_drift_mv"
.endc
.end
