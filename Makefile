# umtuck build and check

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= .venv/bin/python
THREADS ?= $(shell nproc)
ROWS := row238 row272
CELLS := umt_pfal_buf_1 umt_pfal_and2_1 umt_pfal_mux2_1 umt_pfal_xor2_1 umt_pfal_ao21_1 umt_2n2n2p_buf_1 umt_ecrl_buf_1 \
	umt_inv_1 umt_buf_2 umt_tie_1 umt_tap_1 umt_fill_1
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/umtuck.toml
SOURCE_CONFIG := signoff/umtuck_row272.toml
TECH_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
BLOCK := first
CHARACTERISED := umt_pfal_buf_1 umt_pfal_and2_1 umt_pfal_mux2_1 umt_pfal_xor2_1 umt_pfal_ao21_1 umt_2n2n2p_buf_1 umt_ecrl_buf_1 \
	umt_inv_1 umt_buf_2 umt_tie_1
LIBRARY := umt_row238

# run a step and print its time
define timed
	@start=$$(date +%s); echo "== step $(1)"; $(2); status=$$?; \
	echo "== step $(1): $$(( $$(date +%s) - start )) s, exit $$status"; exit $$status
endef

.PHONY: library draw views-magic views check test own-rules area access extract clock-charge characterise liberty \
	verilog logic-config second-opinions sizing-study sizing-buffers block timing signoff pending clean

library: draw views-magic

# make the venv on first use
.venv/bin/python:
	python3 -m venv .venv
	.venv/bin/python -m pip install --no-cache-dir --quiet --disable-pip-version-check -e ".[test]"

draw: | $(PYTHON)
	$(PYTHON) -m umtuck.build $(addprefix --row ,$(ROWS)) $(CELLS)
	$(PYTHON) -m umtuck.build --row row272 --grid 0.005 --out build/grid $(CELLS)
	$(PYTHON) -m umtuck.site templates/row238.toml build/row238/lef/umt_row238.site.lef --tcl build/row238/row.tcl

# write .mag and LEF of every cell through Magic
views-magic:
	@for row in $(ROWS); do \
	  for cell in $(CELLS); do \
	    site=$$(sed -n 's/^site = "\(.*\)"/\1/p' templates/$$row.toml); \
	    class=CORE; case $$cell in *_tap_*) class="CORE WELLTAP";; *_fill_*) class="CORE SPACER";; esac; \
	    echo "magic views of $$cell in $$row on site $$site"; \
	    CLASS="$$class" CELL=$$cell GDS=build/$$row/gds/$$cell.gds MAG_DIR=build/$$row/mag LEF_DIR=build/$$row/lef \
	      SITE=$$site magic -dnull -noconsole -rcfile $(MAGICRC) magic/views.tcl \
	      > build/$$row/views_$$cell.log 2>&1 </dev/null \
	      || { echo "magic failed on $$cell in $$row, see build/$$row/views_$$cell.log"; \
	           tail -5 build/$$row/views_$$cell.log; exit 1; }; \
	  done; \
	done

