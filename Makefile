PYTHON ?= python3
CONFIG := signoff/manpd.toml
CORNER ?= typ
SEED ?= 1
BENCHES := cal dc ac loop stage noise dac drift supply startup reference_loop
JOBS ?= $(shell nproc)

.PHONY: all cosim size test check sim cal layout model datasheet clean

all: cosim layout

# LOGIC FOR D_COSIM
cosim: build/cosim/manpd_cal_cosim.so

build/cosim/manpd_cal_cosim.so: rtl/manpd_cal.sv rtl/manpd_cal_cosim.sv scripts/build_cosim.sh
	bash scripts/build_cosim.sh

# OTA SIZING
size:
	$(PYTHON) -m sizing

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

check: all test
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config -j $(JOBS); \
	done

# ONE CORNER, EVERY BENCH
sim:
	@$(PYTHON) scripts/corner_name.py $(CONFIG) "$(CORNER)"
	$(MAKE) all
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) -j $(JOBS)

# ONE MISMATCH SAMPLE THROUGH CALIBRATION
# signoff sim takes no fewer than two samples, so seeds SEED*10000+1 and +2 run and the first is reported.
cal:
	@case "$(SEED)" in ''|*[!0-9]*) echo "make cal: SEED must be a whole number, not '$(SEED)'" >&2; exit 2;; esac
	$(MAKE) all
	signoff sim $(CONFIG) cal --corner typ --samples 2 --seed $(SEED) -j 2 --out build/cal-$(SEED)
	@$(PYTHON) scripts/cal_report.py build/cal-$(SEED)/spec/cal

# DRAWN CORE
layout:
	KLAYOUT_PATH=$${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

# LATER VIEWS
model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf build spec
