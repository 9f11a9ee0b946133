* {{ name }} for {{ kit.name }}, generated from lw_precharge.spice.j2 by lapwing.netlist
* VSS is the substrate guard ring around the n-well.
.subckt {{ name }} BL BLB PRE_N VDD VSS
* pull-ups
{{ device("PL", "p", "BL", "PRE_N", "VDD", "VDD", *size["pull_up"]) }}
{{ device("PR", "p", "BLB", "PRE_N", "VDD", "VDD", *size["pull_up"]) }}
* equaliser
{{ device("PE", "p", "BLB", "PRE_N", "BL", "VDD", *size["equaliser"]) }}
.ends {{ name }}
