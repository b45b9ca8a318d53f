* Poram solver case: one sky130_fd_bd_sram__openram_dp_cell read through port 0 into its bitline loads
.lib "{models}" {section}
.include "{fixtures}/solver/cells_8x1024.sp"
.temp {temperature}

* SUPPLY AND WORDLINE
Vsupply vdd 0 {supply}
Vwordline wl0 0 PULSE(0 {supply} 0.1n {slew} {slew} 10n 20n)

* CELL
* Port 1 is held off with its bitlines at the supply.
Xcell bl0 br0 vdd vdd wl0 0 vdd 0 sky130_fd_bd_sram__openram_dp_cell
Cbl0 bl0 0 {load}
Cbr0 br0 0 {load}
Bswing swing 0 V=v(bl0)-v(br0)

* STORED 0, BITLINES PRECHARGED
.ic v(xcell.q)=0 v(xcell.q_bar)={supply} v(bl0)={supply} v(br0)={supply}

.control
set num_threads=1
echo "poram run 0"
tran 1p 4n 0 2p
meas tran swing_time trig v(wl0) val={half} rise=1 targ v(swing) val=-{low} fall=1
quit
.endc
.end
