# Far-end eye plot of the lane bench

LANE_RUN_DIR := build/signoff/truce.sim.lane/spec/lane/tt

.PHONY: lane-eye
lane-eye: build
	signoff sim signoff/truce.toml lane --corner tt
	mkdir -p doc
	gnuplot -e "data='$(LANE_RUN_DIR)/eye.csv'; output='doc/eye_long_tt.png'" benches/eye.gp

# Training trace, bathtub and far-end eye at ss on the long route
MODEL_SS_DIR := build/signoff/truce.sim.model/spec/model/ss
LANE_SS_DIR := build/signoff/truce.sim.lane/spec/lane/ss

.PHONY: model-plots
model-plots: build
	signoff sim signoff/truce.toml model --corner ss
	gnuplot -e "dir='$(MODEL_SS_DIR)'; output='doc/training_ss.png'" doc/plots/training.gp
	gnuplot -e "data='$(MODEL_SS_DIR)/bathtub_long.csv'; output='doc/bathtub_long_ss.png'" doc/plots/bathtub.gp
	signoff sim signoff/truce.toml lane --corner ss
	gnuplot -e "data='$(LANE_SS_DIR)/eye.csv'; output='doc/eye_long_ss.png'; title='Far-end eye, long route, trained taps, ss'" benches/eye.gp
