mirror_p4: output current of lw_mirror_p4 over its reference, output at VDD/2
* reference current and the mirror's ratio
.param iref=5u ratio=4
.csparam iref={iref}
.csparam ratio={ratio}

* The smallest ratio errors, about 0.1%, are as small as ngspice's default reltol of 1e-3, so it is tightened.
.option reltol=1e-6

* supply, reference current drawn from the diode-connected side
Vvdd vdd 0 {vdd}
Iref ref 0 {iref}

* output held at half the supply, its source reading the output current
Vout out 0 {vdd/2}

Xdut ref out vdd 0 lw_mirror_p4

* From all nodes at zero the SG13G2 pmos leaves REF without conductance, and ngspice reports a
* singular matrix before it steps gmin, so Newton starts REF at half the supply.
.nodeset v(ref)={vdd/2}

.control
set num_threads=1
op
let ratio_error_pct = 100 * (i(vout) / iref / ratio - 1)
print ratio_error_pct
.endc
