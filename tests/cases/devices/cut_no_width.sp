* A device card without W
.SUBCKT no_width a b vssd1
X0 a b vssd1 vssd1 sky130_fd_pr__nfet_01v8 l=0.15
.ENDS no_width
