* {{ name }} for {{ kit.name }}, generated from lw_xpair_n.spice.j2 by lapwing.netlist
.subckt {{ name }} DA DB S VSS
{% for index in range(fingers) %}
{{ device("A%d" % (index + 1), "n", "DA", "DB", "S", "VSS", width, length) }}
{% endfor %}
{% for index in range(fingers) %}
{{ device("B%d" % (index + 1), "n", "DB", "DA", "S", "VSS", width, length) }}
{% endfor %}
* dummy fingers, gate on the rail, diffusion on the column beside them
{% for net in dummies %}
{{ device("D%d" % loop.index, "n", net, "VSS", net, "VSS", width, length) }}
{% endfor %}
.ends {{ name }}
