* column bench for ihp-sg13g2, typed out by benches/column_deck.py
* Two copies of the column: 'one' writes a 1 over a held 0, 'zero' a 0 over a held 1. Each has a far
* column, whose selected word line is the end of a chain of seven more bitcells, and a near one driven
* directly. Magic merges each cell's word-line strap into one node, so the chain carries the strap's own
* resistance between cells, 0.968 ohm from the kit's sheet resistance and the drawn strap.

* supplies and controls
vvdd vdd 0 {vdd}
vvss vss 0 0
vpre pre_n 0 pwl(0 0 0.1n 0 0.12n {vdd} 1.1n {vdd} 1.12n 0 1.9n 0 1.92n {vdd})
vwe we 0 pwl(0 0 0.15n 0 0.17n {vdd} 1.05n {vdd} 1.07n 0)

* copy 'one'
vwl_one wl_one_0 0 pwl(0 0 0.3n 0 0.32n {vdd} 1n {vdd} 1.02n 0 2n 0 2.02n {vdd} 2.4n {vdd} 2.42n 0)
vdin_one din_one 0 {vdd}
xchain_one_0 vdd vdd wl_one_0 cq_one_0 cqb_one_0 vdd vss lw_bitcell
rstrap_one_0 wl_one_0 wl_one_1 0.9680
xchain_one_1 vdd vdd wl_one_1 cq_one_1 cqb_one_1 vdd vss lw_bitcell
rstrap_one_1 wl_one_1 wl_one_2 0.9680
xchain_one_2 vdd vdd wl_one_2 cq_one_2 cqb_one_2 vdd vss lw_bitcell
rstrap_one_2 wl_one_2 wl_one_3 0.9680
xchain_one_3 vdd vdd wl_one_3 cq_one_3 cqb_one_3 vdd vss lw_bitcell
rstrap_one_3 wl_one_3 wl_one_4 0.9680
xchain_one_4 vdd vdd wl_one_4 cq_one_4 cqb_one_4 vdd vss lw_bitcell
rstrap_one_4 wl_one_4 wl_one_5 0.9680
xchain_one_5 vdd vdd wl_one_5 cq_one_5 cqb_one_5 vdd vss lw_bitcell
rstrap_one_5 wl_one_5 wl_one_6 0.9680
xchain_one_6 vdd vdd wl_one_6 cq_one_6 cqb_one_6 vdd vss lw_bitcell
rstrap_one_6 wl_one_6 wl_one_7 0.9680
* far column
xcell_one_far_0 bl_one_far blb_one_far vss q_one_far_0 qb_one_far_0 vdd vss lw_bitcell
xcell_one_far_1 bl_one_far blb_one_far vss q_one_far_1 qb_one_far_1 vdd vss lw_bitcell
xcell_one_far_2 bl_one_far blb_one_far vss q_one_far_2 qb_one_far_2 vdd vss lw_bitcell
xcell_one_far_3 bl_one_far blb_one_far vss q_one_far_3 qb_one_far_3 vdd vss lw_bitcell
xcell_one_far_4 bl_one_far blb_one_far wl_one_7 q_one_far qb_one_far vdd vss lw_bitcell
xcell_one_far_5 bl_one_far blb_one_far vss q_one_far_5 qb_one_far_5 vdd vss lw_bitcell
xcell_one_far_6 bl_one_far blb_one_far vss q_one_far_6 qb_one_far_6 vdd vss lw_bitcell
xcell_one_far_7 bl_one_far blb_one_far vss q_one_far_7 qb_one_far_7 vdd vss lw_bitcell
xcell_one_far_8 bl_one_far blb_one_far vss q_one_far_8 qb_one_far_8 vdd vss lw_bitcell
xcell_one_far_9 bl_one_far blb_one_far vss q_one_far_9 qb_one_far_9 vdd vss lw_bitcell
xprecharge_one_far bl_one_far blb_one_far pre_n vdd vss lw_precharge
xwrite_one_far bl_one_far blb_one_far din_one we vdd vss lw_write_driver
* near column
xcell_one_near_0 bl_one_near blb_one_near vss q_one_near_0 qb_one_near_0 vdd vss lw_bitcell
xcell_one_near_1 bl_one_near blb_one_near vss q_one_near_1 qb_one_near_1 vdd vss lw_bitcell
xcell_one_near_2 bl_one_near blb_one_near vss q_one_near_2 qb_one_near_2 vdd vss lw_bitcell
xcell_one_near_3 bl_one_near blb_one_near vss q_one_near_3 qb_one_near_3 vdd vss lw_bitcell
xcell_one_near_4 bl_one_near blb_one_near wl_one_0 q_one_near qb_one_near vdd vss lw_bitcell
xcell_one_near_5 bl_one_near blb_one_near vss q_one_near_5 qb_one_near_5 vdd vss lw_bitcell
xcell_one_near_6 bl_one_near blb_one_near vss q_one_near_6 qb_one_near_6 vdd vss lw_bitcell
xcell_one_near_7 bl_one_near blb_one_near vss q_one_near_7 qb_one_near_7 vdd vss lw_bitcell
xcell_one_near_8 bl_one_near blb_one_near vss q_one_near_8 qb_one_near_8 vdd vss lw_bitcell
xcell_one_near_9 bl_one_near blb_one_near vss q_one_near_9 qb_one_near_9 vdd vss lw_bitcell
xprecharge_one_near bl_one_near blb_one_near pre_n vdd vss lw_precharge
xwrite_one_near bl_one_near blb_one_near din_one we vdd vss lw_write_driver

