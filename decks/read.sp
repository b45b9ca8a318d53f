* Poram read deck: {macro} at {corner}
.lib "{models}" {section}
.include "{cut}"
.temp {temperature}
.param supply={supply}
.option klu

VSUPPLY {power} 0 {supply}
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
quit
.endc
.end
