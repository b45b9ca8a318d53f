MACRO   ?= sky130_sram_1kbyte_1rw1r_8x1024_8
CORNERS ?= ss_100C_1v60 tt_025C_1v80
OUT     ?= build/runs/$(MACRO)
# nproc follows taskset, and OMP_NUM_THREADS too unless it is cleared
JOBS    ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
# At ss_100C_1v60 the sense amplifier's kickback dips dout back through 90 percent of the supply, and at a
# time step of 10 ps the rise slews jump there by up to 10.5 percent between 9.0 and 10 fF, which the read
# sessions' step of 50 ps smooths away, so that corner's library covers loads from 10.5 fF up. Above it the
# points lie close where the rise slews climb most steeply (Method, section "The read deck")
SS_LOADS ?= ss_100C_1v60=0.0105,0.0115,0.01275,0.0145,0.02,0.02756,0.05,0.075
# A session of the macro cut peaks near 2 GB; signoff's parallel sessions are held to what memory allows
SIGNOFF_JOBS ?= $(shell awk -v cores=$(JOBS) '/MemAvailable/ { jobs = int($$2 / 2621440); print (jobs < cores ? (jobs > 0 ? jobs : 1) : cores) }' /proc/meminfo)

# Wall, user and system seconds of each step of make test, for the CI log
STAGE = /usr/bin/time -a -o build/stages.txt -f "$@ %e s wall, %U s user, %S s system"

.PHONY: all build unit characterise characterise-ci publish yosys-map signoff fault-build fault-warm fault-liberty devices devices-ci solver-small slices slice-bench fault-slice test clean

all: characterise

build:
	cmake -S . -B build -DCMAKE_BUILD_TYPE=Release -Wno-dev >/dev/null
	$(STAGE) cmake --build build -j $(JOBS)

unit: build
	$(STAGE) ctest --test-dir build --output-on-failure -j $(JOBS)

# MAIN JOB: CUT, NGSPICE RUNS, LIBERTY, KIT COMPARISON
characterise: build
	$(STAGE) ./build/poram characterise $(MACRO) $(CORNERS) --out $(OUT) --report reports/characterisation_$(MACRO).txt \
	    --corner-loads $(SS_LOADS) $(CORNER_SLEWS)
	$(MAKE) publish

# CI SAMPLE: THE WHOLE GRID AT ss_100C_1v60, WHICH IS PUBLISHED AND SIGNED OFF; tt_025C_1v80 IS WITHHELD
# AND ONLY COMPARED WITH THE KIT, SO CI MEASURES IT AT THE KIT'S LARGEST CLOCK SLEW (ITS LOADS COME WITH THE GRID)
CI_SLEWS ?= tt_025C_1v80=0.04
characterise-ci:
	$(MAKE) characterise CORNER_SLEWS="--corner-slews $(CI_SLEWS)"

# KIT COMPARISON; LIBRARIES THAT MEET IT GO TO build/lib
publish: build
	./build/poram publish $(MACRO) --out $(OUT) --lib build/lib --pending signoff/pending --reports reports \
	    --verilog verilog/$(MACRO).v.in

