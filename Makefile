# Cruvel

SYSTEM_PYTHON ?= /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/cruvel.toml
RUNS := build/signoff

# bench post scripts call python3, which must be the environment's
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all test pytest signoff transient plots bootstrap restart-hazard clean

all: test

# create the Python environment
$(VENV)/ready: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# run the tests and the sign-off
test: pytest signoff

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/ready
	signoff run $(CONFIG)

# run the typical transient and plot its laser current
transient: $(VENV)/ready
	signoff sim $(CONFIG) tran --corner tt
	$(PYTHON) -m cruvel.plot tran $(RUNS)/cruvel.sim.tran/spec/tran/tt/tran.raw build/laser_tt.png

# regenerate the datasheet plots
plots: transient
	signoff sim $(CONFIG) ac --corner tt
	$(PYTHON) -m cruvel.plot ac $(RUNS)/cruvel.sim.ac/spec/ac/tt/ac.raw doc/ac_tt.png
	cp build/laser_tt.png doc/laser_tt.png

# compare laser and limiter-output bandwidths with M1's drain on vdd instead of the bootstrap
# The schematic followers are simulated (--schematic), also once the core is drawn.
bootstrap: $(VENV)/ready
	rm -rf build/bootstrap
	mkdir -p build/bootstrap
	cp -r benches circuits cruvel signoff build/bootstrap/
	sed -i 's/^XM1 drain inr source source/XM1 vdd inr source source/' build/bootstrap/circuits/follower.spice
	grep -q '^XM1 vdd inr source source' build/bootstrap/circuits/follower.spice
	@for corner in tt ss_cold ss_hot ff_hot; do \
	  echo "running ac at $$corner, bootstrapped and with the drain on vdd"; \
	  signoff sim $(CONFIG) ac --corner $$corner --samples 0 --schematic > build/bootstrap/bootstrapped_$$corner.log 2>&1; \
	  (cd build/bootstrap && signoff sim $(CONFIG) ac --corner $$corner --samples 0 --schematic) > build/bootstrap/drain_on_vdd_$$corner.log 2>&1; \
	  for variant in bootstrapped drain_on_vdd; do \
	    log=build/bootstrap/$${variant}_$$corner.log; \
	    line=$$(grep -m1 "^ac $$corner:" $$log); \
	    laser=$$(echo "$$line" | grep -oE '\bbw_mhz=[0-9.e+]+'); \
	    limiter=$$(echo "$$line" | grep -oE '\blimiter_bw_mhz=[0-9.e+]+'); \
	    if [ -z "$$laser" ] || [ -z "$$limiter" ]; then echo "Error: no bandwidth figures in $$log"; exit 1; fi; \
	    echo "$$variant $$corner: $$laser $$limiter"; \
	  done; \
	done

# raise the code together with the clock restart, against the stated sequence
restart-hazard: $(VENV)/ready
	rm -rf build/hazard
	mkdir -p build/hazard
	cp -r benches circuits cruvel signoff build/hazard/
	sed -i 's/^\.param code_at=302n/.param code_at=2n/' build/hazard/benches/restart.sp
	grep -q '^\.param code_at=2n' build/hazard/benches/restart.sp
	cd build/hazard && signoff sim $(CONFIG) restart --corner tt | grep -o '[a-z]*_[0-9]*ns_ma=[0-9.]*'

clean:
	rm -rf build
