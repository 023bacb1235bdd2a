# HODAL: the main job, views, layout, tests and sign-off.
SHELL := /bin/bash
TCLSH ?= tclsh
MAGIC ?= magic
KLAYOUT ?= klayout
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set: it names the folder that holds the sky130A process kit)
endif
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
export OMP_NUM_THREADS := 1

.PHONY: all views netlist layout test signoff clean study lut parasitics

all: views
	@$(TCLSH) lib/hodal/show.tcl design/tbstal.sizes docs/study-lean-boost.md benches/models.sp

views: netlist layout

netlist:
	@$(TCLSH) lib/hodal/netlist.tcl design/tbstal.sizes cells

LAYOUT_CELLS := inpair tail latch reset cb tbstal_slice

# The cells of design/tbstal.sizes (or $HODAL_SIZES). Old cells go first, so that a failed run leaves
# none that disagree with the sizes.
# Without the kit's startup file Magic would draw with its default technology, which has no MIM.
layout:
	@[ -f "$(MAGICRC)" ] || { echo "layout: no Magic startup file $(MAGICRC): PDK_ROOT holds no sky130A kit" >&2; exit 1; }
	@mkdir -p build/layout
	@cd build/layout && rm -f $(addsuffix .mag,$(LAYOUT_CELLS)) tbstal_slice.gds && \
	  { $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/slice.tcl < /dev/null > slice.log 2>&1; rc=$$?; } ; \
	  if [ $$rc -eq 0 ] && [ -f tbstal_slice.mag ] && [ -f tbstal_slice.gds ]; then { grep -a '^layout:' slice.log || true; }; else \
	    grep -a '^layout:' slice.log >&2 || \
	    echo "layout: Magic stopped before the slice was written (build/layout/slice.log)" >&2; exit 1; fi && \
	  $(KLAYOUT) -b -r ../../layout/footprint.py -rd gds=tbstal_slice.gds

test: views
	@bash tests/run

signoff:
	@signoff run signoff/tbstal.toml

# Tables that are up to date are kept.
lut:
	@bin/hodal lut -j $(or $(JOBS),4)

clean:
	rm -rf build

# Every attempt of the lean-boost study on the schematic; runs that are up to date are kept.
study:
	@$(TCLSH) lib/hodal/study_lean.tcl -j $(or $(JOBS),4) docs/study-lean-boost.md

# The slice's parasitics table into docs/parasitics.md, from cells/ and the extracted slice that
# `signoff extract signoff/tbstal.toml tbstal_slice` wrote after `make layout`.
parasitics:
	@$(TCLSH) lib/hodal/parasitics.tcl -j $(or $(JOBS),4) docs/parasitics.md
