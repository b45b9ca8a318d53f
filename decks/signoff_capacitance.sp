* Poram pin capacitance bench for signoff: {macro} at {corner}
.option klu
VSUPPLY {power} 0 {vdd}
VRETURN {ground} 0 0

* PINS AT REST
{rest}

XMACRO {ports} {macro}

* LIVE CELLS
{initial}

.control
set num_threads=1
{runs}
.endc
.end
