* write sweeps of lw_bitcell_{{ index }} at {{ corner.name }}, generated from write.spice.j2 by lapwing.sizing.evaluate
{{ header }}
{{ options }}
.param vsup={{ nominal }} state=1

{{ cell }}

Vvdd vdd 0 {vsup}
Vbl bl 0 {vsup}
Vblb blb 0 {vsup}
Vwl wl 0 {vsup}
X{{ index }} bl blb wl q qb vdd 0 lw_bitcell_{{ index }}
.nodeset v(q)={state*vsup} v(qb)={(1-state)*vsup}

.control
set num_threads=1

* BL swept down with Q holding 1, then BLB swept down with QB holding 1
dc vbl {{ nominal }} {{ floor }} -{{ step }}
wrdata c{{ index }}_write_q.txt v(q) v(qb)
alterparam state=0
reset
dc vblb {{ nominal }} {{ floor }} -{{ step }}
wrdata c{{ index }}_write_qb.txt v(q) v(qb)
.endc
.end