# copy built views for commit
views:
	@for row in $(ROWS); do \
	  mkdir -p lef/$$row; \
	  cp build/$$row/lef/*.lef lef/$$row/; \
	  echo "copied build/$$row/lef to lef/$$row"; \
	done
	@mkdir -p lib/row238 verilog/row238
	cp build/row238/lib/*.lib lib/row238/
	cp build/row238/verilog/*.v verilog/row238/

test: | $(PYTHON)
	$(PYTHON) -m pytest -q

own-rules:
	@for row in $(ROWS); do \
	  $${PYTHON_EXE:?PYTHON_EXE names the Python that has klayout} rules/own_rules.py --template templates/$$row.toml build/$$row/gds/*.gds || exit 1; \
	done
	@$${PYTHON_EXE:?PYTHON_EXE names the Python that has klayout} rules/own_rules.py --template templates/row272.toml build/grid/row272/gds/*.gds

# hold each cell's dense area to its source's
area: | $(PYTHON)
	$(PYTHON) -m umtuck.area --dense build/row238/lef --source build/row272/lef --grid build/grid/row272/gds $(CELLS)

# find a via landing on every li1 pin
access: | $(PYTHON)
	@for row in $(ROWS); do \
	  $(PYTHON) -m umtuck.access --template templates/$$row.toml $(foreach cell,$(CELLS),build/$$row/lef/$(cell).lef) || exit 1; \
	done

# keep each row's netlists apart, since signoff extract writes one folder
extract:
	rm -rf build/extracted
	signoff extract $(SOURCE_CONFIG)
	@mkdir -p build/row272/extracted
	mv build/extracted/*.spice build/row272/extracted/
	signoff extract $(CONFIG)
	@mkdir -p build/row238/extracted
	mv build/extracted/*.spice build/row238/extracted/

# simulate the buffer's clock charge with its PC couplings exchanged, against the clock-charge figure
clock-charge: | $(PYTHON)
	$(PYTHON) -m umtuck.electrical.clock_charge --netlist build/row238/extracted/umt_pfal_buf_1.spice \
	  --out build/second/clock_charge --corner tt

# characterise the dense row at every corner, one ngspice process a cell and corner
characterise: | $(PYTHON)
	rm -rf build/row238/char
	$(PYTHON) -m umtuck.electrical.characterise --netlists build/row238/extracted --out build/row238/char \
	  --threads $(THREADS) $(CHARACTERISED)

liberty: | $(PYTHON)
	rm -rf build/row238/lib
	$(PYTHON) -m umtuck.electrical.liberty --results build/row238/char --lef build/row238/lef \
	  --library $(LIBRARY) --out build/row238/lib --corner tt --corner ss $(CHARACTERISED)

# Verilog delays are the Liberty's at the typical corner
verilog: | $(PYTHON)
	rm -rf build/row238/verilog
	$(PYTHON) -m umtuck.electrical.verilog --lib build/row238/lib/$(LIBRARY)__tt_025C_1v80.lib \
	  --out build/row238/verilog $(CHARACTERISED)

# rewrite the committed logic entries of the sign-off
logic-config: | $(PYTHON)
	$(PYTHON) -m umtuck.electrical.logic --out signoff/logic.toml $(CHARACTERISED)

# compare figures that signoff does not simulate again with a second method
second-opinions: | $(PYTHON)
	$(PYTHON) -m umtuck.electrical.second --results build/row238/char --netlists build/row238/extracted \
	  --lib build/row238/lib/$(LIBRARY)__tt_025C_1v80.lib --out build/second
	$(PYTHON) -m umtuck.electrical.second_data_change --netlist build/row238/extracted/umt_pfal_buf_1.spice \
	  --corner ss --out build/second/data_change

# run the sizing study outside CI, and write its tables for doc/sizing.rst
sizing-study: | $(PYTHON)
	$(PYTHON) -m umtuck.study.sizing --out build/sizing --threads $(THREADS) --report doc/sizing_results.rst \
	  --run "make sizing-study at commit $$(git describe --always --dirty)"

# run the comparison buffers through the sizing variants that both rows draw, outside CI
sizing-buffers: | $(PYTHON)
	$(PYTHON) -m umtuck.study.sizing --out build/sizing_buffers --threads $(THREADS) \
	  --cell umt_2n2n2p_buf_1 --cell umt_ecrl_buf_1 $(foreach variant,today tree pull tree_pull,--variant $(variant)) \
	  --report doc/sizing_buffers.rst --run "make sizing-buffers at commit $$(git describe --always --dirty)"

# place and route the block in row238, then merge the cells' GDS into it
block: | $(PYTHON)
	@rm -rf build/block && mkdir -p build/block
	@echo "openroad flow of block/$(BLOCK).v, log in build/block/flow.log"
	TOP=$(BLOCK) NETLIST=block/$(BLOCK).v OUT_DIR=build/block ROW_TCL=build/row238/row.tcl \
	  TECH_LEF=$(TECH_LEF) SITE_LEF=build/row238/lef/umt_row238.site.lef \
	  CELL_LEFS="$(foreach cell,$(CELLS),build/row238/lef/$(cell).lef)" THREADS=$(THREADS) PYTHON=$(PYTHON) \
	  openroad -exit -no_init -no_splash block/flow.tcl </dev/null 2>&1 | tee build/block/flow.log \
	  | grep --line-buffered -E "^== flow|^core |^taps |Number of violations|^Total wire length =|^cell set|^detailed routing left|ANT-|antenna rules|ERROR"
	$${PYTHON_EXE:?PYTHON_EXE names the Python that has klayout} block/merge.py --top $(BLOCK) \
	  --def build/block/$(BLOCK).def --lef $(TECH_LEF) $(foreach cell,$(CELLS),--lef build/row238/lef/$(cell).lef) \
	  $(foreach cell,$(CELLS),--gds build/row238/gds/$(cell).gds) build/block/$(BLOCK).gds

# time the block with OpenSTA on the committed Liberty at both corners
timing: | $(PYTHON)
	$(PYTHON) block/timing.py $(foreach corner,tt_025C_1v80 ss_100C_1v60,--liberty lib/row238/$(LIBRARY)__$(corner).lib) \
	  --netlist block/$(BLOCK).v --top $(BLOCK) --sdc block/$(BLOCK).sdc --out build/timing

signoff:
	signoff run $(CONFIG)
	signoff run $(SOURCE_CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check:
	$(call timed,pytest,$(MAKE) --no-print-directory test)
	$(call timed,library,$(MAKE) --no-print-directory library)
	$(call timed,own-rules,$(MAKE) --no-print-directory own-rules)
	$(call timed,area,$(MAKE) --no-print-directory area)
	$(call timed,access,$(MAKE) --no-print-directory access)
	$(call timed,extract,$(MAKE) --no-print-directory extract)
	$(call timed,clock-charge,$(MAKE) --no-print-directory clock-charge)
	$(call timed,characterise,$(MAKE) --no-print-directory characterise)
	$(call timed,liberty,$(MAKE) --no-print-directory liberty verilog)
	$(call timed,second-opinions,$(MAKE) --no-print-directory second-opinions)
	$(call timed,block,$(MAKE) --no-print-directory block)
	$(call timed,signoff,$(MAKE) --no-print-directory signoff)
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
