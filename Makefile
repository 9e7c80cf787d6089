# ==============================================================================
# Makefile  build, design runs and the CI check
# ==============================================================================

SHELL   := /bin/bash
CONFIG  := signoff/lookahead.toml
PYTHON  ?= python3
SIGNOFF ?= signoff

.PHONY: all settle crossings settle-crossings noise ring-unarmed layout png plots model records sequencer flow test unit signoff pending clean

all: settle

# ------------------------------------------------------------------------------
# Design runs
# ------------------------------------------------------------------------------
settle:
	$(SIGNOFF) sim $(CONFIG) settle --corner typical

# Shortest bench of each block at the corner crossings of tools/crossings.toml,
# outside CI, two runs at a time. Results are recorded in doc/design_notes.rst.
CROSSING_CORNERS := typical slow_hot slow_high fast_low fast_cold slow_bcs fast_wcs
CROSSING_BENCHES := predictor comparator bias_block clamp sampler_block pump_block pump_loop powerdown

crossings: layout
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  echo $$corner $$bench; done; done \
	| xargs -P 2 -n 2 sh -c '$(SIGNOFF) sim tools/crossings.toml $$1 --corner $$0 \
	    --out build/crossings/$$0-$$1 > build/crossings/$$0-$$1.log 2>&1 \
	    || echo "failed: $$0 $$1"'
	grep -H " = " build/crossings/*.log > build/crossings/figures.txt
	cat build/crossings/figures.txt

# Settle bench of the macro at the crossings that the three corners leave out,
# at 0.2 and 1 V/us, outside CI, four runs at a time. Results are recorded in
# doc/design_notes.rst.
SETTLE_CROSSINGS := slow_hot fast_cold typical_low typical_high

settle-crossings: layout
	mkdir -p build/crossings
	for corner in $(SETTLE_CROSSINGS); do for slope in 0.2 1.0; do \
	  echo $$corner $$slope; done; done \
	| xargs -P 4 -n 2 sh -c '$(SIGNOFF) sim tools/crossings.toml settle --corner $$0 \
	    --at slope=$$1 --out build/crossings/settle-$$0-$$1 \
	    > build/crossings/settle-$$0-$$1.log 2>&1 || echo "failed: $$0 $$1"'
	grep -H "^settle" build/crossings/settle-*.log

# Input-referred noise of the comparator and predictor at the trip point, from
# .noise, at each corner and at the ends of the settled tail range
noise:
	mkdir -p build/noise
	for corner in typical slow fast; do for tail in 60n 250n; do \
	  $(SIGNOFF) sim tools/crossings.toml noise --corner $$corner --at itail=$$tail \
	    --out build/noise/$$corner-$$tail | grep "^noise"; \
	done; done

# Ring bench with ARM tied high at typical and 0.5 V/us, the known behaviour
# of the macro without ARM. The ring rows would also sweep arm_lead, which
# does nothing with ARM tied, so it is held at one value.
ring-unarmed: layout model
	mkdir -p build/ring
	$(SIGNOFF) sim $(CONFIG) ring --corner typical --at slope=0.5 --at armed=0 \
	  --at arm_lead=50e-9 --out build/ring/unarmed | grep "^ring"

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# Every drawn block is redrawn on each call. KLayout exits 0 when a PCell fails
# inside a script and still writes a GDS, so its log is checked too and the
# GDS is kept only from a clean run. The kit's PCell library writes a
# preprocessed module under the temporary folder by a fixed name and removes
# it after loading, so two layout runs at once (the planted-fault builds run
# side by side) can remove each other's file; each run gets its own folder.
LAYOUT_CELLS := predictor comparator bias sampler
KLAYOUT      ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout:
	@mkdir -p build/gds
	@tmp=$$(mktemp -d) || exit 1; \
	for cell in $(LAYOUT_CELLS); do \
	  log=build/gds/$$cell.log; \
	  rm -f build/gds/$$cell.gds build/gds/$$cell.new.gds; \
	  TMPDIR=$$tmp KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/$$cell.py \
	    -rd out=build/gds/$$cell.new.gds > $$log 2>&1; status=$$?; \
	  cat $$log; \
	  if [ $$status -ne 0 ] || grep -q "ERROR" $$log || [ ! -s build/gds/$$cell.new.gds ]; then \
	    echo "layout of $$cell failed" >&2; rm -rf build/gds/$$cell.new.gds $$tmp; exit 1; \
	  fi; \
	  mv build/gds/$$cell.new.gds build/gds/$$cell.gds; \
	done; \
	rm -rf $$tmp

# Datasheet plots from the last sign-off run and the model records, committed
# as doc/*.png
plots:
	$(PYTHON) tools/plots.py --spec build/signoff/lookahead/spec \
	  --model-error build/records/model_frequency.csv \
	  --model-sweep build/records/model_sweep.csv --out doc

# Picture of the four drawn blocks, committed as doc/layout.png
png: layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/png.py

# ------------------------------------------------------------------------------
# Verilog-A model
# ------------------------------------------------------------------------------
# Every simulation of the configuration loads the compiled model ([spice] osdi),
# so it is built before any sign-off run.
OPENVAF ?= openvaf

model: build/lookahead.osdi

build/lookahead.osdi: model/lookahead.va
	@mkdir -p build
	$(OPENVAF) $< -o $@

# Long records on the model, outside CI. Each corner's block benches run once
# through the model bench; the sweeps reuse the parameters it saved. Results
# are written to build/records/*.csv.
RECORD_CORNERS := typical slow fast

records: layout model
	mkdir -p build/records
	for corner in $(RECORD_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner --out build/records/$$corner \
	    > build/records/$$corner.log 2>&1 || exit 1; \
	done
	$(PYTHON) tools/model_records.py build/records $(RECORD_CORNERS)

# ------------------------------------------------------------------------------
# Wake-up sequencer
# ------------------------------------------------------------------------------
# The Icarus bench and reset test write to build/sequencer, and the flow to
# build/flow.

sequencer:
	bash benches/sequencer/run.sh

flow:
	bash flow/run.sh

# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------
test: unit layout model signoff pending

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ is run whole, the drawn blocks first. signoff
# exits 0 on PASS, OPEN and PARTIAL, so the last line of each run is checked
# too, and only PASS or OPEN lets the check go on.
CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(sort $(wildcard signoff/*.toml))) $(CONFIG)

signoff:
	mkdir -p build
	for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).log; \
	  $(SIGNOFF) run $$config 2>&1 | tee $$log; \
	  status=$${PIPESTATUS[0]}; \
	  verdict=$$(tail -n 1 $$log); \
	  test $$status -eq 0 || exit $$status; \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) exit 1 ;; esac; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
