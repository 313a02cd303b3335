# Output array layout, drawn with the C++ library of gdstk

GDSTK_VERSION := 1.0.2
GDSTK_SHA256 := 50a0c534772a2054e3af88d535d36f1a87756a6eaaf8d8c53f5916f66c5d30b1
GDSTK_URL := https://files.pythonhosted.org/packages/15/ff/2d378eacd7903db5f90dfaee06c9b737184db01b4c3de93e90d96fdecadb/gdstk-$(GDSTK_VERSION).tar.gz
GDSTK_DIR := build/gdstk
GDSTK_SOURCE := $(GDSTK_DIR)/gdstk-$(GDSTK_VERSION)
GDSTK_LIB := $(GDSTK_DIR)/build/src/libgdstk.a

.PHONY: layout layout-plot gdstk

PYTHON_EXE ?= python3

layout: build/gds/drv_array.gds

gdstk: $(GDSTK_LIB)

# Fetch the source package and check it
$(GDSTK_DIR)/gdstk-$(GDSTK_VERSION).tar.gz:
	@echo "layout: fetching gdstk $(GDSTK_VERSION)"
	mkdir -p $(GDSTK_DIR)
	curl -fsSL -o $@.part $(GDSTK_URL)
	echo "$(GDSTK_SHA256)  $@.part" | sha256sum -c -
	mv $@.part $@

$(GDSTK_SOURCE)/CMakeLists.txt: $(GDSTK_DIR)/gdstk-$(GDSTK_VERSION).tar.gz
	tar -xzf $< -C $(GDSTK_DIR)
	touch $@

# Build the static library only (the examples need more than it does)
$(GDSTK_LIB): $(GDSTK_SOURCE)/CMakeLists.txt
	@echo "layout: building libgdstk"
	cmake -S $(GDSTK_SOURCE) -B $(GDSTK_DIR)/build -DGDSTK_BUILD_EXAMPLES=OFF -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(GDSTK_DIR)/build --target gdstk -j $(JOBS)

build/bin/drv_array_layout: layout/drv_array/drv_array.cpp layout/drv_array/current_table.hpp $(GDSTK_LIB)
	mkdir -p $(@D)
	g++ -std=c++17 -O2 -Wall -Wextra -isystem $(GDSTK_SOURCE)/include -o $@ $< $(GDSTK_LIB) -lqhull_r -lz

build/gds/drv_array.gds: build/bin/drv_array_layout
	mkdir -p $(@D)
	$< $@ build/gds/drv_array_currents.txt

# Plot of the array, through KLayout's Python module
layout-plot: build/gds/drv_array.gds
	$(PYTHON_EXE) layout/plot_layout.py $< doc/drv_array_layout.png

# Headroom deck at ss on the array's rc extraction, at both ends of the temperature range, outside CI
.PHONY: r8-headroom-rc
r8-headroom-rc: build/gds/drv_array.gds
	signoff sim benches/rc/rc.toml r8_headroom --corner ss --out build/rc/r8_headroom
