# Datasheet tables and curves

RUN ?= $(BUILD)/signoff/radiant-quartz
DATASHEET_CORNERS ?= tt,ss_hot,ss_cold,ff_hot,fs_hot
DATASHEET_BENCHES := $(BUILD)/datasheet/benches

.PHONY: datasheet

# Run the curve benches, then write the tables and plots into doc/
# duty_swing and noise have no row, so signoff run leaves them out and they run here.
datasheet: build
	@for run in $(RUN); do test -f $$run/spec/values.csv \
	  || { echo "no $$run/spec/values.csv; give RUN=<signoff output folder>"; exit 1; }; done
	signoff sim $(CONFIG) duty_swing noise --corner $(DATASHEET_CORNERS) --samples 0 -j 2 \
	  --out $(DATASHEET_BENCHES)
	python3 scripts/datasheet.py $(foreach run,$(RUN),--run $(run)) --run $(DATASHEET_BENCHES) --out doc
