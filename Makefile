LINE ?= tests/cases/paper_bus.line
ORDER ?= 10
JOBS ?= $(shell nproc)
# the band top of make transient-tune and make transient-time, in multiples of the edge's band
BAND_TOP ?= 2

.PHONY: all setup build run test pads core-cells pads-corners paths-corners pad-extraction-second signoff transient-tune transient-time clean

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

# both pads at the kit's typical corner, characterised into build/pads/tt/CELL and released into build/lib/tt,
# the timing view in build/lib/tt/timing and the signoff view beside it; gpiov2 is characterised from its
# extracted layout, ovtv2 from its plain netlist until its extraction fits the budget (DR20)
PAD_CORNER = tt_tt_025C_1v80_3v30
PAD_KIT = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_$(PAD_CORNER).lib
PADS = sky130_fd_io__top_gpiov2 sky130_fd_io__top_gpio_ovtv2
EXTRACTED_PADS = sky130_fd_io__top_gpiov2
# both on the grid of scripts/characterise, whose views hold 5% or 2 ps between its points
pads: build
	for cell in $(PADS); do \
	    case " $(EXTRACTED_PADS) " in *" $$cell "*) netlist=extracted ;; *) netlist=plain ;; esac; \
	    NETLIST=$$netlist sh scripts/characterise $$cell $(PAD_CORNER) build/pads/tt/$$cell || exit 1; \
	done
	for cell in $(PADS); do \
	    build/elspread pad-release --kit $(PAD_KIT) --cell $$cell --measures build/pads/tt/$$cell \
	        $$(cat build/pads/tt/$$cell/release_options) --pending signoff/pending \
	        --timing build/lib/tt/timing/elspread_$${cell##*_}_$(PAD_CORNER).lib \
	        --signoff build/lib/tt/elspread_$${cell##*_}_$(PAD_CORNER).lib || exit 1; \
	done

# the four core drivers of the paths from the kit's layouts, extracted with capacitances by signoff, into
# build/core
CORE_CELLS = sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1
core-cells:
	signoff extract signoff/elspread.toml $(CORE_CELLS) --to build/core

# both pads at the typical corner and at the slowest and fastest corners of the kit's gpiov2 Liberty, each
# into build/pads-corners/CORNER/CELL on the grid of make pads, and each extracted pad's plain netlist into
# CORNER/plain/CELL, a measurement from which nothing ships; then each pad released beside its measures as
# at the typical corner once all are characterised, each timing view held between its grid points, and the
# error histograms of their kit comparisons, and of signoff's arcs as well when REPORT names its report.json
KIT_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_io/lib
CORNERS_FOLDER = build/pads-corners
REPORT ?=
pads-corners: build
	mkdir -p $(CORNERS_FOLDER)
	build/elspread corners --bounds $(KIT_LIBERTY)/sky130_fd_io__top_gpiov2_*.lib > $(CORNERS_FOLDER)/corners.txt
	set -e; \
	slowest=$$(sed -n 's|^slowest.file = .*/sky130_fd_io__top_gpiov2_\(.*\)\.lib$$|\1|p' $(CORNERS_FOLDER)/corners.txt); \
	fastest=$$(sed -n 's|^fastest.file = .*/sky130_fd_io__top_gpiov2_\(.*\)\.lib$$|\1|p' $(CORNERS_FOLDER)/corners.txt); \
	test -n "$$slowest" -a -n "$$fastest" || { echo "pads-corners: no bounds in $(CORNERS_FOLDER)/corners.txt" >&2; exit 1; }; \
	for corner in $(PAD_CORNER) $$slowest $$fastest; do \
	    for cell in $(PADS); do \
	        case " $(EXTRACTED_PADS) " in *" $$cell "*) netlist=extracted ;; *) netlist=plain ;; esac; \
	        NETLIST=$$netlist sh scripts/characterise $$cell $$corner $(CORNERS_FOLDER)/$$corner/$$cell; \
	    done; \
	    for cell in $(EXTRACTED_PADS); do \
	        NETLIST=plain sh scripts/characterise $$cell $$corner $(CORNERS_FOLDER)/$$corner/plain/$$cell; \
	    done; \
	done; \
	for corner in $(PAD_CORNER) $$slowest $$fastest; do \
	    for cell in $(PADS); do \
	        folder=$(CORNERS_FOLDER)/$$corner/$$cell; \
	        build/elspread pad-release --kit $(KIT_LIBERTY)/sky130_fd_io__top_gpiov2_$$corner.lib --cell $$cell --measures $$folder \
	            $$(cat $$folder/release_options) --pending signoff/pending \
	            --timing $$folder/timing/elspread_$${cell##*_}_$$corner.lib --signoff $$folder/elspread_$${cell##*_}_$$corner.lib; \
	    done; \
	done; \
	for corner in $(PAD_CORNER) $$slowest $$fastest; do \
	    for cell in $(PADS); do \
	        folder=$(CORNERS_FOLDER)/$$corner/$$cell; \
	        sh scripts/pad-between $$cell $$corner $$folder/timing/elspread_$${cell##*_}_$$corner.lib $$folder $$folder/between \
	            > $$folder/between.out; \
	        cat $$folder/between.out; \
	        awk '$$1 == "arcs" && $$3 == "none" { found = 1 } $$1 == "err_ratio_max" { found = 1; if ($$3 > 1) missed = 1 } \
	            END { exit !found || missed }' $$folder/between.out || \
	            { echo "pads-corners: an arc of $$cell's timing view at $$corner misses 5% or 2 ps between its grid points" >&2; exit 1; }; \
	    done; \
	done
	/usr/bin/python3 scripts/pad-histograms.py $(CORNERS_FOLDER)/histograms --kit $(CORNERS_FOLDER)/*/*/kit_*.csv \
	    $(if $(REPORT),--signoff $(REPORT))

# the core paths at the typical and the bounding corners of make pads-corners, each with gpiov2's timing view
# there and the kit's hd Liberty of the same process, temperature and VCCD, into CORNER/paths, then the
# error histograms of their path and wire delays
paths-corners: build core-cells
	set -e; \
	slowest=$$(sed -n 's|^slowest.file = .*/sky130_fd_io__top_gpiov2_\(.*\)\.lib$$|\1|p' $(CORNERS_FOLDER)/corners.txt); \
	fastest=$$(sed -n 's|^fastest.file = .*/sky130_fd_io__top_gpiov2_\(.*\)\.lib$$|\1|p' $(CORNERS_FOLDER)/corners.txt); \
	test -n "$$slowest" -a -n "$$fastest" || { echo "paths-corners: no bounds in $(CORNERS_FOLDER)/corners.txt" >&2; exit 1; }; \
	for corner in $(PAD_CORNER) $$slowest $$fastest; do \
	    CORNER=$$corner PAD_LIBERTY=$(CORNERS_FOLDER)/$$corner/sky130_fd_io__top_gpiov2/timing/elspread_gpiov2_$$corner.lib \
	        sh scripts/core-paths $(CORNERS_FOLDER)/$$corner/paths > $(CORNERS_FOLDER)/$$corner/paths.out; \
	    cat $(CORNERS_FOLDER)/$$corner/paths.out; \
	done
	/usr/bin/python3 scripts/pad-histograms.py $(CORNERS_FOLDER)/path_histograms --paths $(CORNERS_FOLDER)/*/paths/path_errors.csv \
	    --wires $(CORNERS_FOLDER)/*/paths/sta/wire_errors.csv

# the preparation's second simulation of gpiov2's extraction at the deviation's point, beside the deviation,
# from the extraction that make pads left, and ovtv2's deviation held to the bound set once at twice its clean
# difference of 12.58% (DR14), both out of CI for its time (DR20)
OVTV2_DEVIATION_BOUND = 0.3
pad-extraction-second: build
	SECOND=yes JOBS=$(JOBS) sh scripts/pad-deviation sky130_fd_io__top_gpiov2 build/pad_extraction_second
	sh benches/pad_deviation_ovtv2 | tee build/pad_deviation_ovtv2.out
	awk -v bound=$(OVTV2_DEVIATION_BOUND) '$$1 == "rel_diff_max" { found = 1; if ($$3 > bound) { print "pad_deviation_ovtv2: " $$3 " over " bound; exit 1 } } \
	    END { if (!found) { print "pad_deviation_ovtv2: no rel_diff_max"; exit 1 } }' build/pad_deviation_ovtv2.out

signoff: pads core-cells
	signoff run signoff/elspread.toml

transient-tune: build
	sh scripts/transient-tune $(BAND_TOP)

transient-time: build
	sh scripts/transient-time $(BAND_TOP)

clean:
	rm -rf build build-fault
