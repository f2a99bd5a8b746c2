PYTHON ?= python3
CONFIG := signoff/manpd.toml
CORNER ?= typ
SEED ?= 1
BENCHES := cal dc ac loop stage noise dac drift supply startup reference_loop mode_change range_hold \
  cal_range dc_range ac_range loop_range stage_range noise_range dac_range drift_range supply_range
JOBS ?= $(shell nproc)

.PHONY: all cosim osdi size test check sim cal range-change layout extract model logic flow datasheet clean

all: cosim osdi layout extract

# LOGIC FOR D_COSIM
cosim: build/cosim/manpd_cal_cosim.so

build/cosim/manpd_cal_cosim.so: rtl/manpd_cal.sv rtl/manpd_cal_cosim.sv rtl/build_cosim.sh
	bash rtl/build_cosim.sh

# VERILOG-A CHANNEL
osdi: build/model/manpd.osdi

build/model/manpd.osdi: model/manpd.va
	mkdir -p build/model
	openvaf model/manpd.va -o $@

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
# RANGE=1 calibrates in the 200 uA range.
RANGE ?= 0
CAL_BENCH := $(if $(filter 1,$(RANGE)),cal_range,cal)

cal:
	@case "$(SEED)" in ''|*[!0-9]*) echo "make cal: SEED must be a whole number, not '$(SEED)'" >&2; exit 2;; esac
	@case "$(RANGE)" in 0|1) ;; *) echo "make cal: RANGE must be 0 (20 uA) or 1 (200 uA), not '$(RANGE)'" >&2; exit 2;; esac
	$(MAKE) all
	signoff sim $(CONFIG) $(CAL_BENCH) --corner typ --samples 2 --seed $(SEED) -j 2 --out build/$(CAL_BENCH)-$(SEED)
	@$(PYTHON) scripts/cal_report.py build/$(CAL_BENCH)-$(SEED)/spec/$(CAL_BENCH)

# RANGE CHANGE UNDER LIGHT, FIVE SAMPLES
# Both directions of the mode-change bench at typ on seeds SEED*10000+1 to +5, and the nominal run each way.
# The table is printed when a row misses too, and the exit status is the worse of the two steps.
range-change:
	@case "$(SEED)" in ''|*[!0-9]*) echo "make range-change: SEED must be a whole number, not '$(SEED)'" >&2; exit 2;; esac
	$(MAKE) all
	@status=0; \
	signoff sim $(CONFIG) mode_change --corner typ --samples 5 --seed $(SEED) --at direction=1,-1 -j 2 --out build/range-change-$(SEED) || status=$$?; \
	$(PYTHON) scripts/range_change_report.py build/range-change-$(SEED)/spec/mode_change && exit $$status

# DRAWN CORE
layout:
	KLAYOUT_PATH=$${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

# EXTRACTED CORE FOR THE CHANNEL BENCHES
# Magic's netlist (from the core's own configuration) has a device for every finger and dummy.
# The channel benches take it with the shorted dummies dropped, which removes 212 of 945 devices.
# Matched fingers stay separate because the kit draws one width offset per instance, whatever
# its m. Pass --merge ROLE to the script for devices that no mismatch figure reads.
extract: layout
	signoff extract signoff/core.toml core
	cp build/extracted/core.spice build/extracted/core_magic.spice
	$(PYTHON) layout/reduce_extracted.py build/extracted/core_magic.spice build/extracted/core_reduced.spice

# MODEL: FIT AT ONE CORNER, LINEARITY AND TRIM RESIDUAL
# The trim's spread comes from ten dac bench samples at the same corner (seeds 90001 to 90010).
MODEL_SAMPLES ?= 10
MODEL_SEEDS ?= 1000

model:
	@$(PYTHON) scripts/corner_name.py $(CONFIG) "$(CORNER)"
	$(MAKE) all
	rm -rf build/model/fit build/model/dac
	signoff sim $(CONFIG) model --corner $(CORNER) -j 1 --out build/model/fit
	signoff sim $(CONFIG) dac --corner $(CORNER) --samples $(MODEL_SAMPLES) --seed 9 -j $(JOBS) --out build/model/dac
	$(PYTHON) model/model_sweep.py --corner $(CORNER) --fit build/model/fit --dac build/model/dac --seeds $(MODEL_SEEDS)

# CALIBRATION LOGIC
logic: cosim osdi
	$(PYTHON) benches/logic/logic_bench.py

flow:
	$(PYTHON) flow/run_flow.py

# DATASHEET FROM THE LAST SIGN-OFF RUN
datasheet:
	$(PYTHON) doc/datasheet.py

clean:
	rm -rf build spec
