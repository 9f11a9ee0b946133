mirror_n1: output current of lw_mirror_n1 over its reference, output at VDD/2
* reference current and the mirror's ratio
.param iref=5u ratio=1
.csparam iref={iref}
.csparam ratio={ratio}

* The smallest ratio errors, about 0.1%, are as small as ngspice's default reltol of 1e-3, so it is tightened.
.option reltol=1e-6

* supply, reference current fed into the diode-connected side
Vvdd vdd 0 {vdd}
Iref vdd ref {iref}

* output held at half the supply, its source reading the output current
Vout out 0 {vdd/2}

Xdut ref out 0 lw_mirror_n1

* first guess of REF, as in the p-channel mirror's bench
.nodeset v(ref)={vdd/2}

.control
set num_threads=1
op
* the output sinks its current, so it flows out of the source's positive node
let ratio_error_pct = 100 * (-i(vout) / iref / ratio - 1)
print ratio_error_pct
.endc
