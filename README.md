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

The tests build the code, run the unit tests, run the main job and then `signoff run` on what it
has just written. `.ci/run` calls this command:

    make test

`PDK_ROOT` must point at the kit (`/opt/pdk` on our machines).

## Tools

| tool | use |
|---|---|
| ngspice 45 | every measurement, with `libs.tech/combined/sky130.lib.spice` |
| `signoff` | the project's sign-off, configured in `signoff/*.toml`; only a last line of `SIGNOFF PASS` is signed off |
| OpenSTA, Yosys | read every written library (run by `signoff`) |
| CMake, g++, GoogleTest (Debian `libgtest-dev`), Eigen, Boost | build and unit tests |

`signoff/pending` lists every figure, macro, corner, arc and fault of the specification that is not
met or not built yet. CI prints it.

## Notes on the kit

The older macro `sram_1rw1r_32_256_8_sky130` uses `sky130_fd_pr__special_pfet_pass`, which the
ngspice models in `libs.tech/combined` no longer define. The kit's netgen set-up keeps that name
only as an alias of `sky130_fd_pr__special_pfet_latch`, so the netlist reader maps the old name to
the new one.

The macros' `dout` is a return-to-zero output: a read of 1 rises after the falling clock edge and
returns to 0 after the next rising edge, and a read of 0 never moves. We write the rise under
`falling_edge` and the return to 0 under `rising_edge`.
