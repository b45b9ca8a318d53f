* Poram pin capacitance deck: {macro} at {corner}
.lib "{models}" {section}
.include "{cut}"
.temp {temperature}
.option klu

VSUPPLY {power} 0 {supply}
VRETURN {ground} 0 0

* PINS AT REST
{rest}

XMACRO {ports} {macro}

* LIVE CELLS
{initial}

.control
set num_threads=1
{runs}
quit
.endc
.end