# OWN CHECK: YOSYS MAPS A SMALL DESIGN WITH EVERY PUBLISHED LIBRARY
yosys-map:
	@set -e; for lib in build/lib/$(MACRO)_*.lib; do \
	    corner=$${lib##*$(MACRO)_}; corner=$${corner%.lib}; \
	    echo "yosys-map $$lib"; \
	    yosys -q -c synth/map.tcl -- $$lib $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$$corner.lib \
	        tests/cases/synth/macro_user.v > build/yosys_map_$$corner.log 2>&1 || { cat build/yosys_map_$$corner.log; exit 1; }; \
	done

signoff: slice-bench fault-warm
	$(STAGE) signoff run -j $(SIGNOFF_JOBS) signoff/$(MACRO).toml

# READ SLICE: FIGURES AT THREE HEIGHTS AND TWO WIDTHS, AND THE REFERENCE SIZE WITHOUT WIRE RC AGAINST THE MACRO CUT
WIRE        ?= tests/cases/wire/openram_dp_cell.rc
SLICE_SIZES ?= 32x64,64x64,128x64,256x64,32x128,128x128,256x128
slices: build
	./build/poram slice $(MACRO) $(CORNERS) --out $(OUT) --wire $(WIRE) --sizes $(SLICE_SIZES) \
	    --report reports/slice_$(MACRO).txt

# PASS-GATE BENCH: THE REFERENCE SLICE WITH WIRE RC, HELD TO THE FIGURES RECORDED BY make slices
slice-bench: build
	./build/poram slice-bench $(MACRO) $(CORNERS) --out $(OUT) --wire $(WIRE) --recorded reports/slice_$(MACRO).txt \
	    --bench build/slice_bench --toml build/slice_bench/$(MACRO).slice.toml

fault-slice: fault-build
	./build/fault/poram slice-bench $(MACRO) $(CORNERS) --out $(OUT) --wire $(WIRE) --recorded reports/slice_$(MACRO).txt \
	    --bench build/slice_bench --toml build/slice_bench/$(MACRO).slice.toml

# DEVICE TABLES FOR THE SOLVER, CHECKED AGAINST NGSPICE AT POINTS THAT BUILT NONE OF THEM, AND THEIR AXES FOR CI
devices: build
	./build/poram devices $(MACRO) tt_025C_1v80 ss_100C_1v60 --out build/devices/$(MACRO) --report reports/devices_$(MACRO).txt \
	    --rounds 12 --record-axes tests/cases/devices/axes_$(MACRO).txt $(if $(WORKERS),--workers $(WORKERS))

# CI SAMPLE FROM THE RECORDED AXES: THE MOST USED GEOMETRY OF EACH MODEL BY INSTANCE COUNT, AND THE W = 7 NFET OF THE HAND CALCULATION
CI_GEOMETRIES ?= sky130_fd_pr__nfet_01v8_w1_l0.15,sky130_fd_pr__nfet_01v8_w7_l0.15,sky130_fd_pr__pfet_01v8_w1.12_l0.15,sky130_fd_pr__special_nfet_01v8_w0.36_l0.15,sky130_fd_pr__special_nfet_latch_w0.21_l0.15,sky130_fd_pr__special_pfet_latch_w0.14_l0.08
devices-ci: build
	$(STAGE) ./build/poram devices $(MACRO) tt_025C_1v80 ss_100C_1v60 --out build/devices/$(MACRO) --report build/devices_ci_$(MACRO).txt \
	    --geometries $(CI_GEOMETRIES) --axes tests/cases/devices/axes_$(MACRO).txt $(if $(WORKERS),--workers $(WORKERS))

# SOLVER AGAINST NGSPICE ON THE SMALL DECKS OF tests/cases/solver, FROM THE TABLES OF make devices
solver-small: build
	./build/poram solver-cases $(MACRO) tt_025C_1v80 ss_100C_1v60 --tables build/devices/$(MACRO) --out build/solver_small \
	    --report reports/solver_small_$(MACRO).txt $(if $(WORKERS),--workers $(WORKERS))

# FAULT BUILDS: RECOMPILE IN A FOLDER OF ITS OWN, REWRITE THE ss LIBRARY FROM THE CACHED MEASUREMENTS.
# Without optimisation the compile takes 40 percent less time, and poram's own runs after it take seconds.
# signoff plants each fault in a copy of the project and its build folder at another path; ccache,
# with paths taken relative to the project, gives every copy the objects of the files that its patch
# leaves alone, once fault-warm has compiled them here. The cache lives in the build folder, so a
# clean clone starts cold. A copy starts its own fault folder afresh, since CMake's cache names the
# folder it was made in.
FAULT_BUILD = -DCMAKE_BUILD_TYPE=Debug -DCMAKE_CXX_FLAGS_DEBUG=-O0 -DCMAKE_CXX_COMPILER_LAUNCHER=ccache
export CCACHE_DIR = $(CURDIR)/build/ccache
export CCACHE_BASEDIR = $(CURDIR)
fault-build:
	rm -rf build/fault
	cmake -S . -B build/fault $(FAULT_BUILD) -Wno-dev >/dev/null
	cmake --build build/fault -j $(JOBS) --target poram

fault-warm: fault-build

fault-liberty: fault-build
	./build/fault/poram liberty $(MACRO) ss_100C_1v60 --measured $(OUT)/ss_100C_1v60/measured.txt \
	    --out $(OUT)/ss_100C_1v60/$(MACRO)_ss_100C_1v60.lib
	./build/fault/poram publish $(MACRO) --out $(OUT) --lib build/lib --pending signoff/pending --reports build/reports \
	    --verilog verilog/$(MACRO).v.in

test: unit characterise-ci yosys-map signoff devices-ci

clean:
	rm -rf build
