* Poram read slice deck: {slice} at {corner}
.lib "{models}" {section}
{subckt}
.temp {temperature}
.option klu

VSUPPLY {power} 0 {supply}
VRETURN {ground} 0 0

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
quit
.endc
.end
