* A bitcell in the form that Magic extracts it: devices numbered, drains and sources in either
* order, area parameters, a continuation line and coupling capacitors. Written for the tests.
.subckt lw_bitcell BL BLB WL Q QB VDD VSS
X0 Q QB VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X1 VDD Q QB VDD sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37
+ as=0.1113 ps=1.37 w=0.42 l=0.15
X2 Q QB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15
X3 QB WL BLB VSS sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X4 VSS Q QB VSS sky130_fd_pr__nfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15
X5 Q WL BL VSS sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
Cw0 Q QB 3.4e-16
Cw1 Q VSS 3.6e-16
Cw2 QB VDD 1.3e-16
.ends lw_bitcell
