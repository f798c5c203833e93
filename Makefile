PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED = cir/preamp_array.sp cir/ladder.sp cir/cieflax_adc.sp cir/preamp_slice7.sp

.PHONY: all netlists demo check test signoff pending clean

all: netlists cosim

include rtl/Makefile.inc

netlists: $(GENERATED)

$(GENERATED) &: tools/netlists.py
	$(PYTHON) tools/netlists.py cir

# the converter at tt on a 97 MHz sine: SNDR, ENOB, power and a spectrum plot
demo: all
	$(SIGNOFF) sim signoff/cieflax.toml adc --corner tt
	$(PYTHON) -m cieflax.plot_spectrum build/signoff/cieflax.sim.adc/spec/adc/tt/codes.txt docs/spectrum_tt.png

# the preamp array drawn with the kit's PCells, and its LVS schematics without wire loads
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_CELLS = build/layout/preamp.gds build/layout/preamp_slice7.gds build/layout/preamp_array.gds
LAYOUT_SCHEMATICS = build/layout/preamp_slice7.sp build/layout/preamp_array.sp

.PHONY: layout
layout: $(LAYOUT_CELLS) $(LAYOUT_SCHEMATICS)

$(LAYOUT_CELLS) &: layout/preamp_array.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/preamp_array.py -rd out=build/layout

$(LAYOUT_SCHEMATICS) &: layout/schematics.py cir/preamp_slice7.sp cir/preamp_array.sp
	$(PYTHON) layout/schematics.py cir/preamp_slice7.sp cir/preamp_array.sp --out build/layout

test: all
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending (rows not met yet, parts not built yet):"
	@cat signoff/pending

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

check: test pending signoff

clean:
	rm -rf build
