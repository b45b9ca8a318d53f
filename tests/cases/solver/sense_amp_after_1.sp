* Poram solver case: sky130_fd_bd_sram__openram_sense_amp reading a 0 after a 1
.lib "{models}" {section}
.include "{fixtures}/solver/cells_8x1024.sp"
.temp {temperature}

* SUPPLY AND ENABLE
Vsupply vdd 0 {supply}
Venable en 0 PULSE(0 {supply} 1n {slew} {slew} 10n 20n)

* BITLINES
* Each bitline source hangs from the supply, so its bitline falls by a tenth of the supply.
Vbl vdd bl PWL(0 0 1n {low})
Vbr vdd br DC 0

* AMPLIFIER
Xsense bl br dout en vdd 0 sky130_fd_bd_sram__openram_sense_amp
Cdout dout 0 {load}

* PREVIOUS READ WAS 1
* While en is low the bitlines set dint and dint_bar, so dout is already low when en rises
* and a read of 0 has no dout edge. The latch's falling side is timed instead, and dout_max
* shows that dout stays low.
.ic v(xsense.dint)={supply} v(xsense.dint_bar)=0 v(dout)={supply}

.control
set num_threads=1
echo "poram run 0"
tran 1p 3n 0 2p
meas tran decision_delay trig v(en) val={half} rise=1 targ v(xsense.dint) val={half} td=1n fall=1
meas tran dout_max max v(dout) from=1n to=3n
quit
.endc
.end
