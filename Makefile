# Cruvel

SYSTEM_PYTHON ?= /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/cruvel.toml
CORE_CONFIG := signoff/core.toml
CROSSINGS := benches/crossings.toml
RUNS := build/signoff
LAYOUT := build/layout
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# bench post scripts call python3, which must be the environment's
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all test pytest layout extract capm-drc signoff transient plots layout-plot bootstrap restart-hazard startup crossings shorted-laser dac-mismatch step-study clean

all: test

# create the Python environment
$(VENV)/ready: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# run the tests and the sign-off of both configurations, the core's with its capm.10 row
test: pytest signoff

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q -rx tests

# draw the core and its cells into build/layout
layout: $(LAYOUT)/core.gds

$(LAYOUT)/core.gds: layout/follower.tcl layout/steering.tcl layout/dac.tcl layout/core.tcl
	rm -rf $(LAYOUT)
	mkdir -p $(LAYOUT)
	for cell in follower steering dac core; do \
		echo "layout: drawing $$cell"; \
		$(MAGIC) layout/$$cell.tcl </dev/null >$(LAYOUT)/$$cell.log 2>&1 || exit 1; \
		test -s $(LAYOUT)/$$cell.gds || { echo "Error: layout: $$cell.gds was not written, see $(LAYOUT)/$$cell.log"; exit 1; }; \
	done

# extract the core with Magic through signoff, then merge its parallel fingers for simulation speed
extract: $(LAYOUT)/core.spice

$(LAYOUT)/core.spice: $(LAYOUT)/core.gds $(VENV)/ready cruvel/merge.py
	signoff extract layout/extract.toml core
	$(PYTHON) -m cruvel.merge build/extracted/core.spice $@

# check capm.10 on the drawn core, as the bench capm of signoff/core.toml does inside its verdict
capm-drc: layout
	$(SYSTEM_PYTHON) -m cruvel.markers $(LAYOUT)/capm.lyrdb --deck rules/capm.drc --layout $(LAYOUT)/core.gds --rule capm.10 --present capm.count

signoff: $(VENV)/ready extract
	signoff run $(CONFIG)
	signoff run $(CORE_CONFIG)

# run the typical transient and the model, and plot the laser current with the model over it
# The plot is drawn whatever signoff's verdict on the rows, and the target then fails with signoff's status.
MODEL_RECORD := $(RUNS)/cruvel.sim.model/spec/model/tt/model.json

transient: $(VENV)/ready extract
	@status=0; \
	signoff sim $(CONFIG) tran --corner tt || status=$$?; \
	signoff sim $(CONFIG) model --corner tt || status=$$?; \
	$(PYTHON) -m cruvel.plot tran $(RUNS)/cruvel.sim.tran/spec/tran/tt/tran.raw build/laser_tt.png --model $(MODEL_RECORD) || status=1; \
	if [ $$status -ne 0 ]; then echo "Error: transient: signoff or the plot failed (a missed row fails signoff too)"; fi; \
	exit $$status

# redraw the datasheet plots from the typical runs of the last make signoff
SIGNED := $(RUNS)/cruvel/spec

plots: $(VENV)/ready layout-plot
	@for run in tran/tt/tran.raw ac/tt/ac.raw model/tt/model.json; do \
	  test -s $(SIGNED)/$$run || { echo "Error: plots: $(SIGNED)/$$run is missing, run make signoff first"; exit 1; }; \
	done
	$(PYTHON) -m cruvel.plot tran $(SIGNED)/tran/tt/tran.raw doc/laser_tt.png --model $(SIGNED)/model/tt/model.json
	$(PYTHON) -m cruvel.plot ac $(SIGNED)/ac/tt/ac.raw doc/ac_tt.png --model $(SIGNED)/model/tt/model.json
	$(PYTHON) -m cruvel.plot dac $(SIGNED)/model/tt/model.json doc/dac_tt.png
	$(PYTHON) -m cruvel.plot depth $(SIGNED)/model/tt/model.json doc/depth_tt.png

