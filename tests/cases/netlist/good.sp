* inverter
.SUBCKT inverter A Z vdd gnd
*.PININFO A:I Z:O vdd:P gnd:G
X0 Z A gnd gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=1
X1 Z A vdd vdd sky130_fd_pr__special_pfet_pass
+ W=0.42 L=0.15 m=2
.ENDS inverter

* two bits
.SUBCKT buffer din0[0] din0[1]
+ dout0[0] dout0[1] vccd1 vssd1
*.PININFO din0[0]:I din0[1]:I dout0[0]:O dout0[1]:O vccd1:P vssd1:G
Xbit0 din0[0] dout0[0] vccd1 vssd1 inverter
Xbit1 din0[1]
* split over a comment
+ dout0[1] vccd1 vssd1 inverter
.ENDS buffer
