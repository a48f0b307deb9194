PYTHON ?= python3
TIMED := scripts/timed
export PYTHONPATH := $(CURDIR)

CONFIG := signoff/ovtri.toml
KIT_CELLS := sg13g2_inv_1 sg13g2_nor3_1
KIT_CORNERS := typ_1p20V_25C slow_1p08V_125C
SPEED_JOBS ?= 2
KIT_JOBS ?= 2
KIT_CHECK := build/kit-check

.PHONY: library cells edge lib verilog datasheets block block-sta block-doc extract views test rules pytest foot signoff pending speed-sweep order-study kit-check clean

# the Python packages are installed by .ci/run or by the user, never here
library: cells extract edge lib verilog block block-sta

cells:
	@$(TIMED) cells $(PYTHON) -m ovtri.layout --build build

# the input edge from the extracted sg13g2_inv_1; signoff compares it with the committed signoff/edge.toml
edge: extract
	@$(TIMED) edge $(PYTHON) -m ovtri.edge --out build/edge/edge.toml

# every cell at every corner, from the extracted netlists, one worker per core, driven by signoff/edge.toml
lib: extract
	@$(TIMED) char $(PYTHON) -m ovtri.char --out build/char
	@$(TIMED) liberty $(PYTHON) -m ovtri.liberty --char build/char --out build/lib

verilog: lib
	@$(TIMED) verilog $(PYTHON) -m ovtri.verilog --out build/verilog --liberty build/lib/ovtri_typ_1p20V_25C.lib

# the kit cells are the speed bench's reference chains
extract: cells
	@$(TIMED) extract signoff extract $(CONFIG)
	@$(TIMED) extract-kit signoff extract $(CONFIG) $(KIT_CELLS)

# the pages read the committed Liberty of every corner beside the kit's
# RUN names the run that made lib/, e.g. RUN="make lib at commit abc1234"
datasheets: cells
	@test -n "$(RUN)" || { echo "make datasheets: set RUN to the run that made lib/" >&2; exit 2; }
	@$(TIMED) datasheets $(PYTHON) -m ovtri.datasheet --lib lib --gds build/gds --out doc/datasheets --run "$(RUN)"

# the routed block: flow/block.tcl in OpenROAD on flow/block.v, streamed to build/block/block.gds
block: cells
	@$(TIMED) block $(PYTHON) -m ovtri.block --out build/block --gds build/gds

# OpenSTA on the routed block at every corner with the SDC that ovtri.sdc writes for its netlist, with pin loads
# and with the OpenRCX SPEF, and ngspice on the extracted cells with the same phases; report in build/block/sta
block-sta: block extract
	@$(TIMED) block-sta $(PYTHON) -m ovtri.sta --netlist build/block/block.v --odb build/block/block.odb --out build/block/sta

# doc/block.md and its picture; RUN names the run, e.g. RUN="make block-doc on a clean clone of abc1234"
block-doc: cells
	@test -n "$(RUN)" || { echo "make block-doc: set RUN to the run that the report names" >&2; exit 2; }
	@$(TIMED) block $(PYTHON) -m ovtri.block --out build/block --gds build/gds --doc doc/block.md --run "$(RUN)"

# copy rebuilt views over the committed ones, for a commit
views: cells edge verilog
	mkdir -p lib
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/edge/edge.toml signoff/edge.toml

# pytest and signoff still run after a failed build step, so their reports show why
test:
	@$(MAKE) --no-print-directory -k library rules pytest signoff; status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

pytest:
	@$(TIMED) pytest $(PYTHON) -m pytest -q -p no:cacheprovider

# the guard rules over build/gds alone, every cell and every abutted pair; report in build/rules/
rules:
	@$(TIMED) rules $(PYTHON) -m ovtri.rules --out build/rules build/gds/*.gds

foot:
	@$(TIMED) foot $(PYTHON) -m ovtri.foot --extracted build/extracted

signoff:
	@$(TIMED) signoff signoff run $(CONFIG)

# the phase step sweep stays out of CI; its tables go into doc/speed.md
speed-sweep: extract
	@$(TIMED) speed-sweep $(PYTHON) -m ovtri.speed sweep --jobs $(SPEED_JOBS) --out build/speed

# every diffusion order of the OPL cells, drawn, extracted and timed at typ_1p20V_25C; its tables go into doc/speed.md
order-study: extract
	@$(TIMED) order-study $(PYTHON) -m ovtri.orders --jobs $(SPEED_JOBS) --out build/orders

# ovtri.char on the kit cells, extracted and from the kit's schematic netlist, against the kit's Liberty; out of CI,
# its tables go into doc/characterisation.md
kit-check: extract
	rm -rf $(KIT_CHECK)
	@$(TIMED) kit-char $(PYTHON) -m ovtri.char --cells $(KIT_CELLS) --corners $(KIT_CORNERS) --jobs $(KIT_JOBS) \
		--out $(KIT_CHECK)/extracted/char
	@$(TIMED) kit-liberty $(PYTHON) -m ovtri.liberty --char $(KIT_CHECK)/extracted/char --out $(KIT_CHECK)/extracted/lib
	@$(TIMED) kit-netlists $(PYTHON) -m ovtri.kitcheck netlists --cells $(KIT_CELLS) --out $(KIT_CHECK)/schematic/netlists
	@$(TIMED) kit-char $(PYTHON) -m ovtri.char --cells $(KIT_CELLS) --corners $(KIT_CORNERS) --jobs $(KIT_JOBS) \
		--extracted $(KIT_CHECK)/schematic/netlists --out $(KIT_CHECK)/schematic/char
	@$(TIMED) kit-liberty $(PYTHON) -m ovtri.liberty --char $(KIT_CHECK)/schematic/char --out $(KIT_CHECK)/schematic/lib
	@$(TIMED) kit-check $(PYTHON) -m ovtri.kitcheck compare --cells $(KIT_CELLS) --corners $(KIT_CORNERS) \
		--ours $(KIT_CHECK)/extracted/lib --schematic $(KIT_CHECK)/schematic/lib --out $(KIT_CHECK)/report.md

pending:
	@echo "signoff/pending ($$(grep -c '^[^#[:space:]]' signoff/pending) rows):"
	@cat signoff/pending

clean:
	rm -rf build ovtri.egg-info
