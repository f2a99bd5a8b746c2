PYTHON ?= python3
CONFIG := signoff/manpd.toml
CORNER ?= typ
SEED ?= 1
RANGE ?= 0
JOBS ?= $(shell nproc)
BENCHES := cal dc ac loop stage noise dac drift supply startup reference_loop mode_change range_hold \
  cal_range dc_range ac_range loop_range stage_range noise_range dac_range drift_range supply_range

comma := ,
CHECK := $(PYTHON) scripts/make_checks.py

# Run targets write into build/ alone. Only `make datasheet` and `make size` write committed files.
GDS := build/gds/core.gds
EXTRACTED := build/extracted/core_reduced.spice
COSIM := build/cosim/manpd_cal_cosim.so
OSDI := build/model/manpd.osdi
CORE_CELLS := cells/core.spice cells/ota.spice cells/trimdac.spice

.PHONY: all cosim osdi size test check sim cal range-change layout extract model logic flow datasheet clean

all: cosim osdi extract

# LOGIC FOR D_COSIM
cosim: $(COSIM)

$(COSIM): rtl/manpd_cal.sv rtl/manpd_cal_cosim.sv rtl/build_cosim.sh
	bash rtl/build_cosim.sh

# VERILOG-A CHANNEL
osdi: $(OSDI)

$(OSDI): model/manpd.va
	mkdir -p build/model
	openvaf model/manpd.va -o $@.new
	mv $@.new $@

# OTA SIZING
# The derived sizes go to build/sizing and are compared with the committed record beside the cells.
size:
	@$(CHECK) size --kit
	$(PYTHON) -m sizing --output build/sizing/ota_sizes.spice
	@if cmp -s build/sizing/ota_sizes.spice cells/ota_sizes.spice; then \
	  echo "make size: build/sizing/ota_sizes.spice equals cells/ota_sizes.spice"; \
	else \
	  echo "make size: build/sizing/ota_sizes.spice differs from cells/ota_sizes.spice; copy it there when the change is meant"; \
	fi

# DRAWN CORE
# Both steps draw into a folder of their own and move the result in whole, and each takes a lock,
# so two runs in one clone never read a half-written GDS or netlist.
layout: $(GDS)

$(GDS): $(CORE_CELLS) layout/core.py layout/rules.py
	@$(CHECK) layout --kit
	@mkdir -p build/gds
	@flock build/gds/.lock sh -c '\
	  work=$$(mktemp -d build/gds/draw.XXXXXX) && \
	  if KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=$$work/core.gds \
	       -rd picture=$$work/core_layout.png -r layout/core.py; then \
	    mv $$work/core_layout.png build/gds/core_layout.png && mv $$work/core.gds $(GDS) && rmdir $$work; \
	  else \
	    rm -rf $$work; \
	    if [ -e $(GDS) ]; then rm -f $(GDS); echo "make layout: removed $(GDS), drawn from older sources, so that signoff cannot judge it" >&2; fi; \
	    exit 1; \
	  fi'

# EXTRACTED CORE FOR THE CHANNEL BENCHES
# Magic's netlist (from the core's own configuration) has a device for every finger and dummy.
# The channel benches take it with the shorted dummies dropped, which removes 212 of 945 devices.
# Matched fingers stay separate because the kit draws one width offset per instance, whatever
# its m. Pass --merge ROLE to the script for devices that no mismatch figure reads.
extract: $(EXTRACTED)

$(EXTRACTED): $(GDS) $(CORE_CELLS) signoff/core.toml layout/reduce_extracted.py benches/core_roles.py
	@$(CHECK) extract --kit
	@mkdir -p build/extracted
	@flock build/gds/.lock sh -c '\
	  signoff extract signoff/core.toml core && \
	  cp build/extracted/core.spice build/extracted/core_magic.spice && \
	  $(PYTHON) layout/reduce_extracted.py build/extracted/core_magic.spice $@.new && \
	  mv $@.new $@'

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

check: all test
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config -j $(JOBS); \
	done

# ONE CORNER, EVERY BENCH
# CORNER takes one corner or several with commas (CORNER=typ,slow). signoff sim holds every row at
# the corners given, so the last line names the rows meant for other corners alone.
SIM_OUT := build/sim-$(subst $(comma),-,$(CORNER))

sim:
	@$(CHECK) sim --kit --corner $(CONFIG) "$(CORNER)"
	@$(MAKE) --no-print-directory all
	@status=0; signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) -j $(JOBS) --out $(SIM_OUT) || status=$$?; \
	$(PYTHON) scripts/sim_summary.py $(CONFIG) "$(CORNER)" $(SIM_OUT) $$status $(BENCHES)

# ONE MISMATCH SAMPLE THROUGH CALIBRATION
# signoff sim takes no fewer than two samples, so seeds SEED*10000+1 and +2 run and the first is reported.
# RANGE=1 calibrates in the 200 uA range.
CAL_BENCH := $(if $(filter 1,$(RANGE)),cal_range,cal)

cal:
	@$(CHECK) cal --kit --seed "$(SEED)" 2
	@case "$(RANGE)" in 0|1) ;; *) echo "make cal: RANGE must be 0 (20 uA) or 1 (200 uA), not '$(RANGE)'" >&2; exit 2;; esac
	@$(MAKE) --no-print-directory all
	signoff sim $(CONFIG) $(CAL_BENCH) --corner typ --samples 2 --seed $(SEED) -j 2 --out build/$(CAL_BENCH)-$(SEED)
	@$(PYTHON) scripts/cal_report.py build/$(CAL_BENCH)-$(SEED)/spec/$(CAL_BENCH)

# RANGE CHANGE UNDER LIGHT, FIVE SAMPLES
# Both directions of the mode-change bench at typ on seeds SEED*10000+1 to +5, and the nominal run each way.
# The table is printed when a row misses too, and the exit status is the worse of the two steps.
range-change:
	@$(CHECK) range-change --kit --seed "$(SEED)" 5
	@$(MAKE) --no-print-directory all
	@status=0; \
	signoff sim $(CONFIG) mode_change --corner typ --samples 5 --seed $(SEED) --at direction=1,-1 -j 2 --out build/range-change-$(SEED) || status=$$?; \
	$(PYTHON) scripts/range_change_report.py build/range-change-$(SEED)/spec/mode_change && exit $$status

# MODEL: FIT AT ONE CORNER, LINEARITY AND TRIM RESIDUAL
# The trim's spread comes from ten dac bench samples at the same corner (seeds 90001 to 90010).
MODEL_SAMPLES ?= 10
MODEL_SEEDS ?= 1000

model:
	@$(CHECK) model --kit --one-corner --corner $(CONFIG) "$(CORNER)"
	@$(MAKE) --no-print-directory all
	rm -rf build/model/fit build/model/dac
	signoff sim $(CONFIG) model --corner $(CORNER) -j 1 --out build/model/fit
	signoff sim $(CONFIG) dac --corner $(CORNER) --samples $(MODEL_SAMPLES) --seed 9 -j $(JOBS) --out build/model/dac
	$(PYTHON) model/model_sweep.py --corner $(CORNER) --fit build/model/fit --dac build/model/dac --seeds $(MODEL_SEEDS)

# CALIBRATION LOGIC
logic: cosim osdi
	$(PYTHON) benches/logic/logic_bench.py

flow:
	@$(CHECK) flow --kit --flow
	$(PYTHON) flow/run_flow.py

# DATASHEET FROM THE LAST SIGN-OFF RUN
datasheet:
	$(PYTHON) doc/datasheet.py

clean:
	rm -rf build spec
