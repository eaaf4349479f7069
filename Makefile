CORNER ?= tt
CONFIG := signoff/celtileclock.toml
SIM_DIR = build/signoff/celtileclock.sim.$(1)/spec/$(1)/$(CORNER)

.PHONY: loop blocks noise test lint signoff clean

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)
	python3 -m celbench.plot $(call SIM_DIR,loop) doc/plots/lock_transient.png

blocks:
	signoff sim $(CONFIG) blocks --corner $(CORNER)

noise:
	python3 -m celbench.noise --corner $(CORNER) --lines build/noise/$(CORNER)/lines.csv
	python3 -m celbench.noise_plot build/noise/$(CORNER)/lines.csv doc/plots/phase_noise.png

test: lint
	python3 -m pytest -q tests

lint:
	mkdir -p build
	verilator --lint-only -Wall -Irtl rtl/cel_common_pkg.sv rtl/cel_logic.sv
	iverilog -g2012 -o build/rtl.vvp -Irtl rtl/*.sv

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
