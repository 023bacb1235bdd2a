# HODAL: the main job, views, layout, tests and sign-off.
# `make` builds the slice's views from design/tbstal.sizes and prints its sizes and the boost study's table.
SHELL := /bin/bash
TCLSH ?= tclsh
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
export OMP_NUM_THREADS := 1

.PHONY: all views netlist layout test signoff clean study

all: views
	@$(TCLSH) lib/hodal/show.tcl design/tbstal.sizes docs/study-boost-window.md

views: netlist layout

netlist:
	@$(TCLSH) lib/hodal/netlist.tcl design/tbstal.sizes cells

layout:
	@mkdir -p build/layout
	@cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/slice.tcl < /dev/null

test:
	@bash tests/run

signoff:
	@signoff run signoff/tbstal.toml

clean:
	rm -rf build

# The boost-window study (architecture, section 3.1): writes docs/study-boost-window.md.
study: netlist
	@$(TCLSH) lib/hodal/study_boost.tcl -j $(or $(JOBS),4) docs/study-boost-window.md
