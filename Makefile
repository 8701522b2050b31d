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

# both pads at the kit's typical corner: characterised into build/pads/tt/CELL and released into build/lib/tt,
# gpiov2 with every arc that meets the kit median and ovtv2, which the kit ships no tables of, with all
PAD_CORNER = tt_tt_025C_1v80_3v30
PAD_KIT = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_$(PAD_CORNER).lib
PADS = sky130_fd_io__top_gpiov2 sky130_fd_io__top_gpio_ovtv2
pads: build
	for cell in $(PADS); do sh scripts/characterise $$cell $(PAD_CORNER) build/pads/tt/$$cell || exit 1; done
	mkdir -p build/lib/tt
	for cell in $(PADS); do \
	    build/elspread pad-release --kit $(PAD_KIT) --cell $$cell --measures build/pads/tt/$$cell \
	        $$(cat build/pads/tt/$$cell/release_options) --pending signoff/pending \
	        -o build/lib/tt/elspread_$${cell##*_}_$(PAD_CORNER).lib || exit 1; \
	done

signoff: pads
	signoff run signoff/elspread.toml

transient-tune: build
	sh scripts/transient-tune

transient-time: build
	sh scripts/transient-time

clean:
	rm -rf build build-fault
