PYTHON ?= python3
TIMED := scripts/timed
export PYTHONPATH := $(CURDIR)

CONFIG := signoff/ovtri.toml

.PHONY: library cells verilog extract views test pytest foot signoff pending clean

# the Python packages are installed by .ci/run or by the user, never here
library: cells verilog extract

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

# pytest and signoff still run after a failed build step, so their reports show why
test:
	@$(MAKE) --no-print-directory -k library pytest signoff; status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

pytest:
	@$(TIMED) pytest $(PYTHON) -m pytest -q -p no:cacheprovider

foot:
	@$(TIMED) foot $(PYTHON) -m ovtri.foot --extracted build/extracted

signoff:
	@$(TIMED) signoff signoff run $(CONFIG)

pending:
	@echo "signoff/pending ($$(grep -c '^[^#[:space:]]' signoff/pending) rows):"
	@cat signoff/pending

clean:
	rm -rf build ovtri.egg-info
