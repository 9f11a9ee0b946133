* {{ name }} for {{ kit.name }}, generated from lw_write_driver.spice.j2 by lapwing.netlist
* VDD is the n-tap ring around the n-well and VSS the substrate guard ring around the whole.
.subckt {{ name }} BL BLB DIN WE VDD VSS
* inverter makes DINB
{{ device("PI", "p", "DINB", "DIN", "VDD", "VDD", *size["inverter_p"]) }}
{{ device("NI", "n", "DINB", "DIN", "VSS", "VSS", *size["inverter_n"]) }}
* BL low writes a 0
{{ device("NEL", "n", "BL", "WE", "XL", "VSS", *size["enable"]) }}
{{ device("NDL", "n", "XL", "DINB", "VSS", "VSS", *size["data"]) }}
* BLB low writes a 1
{{ device("NER", "n", "BLB", "WE", "XR", "VSS", *size["enable"]) }}
{{ device("NDR", "n", "XR", "DIN", "VSS", "VSS", *size["data"]) }}
.ends {{ name }}
