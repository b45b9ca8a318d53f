# Poram

Poram characterises the SRAM macros that sky130 installs under
`$PDK_ROOT/sky130A/libs.ref/sky130_sram_macros` and writes Liberty that a timing engineer can check
line by line. It reads each macro's own SPICE netlist, cuts it down to the paths that the read arcs
exercise, simulates the cut in ngspice at each corner, measures, and writes one Liberty file per macro
and corner. Every number in a written library comes from our own ngspice runs. The shipped Liberty is
read for its header (units, thresholds, operating conditions) and for comparison, never for tables.

## Commands

The main job characterises `sky130_sram_1kbyte_1rw1r_8x1024_8` at `ss_100C_1v60` and
`tt_025C_1v80`, compares the typical library with the kit's tables, and publishes the libraries that
pass into `build/lib`:

    make characterise

The tests build the code, run the unit tests, run the CI sample of the main job, map a small design
around the macro with Yosys and every published library (`synth/map.tcl`), write the pass-gate bench
from the recorded slice figures, run `signoff run` whole on what was just written, and sweep and
check the CI sample of device tables. `.ci/run` calls this command:

    make test

The CI sample measures ss_100C_1v60 on the whole grid (5 clock slews by 8 loads, every history, the
hold deck and pin capacitance), which is published and signed off. tt_025C_1v80 is withheld and only
compared with the kit, so CI measures it at the kit's largest clock slew (0.04 ns) and the whole
load index; the main job measures all 5 slews there. Each step of `make test` is timed into
`build/stages.txt`, which the CI log prints with every ngspice session's set-up, transient and
measure seconds. Its cost on clean clones with an empty HOME, on 2026-12-21:

| commit | cores | wall | core-minutes |
|---|---|---|---|
| 40f0374 | 2 (`taskset -c 0,1 bash .ci/run`) | 55:52 | 108 |
| fc2eb47 | 2 | 26:07 | 50 |
| fc2eb47 | 8 | 13:07 | 58 |

In the 2-core run of 40f0374 the characterisation took 9 ngspice sessions (3,588 session seconds,
1,812 s wall), of which the six read sessions took 532 to 582 s, signoff 1,350 s (logic 112, spec
969, faults 380) and the device-table sample 46 s. Its read sequence has 51 cycles against 29 at
fc2eb47, whose longest session took 206 s; the build took 87 s against 69 s, so the machine was also
slower. To pay for part of it the tt_025C_1v80 sample went from three clock slews to one, and
nothing else was cut: the CI sample grew from 50 to 108 core-minutes, part of it the slower machine,
and its 2-core run ended 4 minutes inside the hour. A run of f7773fa an hour later, on a slower
host, took 681 to 741 s a read session and was on course for about 70 minutes, so the hour is not
met on every day (`signoff/pending`, `poram:ci_two_cores`). The machine's speed varies from day to
day: the 2-core runs of 2026-12-20 (commits 348b2d9 and 6c257e5) took 57:49 and 60:53 with other
work on the other cores, and a run of 583d821 took 36:55 against 26:07 for fc2eb47 an hour earlier. A
2-core run of 2912e79 ended in 59:01 on 2026-12-21. The bench's dip deck (2026-12-22) runs 21
cycles at a step of 10 ps in place of two nine-cycle decks at 50 ps; in the main job's signoff run,
with eight sessions on eight cores, its session ran for over 30 minutes, so CI grows again and
nothing else was cut (`poram:ci_two_cores`). The 2-core run of e90669f took 147 minutes on
2026-12-22, on a machine that ran read sessions at about half the speed of the day before.

`PDK_ROOT` must point at the kit (`/opt/pdk` on our machines).

