# whichwidth and the apf block

PYTHON ?= python3
BUILD := build
CELLS := apf_core ptat_bias apf

.PHONY: all netlist layout test signoff clean

all: netlist layout

# Python packages
$(BUILD)/.deps: pyproject.toml
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# Netlists from xschem
netlist:
	$(PYTHON) xschem/draw.py --check
	@for cell in $(CELLS); do sh xschem/netlist.sh $$cell $(BUILD)/netlist/$$cell.spice || exit 1; done

# Layouts from Magic
layout: $(BUILD)/.deps
	@echo "layout: to be written"

test: $(BUILD)/.deps
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/apf.toml

clean:
	rm -rf $(BUILD)
