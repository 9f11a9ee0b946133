readwrite: read butterfly and write trip of lw_bitcell with WL high
.param state=1
.csparam vsup={vdd}

* the hold bench's solver options, so that both butterflies are solved alike
.option gmin=1e-15 reltol=1e-4

* supplies, bitlines precharged, word line on
Vvdd vdd 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Vwl wl 0 {vdd}

* storage node forcing, open (1e15 ohm) until a sweep closes one side
Vq qforce 0 0
Vqb qbforce 0 0
Rq qforce q 1e15
Rqb qbforce qb 1e15

Xdut bl blb wl q qb vdd 0 lw_bitcell

.nodeset v(q)={state*vdd} v(qb)={(1-state)*vdd}

.control
set num_threads=1

* Keep the write sweep's ends in variables, because reset drops the vectors of earlier plots.
let floor = -vsup / 2
set top = $&vsup
set floor = $&floor

* read butterfly: Q forced with QB read, then QB forced with Q read
alter rq 1e-3
dc vq 0 $&vsup 0.005
wrdata readwrite_q_forced.txt v(q) v(qb)
alter rq 1e15
alter rqb 1e-3
dc vqb 0 $&vsup 0.005
wrdata readwrite_qb_forced.txt v(q) v(qb)

* write trip: BL swept down with Q holding 1, then BLB swept down with QB holding 1
reset
dc vbl $top $floor -0.005
wrdata readwrite_write_q.txt v(q) v(qb)
alterparam state=0
reset
dc vblb $top $floor -0.005
wrdata readwrite_write_qb.txt v(q) v(qb)
.endc
