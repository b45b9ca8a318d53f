* Poram device sweep: {model} W={w} L={l} at {corner}
.lib "{models}" {section}
.temp {temperature}

* INDEX SOURCES
* A dc sweep steps these through whole numbers, and the drives below map each number to a bias.
* An index held at -1 adds nothing.
VGATEINDEX gate_index 0 -1
VDRAININDEX drain_index 0 -1
VPOINTINDEX point_index 0 -1
VBULKGRID bulk_grid 0 0

* RAMPS FOR THE CHARGE OVER SWING
VGATERAMP gate_ramp 0 DC 0 PWL(0 0 1n 0 2n {ramp} 3n {ramp} 4n 0)
VDRAINRAMP drain_ramp 0 DC 0 PWL(0 0 5n 0 6n {ramp})

* TERMINAL DRIVES
BGATE gate_drive 0 V = pwl(v(gate_index), {gate_axis})
+ + pwl(v(point_index), {gate_points})
+ + v(gate_ramp)
BDRAIN drain_drive 0 V = pwl(v(drain_index), {drain_axis})
+ + pwl(v(point_index), {drain_points})
+ + v(drain_ramp)
BBULK bulk_drive 0 V = v(bulk_grid) + pwl(v(point_index), {bulk_points})

* TERMINAL CURRENTS
VGATEMETER gate_drive gate 0
VDRAINMETER drain_drive drain 0
VBULKMETER bulk_drive bulk 0
VSOURCEMETER 0 source 0

XDUT drain gate source bulk {model} w={w} l={l}

.control
set num_threads=1
set width=400
set nobreak
set numdgt=10
save {saves}
{runs}
quit
.endc
.end
