* {{ name }} for {{ kit.name }}, generated from lw_mirror_p4.spice.j2 by lapwing.netlist
* VSS is the substrate guard ring around the n-well.
.subckt {{ name }} REF OUT VDD VSS
{% for index in range(reference) %}
{{ device("R%d" % (index + 1), "p", "REF", "REF", "VDD", "VDD", width, length) }}
{% endfor %}
{% for index in range(reference * ratio) %}
{{ device("O%d" % (index + 1), "p", "OUT", "REF", "VDD", "VDD", width, length) }}
{% endfor %}
* dummy fingers, gate on the rail, diffusion on the column beside them
{% for net in dummies %}
{{ device("D%d" % loop.index, "p", net, "VDD", net, "VDD", width, length) }}
{% endfor %}
.ends {{ name }}
