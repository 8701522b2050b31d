LINE ?= tests/cases/paper_bus.line
ORDER ?= 10
JOBS ?= $(shell nproc)

.PHONY: all setup build run test pads pads-corners signoff transient-tune transient-time clean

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

# both pads at the typical corner and at the slowest and fastest corners of the kit's gpiov2 Liberty, each
# into build/pads-corners/CORNER/CELL, then the error histograms of their kit comparisons, and of signoff's
# arcs as well when REPORT names its report.json
PADS = sky130_fd_io__top_gpiov2 sky130_fd_io__top_gpio_ovtv2
KIT_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_io/lib
CORNERS_FOLDER = build/pads-corners
REPORT ?=
pads-corners: build
	mkdir -p $(CORNERS_FOLDER)
	build/elspread corners --bounds $(KIT_LIBERTY)/$(PAD)_*.lib > $(CORNERS_FOLDER)/corners.txt
	set -e; \
	slowest=$$(sed -n 's|^slowest.file = .*/$(PAD)_\(.*\)\.lib$$|\1|p' $(CORNERS_FOLDER)/corners.txt); \
	fastest=$$(sed -n 's|^fastest.file = .*/$(PAD)_\(.*\)\.lib$$|\1|p' $(CORNERS_FOLDER)/corners.txt); \
	test -n "$$slowest" -a -n "$$fastest" || { echo "pads-corners: no bounds in $(CORNERS_FOLDER)/corners.txt" >&2; exit 1; }; \
	for corner in $(PAD_CORNER) $$slowest $$fastest; do \
	    for cell in $(PADS); do \
	        sh scripts/characterise $$cell $$corner $(CORNERS_FOLDER)/$$corner/$$cell; \
	    done; \
	done
	python3 scripts/pad-histograms.py $(CORNERS_FOLDER)/histograms --kit $(CORNERS_FOLDER)/*/*/kit_comparison.csv \
	    $(if $(REPORT),--signoff $(REPORT))

signoff: pads
	signoff run signoff/elspread.toml

transient-tune: build
	sh scripts/transient-tune

transient-time: build
	sh scripts/transient-time

clean:
	rm -rf build build-fault