* copy 'zero'
vwl_zero wl_zero_0 0 pwl(0 0 0.3n 0 0.32n {vdd} 1n {vdd} 1.02n 0 2n 0 2.02n {vdd} 2.4n {vdd} 2.42n 0)
vdin_zero din_zero 0 0
xchain_zero_0 vdd vdd wl_zero_0 cq_zero_0 cqb_zero_0 vdd vss lw_bitcell
rstrap_zero_0 wl_zero_0 wl_zero_1 0.9680
xchain_zero_1 vdd vdd wl_zero_1 cq_zero_1 cqb_zero_1 vdd vss lw_bitcell
rstrap_zero_1 wl_zero_1 wl_zero_2 0.9680
xchain_zero_2 vdd vdd wl_zero_2 cq_zero_2 cqb_zero_2 vdd vss lw_bitcell
rstrap_zero_2 wl_zero_2 wl_zero_3 0.9680
xchain_zero_3 vdd vdd wl_zero_3 cq_zero_3 cqb_zero_3 vdd vss lw_bitcell
rstrap_zero_3 wl_zero_3 wl_zero_4 0.9680
xchain_zero_4 vdd vdd wl_zero_4 cq_zero_4 cqb_zero_4 vdd vss lw_bitcell
rstrap_zero_4 wl_zero_4 wl_zero_5 0.9680
xchain_zero_5 vdd vdd wl_zero_5 cq_zero_5 cqb_zero_5 vdd vss lw_bitcell
rstrap_zero_5 wl_zero_5 wl_zero_6 0.9680
xchain_zero_6 vdd vdd wl_zero_6 cq_zero_6 cqb_zero_6 vdd vss lw_bitcell
rstrap_zero_6 wl_zero_6 wl_zero_7 0.9680
* far column
xcell_zero_far_0 bl_zero_far blb_zero_far vss q_zero_far_0 qb_zero_far_0 vdd vss lw_bitcell
xcell_zero_far_1 bl_zero_far blb_zero_far vss q_zero_far_1 qb_zero_far_1 vdd vss lw_bitcell
xcell_zero_far_2 bl_zero_far blb_zero_far vss q_zero_far_2 qb_zero_far_2 vdd vss lw_bitcell
xcell_zero_far_3 bl_zero_far blb_zero_far vss q_zero_far_3 qb_zero_far_3 vdd vss lw_bitcell
xcell_zero_far_4 bl_zero_far blb_zero_far wl_zero_7 q_zero_far qb_zero_far vdd vss lw_bitcell
xcell_zero_far_5 bl_zero_far blb_zero_far vss q_zero_far_5 qb_zero_far_5 vdd vss lw_bitcell
xcell_zero_far_6 bl_zero_far blb_zero_far vss q_zero_far_6 qb_zero_far_6 vdd vss lw_bitcell
xcell_zero_far_7 bl_zero_far blb_zero_far vss q_zero_far_7 qb_zero_far_7 vdd vss lw_bitcell
xcell_zero_far_8 bl_zero_far blb_zero_far vss q_zero_far_8 qb_zero_far_8 vdd vss lw_bitcell
xcell_zero_far_9 bl_zero_far blb_zero_far vss q_zero_far_9 qb_zero_far_9 vdd vss lw_bitcell
xprecharge_zero_far bl_zero_far blb_zero_far pre_n vdd vss lw_precharge
xwrite_zero_far bl_zero_far blb_zero_far din_zero we vdd vss lw_write_driver
* near column
xcell_zero_near_0 bl_zero_near blb_zero_near vss q_zero_near_0 qb_zero_near_0 vdd vss lw_bitcell
xcell_zero_near_1 bl_zero_near blb_zero_near vss q_zero_near_1 qb_zero_near_1 vdd vss lw_bitcell
xcell_zero_near_2 bl_zero_near blb_zero_near vss q_zero_near_2 qb_zero_near_2 vdd vss lw_bitcell
xcell_zero_near_3 bl_zero_near blb_zero_near vss q_zero_near_3 qb_zero_near_3 vdd vss lw_bitcell
xcell_zero_near_4 bl_zero_near blb_zero_near wl_zero_0 q_zero_near qb_zero_near vdd vss lw_bitcell
xcell_zero_near_5 bl_zero_near blb_zero_near vss q_zero_near_5 qb_zero_near_5 vdd vss lw_bitcell
xcell_zero_near_6 bl_zero_near blb_zero_near vss q_zero_near_6 qb_zero_near_6 vdd vss lw_bitcell
xcell_zero_near_7 bl_zero_near blb_zero_near vss q_zero_near_7 qb_zero_near_7 vdd vss lw_bitcell
xcell_zero_near_8 bl_zero_near blb_zero_near vss q_zero_near_8 qb_zero_near_8 vdd vss lw_bitcell
xcell_zero_near_9 bl_zero_near blb_zero_near vss q_zero_near_9 qb_zero_near_9 vdd vss lw_bitcell
xprecharge_zero_near bl_zero_near blb_zero_near pre_n vdd vss lw_precharge
xwrite_zero_near bl_zero_near blb_zero_near din_zero we vdd vss lw_write_driver

