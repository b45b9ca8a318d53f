* Poram solver case: two inverters of the cut's most common geometries driving a load, at {section}
.lib "{models}" {section}
.temp {temperature}
.option klu

VSUPPLY vdd 0 {supply}
VIN in 0 PULSE(0 {supply} 1n {slew} {slew} 4n 10n)

XN1 mid in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XN2 out mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
CLOAD out 0 {load}

.control
set num_threads=1
echo "poram run 0"
tran 1p 10n 0 10p
meas tran rise_delay trig v(in) val={half} rise=1 targ v(out) val={half} rise=1
meas tran fall_delay trig v(in) val={half} fall=1 targ v(out) val={half} fall=1
meas tran rise_slew trig v(out) val={low} rise=1 targ v(out) val={high} rise=1
meas tran fall_slew trig v(out) val={high} fall=1 targ v(out) val={low} fall=1
quit
.endc
.end
