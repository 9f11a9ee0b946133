* {{ name }} for {{ kit.name }}, generated from lw_pair_n.spice.j2 by lapwing.netlist
.subckt {{ name }} DA DB GA GB S VSS
{% for index in range(fingers) %}
{{ device("A%d" % (index + 1), "n", "DA", "GA", "S", "VSS", width, length) }}
{% endfor %}
{% for index in range(fingers) %}
{{ device("B%d" % (index + 1), "n", "DB", "GB", "S", "VSS", width, length) }}
{% endfor %}
* dummy fingers, gate on the rail, diffusion on the column beside them
{% for net in dummies %}
{{ device("D%d" % loop.index, "n", net, "VSS", net, "VSS", width, length) }}
{% endfor %}
.ends {{ name }}
