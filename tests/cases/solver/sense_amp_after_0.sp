* Poram solver case: sky130_fd_bd_sram__openram_sense_amp reading a 1 after a 0
.lib "{models}" {section}
.include "{fixtures}/solver/cells_8x1024.sp"
.temp {temperature}

* SUPPLY AND ENABLE
Vsupply vdd 0 {supply}
Venable en 0 PULSE(0 {supply} 1n {slew} {slew} 10n 20n)

* BITLINES
* Each bitline source hangs from the supply, so br falls by a tenth of the supply.
Vbl vdd bl DC 0
Vbr vdd br PWL(0 0 1n {low})

* AMPLIFIER
Xsense bl br dout en vdd 0 sky130_fd_bd_sram__openram_sense_amp
Cdout dout 0 {load}

* PREVIOUS READ WAS 0
.ic v(xsense.dint)=0 v(xsense.dint_bar)={supply} v(dout)=0

.control
set num_threads=1
echo "poram run 0"
tran 1p 3n 0 2p
meas tran sense_delay trig v(en) val={half} rise=1 targ v(dout) val={half} td=1n rise=1
quit
.endc
.end
