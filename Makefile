# amethyst-sampler

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CONFIG := signoff/amethyst.toml
SIM_DIR := build/signoff/amethyst.sim.sfdr/spec/sfdr/tt
TIGHT_DIR := build/tolerance
CROSS_DIR := build/crossings
MISMATCH_DIR := build/mismatch
MODEL_DIR := build/model_records
NOISE_DIR := build/noise
TIMING_DIR := build/timing
CROSSINGS := slow_hot,fast_hot_low,fast_cold_high,slow_best_passives,fast_worst_passives,slow_nmos_fast_pmos_cold_high,fast_nmos_slow_pmos_cold_high
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_GDS := build/layout/sampler_core.gds
PYTHON_EXE ?= python3

.PHONY: all sfdr test measure-tests layout-rules signoff tolerance crossings sfdr-mismatch layout layout-picture \
	model-parameters model-frequency model-amplitude resistance-curve noise timing clean

all: sfdr

# Typical-corner SFDR of the transistor circuit and its spectrum plot
sfdr: layout
	signoff sim $(CONFIG) sfdr --corner tt
	python3 scripts/sfdr.py --dir $(SIM_DIR) --plot doc/sfdr_spectrum.png

# Measurement tests, the own layout rules, then the sign-off on every configuration
test: measure-tests layout-rules signoff

measure-tests:
	python3 -m pytest -q tests

signoff: layout
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config; \
	done

# SFDR deck rerun at ten times tighter reltol and chgtol, outside CI
tolerance: layout
	mkdir -p $(TIGHT_DIR)
	sed -e 's/reltol=1e-5/reltol=1e-6/; s/chgtol=1e-17/chgtol=1e-18/' benches/sfdr.spice > $(TIGHT_DIR)/sfdr.spice
	{ echo 'name = "amethyst_tolerance"'; sed -e 's|benches/sfdr.spice|$(TIGHT_DIR)/sfdr.spice|' $(CONFIG); } > $(TIGHT_DIR)/amethyst.toml
	signoff sim $(TIGHT_DIR)/amethyst.toml sfdr --corner tt

# Each block's shortest bench at the crossings of the ranges, outside CI
crossings: layout
	mkdir -p $(CROSS_DIR)
	{ echo 'name = "amethyst_crossings"'; cat $(CONFIG) benches/crossings.toml benches/clock_generator.toml; } \
	  > $(CROSS_DIR)/amethyst.toml
	signoff sim $(CROSS_DIR)/amethyst.toml clock_generator startup_held resistance droop stress \
	  --corner $(CROSSINGS) -j 6 --out $(CROSS_DIR)/out | tee $(CROSS_DIR)/crossings.log

# SFDR deck over ten fixed-seed mismatch samples at typical, outside CI
sfdr-mismatch: layout
	mkdir -p $(MISMATCH_DIR)
	{ echo 'name = "amethyst_mismatch"'; cat $(CONFIG) benches/mismatch.toml; } > $(MISMATCH_DIR)/amethyst.toml
	signoff sim $(MISMATCH_DIR)/amethyst.toml sfdr --corner tt --samples 10 -j 6 --out $(MISMATCH_DIR)/out \
	  | tee $(MISMATCH_DIR)/mismatch.log

# Drawn sampler core, written to $(CORE_GDS)
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sampler_core.tcl < /dev/null

# Latch-up tie distance and wide-metal spacing of the drawn core
layout-rules: layout
	$(PYTHON_EXE) scripts/layout_rules.py $(CORE_GDS)

# Picture of the drawn core, a generated file that is committed
layout-picture: layout
	klayout -zz -rd gds=$(CORE_GDS) -rd png=doc/sampler_core_layout.png -r layout/picture.py

# Model parameters from the parameter benches at every corner, outside CI
model-parameters: layout
	mkdir -p $(MODEL_DIR)
	{ echo 'name = "amethyst_model_records"'; cat $(CONFIG) benches/model_records.toml; } > $(MODEL_DIR)/amethyst.toml
	signoff sim $(MODEL_DIR)/amethyst.toml model_parameters --corner tt,slow,fast -j 2 --out $(MODEL_DIR)/out \
	  | tee $(MODEL_DIR)/parameters.log

# Model SFDR against input frequency and level at every corner, outside CI
model-frequency: model-parameters
	python3 scripts/model_records.py frequency --parameters $(MODEL_DIR)/out/spec/model_parameters \
	  --build $(MODEL_DIR) --table doc/model_frequency.csv --plot doc/model_frequency.png

model-amplitude: model-parameters
	python3 scripts/model_records.py amplitude --parameters $(MODEL_DIR)/out/spec/model_parameters \
	  --build $(MODEL_DIR) --table doc/model_amplitude.csv --plot doc/model_amplitude.png

# Track resistance against input at every corner, from the model-parameters run
resistance-curve: model-parameters
	python3 scripts/resistance_curve.py --parameters $(MODEL_DIR)/out/spec/model_parameters \
	  --table doc/resistance.csv --plot doc/resistance.png

# Phase timing of the clock generator's block bench at every corner, outside CI
timing: layout
	mkdir -p $(TIMING_DIR)
	{ echo 'name = "amethyst_timing"'; cat $(CONFIG) benches/clock_generator.toml; } > $(TIMING_DIR)/amethyst.toml
	signoff sim $(TIMING_DIR)/amethyst.toml clock_generator --corner tt,slow,fast -j 3 --out $(TIMING_DIR)/out \
	  | tee $(TIMING_DIR)/timing.log

# Sampled noise estimated from .noise of the track phase at every corner, outside CI
noise: layout
	mkdir -p $(NOISE_DIR)
	{ echo 'name = "amethyst_noise"'; cat $(CONFIG) benches/noise.toml; } > $(NOISE_DIR)/amethyst.toml
	signoff sim $(NOISE_DIR)/amethyst.toml noise --corner tt,slow,fast -j 3 --out $(NOISE_DIR)/out \
	  | tee $(NOISE_DIR)/noise.log

clean:
	rm -rf build
