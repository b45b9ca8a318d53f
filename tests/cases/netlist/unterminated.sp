.SUBCKT inverter A Z vdd gnd
X0 Z A gnd gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
X1 Z A vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
