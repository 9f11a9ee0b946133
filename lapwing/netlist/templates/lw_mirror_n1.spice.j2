* {{ name }} for {{ kit.name }}, generated from lw_mirror_n1.spice.j2 by lapwing.netlist
.subckt {{ name }} REF OUT VSS
{% for index in range(reference) %}
{{ device("R%d" % (index + 1), "n", "REF", "REF", "VSS", "VSS", width, length) }}
{% endfor %}
{% for index in range(reference * ratio) %}
{{ device("O%d" % (index + 1), "n", "OUT", "REF", "VSS", "VSS", width, length) }}
{% endfor %}
* dummy fingers, gate on the rail, diffusion on the column beside them
{% for net in dummies %}
{{ device("D%d" % loop.index, "n", net, "VSS", net, "VSS", width, length) }}
{% endfor %}
.ends {{ name }}
