# dhow-column build and test targets

CORNER ?= typical
VDD ?= 3.3
TEMP ?= 27
CONFIG := signoff/dhow_column.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
GDS := build/layout/dhow_integrator.gds
GDS += build/layout/dhow_comparator.gds build/layout/dhow_level_shifter.gds build/layout/dhow_dac.gds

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

# Draw the integrator core, the comparator, the level shifter and the DAC, then plot them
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
	@for cell in dhow_comparator dhow_level_shifter dhow_dac; do \
	  rm -f build/layout/$$cell.gds; \
	  echo "drawing $$cell into build/layout"; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl > build/layout/$$cell.log 2>&1 || \
	    { cat build/layout/$$cell.log; echo "error: magic failed on $$cell" >&2; exit 1; }; \
	  ! grep -q "^Error" build/layout/$$cell.log && test -s build/layout/$$cell.gds || \
	    { cat build/layout/$$cell.log; echo "error: no GDS written for $$cell" >&2; exit 1; }; \
	done

# Draw the layouts only when build/layout lacks one
$(GDS) &:
	@$(MAKE) --no-print-directory gds

layout: gds
	@echo "plotting doc/dhow_integrator.png"
	@$(PYTHON_EXE) layout/plot.py build/layout/dhow_integrator.gds doc/dhow_integrator.png
	@for cell in dhow_comparator dhow_level_shifter dhow_dac; do \
	  echo "plotting doc/$$cell.png"; \
	  $(PYTHON_EXE) layout/plot.py build/layout/$$cell.gds doc/$$cell.png || exit 1; \
	done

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
