* Poram read bench for signoff: {macro} at {corner}
.option klu
VSUPPLY {power} 0 {vdd}
VRETURN {ground} 0 0

* CLOCKS AND INPUTS
{stimulus}

* OUTPUT LOADS
{loads}

XMACRO {ports} {macro}

* LIVE CELLS
{initial}

.control
set num_threads=1
{runs}
.endc
.end