`make devices` sweeps the device tables that the solver will read: drain current and terminal
charges of every device geometry of the macro cut (21 for the CI macro) at tt_025C_1v80 and
ss_100C_1v60, each checked against ngspice at bias points that built none of them
(`reports/devices_<macro>.txt`, method in "Device tables"). It also records the final axes of
every table and the mid-points that its refinement rounds swept
(`tests/cases/devices/axes_<macro>.txt`), and both files are committed. The whole set costs about 47
core-minutes of ngspice and 13 minutes on 4 workers. CI (`make devices-ci`) sweeps a fixed sample
from the recorded axes: one ngspice session a table sweeps the recorded grid with its mid-points
and the check points, and runs every check of the whole set. A mid-point that would split an
interval fails the run, so the recorded axes must then be refreshed with `make devices` ("Device
tables", section "Recorded axes"). On 4 workers the sample takes 29 s and 101 s of ngspice, against
161 s and 565 s from the first grid. It holds the geometry of each model with the most instance
cards in the cut, and the W = 7 um nFET of the hand calculation:

| model | W (um) | L (um) | cards in the cut |
|---|---|---|---|
| `sky130_fd_pr__nfet_01v8` | 1 | 0.15 | 368 |
| `sky130_fd_pr__nfet_01v8` | 7 | 0.15 | 4 |
| `sky130_fd_pr__pfet_01v8` | 1.12 | 0.15 | 374 |
| `sky130_fd_pr__special_nfet_01v8` | 0.36 | 0.15 | 199 |
| `sky130_fd_pr__special_nfet_latch` | 0.21 | 0.15 | 470 |
| `sky130_fd_pr__special_pfet_latch` | 0.14 | 0.08 | 41 |

`make slices` builds the read slice of one bit (*Method*, section "The read slice") at three column
heights and two row widths with the bitcell's extracted wire ladders, runs it at both corners, and
compares the slice without ladders with the macro cut (`reports/slice_<macro>.txt`, about 6 minutes
on 4 workers). `make slice-bench` turns the recorded figures of that report into signoff's pass-gate
bench, which `make signoff` runs; it does not simulate. With the ladders the slice reads wrongly
from a column height of 128 cells at both corners (64 at ss_100C_1v60), and without them its swing
misses the macro cut's by 5.4 percent; the report lists both as findings, and `make slices` exits
non-zero while any finding stands, which is so today.

`poram solve DECK --corner CORNER --macro MACRO --tables DIR` runs a deck on Poram's own transient
solver (*Method*, section "The solver") from the device tables, and prints the deck's `meas` figures
as ngspice does. `make solver-small` runs the small decks of `tests/cases/solver` in ngspice and in
the solver from the same text at both corners, with input ramps and loads drawn from a fixed seed,
and writes `reports/solver_small_<macro>.txt`; it needs the tables of `make devices` and exits
non-zero on any figure that misses 5 percent or 2 ps. It is not part of CI yet.

## Tools

| tool | use |
|---|---|
| ngspice 45 | every measurement, with `libs.tech/combined/sky130.lib.spice` |
| `signoff` | the project's sign-off, configured in `signoff/*.toml`; only a last line of `SIGNOFF PASS` is signed off |
| OpenSTA, Yosys | read every written library (run by `signoff`); Yosys also maps `tests/cases/synth/macro_user.v` |
| CMake, g++, GoogleTest (Debian `libgtest-dev`), Eigen, Boost | build and unit tests |
| ccache | lets signoff's fault copies reuse the objects of the files that a fault leaves alone |

`signoff/pending` lists every figure, macro, corner, arc and fault of the specification that is not
met or not built yet. CI prints it.

signoff's generic logic and arcs checks drive the whole vector list in every transient of the macro
cut; on the CI macro one such transient ran for over ten minutes and a session planned nineteen.
Our own read and pin-capacitance benches therefore stand in, as signoff provides for cells it cannot
simulate generically: `poram publish` writes them beside each published library with `[[spec]]`
rows whose bounds are that library's own values (5 percent or 2 ps on delays and slews at grid
points and between them, a factor of 1.35 on capacitance, 10 percent of the supply on a read of 0),
and `signoff/<macro>.toml` includes them. Every bit of a port carries its own load, so each deck
checks eight points a table. Two decks re-simulate every history, at the last clock slew and
between the second and third; a third, short deck starts from power-up and reaches the slowest
histories by another stimulus, and signoff's logic check and the two Liberty faults run on it. Two
more short decks read one word on both ports after a read of 0, a read of 1 and a deselected cycle,
at eight loads between 5.5 and 12 fF clipped to the load index, at the third clock slew and in the
middle of the last slew interval. A last deck steps at 10 ps at most, where the read sessions step at
50 ps, and runs the reads whose rise slews jump with the load at that step, at eight loads from 0.1
to 4 fF above the first load of the index. The
history that set a value is held to it on both sides, every other history on one side (no later
rise, no earlier return to 0). A write history has rows on the return to 0 only.

