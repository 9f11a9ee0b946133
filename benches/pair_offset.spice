pair_offset: input offset of lw_pair_n with both drains at VDD and a 20 uA tail

* drains held at VDD, each source reading its drain current
Vda da 0 {vdd}
Vdb db 0 {vdd}

* gates about a common mode at VDD, as on a precharged bitline pair
Vcm cm 0 {vdd}
Vdiff diff 0 0
Ega ga cm diff 0 0.5
Egb gb cm diff 0 -0.5

* ideal tail
Itail s 0 20u

Xdut da db ga gb s 0 lw_pair_n

* differential gate sweep, about 14 sigma of the offset either way on both kits
.dc Vdiff -0.15 0.15 0.001

.control
set num_threads=1
run
wrdata offset_sweep.txt i(vda) i(vdb)
.endc
