* ============================================================================
* detector.spice          bench model of the UV photodiode or APD
* ============================================================================
* A bench model, not part of the IP. The avalanche branch follows
*   I = IAV (1 + tanh((Vr - VBR) / 50 mV)) / 2
* while armed. A trigger pulse (TRIG high, 1 V) arms it, and it disarms
* itself once the reverse bias has fallen 0.1 V below breakdown, so a
* quenched avalanche stays off until the next trigger, as a Geiger-mode
* diode does.

.subckt detector CATH AN TRIG iph=150p iav=5u vbr=7 cdet=0.5p

* junction
Cdet  CATH AN   {cdet}
Dfwd  AN   CATH dfwd

* photocurrent, cathode to anode
Iph   CATH AN   {iph}

* avalanche branch, probed through Vav
Vav   CATH AVL  0
Bav   AVL  AN   I = {iav} * v(ARM) * (1 + tanh((v(CATH, AN) - {vbr}) / 0.05)) / 2

* arming latch, 10 ns time constant
Carm  ARM  0    1p
Barm  0    ARM  I = 1e-4 * (v(TRIG) * (1 - v(ARM)) - v(ARM) * (1 - tanh((v(CATH, AN) - {vbr} + 0.1) / 0.02)) / 2)
Rarm  ARM  0    1e12 noisy=0

.model dfwd d(is=1e-16 n=1.05 cjo=0)
.ends detector
