Write trip of lw_bitcell from a slow transient ramp of each bitline, the other held at VDD
* Filled in by the test as signoff fills a bench: models, temperature, .param vdd and the cell.
* Two copies of the cell, one per side, share the model load. Each bitline falls from VDD to -VDD/2
* in 2 us, about 1.4 mV a nanosecond at 1.8 V, slow enough that the cell follows it as in a DC sweep.
.option gmin=1e-15 reltol=1e-4

Vvdd vdd 0 {vdd}
Vwl wl 0 {vdd}

* BL falls with Q holding 1
Vbl bl 0 PWL(0 {vdd} 1n {vdd} 2001n {-vdd/2})
Vblb blb 0 {vdd}
Xq_side bl blb wl q qb vdd 0 lw_bitcell

* BLB falls with QB holding 1
Vbl_other bl_other 0 {vdd}
Vblb_other blb_other 0 PWL(0 {vdd} 1n {vdd} 2001n {-vdd/2})
Xqb_side bl_other blb_other wl q_other qb_other vdd 0 lw_bitcell

.ic v(q)={vdd} v(qb)=0 v(q_other)=0 v(qb_other)={vdd}

.control
set num_threads=1
tran 0.2n 2001n
wrdata write_ramp.txt v(bl) v(q) v(qb) v(blb_other) v(q_other) v(qb_other)
.endc
