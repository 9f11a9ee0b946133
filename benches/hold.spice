hold: butterfly and standby current of lw_bitcell with WL low
.param state=0
.csparam vsup={vdd}

* The default gmin of 1e-12 S across each reverse-biased junction adds about 0.6 pA at 0.6 V, nearly
* half of the standby figure, so it is lowered here. The tighter reltol keeps the flat parts of the
* forced curves from stepping up by the solver's tolerance.
.option gmin=1e-15 reltol=1e-4

* supplies, bitlines precharged, word line off
Vvdd vdd 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Vwl wl 0 0

* storage node forcing, open (1e15 ohm) until a sweep closes one side
Vq qforce 0 0
Vqb qbforce 0 0
Rq qforce q 1e15
Rqb qbforce qb 1e15

Xdut bl blb wl q qb vdd 0 lw_bitcell

.nodeset v(q)={state*vdd} v(qb)={(1-state)*vdd}

.control
set num_threads=1

* butterfly: Q forced with QB read, then QB forced with Q read
alter rq 1e-3
dc vq 0 $&vsup 0.005
wrdata hold_q_forced.txt v(q) v(qb)
alter rq 1e15
alter rqb 1e-3
dc vqb 0 $&vsup 0.005
wrdata hold_qb_forced.txt v(q) v(qb)

* standby current in each stored state; reset restores both forcing resistors to open
reset
op
wrdata hold_state0.txt v(q) v(qb) i(vvdd) i(vbl) i(vblb)
alterparam state=1
reset
op
wrdata hold_state1.txt v(q) v(qb) i(vvdd) i(vbl) i(vblb)
.endc
