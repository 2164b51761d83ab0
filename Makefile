CONFIG := signoff/zander.toml
PYTHON ?= python3

.PHONY: all rtl product gmid python layout test clean

all: product

rtl: build/rtl/zander_sar.vvp

build/rtl/zander_sar.vvp: rtl/zander_sar.sv rtl/zander_sar_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

product: rtl
	signoff sim $(CONFIG) product --corner tt

gmid: python
	$(PYTHON) benches/gmid.py

python:
	@$(PYTHON) -c "import numpy, pytest, gdstk" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest numpy gdstk

layout: python
	$(PYTHON) layout/zander_core.py

test: rtl python
	$(PYTHON) -m pytest -q tests
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
