* ============================================================================
* channel_loads.spice     loads of the nets between the cells
* ============================================================================
* From the drawn channel's extraction less the cells' own (make wiring). A
* net's capacitance to every other net is put to ground, and VSS is ground
* wherever the channel is placed.

Cw_in    in    0     30f
Cw_vint  vint  0     40f
Cw_det   det   0     12f
Cw_out   out   0     5f
Cw_rsts  rsts  0     66f
Cw_ibamp ibamp 0     58f
Cw_ibbuf ibbuf 0     8f
Cw_iblim iblim 0     75f

* IN beside VINT between the cells
Cw_cpl   in    vint  0.04f
