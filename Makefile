MACRO   ?= sky130_sram_1kbyte_1rw1r_8x1024_8
CORNERS ?= ss_100C_1v60 tt_025C_1v80
OUT     ?= build/runs/$(MACRO)
JOBS    ?= $(shell nproc)
# A session of the macro cut peaks near 2 GB; signoff's parallel sessions are held to what memory allows
SIGNOFF_JOBS ?= $(shell awk -v cores=$$(nproc) '/MemAvailable/ { jobs = int($$2 / 2621440); print (jobs < cores ? (jobs > 0 ? jobs : 1) : cores) }' /proc/meminfo)

.PHONY: all build unit characterise publish yosys-map signoff fault-liberty test clean

all: characterise

build:
	cmake -S . -B build -DCMAKE_BUILD_TYPE=Release -Wno-dev >/dev/null
	cmake --build build -j $(JOBS)

unit: build
	ctest --test-dir build --output-on-failure -j $(JOBS)

# MAIN JOB: CUT, NGSPICE RUNS, LIBERTY, KIT COMPARISON
characterise: build
	./build/poram characterise $(MACRO) $(CORNERS) --out $(OUT) --report reports/characterisation_$(MACRO).txt
	$(MAKE) publish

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

signoff:
	signoff run -j $(SIGNOFF_JOBS) signoff/$(MACRO).toml

# FAULT BUILDS: RECOMPILE IN A FOLDER OF ITS OWN, REWRITE THE ss LIBRARY FROM THE CACHED MEASUREMENTS
fault-liberty:
	cmake -S . -B build/fault -DCMAKE_BUILD_TYPE=Release -Wno-dev >/dev/null
	cmake --build build/fault -j $(JOBS) --target poram
	./build/fault/poram liberty $(MACRO) ss_100C_1v60 --measured $(OUT)/ss_100C_1v60/measured.txt \
	    --out $(OUT)/ss_100C_1v60/$(MACRO)_ss_100C_1v60.lib
	./build/fault/poram publish $(MACRO) --out $(OUT) --lib build/lib --pending signoff/pending --reports build/reports \
	    --verilog verilog/$(MACRO).v.in

test: unit characterise yosys-map signoff

clean:
	rm -rf build