# compare laser and limiter-output bandwidths with M1's drain on vdd instead of the bootstrap
# The schematic followers are simulated (--schematic), also once the core is drawn.
bootstrap: $(VENV)/ready
	rm -rf build/bootstrap
	mkdir -p build/bootstrap
	cp -r benches circuits cruvel signoff build/bootstrap/
	sed -i 's/^XM1 drain in source source/XM1 vdd in source source/' build/bootstrap/circuits/follower.spice
	grep -q '^XM1 vdd in source source' build/bootstrap/circuits/follower.spice
	@failed=0; \
	for corner in tt ss_cold ss_hot ff_hot; do \
	  echo "running ac at $$corner, bootstrapped and with the drain on vdd"; \
	  signoff sim $(CONFIG) ac --corner $$corner --samples 0 --schematic > build/bootstrap/bootstrapped_$$corner.log 2>&1 \
	    || { echo "Error: signoff failed, see build/bootstrap/bootstrapped_$$corner.log"; failed=1; }; \
	  (cd build/bootstrap && signoff sim $(CONFIG) ac --corner $$corner --samples 0 --schematic) > build/bootstrap/drain_on_vdd_$$corner.log 2>&1 \
	    || { echo "Error: signoff failed, see build/bootstrap/drain_on_vdd_$$corner.log"; failed=1; }; \
	  for variant in bootstrapped drain_on_vdd; do \
	    log=build/bootstrap/$${variant}_$$corner.log; \
	    line=$$(grep -m1 "^ac $$corner:" $$log); \
	    laser=$$(echo "$$line" | grep -oE '\bbw_mhz=[0-9.e+]+'); \
	    limiter=$$(echo "$$line" | grep -oE '\blimiter_bw_mhz=[0-9.e+]+'); \
	    if [ -z "$$laser" ] || [ -z "$$limiter" ]; then echo "Error: no bandwidth figures in $$log"; failed=1; continue; fi; \
	    echo "$$variant $$corner: $$laser $$limiter"; \
	  done; \
	done; \
	exit $$failed

# raise the code together with the clock restart, against the stated sequence, on the extracted core
restart-hazard: $(VENV)/ready extract
	rm -rf build/hazard
	mkdir -p build/hazard/build
	cp -r benches circuits cruvel signoff build/hazard/
	cp -r $(LAYOUT) build/hazard/build/
	sed -i 's/^\.param code_at=302n/.param code_at=2n/' build/hazard/benches/restart.sp
	grep -q '^\.param code_at=2n' build/hazard/benches/restart.sp
	@cd build/hazard && status=0; \
	signoff sim $(CONFIG) restart --corner tt > restart.log 2>&1 || status=$$?; \
	grep -o '[a-z]*_[0-9]*ns_ma=[0-9.]*' restart.log || { echo "Error: no levels in build/hazard/restart.log"; status=1; }; \
	if [ $$status -ne 0 ]; then echo "Error: signoff failed, see build/hazard/restart.log"; fi; \
	exit $$status

# bring vld up, then vdd with the clock running at code 15, and time the laser swing from vdd at 90%
STARTUP_CORNERS ?= tt,ss_cold,ss_hot

startup: $(VENV)/ready extract
	signoff sim -j 2 benches/records.toml startup --corner $(STARTUP_CORNERS)

# picture of the drawn core for the datasheet
layout-plot: layout
	klayout -zz -r layout/render.py -rd gds=$(LAYOUT)/core.gds -rd png=doc/layout.png \
		-rd layers=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -rd width=900 -rd height=600

# halve the largest step of every bench that reads an edge, at ss_cold and ff_hot, and compare the figures
# The copies under build/step-study run the settled levels again at reltol 1e-4, set in their [spice]
# options, because the default reltol lets a 31 mA level move by about 31 uA, as much as its tolerance.
# STEP_STUDY_FLAGS can pick benches or corners (--bench, --corner) or the schematic core (--schematic).
STEP_STUDY_FLAGS ?=

step-study: $(VENV)/ready extract
	$(PYTHON) -m cruvel.step_study $(STEP_STUDY_FLAGS)

# run tran at the crossings of supply against process and of passives against transistors
crossings: $(VENV)/ready extract
	signoff sim $(CROSSINGS) tran --corner ss_cold_high_supply,ff_hot_low_supply,ss_cold_low_passives,ff_hot_high_passives

# check every 1.8 V device with the laser shorted, at the fast hot corner
shorted-laser: $(VENV)/ready extract
	signoff sim $(CROSSINGS) shorted --corner ff_hot

# run the DAC's 30 mismatch samples at the fast hot corner
dac-mismatch: $(VENV)/ready extract
	signoff sim $(CONFIG) dac --corner ff_hot --samples 30

clean:
	rm -rf build
