PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= gain
CORNER ?= tt

.PHONY: all kit model model-fit linearity spectrum codes test check signoff sim gmid leakage picoamp plots datasheet-plots crossings servo-loop dm-current gds clean

all: kit model

# The benches need the kit's ngspice models and the PSP device library.
kit:
	@test -d "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models" || { echo "PDK_ROOT has no ihp-sg13g2 ngspice models"; exit 1; }
	@test -f "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi" || { echo "psp103.osdi missing"; exit 1; }
	@command -v ngspice >/dev/null || { echo "ngspice not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff not on PATH"; exit 1; }

# The behavioural model, compiled for ngspice's OSDI interface
model: build/model/pitgain.osdi

build/model/pitgain.osdi: model/pitgain.va
	@command -v openvaf >/dev/null || { echo "openvaf not on PATH"; exit 1; }
	mkdir -p build/model
	openvaf $< -o $@

# Records too long for CI, on the model fitted at one corner by the model bench
MODEL_FIT := build/model/fit/spec/model/$(CORNER)
model-fit: kit gds model
	signoff sim signoff/pitgain.toml model --corner $(CORNER) --out build/model/fit

linearity spectrum codes: model-fit
	$(PYTHON) tools/model_records.py $@ $(MODEL_FIT) --out build/model/records

test:
	$(PYTHON) -m pytest -q tests

# The kit's PCells load only inside KLayout with the kit's KLAYOUT_PATH
gds:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pitgain_core.py

# LU.b and the wide-metal space rules, measured on the GDS that make gds writes
check:
	@missing=0; for gds in build/gds/ota.gds build/gds/bias.gds; do test -f $$gds || { echo "$$gds is missing (make gds writes it)"; missing=1; }; done; exit $$missing
	$${PYTHON_EXE:-$(PYTHON)} layout/check_rules.py build/gds/ota.gds build/gds/bias.gds

signoff: kit gds model
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

sim: kit gds model
	signoff sim signoff/pitgain.toml $(BENCH) --corner $(CORNER)

gmid:
	$(PYTHON) tools/gmid.py sweep

leakage:
	$(PYTHON) tools/gate_leakage.py

picoamp:
	$(PYTHON) tools/picoamp_units.py

plots:
	$(PYTHON) tools/plot_gain.py doc/gain_tt.png

# The behavioural deck of the summing-node loops, one corner or all four, in seconds
servo-loop:
	$(PYTHON) tools/servo_loop.py $(CORNER) --out build/servo_loop

# The DM current of 10 mismatched samples at every corner, held at zero output DM by an
# ideal bench servo. The bench and its row live in a copy of the configuration, outside CI.
DM_CONFIG := build/dm_current/pitgain_dm.toml
dm-current: kit gds model
	mkdir -p build/dm_current
	cat signoff/pitgain.toml benches/dm_current.toml > $(DM_CONFIG)
	@status=0; for corner in tt slow_cold slow_hot fast_hot; do signoff sim $(DM_CONFIG) dm_current --corner $$corner --samples 10 || status=1; done; exit $$status

# Each block's shortest benches at the crossings of the ranges, outside CI
crossings: kit
	$(PYTHON) tools/crossings.py --out build/crossings --jobs 2

# Datasheet curves from a whole signoff run (decks and noise figures in build/datasheet)
DATASHEET_RUN ?= build/signoff/pitgain
datasheet-plots: kit
	$(PYTHON) tools/plot_datasheet.py $(DATASHEET_RUN) build/datasheet --jobs 3

clean:
	rm -rf build
