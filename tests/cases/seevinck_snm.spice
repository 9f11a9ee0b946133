Seevinck rotated-axis SNM of lw_bitcell at nominal and retention supply
* The run folder holds lw_bitcell.spice and a .spiceinit with ngbehavior=hsa, as under signoff.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lw_bitcell.spice
.temp 27
* tight tolerance, since this deck is the reference for the hold figure. The hold bench's gmin is
* kept, because the default 1e-12 S at every junction moves the 0.6 V curves of a low-leakage cell,
* by 0.7 mV of SNM at PD 0.92/0.17, PU 0.42/0.30 and PG 0.44/0.175.
.option reltol=1e-6 gmin=1e-15
.param vnom=1.8 vret=0.6
* word line as a share of the supply: 0 for hold, 1 for read
.param word_line=0

* In axes turned by 45 degrees, u = (Q - QB)/sqrt(2) and v = (Q + QB)/sqrt(2), each line of
* slope +1 is one value of u. For a swept u, each copy below solves its inverter onto that line
* by feeding the input from its own output, offset by sqrt(2) u. The diagonal of a square between
* the two curves is the difference in v, and its side that difference over sqrt(2).
* With the word line high the curves end inside the supply's square, and past their ends the
* sources drive a forced node beyond a rail, which would count squares outside the butterfly. So
* only lines whose forced nodes stay within the supply, to 1 mV, count.

* nominal supply, bitlines at VDD
Vvdd_nom vdd_nom 0 {vnom}
Vwl_nom wl_nom 0 {word_line * vnom}
Vu_nom u_nom 0 0
Xright_nom vdd_nom vdd_nom wl_nom q_right_nom qb_right_nom vdd_nom 0 lw_bitcell
Xleft_nom vdd_nom vdd_nom wl_nom q_left_nom qb_left_nom vdd_nom 0 lw_bitcell
Bq_nom q_right_nom 0 V = v(qb_right_nom) + sqrt(2) * v(u_nom)
Bqb_nom qb_left_nom 0 V = v(q_left_nom) - sqrt(2) * v(u_nom)

* retention supply, same circuit
Vvdd_ret vdd_ret 0 {vret}
Vwl_ret wl_ret 0 {word_line * vret}
Vu_ret u_ret 0 0
Xright_ret vdd_ret vdd_ret wl_ret q_right_ret qb_right_ret vdd_ret 0 lw_bitcell
Xleft_ret vdd_ret vdd_ret wl_ret q_left_ret qb_left_ret vdd_ret 0 lw_bitcell
Bq_ret q_right_ret 0 V = v(qb_right_ret) + sqrt(2) * v(u_ret)
Bqb_ret qb_left_ret 0 V = v(q_left_ret) - sqrt(2) * v(u_ret)

.control
set num_threads=1

* nominal sweep of u over the butterfly's square
let edge = 1.8 / sqrt(2)
let start = -edge
dc vu_nom $&start $&edge 0.001
let inside_nom = (v(q_right_nom) ge -0.001) and (v(q_right_nom) le 1.801) and (v(qb_left_nom) ge -0.001) and (v(qb_left_nom) le 1.801)
let v_right = (v(q_right_nom) + v(qb_right_nom)) / sqrt(2)
let v_left = (v(q_left_nom) + v(qb_left_nom)) / sqrt(2)
let side = inside_nom * (v_right - v_left) / sqrt(2)
let seevinck_nom_q_low = vecmax(side)
let seevinck_nom_q_high = vecmax(-side)
print seevinck_nom_q_low seevinck_nom_q_high

* retention sweep
let edge = 0.6 / sqrt(2)
let start = -edge
dc vu_ret $&start $&edge 0.0005
let inside_ret = (v(q_right_ret) ge -0.001) and (v(q_right_ret) le 0.601) and (v(qb_left_ret) ge -0.001) and (v(qb_left_ret) le 0.601)
let v_right = (v(q_right_ret) + v(qb_right_ret)) / sqrt(2)
let v_left = (v(q_left_ret) + v(qb_left_ret)) / sqrt(2)
let side = inside_ret * (v_right - v_left) / sqrt(2)
let seevinck_ret_q_low = vecmax(side)
let seevinck_ret_q_high = vecmax(-side)
print seevinck_ret_q_low seevinck_ret_q_high
.endc
.end
