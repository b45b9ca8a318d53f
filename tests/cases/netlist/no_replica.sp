* two-port array of one column and two rows, with no replica column
.SUBCKT dp_cell BL0 BR0 BL1 BR1 WL0 WL1 VDD GND
X0 Q WL1 BL1 GND sky130_fd_pr__special_nfet_latch W=0.21 L=0.15 m=1
X1 Q_bar WL1 BR1 GND sky130_fd_pr__special_nfet_latch W=0.21 L=0.15 m=1
X2 BL0 WL0 Q GND sky130_fd_pr__special_nfet_latch W=0.21 L=0.15 m=1
X3 BR0 WL0 Q_bar GND sky130_fd_pr__special_nfet_latch W=0.21 L=0.15 m=1
X4 GND Q_bar Q GND sky130_fd_pr__special_nfet_latch W=0.21 L=0.15 m=2
X5 Q Q_bar VDD VDD sky130_fd_pr__special_pfet_latch W=0.14 L=0.15 m=1
X6 GND Q Q_bar GND sky130_fd_pr__special_nfet_latch W=0.21 L=0.15 m=2
X7 VDD Q Q_bar VDD sky130_fd_pr__special_pfet_latch W=0.14 L=0.15 m=1
.ENDS dp_cell

.SUBCKT bitcell_array bl_0_0 bl_1_0 br_0_0 br_1_0 wl_0_0 wl_1_0 wl_0_1 wl_1_1 vdd gnd
*.PININFO bl_0_0:B bl_1_0:B br_0_0:B br_1_0:B wl_0_0:I wl_1_0:I wl_0_1:I wl_1_1:I vdd:B gnd:B
Xrow0 bl_0_0 br_0_0 bl_1_0 br_1_0 wl_0_0 wl_1_0 vdd gnd dp_cell
Xrow1 bl_0_0 br_0_0 bl_1_0 br_1_0 wl_0_1 wl_1_1 vdd gnd dp_cell
.ENDS bitcell_array

.SUBCKT sram_no_replica bl0 br0 bl1 br1 wl0[0] wl0[1] wl1[0] wl1[1] vccd1 vssd1
*.PININFO bl0:B br0:B bl1:B br1:B wl0[0]:I wl0[1]:I wl1[0]:I wl1[1]:I vccd1:P vssd1:G
Xbitcell_array bl0 bl1 br0 br1 wl0[0] wl1[0] wl0[1] wl1[1] vccd1 vssd1 bitcell_array
.ENDS sram_no_replica
