.SUBCKT buffer A Z vdd gnd
Xbit0 A Z vdd gnd missing_cell
.ENDS buffer
