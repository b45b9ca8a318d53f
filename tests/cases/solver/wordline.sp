* Poram solver case: wordline driver of sky130_sram_1kbyte_1rw1r_8x1024_8 into 96 cells of port 0
.lib "{models}" {section}
.include "{fixtures}/solver/cells_8x1024.sp"
.temp {temperature}

* One cell of wordline 0 (r_wl0 and c_wl0_ground of tests/cases/wire/openram_dp_cell.rc) as a pi section,
* with the cell's two port 0 access devices lumped at its far end. Their drains sit on precharged
* bitlines and their sources on a stored 0 and a stored 1.
.subckt wordline_cell near far vdd gnd
Rwire near far 1.625
Cnear near gnd 0.2875f
Cfar far gnd 0.2875f
Xread vdd far gnd gnd sky130_fd_pr__special_nfet_latch w=0.21 l=0.15 m=1
Xhold vdd far vdd gnd sky130_fd_pr__special_nfet_latch w=0.21 l=0.15 m=1
.ends wordline_cell

.subckt wordline_8 near far vdd gnd
X1 near n1 vdd gnd wordline_cell
X2 n1 n2 vdd gnd wordline_cell
X3 n2 n3 vdd gnd wordline_cell
X4 n3 n4 vdd gnd wordline_cell
X5 n4 n5 vdd gnd wordline_cell
X6 n5 n6 vdd gnd wordline_cell
X7 n6 n7 vdd gnd wordline_cell
X8 n7 far vdd gnd wordline_cell
.ends wordline_8

* SUPPLY AND ENABLE
Vsupply vdd 0 {supply}
Venable en 0 PULSE(0 {supply} 0.1n {slew} {slew} 10n 20n)

* DRIVER AND WORDLINE
* The decoded row input is held high and wl_en launches the wordline, as in a read.
Xdriver vdd en wl vdd 0 wordline_driver
Xcells1 wl wl8 vdd 0 wordline_8
Xcells2 wl8 wl16 vdd 0 wordline_8
Xcells3 wl16 wl24 vdd 0 wordline_8
Xcells4 wl24 wl32 vdd 0 wordline_8
Xcells5 wl32 wl40 vdd 0 wordline_8
Xcells6 wl40 wl48 vdd 0 wordline_8
Xcells7 wl48 wl56 vdd 0 wordline_8
Xcells8 wl56 wl64 vdd 0 wordline_8
Xcells9 wl64 wl72 vdd 0 wordline_8
Xcells10 wl72 wl80 vdd 0 wordline_8
Xcells11 wl80 wl88 vdd 0 wordline_8
Xcells12 wl88 far vdd 0 wordline_8

.control
set num_threads=1
echo "poram run 0"
tran 1p 2n 0 2p
meas tran wordline_delay trig v(en) val={half} rise=1 targ v(far) val={half} rise=1
quit
.endc
.end
