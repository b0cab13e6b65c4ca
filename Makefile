PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= gain
CORNER ?= tt

.PHONY: all kit test check signoff sim gmid leakage plots crossings gds clean

all: kit

# The benches need the kit's ngspice models and the PSP device library.
kit:
	@test -d "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models" || { echo "PDK_ROOT has no ihp-sg13g2 ngspice models"; exit 1; }
	@test -f "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi" || { echo "psp103.osdi missing"; exit 1; }
	@command -v ngspice >/dev/null || { echo "ngspice not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff not on PATH"; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

# The kit's PCells load only inside KLayout with the kit's KLAYOUT_PATH
gds:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pitgain_core.py

# LU.b and the wide-metal space rules, measured on the GDS that make gds writes
check:
	@missing=0; for gds in build/gds/ota.gds build/gds/bias.gds; do test -f $$gds || { echo "$$gds is missing (make gds writes it)"; missing=1; }; done; exit $$missing
	$${PYTHON_EXE:-$(PYTHON)} layout/check_rules.py build/gds/ota.gds build/gds/bias.gds

signoff: kit gds
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

sim: kit gds
	signoff sim signoff/pitgain.toml $(BENCH) --corner $(CORNER)

gmid:
	$(PYTHON) tools/gmid.py sweep

leakage:
	$(PYTHON) tools/gate_leakage.py

plots:
	$(PYTHON) tools/plot_gain.py doc/gain_tt.png

# Each block's shortest benches at the crossings of the ranges, outside CI
crossings: kit
	$(PYTHON) tools/crossings.py --out build/crossings --jobs 2

clean:
	rm -rf build
