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

# Stream deck of the design review at the sign-off corners
.PHONY: r3-streams
r3-streams:
	@for corner in $(BLOCK_CORNERS); do \
	  echo "r3-streams: r3_streams at $$corner"; \
	  signoff sim benches/blocks.toml r3_streams --corner $$corner --out build/signoff/r3-streams-$$corner || exit 1; \
	done
