MACRO   ?= sky130_sram_1kbyte_1rw1r_8x1024_8
CORNERS ?= ss_100C_1v60 tt_025C_1v80
OUT     ?= build/poram/$(MACRO)
JOBS    ?= $(shell nproc)
KIT_LIB  = $(PDK_ROOT)/sky130A/libs.ref/sky130_sram_macros/lib

.PHONY: all build unit characterise publish signoff test clean

all: characterise

build:
	cmake -S . -B build -DCMAKE_BUILD_TYPE=Release -Wno-dev >/dev/null
	cmake --build build -j $(JOBS)

unit: build
	ctest --test-dir build --output-on-failure -j $(JOBS)

# MAIN JOB: CUT, NGSPICE RUNS, LIBERTY, KIT COMPARISON
characterise: build
	./build/poram characterise $(MACRO) $(CORNERS) --out $(OUT)
	$(MAKE) publish

# KIT COMPARISON; LIBRARIES THAT MEET IT GO TO build/lib
publish: build
	./build/poram publish $(MACRO) --out $(OUT) --lib build/lib --pending signoff/pending --reports reports

signoff:
	signoff run signoff/$(MACRO).toml

test: unit characterise signoff

clean:
	rm -rf build
