* Poram solver case: RC ladder of 10 sections of 1 kohm and 20 fF driven by a ramp, at {section}
.temp {temperature}

VIN n0 0 PULSE(0 {supply} 0.5n {slew} {slew} 20n 40n)
R1 n0 n1 1k
C1 n1 0 20f
R2 n1 n2 1k
C2 n2 0 20f
R3 n2 n3 1k
C3 n3 0 20f
R4 n3 n4 1k
C4 n4 0 20f
R5 n4 n5 1k
C5 n5 0 20f
R6 n5 n6 1k
C6 n6 0 20f
R7 n6 n7 1k
C7 n7 0 20f
R8 n7 n8 1k
C8 n8 0 20f
R9 n8 n9 1k
C9 n9 0 20f
R10 n9 far 1k
C10 far 0 20f

.control
set num_threads=1
echo "poram run 0"
tran 1p 10n 0 20p
meas tran far_delay trig v(n0) val={half} rise=1 targ v(far) val={half} rise=1
meas tran far_peak max v(far) from=0 to=10n
quit
.endc
.end
