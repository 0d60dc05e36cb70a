ctia_bank block testbench
* ============================================================================
* bank_block.spice        feedback bank capacitance, reset switch and timing
* ============================================================================

.param vref  = 1.1
.param vhold = 0.7
.param tfall = 1.1u

* ---------------------------------------------------------------- supplies and logic levels
Vdd    vdd   0     {vdd}
Vlo    lo0   0     0
Rlo    lo0   lo    50
Vhi    hi0   0     {vdd}
Rhi    hi0   hi    50

* ---------------------------------------------------------------- capacitance per range
* IN is held at VREF by an ammeter, and VINT carries the test signal.
Vref1  ref1s 0     {vref}
Rref1  ref1s ref1  1k
Vin1   in1   0     {vref}
Vvi1   vi1s  0     dc {vhold} ac 1
Rvi1   vi1s  vi1   1k
X1     vdd 0 in1 vi1 ref1 lo lo lo ts1 ctia_bank

Vref2  ref2s 0     {vref}
Rref2  ref2s ref2  1k
Vin2   in2   0     {vref}
Vvi2   vi2s  0     dc {vhold} ac 1
Rvi2   vi2s  vi2   1k
X2     vdd 0 in2 vi2 ref2 lo hi lo ts2 ctia_bank

Vref3  ref3s 0     {vref}
Rref3  ref3s ref3  1k
Vin3   in3   0     {vref}
Vvi3   vi3s  0     dc {vhold} ac 1
Rvi3   vi3s  vi3   1k
X3     vdd 0 in3 vi3 ref3 lo lo hi ts3 ctia_bank

Vref4  ref4s 0     {vref}
Rref4  ref4s ref4  1k
Vin4   in4   0     {vref}
Vvi4   vi4s  0     dc {vhold} ac 1
Rvi4   vi4s  vi4   1k
X4     vdd 0 in4 vi4 ref4 lo hi hi ts4 ctia_bank

* ---------------------------------------------------------------- reset switch resistance
* 10 mV across the closed switch, both sides at 1.1 V
Vref5  ref5s 0     {vref}
Rref5  ref5s ref5  1k
Vin5   in5   0     {vref+5m}
Vvi5   vi5   0     {vref-5m}
X5     vdd 0 in5 vi5 ref5 hi lo lo ts5 ctia_bank

* ---------------------------------------------------------------- leakage while integrating
Vref6  ref6s 0     {vref}
Rref6  ref6s ref6  1k
Vin6   in6   0     {vref}
Vvi6   vi6   0     0.4
X6     vdd 0 in6 vi6 ref6 lo lo lo ts6 ctia_bank

* ---------------------------------------------------------------- release sequence
Vref7  ref7s 0     {vref}
Rref7  ref7s ref7  1k
Vrst7  rst7s 0     pwl 0 0 0.1u 0 {0.1u+1n} {vdd} {tfall} {vdd} {tfall+1n} 0
Rrst7  rst7s rst7  50
Cin7   in7   0     630f
Rin7   in7   ref7  10meg
Vvi7   vi7s  0     {vref}
Rvi7   vi7s  vi7   1k
X7     vdd 0 in7 vi7 ref7 rst7 lo lo ts7 ctia_bank

.control
set num_threads=1
save all

* ---------------------------------------------------------------- capacitance
ac lin 1 10k 10k
let cscale = 1e15/(2*pi*10e3)
let c1  = imag(i(vin1)/v(vi1))*cscale
let c12 = imag(i(vin2)/v(vi2))*cscale
let c13 = imag(i(vin3)/v(vi3))*cscale
let c123 = imag(i(vin4)/v(vi4))*cscale
set c1_ff = "$&c1"
set c12_ff = "$&c12"
set c13_ff = "$&c13"
set c123_ff = "$&c123"

* ---------------------------------------------------------------- switch resistance and leakage
* Static figures come from the operating point, since a transient leaves
* picoamperes of integration error in the ammeters.
op
let rsw = -10m/i(vin5)/1e3
let ileak = abs(i(vin6))*1e12
set rreset_kohm = "$&rsw"
set ileak_pa = "$&ileak"

* ---------------------------------------------------------------- release delay
tran 1n 2u
let half = mean(v(vdd))/2
let tns = time*1e9
setscale tns
meas tran delay_ns trig v(x7.z3r) val=half rise=1 targ v(ts7) val=half fall=1 td=1000
setscale time

* ---------------------------------------------------------------- charge injected into IN
* IN carries 630 fF plus the whole bank while the T switch opens, and the
* 10 Mohm to VREF barely moves it in the 200 ns after. On a 1 ns grid the
* opening is found by counting the samples with RSTS still high.
linearize v(in7) v(ts7) v(vdd)
let grid_half = mean(v(vdd))/2
let closed = v(ts7)[1150,1999] gt grid_half
let iopen = 1150 + mean(closed)*length(closed)
let qinj = (v(in7)[iopen+200] - v(in7)[iopen-20])*1.08e-12*1e15
set qinj_fc = "$&qinj"

echo "c1_ff = $c1_ff"
echo "c12_ff = $c12_ff"
echo "c13_ff = $c13_ff"
echo "c123_ff = $c123_ff"
echo "rreset_kohm = $rreset_kohm"
echo "ileak_pa = $ileak_pa"
echo "qinj_fc = $qinj_fc"
.endc

.end
