* Poram read slice bench for signoff: {slice} at {corner}
.option klu
VSUPPLY {power} 0 {vdd}
VRETURN {ground} 0 0

{subckt}

* CLOCKS AND INPUTS
{stimulus}

* OUTPUT LOADS
{loads}

XSLICE {ports} {slice}
BSWING0 swing0 0 V=v(bl0)-v(br0)

* LIVE CELLS
{initial}

.control
set num_threads=1
{runs}
.endc
.end
