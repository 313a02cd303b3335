# Truce lane build

BUILD := build/cmake
JOBS ?= $(shell nproc)

.PHONY: all build test signoff clean

all: build

# Configure and build the C++ tools
build:
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD) -j $(JOBS)

# Run the unit tests
test: build
	ctest --test-dir $(BUILD) --output-on-failure -j $(JOBS)

# Run the whole sign-off
signoff: build
	signoff run signoff/truce.toml

clean:
	rm -rf build

-include tables/tables.mk
-include channel/channel.mk
-include benches/lane.mk
