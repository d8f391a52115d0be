SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DEFAULT_GOAL := library
.DELETE_ON_ERROR:

LIBRARY_CELLS := th22_1 th22n_1 th23_1 th34w2_1
COMPOSED_CELLS := th22_1 th22n_1
CELLS ?= $(LIBRARY_CELLS)
CORNERS := tt_025C_1v80 ss_100C_1v60
KIT := sky130_fd_sc_hd
CONFIG := signoff/zunal.toml

PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
INSTALLED := $(VENV)/.installed

BUILD := build
LIBS := $(foreach corner,$(CORNERS),$(BUILD)/lib/zunal__$(corner).lib)

# Magic, KLayout, ngspice and pip all read and write under HOME, so every recipe
# gets a home inside build/ and nothing lands in the user's own.
TOOL_HOME := $(CURDIR)/$(BUILD)/home
export HOME := $(TOOL_HOME)
export KLAYOUT_HOME := $(TOOL_HOME)/klayout

# stage timer
define timed
@mkdir -p $(KLAYOUT_HOME)
@start=$$(date +%s%N); \
trap 'elapsed=$$(( ($$(date +%s%N) - start) / 1000000 )); \
  printf "%s: %d.%03d s\n" $(1) $$((elapsed / 1000)) $$((elapsed % 1000))' EXIT; \
$(2)
endef

# The rebuilt check compares whole folders, so a built view of a cell that is not
# in the library is removed before the stage writes its own.
prune = rm -f $(filter-out $(LIBRARY_CELLS:%=$(BUILD)/$(1)/%.$(2)),$(wildcard $(BUILD)/$(1)/*.$(2)));

.PHONY: library venv template plans layout lef extract verilog liberty xor poly7 route test signoff check views clean

library: layout lef extract verilog liberty

venv: $(INSTALLED)

$(INSTALLED): pyproject.toml
	$(call timed,venv,\
	  $(PYTHON) -c 'import sys; sys.exit(not sys.version.startswith("3.11."))' \
	    || { echo "make: $(PYTHON) is not Python 3.11; give PYTHON=..." >&2; exit 1; }; \
	  $(PYTHON) -m venv $(VENV); \
	  $(PY) -m pip install --quiet --disable-pip-version-check -e ".[test]"; \
	  touch $@)

template: $(INSTALLED)
	$(call timed,template,$(PY) -m zunal.template --kit $(KIT) --out templates/$(KIT).toml)

# The composer keeps each cell's plan beside its CDL, and a layout built from
# changed inputs solves again in build/plans until this target stores it.
plans: $(INSTALLED)
	$(call timed,plans,for cell in $(filter $(COMPOSED_CELLS),$(CELLS)); do \
	  $(PY) -m zunal.compose $$cell --store; done)

layout: $(INSTALLED)
	$(call timed,layout,\
	  $(PY) -m zunal.gds --out $(BUILD)/gds $(CELLS); \
	  $(PY) -m zunal.mag --out $(BUILD)/mag $(CELLS))

lef: $(INSTALLED)
	$(call timed,lef,$(call prune,lef,lef) $(PY) -m zunal.lef --out $(BUILD)/lef $(CELLS))

extract: layout
	$(call timed,extract,signoff extract $(CONFIG) $(CELLS))

verilog: $(INSTALLED)
	$(call timed,verilog,$(call prune,verilog,v) $(PY) -m zunal.verilog --out $(BUILD)/verilog $(CELLS))

# The merge writes every library cell whatever CELLS says, and takes each cell's
# area from its LEF, so the LEFs of the cells that CELLS leaves out are built here.
liberty: lef
	$(call timed,liberty,\
	  $(if $(filter-out $(CELLS),$(LIBRARY_CELLS)),\
	    $(PY) -m zunal.lef --out $(BUILD)/lef $(filter-out $(CELLS),$(LIBRARY_CELLS));) \
	  for corner in $(CORNERS); do \
	    $(PY) -m zunal.liberty fragment --corner $$corner --lef-dir $(BUILD)/lef --char $(BUILD)/char \
	      $(CELLS); \
	    $(PY) -m zunal.liberty merge --corner $$corner --lef-dir $(BUILD)/lef --char $(BUILD)/char \
	      --out $(BUILD)/lib/zunal__$$corner.lib $(LIBRARY_CELLS); \
	  done)

xor: layout
	$(call timed,xor,\
	  $(PY) -m zunal.xor --gds $(BUILD)/gds --mag $(BUILD)/mag --work $(BUILD)/xor \
	    --home $(TOOL_HOME) $(CELLS))

# poly.7 on the hvt pfets, which the DRC of signoff run does not check
poly7: layout
	$(call timed,poly7,$(PY) -m zunal.poly7 --gds $(BUILD)/gds $(CELLS))

# each cell in a sky130hd row of its own between kit cells, placed and routed by OpenROAD
route: lef
	$(call timed,route,$(PY) -m zunal.route --lef-dir $(BUILD)/lef --out $(BUILD)/route $(CELLS))

# pytest covers every drawn cell whatever CELLS says
test: $(INSTALLED)
	$(call timed,test,$(PY) -m pytest)

signoff:
	$(call timed,signoff,signoff run $(CONFIG))

# signoff judges every cell, so check builds the whole library whatever CELLS says
check: $(INSTALLED)
	$(MAKE) --no-print-directory library xor poly7 route test CELLS="$(LIBRARY_CELLS)"
	$(call timed,signoff,signoff run $(CONFIG))

# The library files are copied only when each holds every library cell, since a
# partial build/lib would drop the other cells from the committed Liberty.
views: lef verilog liberty
	@mkdir -p lef verilog lib
	@for cell in $(CELLS); do \
	  cp $(BUILD)/lef/$$cell.lef lef/; \
	  cp $(BUILD)/verilog/$$cell.v verilog/; \
	  echo "views: $$cell"; \
	done
	@missing=""; \
	for file in $(LIBS); do \
	  for cell in $(LIBRARY_CELLS); do \
	    grep -qF "cell (\"$$cell\")" $$file 2>/dev/null || missing="$$missing $$cell in $$file"; \
	  done; \
	done; \
	if [ -n "$$missing" ]; then \
	  echo "views: lib/ is unchanged, since the merged library lacks$$missing" >&2; \
	  exit 1; \
	fi; \
	cp $(LIBS) lib/; \
	echo "views: $(notdir $(LIBS))"
	@for file in $(foreach cell,$(CELLS),lef/$(cell).lef verilog/$(cell).v) lib/*.lib; do \
	  [ ! -e $$file ] || head -n 1 $$file | grep -q Generated \
	    || { echo "views: $$file does not say that it is generated" >&2; exit 1; }; \
	done

clean:
	rm -rf $(BUILD)
