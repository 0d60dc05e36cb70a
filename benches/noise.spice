* noise.spice             read noise of a CDS pair on 50 fF, from .noise
* ============================================================================
* The blocks are wired as in the channel. While integrating, 100 Gohm without
* noise across the bank gives the loop a DC point; its pole near 30 Hz lies
* far below the 10 kHz of a 100 us CDS pair. The clocked circuit's noise is
* an estimate, since ngspice has no periodic noise analysis.

.include detector.spice

* supplies, references and controls
Vdd    vdd   0     {vdd}
Vhvs   hvs   0     {vhv}
Rhv    hvs   vhv   1k
Rcath  hvs   cath  1k
Vrefs  refs  0     1.1 ac 1
Rref   refs  vref  1k
Vrst   rst0  0     0
Rrst   rst0  rst   50
Vg1    g1s   0     0
Rg1    g1s   g1    50
Vg2    g2s   0     0
Rg2    g2s   g2    50
Ven    ens   0     {vdd}
Ren    ens   en    50
Vtrig  trig  0     0

* channel on the 50 fF range, dark
Xdet   cath  det   trig  detector iph=0 cdet=0.5p
Xbias  vdd 0 en ibamp ibbuf iblim                 ctia_bias
Xlim   vdd 0 vhv en rsts vref det in iblim        ctia_limiter
Xamp   vdd 0 vref in vint rsts ibamp en          ctia_amp
Xbank  vdd 0 in vint vref rst g1 g2 rsts         ctia_bank
Xbuf   vdd 0 vint out ibbuf en                    ctia_buffer
Cadc   out   0     2p
Rdc    in    vint  100G noisy=0

* wire loads of the nets between the cells
.include ../netlist/channel_loads.spice

* the 50 fF unit at the corner's MIM parameters, as in the function bench
.param unit_w=4.76 unit_l=4.76
Vcunit cunit 0     {50f*sw_cap_mim_ca*(unit_w+sw_cap_mim_dw*1e6)*(unit_l+sw_cap_mim_dw*1e6)/(2e-15*(unit_w+0.15)*(unit_l+0.15))}

.control
set filetype=ascii
set wr_singlescale
set wr_vecnames
op
wrdata noise_unit.txt v(cunit)
noise v(out) vrefs dec 40 10 1g 1
setplot noise1
write noise1.raw
.endc
.end
