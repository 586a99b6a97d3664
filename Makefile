# dhow-column build and test targets

CORNER ?= typical
VDD ?= 3.3
TEMP ?= 27
CONFIG := signoff/dhow_column.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
GDS := build/layout/dhow_integrator.gds
GDS += build/layout/dhow_dac.gds

.PHONY: bench test unit signoff pending gds crossings budget model layout decim datasheet

# Run the whole channel at one corner
bench: | $(GDS)
	@$(PYTHON) -m dhow.bench --corner $(CORNER) --vdd $(VDD) --temp $(TEMP)

# Run the tests, then sign-off on every configuration
test: unit signoff

unit:
	@echo "running the unit tests"
	$(PYTHON) -m pytest -v tests

signoff: gds
	@status=0; for config in $(CONFIGS); do \
	  echo "running signoff on $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# Run the block benches at the crossings, outside CI
crossings: gds
	@$(PYTHON) -m dhow.crossings

# Draw the integrator core and the DAC, then plot them
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

gds:
	@mkdir -p build/layout
	@rm -f build/layout/dhow_integrator.gds
	@echo "drawing dhow_integrator into build/layout"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/dhow_integrator.tcl > build/layout/magic.log 2>&1 || \
	  { cat build/layout/magic.log; echo "error: magic failed" >&2; exit 1; }
	@! grep -q "^Error" build/layout/magic.log && test -s build/layout/dhow_integrator.gds || \
	  { cat build/layout/magic.log; echo "error: no GDS written" >&2; exit 1; }
	@rm -f build/layout/dhow_dac.gds
	@echo "drawing dhow_dac into build/layout"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/dhow_dac.tcl > build/layout/dhow_dac.log 2>&1 || \
	  { cat build/layout/dhow_dac.log; echo "error: magic failed on dhow_dac" >&2; exit 1; }
	@! grep -q "^Error" build/layout/dhow_dac.log && test -s build/layout/dhow_dac.gds || \
	  { cat build/layout/dhow_dac.log; echo "error: no GDS written for dhow_dac" >&2; exit 1; }

# Draw the layouts only when build/layout lacks one
$(GDS) &:
	@$(MAKE) --no-print-directory gds

layout: gds
	@echo "plotting doc/dhow_integrator.png"
	@$(PYTHON_EXE) layout/plot.py build/layout/dhow_integrator.gds doc/dhow_integrator.png
	@echo "plotting doc/dhow_dac.png"
	@$(PYTHON_EXE) layout/plot.py build/layout/dhow_dac.gds doc/dhow_dac.png

# Run the decimator through the stock OpenROAD flow
decim:
	@$(PYTHON) flow/run.py

# Fit the model at one corner and print its SNDR, or its error budget
MODEL_RUN := build/signoff/dhow_column.sim.model/spec/model/$(CORNER)/command.log

FOLLOW := $(PYTHON) -m dhow.follow $(CONFIG) model --corner $(CORNER) --log $(MODEL_RUN)

model: | $(GDS)
	@$(FOLLOW) --hide "^budget:"

budget: | $(GDS)
	@$(FOLLOW) --lines "^model: " --quiet >&2
	@grep "^budget:" $(MODEL_RUN) || { echo "error: the model run printed no budget; see $(MODEL_RUN)" >&2; exit 1; }

# Write the datasheet from the last signoff run
datasheet:
	@$(PYTHON) -m dhow.datasheet
