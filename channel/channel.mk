# Route loss plot

CHANNEL_DATA := build/channel

.PHONY: channel-plot
channel-plot:
	@echo "channel-plot: building truce_route"
	cmake -S . -B build/cmake >/dev/null
	cmake --build build/cmake --target truce_route
	@echo "channel-plot: writing S21 tables to $(CHANNEL_DATA)"
	mkdir -p $(CHANNEL_DATA)
	build/bin/truce_route channel/short.toml --s21 $(CHANNEL_DATA)/short_s21.txt
	build/bin/truce_route channel/long.toml --s21 $(CHANNEL_DATA)/long_s21.txt
	@echo "channel-plot: drawing doc/channel_loss.png"
	gnuplot -e "data='$(CHANNEL_DATA)'" -e "output='doc/channel_loss.png'" doc/plots/channel_loss.gp
