* Geometry list: W=2 and W=2.0 are one geometry, m is not part of it
.SUBCKT small_cut din dout vccd1 vssd1
X0 dout din vccd1 vccd1 sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1
X1 dout din vccd1 vccd1 sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 m=4
X2 dout din vccd1 vccd1 sky130_fd_pr__pfet_01v8
+ W=2.0 L=0.15
X3 dout din vssd1 vssd1 sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 m=2
X4 dout din vssd1 vssd1 sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X5 dout din vccd1 vccd1 sky130_fd_pr__special_pfet_pass w=0.14 l=0.15
X6 dout din vssd1 vssd1 sky130_fd_pr__special_nfet_latch w=0.21 l=0.08
* an inverter instance is not a device of the kit
X7 din dout vccd1 vssd1 inverter
.ENDS small_cut
