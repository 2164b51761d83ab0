CONFIG := signoff/zander.toml
PYTHON ?= python3

.PHONY: all rtl product gmid sweeps python test clean

all: product

rtl: build/rtl/zander_sar.vvp

build/rtl/zander_sar.vvp: rtl/zander_sar.sv rtl/zander_sar_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

product: rtl
	signoff sim $(CONFIG) product --corner tt

gmid: python
	$(PYTHON) benches/gmid.py

sweeps: rtl python
	$(PYTHON) benches/sweeps.py

python:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest numpy

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: rtl python
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
