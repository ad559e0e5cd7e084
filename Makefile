# whichwidth and the apf block

BUILD := build
VENV := $(BUILD)/venv
BASE_PYTHON ?= python3
PYTHON := $(VENV)/bin/python3
CELLS := apf_core ptat_bias apf
BENCHES := apf_tb

.PHONY: all netlist layout models test signoff crossings mc500 tables clean

all: $(BUILD)/.deps netlist layout models

# Python packages in the project's own environment
# Every target runs the tool and the tests from build/venv, so that no other checkout's install is touched.
export PATH := $(abspath $(VENV))/bin:$(PATH)

$(BUILD)/.deps: pyproject.toml
	mkdir -p $(BUILD)
	test -x $(PYTHON) || $(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# Netlists from xschem
# draw.py needs only the standard library, so the copies that signoff builds its faults in need no environment.
netlist:
	python3 xschem/draw.py --check
	@for cell in $(CELLS); do sh xschem/netlist.sh $$cell $(BUILD)/netlist/$$cell.spice || exit 1; done
	@for bench in $(BENCHES); do sh xschem/netlist.sh --bench $$bench $(BUILD)/netlist/$$bench.spice || exit 1; done

# Layouts from Magic
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := apf_core ptat_bias apf
LEFS := apf

layout:
	@command -v $(MAGIC) >/dev/null || { echo "layout: $(MAGIC) is not on PATH" >&2; exit 1; }
	@test -f "$(MAGICRC)" || { echo "layout: no sky130A magicrc under PDK_ROOT ($(PDK_ROOT))" >&2; exit 1; }
	@mkdir -p $(BUILD)/gds $(BUILD)/layout $(BUILD)/lef
	@for cell in $(LEFS); do rm -f $(BUILD)/lef/$$cell.lef; done
	@for cell in $(LAYOUTS); do \
	    echo "layout: layout/$$cell.tcl"; \
	    rm -f $(BUILD)/gds/$$cell.gds; \
	    if ! $(MAGIC) -dnull -noconsole -rcfile "$(MAGICRC)" layout/$$cell.tcl </dev/null >$(BUILD)/layout/$$cell.log 2>&1; then \
	        tail -n 20 $(BUILD)/layout/$$cell.log >&2; \
	        echo "layout: Magic failed on $$cell, see $(BUILD)/layout/$$cell.log" >&2; exit 1; \
	    fi; \
	    grep '^layout:' $(BUILD)/layout/$$cell.log; \
	    test -s $(BUILD)/gds/$$cell.gds || { echo "layout: Magic wrote no $(BUILD)/gds/$$cell.gds" >&2; exit 1; }; \
	done
	@for cell in $(LEFS); do \
	    grep -q "^END LIBRARY" $(BUILD)/lef/$$cell.lef 2>/dev/null || { echo "layout: Magic wrote no $(BUILD)/lef/$$cell.lef" >&2; exit 1; }; \
	done

# Verilog-A model from OpenVAF
# An empty or module-less file compiles without error, so the library is searched for the module too.
OPENVAF ?= openvaf
VA_MODULE := apf_va

models: $(BUILD)/models/apf.osdi

$(BUILD)/models/apf.osdi: models/apf.va
	@command -v $(OPENVAF) >/dev/null || { echo "models: $(OPENVAF) is not on PATH" >&2; exit 1; }
	@mkdir -p $(BUILD)/models
	@rm -f $@
	@grep -q "^module $(VA_MODULE)(" $< || { echo "models: $< declares no module $(VA_MODULE)" >&2; exit 1; }
	@echo "models: $<"
	@$(OPENVAF) $< -o $@ >$(BUILD)/models/apf.log 2>&1 || { tail -n 20 $(BUILD)/models/apf.log >&2; \
	    echo "models: OpenVAF failed on $<, see $(BUILD)/models/apf.log" >&2; rm -f $@; exit 1; }
	@grep -q $(VA_MODULE) $@ || { echo "models: $@ holds no $(VA_MODULE)" >&2; rm -f $@; exit 1; }
	@echo "models: wrote $@"

test: $(BUILD)/.deps
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/apf.toml

# Runs outside CI
CROSSINGS = $(shell sed -n 's/^name = "\(cx_[a-z0-9_]*\)"/\1/p' signoff/crossings.toml | paste -sd, -)

# signoff sim exits 1 when a crossing misses a row, which the table then shows, and 2 when it cannot run
crossings: all
	signoff sim signoff/crossings.toml dc ac --corner $(CROSSINGS) --samples 0 --out $(BUILD)/crossings || test $$? -eq 1
	$(PYTHON) -m whichwidth predict apf sizes/apf.tcl --crossings signoff/crossings.toml --out $(BUILD)/crossings/predicted
	$(PYTHON) benches/crossings_table.py $(BUILD)/crossings $(BUILD)/crossings/predicted/apf_predicted.json

mc500: all
	signoff sim signoff/apf.toml ac --samples 500 --out $(BUILD)/mc500

# gm/ID tables of both devices, one ngspice run per corner and temperature
TABLE_CORNERS ?= tt,ss,ff,sf,fs
TABLE_TEMPS ?= 27
TABLE_JOBS ?= 2

tables: $(BUILD)/.deps
	$(PYTHON) -m whichwidth tables --corners $(TABLE_CORNERS) --temps $(TABLE_TEMPS) --jobs $(TABLE_JOBS) \
	    --out $(BUILD)/tables --plots $(BUILD)/tables/plots

clean:
	rm -rf $(BUILD)
