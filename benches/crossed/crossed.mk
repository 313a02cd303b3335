# Crossed corners sweep, outside CI

.PHONY: crossed-corners
crossed-corners:
	benches/crossed/run.sh
