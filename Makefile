# glowread: build, run and sign off
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/glowread.toml
export PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

SEQUENCES := rw_checkerboard rw_inverse split energy standby write_read
GENERATED := spice/array.spice spice/sense_amp_wired.spice benches/pins.inc $(SEQUENCES:%=benches/%_stimulus.inc)
RW_LOG := build/signoff/glowread.sim.rw/spec/rw/tt/command.log

.PHONY: all build check-generated rw pytest signoff test crossings model-report layout layout-image layout-rules clean

CONFIGS := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))

# generated netlists and stimuli, and the drawn core's GDS
all: build layout

build:
	$(PYTHON) scripts/gen_array.py > spice/array.spice
	$(PYTHON) scripts/gen_pins.py > benches/pins.inc
	$(PYTHON) scripts/gen_sense_amp_wired.py > spice/sense_amp_wired.spice
	for sequence in $(SEQUENCES); do \
		$(PYTHON) -m glowread.stimulus $$sequence > benches/$${sequence}_stimulus.inc || exit 1; \
	done

# the committed generated files must be what their generators write now
check-generated: build
	git diff --exit-code -- $(GENERATED)

# read-write sequence at typical, every read printed
rw: build layout
	$(SIGNOFF) sim $(CONFIG) rw --corner tt
	cat $(RW_LOG)

# drawn core
layout:
	rm -f build/gds/core.gds
	$(KLAYOUT) -r scripts/draw_core.py

layout-image: layout
	$(KLAYOUT) -r scripts/plot_layout.py

pytest:
	$(PYTHON) -m pytest -q

signoff: build layout
	$(SIGNOFF) run $(CONFIG)

# Every configuration in signoff/ and the layout rules are run, whatever
# fails first, so that the log shows all of them.
test: check-generated pytest layout
	@status=0; \
	$(PYTHON) scripts/check_rules.py build/gds/core.gds --top core || status=1; \
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# the model's five-corner report and the datasheet's plots, from the last
# signoff run of glowread.toml (matplotlib needed)
model-report:
	$(PYTHON) scripts/model_report.py build/signoff/glowread --plot doc
	$(PYTHON) scripts/datasheet_plots.py build/signoff/glowread --plot doc

# each block's shortest bench at the crossings outside the five corners
crossings: build layout
	$(PYTHON) scripts/run_crossings.py

# LU.b and wide-metal spacing, measured on the drawn core
layout-rules: layout
	$(PYTHON) scripts/check_rules.py build/gds/core.gds --top core

clean:
	rm -rf build
