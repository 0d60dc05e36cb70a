ctia_bank coupling testbench
* ============================================================================
* bank_coupling.spice     IN to VINT capacitance beyond the C1 unit
* ============================================================================

.param vref  = 1.1
.param vhold = 0.7

* ---------------------------------------------------------------- supplies and logic
Vdd    vdd   0     {vdd}
Vlo    lo0   0     0
Rlo    lo0   lo    50
Vhi    hi0   0     {vdd}
Rhi    hi0   hi    50

* ---------------------------------------------------------------- C1 and wiring, VINT driven
* IN is held at VREF by an ammeter, and the 50 fF range is selected.
Vref1  ref1s 0     {vref}
Rref1  ref1s ref1  1k
Vin1   in1   0     {vref}
Vvi1   vi1s  0     dc {vhold} ac 1
Rvi1   vi1s  vi1   1k
X1     vdd 0 in1 vi1 ref1 lo lo lo rsts1 ctia_bank
Crs1   rsts1 0     10f

* ---------------------------------------------------------------- all nine units, VINT driven
* The 450 fF range puts every unit between IN and VINT, so the eight that
* C1 lacks give the unit. (Driving VREF with the units deselected also
* drove the switch midpoint's well, on which IN's PMOS halves sit, and
* counted their capacitance as the units'.)
Vref2  ref2s 0     {vref}
Rref2  ref2s ref2  1k
Vin2   in2   0     {vref}
Vvi2   vi2s  0     dc {vhold} ac 1
Rvi2   vi2s  vi2   1k
X2     vdd 0 in2 vi2 ref2 lo hi hi rsts2 ctia_bank
Crs2   rsts2 0     10f

.control
set num_threads=1

ac lin 1 1meg 1meg
let cscale = 1e15/(2*pi*1e6)
let c1 = imag(i(vin1)/v(vi1))*cscale
let c9 = imag(i(vin2)/v(vi2))*cscale
let c8 = c9 - c1
let unit = c8/8
let coupling = c1 - unit
set c1_ff = "$&c1"
set c8_ff = "$&c8"
set unit_ff = "$&unit"
set coupling_ff = "$&coupling"

echo "c1_ff = $c1_ff"
echo "c8_ff = $c8_ff"
echo "unit_ff = $unit_ff"
echo "coupling_ff = $coupling_ff"
.endc

.end
