# Results tables of the README and the corner plot, from a sign-off run

RUN ?= build/signoff/truce
RUN_NAME ?= signoff run signoff/truce.toml in $(RUN)
ARRAY_RUN ?= build/signoff/drv_array
ARRAY_RUN_NAME ?= signoff run signoff/drv_array.toml in $(ARRAY_RUN)
DATASHEET_DIR := build/datasheet

.PHONY: datasheet
datasheet: build
	mkdir -p $(DATASHEET_DIR)
	build/bin/truce_datasheet --sheet doc/datasheet.toml \
	  --run signoff/truce.toml "$(RUN)" "$(RUN_NAME)" \
	  $(if $(ARRAY_RUN),--run signoff/drv_array.toml "$(ARRAY_RUN)" "$(ARRAY_RUN_NAME)") \
	  --readme README.md --plot-data $(DATASHEET_DIR)/corners.csv
	gnuplot -e "data='$(DATASHEET_DIR)/corners.csv'; output='doc/corners.png'; run='$(RUN_NAME)'" doc/plots/corners.gp