## Notes on the kit

The older macro `sram_1rw1r_32_256_8_sky130` uses `sky130_fd_pr__special_pfet_pass`, which the
ngspice models in `libs.tech/combined` no longer define. The kit's netgen set-up keeps that name
only as an alias of `sky130_fd_pr__special_pfet_latch`, so the netlist reader maps the old name to
the new one.

The Verilog view of a macro (`verilog/<macro>.v.in`, filled by `poram publish`) returns `dout` to 0
on a rising edge that selects the port, as the transistors do, holds it through deselected cycles,
and shows the written word on `dout0` during a write, because the write drivers reach the sense
amplifier through the column mux. A one-bit bus such as `wmask0` is declared by its bit name
(`\wmask0[0]`), because signoff reads a `[0:0]` vector as a scalar and would not match it with
Liberty's `wmask0[0]`.

The macros' `dout` is a return-to-zero output: a read of 1 rises after the falling clock edge and
returns to 0 after the next rising edge, and a read of 0 never moves. We write the rise under
`falling_edge` and the return to 0 under `rising_edge`. Precharge is gated by chip select, so the
`rising_edge` arc is the earliest fall, taken when the next cycle selects the port; in deselected
cycles `dout` holds a read 1 until leakage pulls it down (the hold time is in the run report), as
long as the column address does not change. The ss_100C_1v60 library covers `dout` loads from 10.5
to 75 fF (`min_capacitance`, `max_capacitance`), so a design timed with it needs a
minimum-capacitance check. Where the sense amplifier's kickback dips `dout` back through 90 percent
of the supply, a read's rise slew jumps with the load: at a time step of 10 ps by up to 10.5
percent between 9.0 and 10 fF. The read sessions' step of 50 ps smooths these jumps, and the
library of 2026-12-21, which started at 6.0 fF, lay 5.3 percent under `dout1`'s rise slew at 9.1 fF;
the pending row `poram:dout_light_load:ss_100C_1v60` gives the figures. Above 10.5 fF port 0's rise
slew after `one_idle` still climbs steeply, by 9.1 percent between 12 and 12.75 fF, and the library
lies within 2.2 percent of two scans of every history at steps of 10 ps or less from 10.5 to 75 fF;
the bench's dip deck holds it at 10 ps from 10.6 to 14.5 fF (*Method*, section "The read deck").
The library's tables are measured with a 16 ns clock, 10 ns high, and the `cell_fall` and
`fall_transition` of `dout0`, which the writes and masked writes of port 0 set, hold at that low
time only.

The sense amplifier keeps its last decision between reads, so a read depends on what came before it.
The read deck measures a read of 1 after the port's previous read of the same or the opposite value,
a write on port 0 and a deselected cycle, with the other port deselected, reading the same word or
reading the other word of the row. Where both ports read the same word, both amplifiers fire
together and the kickback that dips `dout` depends on what each held before, so the deck reads the
word on both ports after every pair of the two ports' previous cycles (twelve pairs). The library
takes the slowest rise and the earliest return to 0, entry by entry, and the run report names the
history that set each value. *Method*, section "The read deck", lists the combinations that are not
measured (`signoff/pending`, `poram:read_states`).

A write of port 0 that leaves `dout0` high (ones written, or a masked write over stored ones) is
also followed by a return to 0 at the next selected rising edge, and it comes earlier than after
any read, most of all when the next cycle addresses the same word. Those writes are histories of
the `rising_edge` arc only. Their return to 0 joins the earliest-fall selection, and they never
take part in the rise. The rise of `dout0` during a write has no Liberty arc. *Method*, section
"The return to 0 after a write", lists the write states that are measured and those that are not.

The libraries come from the macro cut without wire RC, as the kit's netlists carry none. With the
bitcell's extracted wire ladders the read slice of the same array reads wrongly from a column
height of 128 cells at tt_025C_1v80 (64 at ss_100C_1v60), and where it still reads (32 cells) its
clk-to-dout is 10.4 percent (tt) and 13.7 percent (ss) later than that of the slice without wire at
the macro's own 128 cells (`reports/slice_<macro>.txt`). A design timed with these libraries should
treat the `dout` rise as optimistic until the full-netlist study, which is not built, settles the
wire's effect (`signoff/pending`, `poram:wire_rc`).
