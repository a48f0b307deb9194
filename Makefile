PYTHON ?= python3
TIMED := scripts/timed
export PYTHONPATH := $(CURDIR)

CONFIG := signoff/ovtri.toml

.PHONY: library deps cells verilog extract views test pytest signoff pending clean

library: deps cells verilog extract

deps:
	@$(TIMED) deps $(PYTHON) -m pip install --quiet --disable-pip-version-check -e .

cells:
	@$(TIMED) cells $(PYTHON) -m ovtri.layout --build build

verilog:
	@$(TIMED) verilog $(PYTHON) -m ovtri.verilog --out build/verilog

extract: cells
	@$(TIMED) extract signoff extract $(CONFIG)

# copy rebuilt views over the committed ones, for a commit
views: cells verilog
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

test: library
	@$(MAKE) --no-print-directory -k pytest signoff; status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

pytest:
	@$(TIMED) pytest $(PYTHON) -m pytest -q -p no:cacheprovider

signoff:
	@$(TIMED) signoff signoff run $(CONFIG)

pending:
	@echo "signoff/pending ($$(grep -c '^[^#[:space:]]' signoff/pending) rows):"
	@cat signoff/pending

clean:
	rm -rf build ovtri.egg-info
