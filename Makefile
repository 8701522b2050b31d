LINE ?= tests/cases/paper_bus.line
ORDER ?= 10
JOBS ?= $(shell nproc)

.PHONY: all setup build run test pads signoff transient-tune transient-time clean

all: build

setup:
	sh scripts/setup

build: setup
	cmake -S . -B build -DCMAKE_BUILD_TYPE=Release
	cmake --build build -j $(JOBS)

run: build
	mkdir -p build/run
	build/elspread reduce $(LINE) --order $(ORDER) -o build/run/reduced.sp
	OMP_NUM_THREADS=1 sh scripts/playback build/run/playback $(LINE) --order $(ORDER)

test: build
	cd build && ctest -j $(JOBS) --output-on-failure

# the typical corner of the gpiov2 pad: characterised into build/pads/tt, released into build/lib/tt with
# every arc that meets the kit median
PAD = sky130_fd_io__top_gpiov2
PAD_CORNER = tt_tt_025C_1v80_3v30
pads: build
	sh scripts/characterise $(PAD_CORNER) build/pads/tt
	mkdir -p build/lib/tt
	build/elspread pad-release --kit $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_io/lib/$(PAD)_$(PAD_CORNER).lib \
	    --cell $(PAD) --measures build/pads/tt --median build/pads/tt/median.txt --pending signoff/pending \
	    -o build/lib/tt/elspread_gpiov2_$(PAD_CORNER).lib

signoff: pads
	signoff run signoff/elspread.toml

transient-tune: build
	sh scripts/transient-tune

transient-time: build
	sh scripts/transient-time

clean:
	rm -rf build build-fault
