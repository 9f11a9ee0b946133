* {{ name }} for {{ kit.name }}, generated from lw_bitcell.spice.j2 by lapwing.netlist
.subckt {{ name }} BL BLB WL Q QB VDD VSS
* left inverter drives Q
{{ device("PDL", "n", "Q", "QB", "VSS", "VSS", *size["pd"]) }}
{{ device("PUL", "p", "Q", "QB", "VDD", "VDD", *size["pu"]) }}
* right inverter drives QB
{{ device("PDR", "n", "QB", "Q", "VSS", "VSS", *size.get("pd_right", size["pd"])) }}
{{ device("PUR", "p", "QB", "Q", "VDD", "VDD", *size.get("pu_right", size["pu"])) }}
* access devices
{{ device("PGL", "n", "BL", "WL", "Q", "VSS", *size["pg"]) }}
{{ device("PGR", "n", "BLB", "WL", "QB", "VSS", *size.get("pg_right", size["pg"])) }}
.ends {{ name }}
