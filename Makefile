CONFIG := signoff/zander.toml
PYTHON ?= python3

.PHONY: all rtl product gmid sweeps model-params model-records python layout merged layout-png logic flow test clean plots datasheet

all: product

rtl: build/rtl/zander_sar.vvp

build/rtl/zander_sar.vvp: rtl/zander_sar.sv rtl/zander_sar_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

product: rtl merged
	signoff sim $(CONFIG) product --corner tt
	@sed -n '/^product sequence/,/^THD/p' build/signoff/zander.sim.product/spec/product/tt/run.log | grep . \
	  || { echo "the product run printed no summary" >&2; exit 1; }

logic:
	mkdir -p build/logic
	SIGNOFF_DIR=build/logic sh benches/logic.sh

flow:
	sh flow/run.sh

gmid: python
	$(PYTHON) benches/gmid.py

sweeps: rtl python
	$(PYTHON) benches/sweeps.py

plots: layout python
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) benches/plots.py

# REVISION names the revision of the run folders when it is not the checkout's own
datasheet:
	$(PYTHON) benches/datasheet.py $(if $(REVISION),--revision $(REVISION))
# a row of the bench that is missed still leaves its parameters, and the copy fails if none were written
model-params: rtl merged python
	-signoff sim $(CONFIG) model --corner tt
	$(PYTHON) model/zander_records.py params

model-records: python
	$(PYTHON) model/zander_records.py records

python:
	@$(PYTHON) -c "import numpy, pytest, gdstk" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest numpy gdstk

# every block's script, then the macro's assembly and its LEF
BLOCK_LAYOUTS := $(filter-out %_png.py,$(wildcard layout/zander_*.py))
LEAVES := zander_bias zander_core zander_idac zander_comp

layout: python
	@for script in $(BLOCK_LAYOUTS); do echo "$(PYTHON) $$script"; $(PYTHON) $$script || exit 1; done
	$(PYTHON) layout/zander.py
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/zander_lef.tcl \
	  > build/layout/zander_lef.log 2>&1
	@grep -q "^MACRO zander$$" build/layout/zander.lef || { cat build/layout/zander_lef.log; exit 1; }

# each leaf's Magic extraction, from its own configuration (which simulates that netlist as it
# is), with its equal parallel transistors merged: the netlists that signoff/zander.toml and
# signoff/zander_crossed.toml simulate. A leaf that does not match its schematic stops here,
# and so does a matched pair of the core's nets whose wiring differs by more than 5 %.
merged: layout
	@for cell in $(LEAVES); do \
	  echo "signoff extract signoff/$$cell.toml"; signoff extract signoff/$$cell.toml || exit 1; \
	  $(PYTHON) layout/merge_extracted.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done
	$(PYTHON) layout/net_capacitance.py build/extracted/zander_core.spice

# pictures of the drawn layout for the README, with the Python that has KLayout's module
layout-png: layout
	$(PYTHON_EXE) layout/render.py zander_core doc/zander_core_layout.png
	$(PYTHON_EXE) layout/render.py zander doc/zander_layout.png

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: rtl merged python
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
