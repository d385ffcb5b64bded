SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := trim tempco startup startslow lineload loadstep iq loop gainloop noise refdead stress cmp shift sar sar_logic sar_flow

.PHONY: test pytest signoff typical nodeset extract crossings ztc vtop datasheet-plots window yield area plots layout layout-plot sar-logic sar-flow clean

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Each configuration's whole run; its last line is the verdict, which .ci/run reads from
# build/signoff-<name>.log.  Only SIGNOFF PASS is signed off.
signoff: layout
	@mkdir -p build
	@status=0; for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  echo "signoff run $$c"; \
	  signoff run $$c 2>&1 | tee build/signoff-$$n.log || status=1; \
	done; exit $$status

typical: layout
	@set -e; for b in $(BENCHES); do signoff sim signoff/geodrop.toml $$b --corner tt --samples 0; done

nodeset: extract
	$(PYTHON) benches/nodeset.py

# The drawn blocks' extracted netlists, as the benches of signoff/geodrop.toml simulate them
extract: layout
	signoff extract signoff/gdr_gain.toml gdr_gain
	signoff extract signoff/gdr_ref.toml gdr_ref

ztc: layout
	$(PYTHON) doc/plots/ztc.py

vtop: layout
	$(PYTHON) doc/plots/vtop.py

# The datasheet's transistor plots (trim, loadstep, loop, startup, noise) from the benches at tt
datasheet-plots: layout
	$(PYTHON) doc/plots/datasheet.py

# The trimmed output against temperature at each corner, transistors and model
window: layout
	$(PYTHON) doc/plots/window.py

plots: ztc vtop datasheet-plots window

# The model's mismatch yield at each corner: 40 samples of each block, 10,000 model parts;
# the log is build/yield.log
yield: layout
	@mkdir -p build
	@rm -f build/yield.log
	@for c in tt ss_cold ff_hot; do \
	  signoff sim benches/yield/geodrop.toml yield --corner $$c --samples 0 -D samples=40 -D draws=10000 2>&1 \
	    | tee -a build/yield.log; \
	done

# Device area of every block from its netlist (the estimate for the blocks not drawn)
area:
	$(PYTHON) -m model.area ip/gdr_ref.spice ip/gdr_gain.spice ip/gdr_bias.spice ip/gdr_ea.spice ip/gdr_pass.spice ip/gdr_cmp.spice ip/gdr_shift.spice

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := build/gds/gdr_gain.gds build/gds/gdr_ref.gds

layout: $(LAYOUTS)

# Each script writes the GDS (gdr_gain's adds rhigh's EXTBlock and nSD) and prints the LU.b and
# wide-line figures from layout/rules.tcl; it exits non-zero when either rule is broken, and
# leaves no GDS after a Tcl error.
build/gds/%.gds: layout/%.tcl layout/rules.tcl ip/%.spice
	@mkdir -p build/gds
	@rm -f $@
	@status=0; $(MAGIC) $< > build/gds/$*.log 2>&1 || status=$$?; \
	  grep -E '^(LU\.b|wide|rule)' build/gds/$*.log; \
	  test $$status = 0 -a -f $@ || { echo "layout of $* failed; see build/gds/$*.log"; exit 1; }

layout-plot: $(LAYOUTS)
	$${PYTHON_EXE:-python3} layout/png.py doc/plots/gdr_gain_layout.png
	$${PYTHON_EXE:-python3} layout/png.py doc/plots/gdr_ref_layout.png

# The crossings, outside CI: each block's shortest bench and the regulator's benches at slow
# MOS with fast passives and the reverse, and fast and hot at 2.7 V; logs in build/crossings/
CROSS_BENCHES := trim tempco startup loop gainloop loadstep lineload iq refdead cmp shift
crossings: layout
	@mkdir -p build/crossings
	@for c in ss_bcs ff_wcs ff_hot_2v7; do \
	  signoff sim benches/crossings/gdr_ref.toml ref_block --corner $$c --samples 0 -j 2 | tee -a build/crossings/gdr_ref.log; \
	  signoff sim benches/crossings/gdr_ref.toml ref_dead --corner $$c --samples 0 -j 2 | tee -a build/crossings/gdr_ref.log; \
	  signoff sim benches/crossings/gdr_gain.toml gain_block --corner $$c --samples 0 -j 2 | tee -a build/crossings/gdr_gain.log; \
	  for b in $(CROSS_BENCHES); do \
	    signoff sim benches/crossings/geodrop.toml $$b --corner $$c --samples 0 -j 2 | tee -a build/crossings/geodrop.log; \
	  done; \
	done

# The search's logic: its RTL bench, and its OpenROAD flow (results in build/sar_flow)
sar-logic:
	$(PYTHON) benches/sar_logic.py

sar-flow:
	$(PYTHON) benches/sar_flow.py

clean:
	rm -rf build
