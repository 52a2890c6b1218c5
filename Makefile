# mimcol: build, benches and sign-off. Every target runs from the project's root.
# `make test` is the project's test command (what CI runs): the Python tests of the measurement
# code, then the sign-off run of every configuration in signoff/.
SHELL   := /bin/bash
PYTHON  ?= python3
export PDK ?= ihp-sg13g2
COSIM   := build/cosim
RTL     := rtl/decimator.sv

.PHONY: all cosim gmid dec flow layout column convergence pytest signoff test clean crossings budget model sf-width

all: cosim

# The decimator and the bench controller, compiled for d_cosim: one image per whole-column bench.
cosim: $(COSIM)/col64.vvp $(COSIM)/col255.vvp
$(COSIM)/col64.vvp: $(RTL) benches/colctl.sv
	@mkdir -p $(COSIM)
	iverilog -g2012 -s colctl -P colctl.M=64 -P colctl.NSIG=3 -P colctl.GAP=20 -o $@ $^
$(COSIM)/col255.vvp: $(RTL) benches/colctl.sv
	@mkdir -p $(COSIM)
	iverilog -g2012 -s colctl -P colctl.M=255 -P colctl.NSIG=1 -P colctl.GAP=258 -P colctl.INJ=0 -o $@ $^

# gm/ID tables (generated; committed with their generator)
gmid:
	$(PYTHON) gmid/gmid.py gmid/tables

# The decimator's own bench in Icarus, and its trip through the stock OpenROAD flow.
dec:
	benches/dec/run.sh build/dec
flow:
	flow/run.sh build/flow

# The routed decimator's picture, doc/img/decimator.png, from the flow's final GDS.
FLOW_GDS := build/flow/results/ihp-sg13g2/mimcol_decimator/base/6_final.gds
.PHONY: decimator-png
decimator-png: $(FLOW_GDS)
	$(PYTHON) flow/layout_png.py $(FLOW_GDS) doc/img/decimator.png
$(FLOW_GDS): $(RTL) flow/config.mk flow/constraint.sdc flow/make_tracks.tcl flow/fastroute.tcl flow/pdn_strip.tcl flow/pins.tcl
	flow/run.sh build/flow

# The first integrator's core drawn (ota1, sc1, integ1 in build/gds) and its picture.
layout:
	$(PYTHON) layout/integ1.py --out build/gds --png doc/img/integ1.png

# The main job: the whole column at tt on transistors, one row at ratio 255, printing D_R, D_S
# and D_R - D_S with the column-line figures that they are judged against.
column: cosim
	tools/column.sh

# The whole-column decks' simulator settings against halved tolerances, dcms64 at every corner
# (outside CI; doc/convergence.md records its table).
convergence: cosim
	tools/convergence.sh build/convergence

# The real-number model (model/column.sv with the decimator RTL) in Icarus, and its tests.
model:
	@mkdir -p build/model
	iverilog -g2012 -Wall -o build/model/bench.vvp rtl/decimator.sv model/column.sv model/bench.sv
	$(PYTHON) -m pytest -q tests/test_model.py tests/test_blocks.py tests/test_noise.py

# The noise terms through the DCMS transfer at tt, 27 C: cells as schematics under
# benches/noise.py's own tt header (signoff's noise bench runs the same decks at every corner with
# ota1 and sc1 extracted), printed against the 250 uV limit and the 150 uV stretch.
budget:
	$(PYTHON) benches/noise.py --own build/budget --table

# The noise row at ff against the pixel's follower width (outside CI; doc/sf-width.md): the noise
# bench at ff on copies of the tree with the follower resized, and doc/img/sf_width.png.
sf-width: layout
	$(PYTHON) tools/sf_width.py --png doc/img/sf_width.png

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim layout
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; signoff run $$config; done

test: pytest signoff

# The blocks' shortest benches at the architecture's crossings, outside CI (doc/crossings.md):
# configurations written by tools/crossings.py; CROSS picks some of pixel, blocks, mismatch.
CROSS ?= pixel blocks mismatch
crossings:
	$(PYTHON) tools/crossings.py
	@rc=0; for g in $(CROSS); do echo "== signoff run crossings/$$g.toml"; \
	  signoff run crossings/$$g.toml -j 3 --out build/crossings/$$g || rc=1; done; exit $$rc

clean:
	rm -rf build
