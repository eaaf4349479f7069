CORNER ?= tt
SIGNS_BENCH ?= signs
PROG ?= ramp
PROGRAM ?= sw/$(PROG).c
MODEL_PACKAGE ?= $(wildcard model/cel_model_pkg.sv)
MODEL_SOURCES ?= $(filter-out model/cel_model_pkg.sv model/cel_model_bench.sv,$(sort $(wildcard model/*.sv)))
BRINGUP_DIR ?= build/bringup/$(PROG)
CONFIG := signoff/celtileclock.toml
SIM_DIR = build/signoff/celtileclock.sim.$(1)/spec/$(1)/$(CORNER)

.PHONY: loop blocks model noise test lint signoff clean bringup crossings signs pfd duty bandswitch wires timing lock-hold

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)
	python3 -m celbench.plot $(call SIM_DIR,loop) doc/plots/lock_transient.png

blocks:
	signoff sim $(CONFIG) blocks --corner $(CORNER)

# The bench's own lines follow signoff's summary, because they name the step that failed.
signs:
	@signoff sim $(CONFIG) $(SIGNS_BENCH) --corner $(CORNER) -j 1; status=$$?; \
	  cat $(call SIM_DIR,$(SIGNS_BENCH))/command.log || { echo "signs: no log of the bench"; exit 1; }; \
	  exit $$status

# The detector over the mismatch seeds, with the bench's own lines after signoff's summary.
pfd:
	@signoff sim $(CONFIG) pfd --corner $(CORNER) -j 1; status=$$?; \
	  cat $(call SIM_DIR,pfd)/command.log || { echo "pfd: no log of the bench"; exit 1; }; \
	  exit $$status

# The output stage's duty cycle and clock gate over the mismatch seeds, at ss unless CORNER is given.
duty: CORNER = ss
duty:
	@signoff sim $(CONFIG) duty --corner $(CORNER) -j 1; status=$$?; \
	  cat $(call SIM_DIR,duty)/command.log || { echo "duty: no log of the bench"; exit 1; }; \
	  exit $$status

# The worst band roll-over each way on transistors, with the bench's own lines after signoff's summary.
bandswitch:
	@signoff sim $(CONFIG) bandswitch --corner $(CORNER) -j 1; status=$$?; \
	  cat $(call SIM_DIR,bandswitch)/command.log || { echo "bandswitch: no log of the bench"; exit 1; }; \
	  exit $$status

# With PARAMS the cases run from that parameter file; otherwise the blocks bench fits at CORNER first.
model:
ifdef PARAMS
	python3 -m celbench.model --params $(PARAMS)
else
	signoff sim $(CONFIG) blocks --corner $(CORNER)
endif

# Lock held with the DCO noise on over HOLD_CYCLES reference cycles, from PARAMS or the committed tt parameters.
HOLD_CYCLES ?= 2000000

lock-hold:
	python3 -m celbench.model --params $(or $(PARAMS),model/params_tt.txt) --folder build/lock_hold --hold $(HOLD_CYCLES)

noise:
	python3 -m celbench.noise --corner $(CORNER) --lines build/noise/$(CORNER)/lines.csv
	python3 -m celbench.noise_plot build/noise/$(CORNER)/lines.csv doc/plots/phase_noise.png

# rtl/ through the stock flow's synthesis, then OpenSTA at the slow and fast Liberty corners
timing:
	python3 -m celbench.timing

test: lint timing
	python3 -m pytest -q tests

lint:
	mkdir -p build
	verilator --lint-only -Wall -Irtl rtl/cel_common_pkg.sv rtl/cel_logic.sv
	iverilog -g2012 -o build/rtl.vvp -Irtl rtl/*.sv

BRINGUP_SOURCES = $(MODEL_PACKAGE) rtl/cel_common_pkg.sv $(MODEL_SOURCES) \
  $(filter-out rtl/cel_common_pkg.sv,$(sort $(wildcard rtl/*.sv)))
SW_FLAGS = -std=c11 -Wall -Wextra -Werror -O2
BRINGUP_OBJECTS = $(addprefix $(abspath $(BRINGUP_DIR))/,cel.o bringup.o program.o)
REFLOSS_ARGS = +refloss_write=2 +refloss_after_us=4 +refloss_us=2
BRINGUP_PARAMS = $(or $(PARAMS),model/params_tt.txt)

bringup:
	@test -f $(PROGRAM) || { echo "bringup: no program $(PROGRAM)"; exit 1; }
	@test -n "$(MODEL_SOURCES)" || { echo "bringup: no model in model/"; exit 1; }
	@test -f $(BRINGUP_PARAMS) || { echo "bringup: no parameter file $(BRINGUP_PARAMS)"; exit 1; }
	mkdir -p $(BRINGUP_DIR)
	gcc $(SW_FLAGS) -Isw -c sw/cel.c -o $(BRINGUP_DIR)/cel.o
	gcc $(SW_FLAGS) -Isw -c sw/bringup.c -o $(BRINGUP_DIR)/bringup.o
	gcc $(SW_FLAGS) -Isw -c $(PROGRAM) -o $(BRINGUP_DIR)/program.o
	verilator --cc --exe --build --timing -j 2 -Wno-fatal --timescale 1ps/1fs --top-module cel_model -Mdir $(BRINGUP_DIR)/obj -o Vbringup \
	  -Irtl -CFLAGS "-I$(CURDIR)/sw" $(BRINGUP_SOURCES) sw/harness.cpp $(BRINGUP_OBJECTS) \
	  > $(BRINGUP_DIR)/build.log 2>&1 || { tail -30 $(BRINGUP_DIR)/build.log; exit 1; }
	@$(BRINGUP_DIR)/obj/Vbringup +params=$(BRINGUP_PARAMS) $(if $(filter refloss,$(PROG)),$(REFLOSS_ARGS)) $(BRINGUP_ARGS) \
	  > $(BRINGUP_DIR)/run.log 2>&1; status=$$?; cat $(BRINGUP_DIR)/run.log; \
	  if grep -q "^cel_model error" $(BRINGUP_DIR)/run.log; then echo "bringup: the model reported errors"; exit 1; fi; \
	  exit $$status

# CROSSINGS
# The blocks, pfd, duty and bandswitch benches at the corners the limits file leaves out, three crossings at a time.
# A recorded sweep, not a CI step.
CROSSINGS = ss_cold ff_hot_low_supply ss_fast_passives ff_slow_passives
CROSSING_ss_cold = --corner ss --at vdd=0.665 --at temp=-40 --at res_scale=1.2 --at cap_scale=1.2
CROSSING_ff_hot_low_supply = --corner ff --at vdd=0.665 --at temp=125 --at res_scale=0.8 --at cap_scale=0.8
CROSSING_ss_fast_passives = --corner ss --at vdd=0.665 --at temp=125 --at res_scale=0.8 --at cap_scale=0.8
CROSSING_ff_slow_passives = --corner ff --at vdd=0.735 --at temp=-40 --at res_scale=1.2 --at cap_scale=1.2
CROSSING_LOGS = build/crossings

crossings:
	mkdir -p $(CROSSING_LOGS)
	git rev-parse --short HEAD > $(CROSSING_LOGS)/revision
	@CELBENCH_WORKERS=1 $(MAKE) --no-print-directory -j3 -k $(addprefix crossing-,$(CROSSINGS)); status=$$?; \
	  for name in $(CROSSINGS); do \
	    met=$$(grep -c "^row .*, met " $(CROSSING_LOGS)/$$name.log); \
	    rows=$$(grep -c "^row " $(CROSSING_LOGS)/$$name.log); \
	    echo "$$name: $$met of $$rows rows met, $(CROSSING_LOGS)/$$name.log, build/signoff/cross_$$name/spec/blocks"; \
	    grep -h "^row .*pfd_offset" $(CROSSING_LOGS)/pfd_$$name.log | sed "s/^/$$name pfd: /"; \
	    grep -h "^row .*duty_cycle\|duty_error\|gate_failures" $(CROSSING_LOGS)/duty_$$name.log | sed "s/^/$$name duty: /"; \
	    grep -h "^row .*band_switch_period" $(CROSSING_LOGS)/bandswitch_$$name.log | sed "s/^/$$name bandswitch: /"; \
	  done; \
	  exit $$status

crossing-%:
	echo "signoff sim $(CONFIG) blocks -j 1 $(CROSSING_$*) --out build/signoff/cross_$*" > $(CROSSING_LOGS)/$*.command
	signoff sim $(CONFIG) blocks -j 1 $(CROSSING_$*) --out build/signoff/cross_$* > $(CROSSING_LOGS)/$*.log 2>&1; \
	  status=$$?; $(MAKE) --no-print-directory crossing-pfd-$* || status=1; \
	  $(MAKE) --no-print-directory crossing-duty-$* || status=1; \
	  $(MAKE) --no-print-directory crossing-bandswitch-$* || exit 1; exit $$status

crossing-pfd-%:
	mkdir -p $(CROSSING_LOGS)
	echo "signoff sim $(CONFIG) pfd -j 1 $(CROSSING_$*) --out build/signoff/cross_pfd_$*" > $(CROSSING_LOGS)/pfd_$*.command
	signoff sim $(CONFIG) pfd -j 1 $(CROSSING_$*) --out build/signoff/cross_pfd_$* > $(CROSSING_LOGS)/pfd_$*.log 2>&1

crossing-duty-%:
	mkdir -p $(CROSSING_LOGS)
	echo "signoff sim $(CONFIG) duty -j 1 $(CROSSING_$*) --out build/signoff/cross_duty_$*" > $(CROSSING_LOGS)/duty_$*.command
	signoff sim $(CONFIG) duty -j 1 $(CROSSING_$*) --out build/signoff/cross_duty_$* > $(CROSSING_LOGS)/duty_$*.log 2>&1

crossing-bandswitch-%:
	mkdir -p $(CROSSING_LOGS)
	echo "signoff sim $(CONFIG) bandswitch -j 1 $(CROSSING_$*) --out build/signoff/cross_bandswitch_$*" > $(CROSSING_LOGS)/bandswitch_$*.command
	signoff sim $(CONFIG) bandswitch -j 1 $(CROSSING_$*) --out build/signoff/cross_bandswitch_$* > $(CROSSING_LOGS)/bandswitch_$*.log 2>&1

# WIRES
# Every bench with a schematic or model row at the estimated and at doubled wire loads, with the
# margins in doc/wires.md. A recorded study, not a CI step.
WIRES_BENCHES ?=
WIRES_CORNERS ?=
WIRES_CORES ?= $(shell nproc)
WIRES_LOGS = build/wires
WIRES_SLOTS ?= $(or $(CELBENCH_SLOTS),$(CURDIR)/$(WIRES_LOGS)/slots)

# The table is written even when runs fail, and the target then fails after it.
wires:
	rm -rf $(WIRES_LOGS)
	mkdir -p $(WIRES_LOGS)
	@if [ "$(WIRES_SLOTS)" = "$(CURDIR)/$(WIRES_LOGS)/slots" ]; then \
	  mkdir -p $(WIRES_SLOTS); \
	  for index in $$(seq 0 $$(( $(WIRES_CORES) - 1 ))); do : > $(WIRES_SLOTS)/slot$$index; done; \
	fi
	@runs=$$(python3 -m celbench.wires plan --benches "$(WIRES_BENCHES)" --corners "$(WIRES_CORNERS)" --cores $(WIRES_CORES)) || exit 1; \
	  echo "wires: $$runs"; \
	  $(MAKE) --no-print-directory -j$(WIRES_CORES) -k $$(for run in $$runs; do echo wires-run-$$run; done); \
	  status=$$?; python3 -m celbench.wires table || status=1; exit $$status

# One run, named WIRES-BENCH-CORNER. Each run holds one simulation at a time and the runs go
# WIRES_CORES at a time, so no run waits for a core slot and runs past its bench's minutes.
wires-run-%:
	@set -- $(subst -, ,$*); name=$$1_$$2_$$3; \
	  command="signoff sim $(CONFIG) $$2 --corner $$3 -j 1 --out build/signoff/wires_$$name"; \
	  echo "CELBENCH_WIRES=$$1 $$command" > $(WIRES_LOGS)/$$name.command; \
	  echo "wires: start $$name"; \
	  CELBENCH_WIRES=$$1 CELBENCH_WORKERS=1 CELBENCH_SLOTS=$(WIRES_SLOTS) $$command > $(WIRES_LOGS)/$$name.log 2>&1; \
	  echo $$? > $(WIRES_LOGS)/$$name.status; times > $(WIRES_LOGS)/$$name.times; \
	  echo "wires: end $$name, exit $$(cat $(WIRES_LOGS)/$$name.status)"

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
