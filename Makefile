LINE ?= tests/cases/paper_bus.line
ORDER ?= 10,20
JOBS ?= $(shell nproc)

.PHONY: all setup build run test signoff clean

all: build

setup:
	sh scripts/setup

build: setup
	cmake -S . -B build -DCMAKE_BUILD_TYPE=Release
	cmake --build build -j $(JOBS)

run: build
	build/elspread moments $(LINE) --order $(ORDER)
	build/elspread passivity $(LINE) --order $(ORDER)

test: build
	cd build && ctest -j $(JOBS) --output-on-failure

signoff: build
	signoff run signoff/elspread.toml

clean:
	rm -rf build
