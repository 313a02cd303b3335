# Far-end eye plot of the lane bench

LANE_RUN_DIR := build/signoff/truce.sim.lane/spec/lane/tt

.PHONY: lane-eye
lane-eye: build
	signoff sim signoff/truce.toml lane --corner tt
	mkdir -p doc
	gnuplot -e "data='$(LANE_RUN_DIR)/eye.csv'; output='doc/eye_long_tt.png'" benches/eye.gp
