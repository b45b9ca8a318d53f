* Poram solver case: sky130_fd_bd_sram__openram_sense_amp reading a 0 after a 1
.lib "{models}" {section}
.include "{fixtures}/solver/cells_8x1024.sp"
.temp {temperature}

* SUPPLY AND ENABLE
Vsupply vdd 0 {supply}
Venable en 0 PULSE(0 {supply} 1n {slew} {slew} 10n 20n)

* BITLINES
* Each bitline source hangs from the supply, so bl falls by a tenth of the supply written as text.
Vbl vdd bl PWL(0 0 1n {supply}e-1)
Vbr vdd br DC 0

* AMPLIFIER
Xsense bl br dout en vdd 0 sky130_fd_bd_sram__openram_sense_amp
Cdout dout 0 {load}

* PREVIOUS READ WAS 1
* While en is low the bitlines set dint and dint_bar, so dout is already low when en rises
* and a read of 0 has no dout edge. The latch's falling side is timed instead, and dout_max
* shows that dout stays low.
.ic v(xsense.dint)={supply} v(xsense.dint_bar)=0 v(dout)={supply}

* HALF-SUPPLY PROBES
* A measure level cannot be scaled from the supply placeholder, so each edge is probed
* against a divided copy of the supply and timed where it crosses 0.
Rupper vdd half 100k
Rlower half 0 100k
Benable en_half 0 V=v(en)-v(half)
Blatch latch_half 0 V=v(xsense.dint)-v(half)

.control
set num_threads=1
echo "poram run 0"
tran 1p 3n 0 2p
meas tran decision_delay trig v(en_half) val=0 rise=1 targ v(latch_half) val=0 td=1n fall=1
meas tran dout_max max v(dout) from=1n to=3n
quit
.endc
.end
