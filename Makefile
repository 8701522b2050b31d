LINE ?= tests/cases/paper_bus.line
ORDER ?= 10
JOBS ?= $(shell nproc)

.PHONY: all setup build run test signoff transient-tune transient-time clean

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

signoff: build
	signoff run signoff/elspread.toml

transient-tune: build
	sh scripts/transient-tune

transient-time: build
	sh scripts/transient-time

clean:
	rm -rf build build-fault
