dnm static: butterfly of {{ cell }} and the held levels of {{ opened_cell }} at Vn = 0
.include {{ header }}
.include {{ cells }}
.include {{ opened }}
.param state=0
.csparam vsup={vdd}

* as the hold bench, so that the hold SNM here is the one it measures at this corner
.option gmin=1e-15 reltol=1e-4

* supplies, bitlines precharged, word line off
Vvdd vdd 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Vwl wl 0 0

* closed cell with its storage node forcing, open (1e15 ohm) until a sweep closes one side
Vq qforce 0 0
Vqb qbforce 0 0
Rq qforce q 1e15
Rqb qbforce qb 1e15
Xclosed bl blb wl q qb vdd 0 {{ cell }}

* opened cell with its noise sources at 0 V
Vnoise noise 0 0
Eq gq oq noise 0 1
Eqb gqb oqb noise 0 -1
Xopened bl blb wl oq oqb vdd 0 gq gqb {{ opened_cell }}

.nodeset v(q)={state*vdd} v(qb)={(1-state)*vdd} v(oq)={state*vdd} v(oqb)={(1-state)*vdd}

.control
set num_threads=1

* butterfly of the closed cell
alter rq 1e-3
dc vq 0 $&vsup 0.005
wrdata dnm_q_forced.txt v(q) v(qb)
alter rq 1e15
alter rqb 1e-3
dc vqb 0 $&vsup 0.005
wrdata dnm_qb_forced.txt v(q) v(qb)

* held levels of both cells in each state
reset
op
wrdata dnm_levels_0.txt v(q) v(qb) v(oq) v(oqb)
alterparam state=1
reset
op
wrdata dnm_levels_1.txt v(q) v(qb) v(oq) v(oqb)
.endc
.end
