* startup.spice           bias start-up, enable, and VHV before VDD
* ============================================================================
* The blocks are wired as in the channel, with an ammeter on the amplifier's
* bias line. Start-up is read from that current.

.include detector.spice

.param tramp=10u ten=1 ttrig=1 thv=1u

* supplies from zero: VDD ramps over tramp, VHV over thv, EN follows VDD
* until ten and then toggles; every transient starts with uic
Vdd    vdd   0     PWL(0 0 {tramp} {vdd})
Vhvs   hvs   0     PWL(0 0 {thv} {vhv})
Rhv    hvs   vhv   1k
Rcath  hvs   cath  1k
Vrefs  refs  0     PWL(0 0 1u 1.1)
Rref   refs  vref  1k
Ven    ens   0     PWL(0 0 {tramp} {vdd} {ten} {vdd} {ten+1n} 0 {ten+4u} 0 {ten+4u+1n} {vdd})
Ren    ens   en    50
Vrst   rst0  0     PWL(0 0 {tramp} {vdd})
Rrst   rst0  rst   50
Vg1    g1s   0     PWL(0 0 {tramp} {vdd})
Rg1    g1s   g1    50
Vg2    g2s   0     PWL(0 0 {tramp} {vdd})
Rg2    g2s   g2    50
Vtrig  trig  0     PULSE(0 1 {ttrig} 1n 1n 20n 1)

* channel with an ammeter on IBAMP
Xdet   cath  detm  trig  detector iph=150p
Vdetm  detm  det   0
Xbias  vdd 0 en ibampb ibbuf iblim                ctia_bias
Vibamp ibampb ibamp 0
Xlim   vdd 0 vhv en rsts vref det in iblim        ctia_limiter
Xamp   vdd 0 vref in vint rsts ibamp en          ctia_amp
Xbank  vdd 0 in vint vref rst g1 g2 rsts         ctia_bank
Xbuf   vdd 0 vint out ibbuf en                    ctia_buffer
Cadc   out   0     2p

* wire loads of the nets between the cells
.include ../netlist/channel_loads.spice

.control
set wr_singlescale
set wr_vecnames
save i(vibamp) v(en) v(xlim.vgl) i(v.xdet.vav) i(vdetm)

* VDD ramp of 10 us with EN following it
alterparam tramp=10u
alterparam ten=1
alterparam thv=1u
reset
tran 5n 40u 0 5n uic
wrdata startup_ramp.txt i(vibamp) v(en)

* EN low at 10 us for 4 us, after a 1 us VDD ramp
alterparam tramp=1u
alterparam ten=10u
reset
tran 5n 40u 0 5n uic
wrdata startup_enable.txt i(vibamp) v(en)

* VDD and EN at 0, VHV ramped to 9 V in 10 us, avalanche trigger at 15 us
alterparam tramp=1
alterparam ten=1
alterparam thv=10u
alterparam ttrig=15u
reset
tran 5n 40u 0 5n uic
wrdata startup_hv.txt v(xlim.vgl) i(v.xdet.vav) i(vdetm)
.endc
.end
