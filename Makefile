PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED = cir/preamp_array.sp cir/ladder.sp cir/cieflax_adc.sp cir/preamp_slice7.sp

.PHONY: all netlists demo steps check test signoff pending clean

all: netlists cosim

include rtl/Makefile.inc

netlists: $(GENERATED)

$(GENERATED) &: tools/netlists.py
	$(PYTHON) tools/netlists.py cir

# the converter at tt on a 97 MHz sine: SNDR, ENOB, power and a spectrum plot
demo: all
	$(SIGNOFF) sim signoff/cieflax.toml adc --corner tt
	$(PYTHON) -m cieflax.plot_spectrum build/signoff/cieflax.sim.adc/spec/adc/tt/codes.txt docs/spectrum_tt.png

# trim-step table of the production trim procedure, from the ladder bench at tt
steps: netlists
	$(PYTHON) tools/trim_steps.py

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
