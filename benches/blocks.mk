# Block benches at the sign-off corners, outside CI

BLOCK_BENCHES := ser16 ffe_streams predrv driver trim_comp
BLOCK_CORNERS := tt ss ff

.PHONY: block-benches
block-benches:
	@for bench in $(BLOCK_BENCHES); do \
	  for corner in $(BLOCK_CORNERS); do \
	    echo "block-benches: $$bench at $$corner"; \
	    signoff sim benches/blocks.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done
