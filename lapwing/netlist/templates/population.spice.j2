* {{ indices | length }} lw_bitcell sizings at {{ corner.name }}, generated from population.spice.j2 by lapwing.sizing.evaluate
{{ header }}
{{ options }}
.param vsup={{ nominal }} state=1

{% for cell in cells %}
{{ cell }}
{% endfor %}

* one forcing source on each storage node, shared by every candidate
Vq qforce 0 0
Vqb qbforce 0 0

{% for index in indices %}
* candidate {{ index }}
Vvdd{{ index }} vdd{{ index }} 0 {vsup}
Vbl{{ index }} bl{{ index }} 0 {vsup}
Vblb{{ index }} blb{{ index }} 0 {vsup}
Vwl{{ index }} wl{{ index }} 0 0
Rq{{ index }} qforce q{{ index }} 1e15
Rqb{{ index }} qbforce qb{{ index }} 1e15
X{{ index }} bl{{ index }} blb{{ index }} wl{{ index }} q{{ index }} qb{{ index }} vdd{{ index }} 0 lw_bitcell_{{ index }}
.nodeset v(q{{ index }})={state*vsup} v(qb{{ index }})={(1-state)*vsup}

{% endfor %}
{% macro each(command) %}
{% for index in indices %}
{{ command | replace("#", index | string) }}
{% endfor %}
{% endmacro %}
.control
set num_threads=1

* hold butterflies at {{ nominal }} V
{{ each("alter rq# 1e-3") -}}
dc vq 0 {{ nominal }} {{ step }}
{{ each("wrdata c#_hold_q_forced.txt v(q#) v(qb#)") -}}
{{ each("alter rq# 1e15") -}}
{{ each("alter rqb# 1e-3") -}}
dc vqb 0 {{ nominal }} {{ step }}
{{ each("wrdata c#_hold_qb_forced.txt v(q#) v(qb#)") }}
* read butterflies, every word line high
{{ each("alter vwl# " ~ nominal) -}}
dc vqb 0 {{ nominal }} {{ step }}
{{ each("wrdata c#_read_qb_forced.txt v(q#) v(qb#)") -}}
{{ each("alter rqb# 1e15") -}}
{{ each("alter rq# 1e-3") -}}
dc vq 0 {{ nominal }} {{ step }}
{{ each("wrdata c#_read_q_forced.txt v(q#) v(qb#)") -}}
{{ each("alter rq# 1e15") -}}
{{ each("alter vwl# 0") }}

* standby current at {{ retention }} V in each stored state
alterparam vsup={{ retention }}
alterparam state=0
reset
op
{{ each("wrdata c#_state0.txt v(q#) v(qb#) i(vvdd#) i(vbl#) i(vblb#)") -}}
alterparam state=1
reset
op
{{ each("wrdata c#_state1.txt v(q#) v(qb#) i(vvdd#) i(vbl#) i(vblb#)") }}
* hold butterflies at {{ retention }} V
{{ each("alter rq# 1e-3") -}}
dc vq 0 {{ retention }} {{ step }}
{{ each("wrdata c#_retention_q_forced.txt v(q#) v(qb#)") -}}
{{ each("alter rq# 1e15") -}}
{{ each("alter rqb# 1e-3") -}}
dc vqb 0 {{ retention }} {{ step }}
{{ each("wrdata c#_retention_qb_forced.txt v(q#) v(qb#)") -}}
.endc
.end