* starting values
.ic v(cq_one_0)=0 v(cq_one_1)=0 v(cq_one_2)=0 v(cq_one_3)=0 v(cq_one_4)=0 v(cq_one_5)=0
.ic v(cq_one_6)=0 v(q_one_far_0)=0 v(q_one_far_1)=0 v(q_one_far_2)=0 v(q_one_far_3)=0 v(q_one_far)=0
.ic v(q_one_far_5)=0 v(q_one_far_6)=0 v(q_one_far_7)=0 v(q_one_far_8)=0 v(q_one_far_9)=0 v(q_one_near_0)=0
.ic v(q_one_near_1)=0 v(q_one_near_2)=0 v(q_one_near_3)=0 v(q_one_near)=0 v(q_one_near_5)=0 v(q_one_near_6)=0
.ic v(q_one_near_7)=0 v(q_one_near_8)=0 v(q_one_near_9)=0 v(cq_zero_0)=0 v(cq_zero_1)=0 v(cq_zero_2)=0
.ic v(cq_zero_3)=0 v(cq_zero_4)=0 v(cq_zero_5)=0 v(cq_zero_6)=0 v(qb_zero_far_0)=0 v(qb_zero_far_1)=0
.ic v(qb_zero_far_2)=0 v(qb_zero_far_3)=0 v(qb_zero_far)=0 v(qb_zero_far_5)=0 v(qb_zero_far_6)=0 v(qb_zero_far_7)=0
.ic v(qb_zero_far_8)=0 v(qb_zero_far_9)=0 v(qb_zero_near_0)=0 v(qb_zero_near_1)=0 v(qb_zero_near_2)=0 v(qb_zero_near_3)=0
.ic v(qb_zero_near)=0 v(qb_zero_near_5)=0 v(qb_zero_near_6)=0 v(qb_zero_near_7)=0 v(qb_zero_near_8)=0 v(qb_zero_near_9)=0

.control
set num_threads=1
tran 2p 2.5n
wrdata column.txt v(wl_one_0) v(pre_n) v(bl_one_far) v(blb_one_far) v(q_one_far) v(qb_one_far) v(bl_one_near) v(blb_one_near) v(q_one_near) v(qb_one_near) v(bl_zero_far) v(blb_zero_far) v(q_zero_far) v(qb_zero_far) v(bl_zero_near) v(blb_zero_near) v(q_zero_near) v(qb_zero_near)
wrdata column_split.txt v(bl_one_far)-v(blb_one_far) v(bl_one_near)-v(blb_one_near) v(bl_zero_far)-v(blb_zero_far) v(bl_zero_near)-v(blb_zero_near)
.endc
.end
