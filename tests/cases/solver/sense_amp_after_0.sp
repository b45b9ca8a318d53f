* Poram solver case: sky130_fd_bd_sram__openram_sense_amp reading a 1 after a 0
.lib "{models}" {section}
.include "{fixtures}/solver/cells_8x1024.sp"
.temp {temperature}

* SUPPLY AND ENABLE
Vsupply vdd 0 {supply}
Venable en 0 PULSE(0 {supply} 1n {slew} {slew} 10n 20n)

* BITLINES
* Each bitline source hangs from the supply, so br falls by a tenth of the supply written as text.
Vbl vdd bl DC 0
Vbr vdd br PWL(0 0 1n {supply}e-1)

* AMPLIFIER
Xsense bl br dout en vdd 0 sky130_fd_bd_sram__openram_sense_amp
Cdout dout 0 {load}

* PREVIOUS READ WAS 0
.ic v(xsense.dint)=0 v(xsense.dint_bar)={supply} v(dout)=0

* HALF-SUPPLY PROBES
* A measure level cannot be scaled from the supply placeholder, so each edge is probed
* against a divided copy of the supply and timed where it crosses 0.
Rupper vdd half 100k
Rlower half 0 100k
Benable en_half 0 V=v(en)-v(half)
Bdout dout_half 0 V=v(dout)-v(half)

.control
set num_threads=1
echo "poram run 0"
tran 1p 3n 0 2p
meas tran sense_delay trig v(en_half) val=0 rise=1 targ v(dout_half) val=0 td=1n rise=1
quit
.endc
.end
