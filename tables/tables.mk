# Sizing tables

TABLES_PDK_ROOT ?= $(if $(PDK_ROOT),$(PDK_ROOT),/opt/pdk)
TABLES_DECKS := gmid inverter_tt inverter_ss inverter_ff
TABLES_RUN := build/tables

.PHONY: tables

# Run the decks one after another in a single recipe, so make -j never starts two ngspice runs at once.
# They run inside build/tables because BSIM4 drops its parameter-check file in the working folder.
tables:
	@mkdir -p $(TABLES_RUN)
	@rm -f $(TABLES_RUN)/*.csv
	@for deck in $(TABLES_DECKS); do \
	  echo "tables: running tables/$$deck.sp"; \
	  ( cd $(TABLES_RUN) && PDK_ROOT=$(TABLES_PDK_ROOT) ngspice -b $(CURDIR)/tables/$$deck.sp > $$deck.log 2>&1 ) \
	    || { echo "tables: ngspice failed, see $(TABLES_RUN)/$$deck.log"; exit 1; }; \
	  if grep -q '^Error' $(TABLES_RUN)/$$deck.log; then \
	    echo "tables: errors in $(TABLES_RUN)/$$deck.log"; exit 1; \
	  fi; \
	done
	@for table in $(TABLES_RUN)/*.csv; do \
	  if grep -q ',,\|,$$' $$table; then echo "tables: empty field in $$table"; exit 1; fi; \
	  cp $$table tables/; \
	  echo "tables: wrote tables/$$(basename $$table), $$(($$(wc -l < $$table) - 2)) rows"; \
	done
