SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PACKAGES = numpy scipy matplotlib pytest
GENERATED = cir/preamp_array.sp cir/preamp_array_wl.sp cir/ladder.sp cir/cieflax_adc.sp cir/preamp_slice7.sp

.PHONY: all deps netlists layout demo steps check test signoff pending clean trim converged seeds vcmo crossings datasheet-plots

all: netlists cosim layout

include rtl/Makefile.inc

netlists: $(GENERATED)

$(GENERATED) &: tools/netlists.py
	$(PYTHON) tools/netlists.py cir

# the python packages that the benches, the plots and the tests import
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PACKAGES) \
	  || $(PYTHON) -m pip install -q --disable-pip-version-check --break-system-packages $(PACKAGES)

# the converter at tt on a 97 MHz sine: SNDR, ENOB, power and a spectrum plot
demo: deps all
	$(SIGNOFF) sim signoff/cieflax.toml adc --corner tt
	$(PYTHON) -m cieflax.plot_spectrum build/signoff/cieflax.sim.adc/spec/adc/tt/codes.txt docs/spectrum_tt.png

# the preamp array drawn with the kit's PCells, and its LVS schematics without wire loads
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_CELLS = build/layout/preamp.gds build/layout/preamp_slice7.gds build/layout/preamp_array.gds
LAYOUT_SCHEMATICS = build/layout/preamp_slice7.sp build/layout/preamp_array.sp

layout: $(LAYOUT_CELLS) $(LAYOUT_SCHEMATICS)

$(LAYOUT_CELLS) &: layout/preamp_array.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/preamp_array.py -rd out=build/layout

$(LAYOUT_SCHEMATICS) &: layout/schematics.py cir/preamp_slice7.sp cir/preamp_array.sp
	$(PYTHON) layout/schematics.py cir/preamp_slice7.sp cir/preamp_array.sp --out build/layout

# the production trim at tt: a tester histogram on transistors at the mid codes, then the codes that
# the trim procedure picks from it (both files generated, naming their run)
trim: deps all
	$(SIGNOFF) sim signoff/cieflax.toml histogram --corner tt
	cp build/signoff/cieflax.sim.histogram/spec/histogram/tt/histogram.csv trim/histogram_tt.csv
	$(PYTHON) -m cieflax.trim trim/histogram_tt.csv trim/steps_tt.csv --write trim/codes.toml \
	  --run "make trim: signoff sim signoff/cieflax.toml histogram --corner tt, $$(date +%F)"

# outside CI: the adc bench at tt with reltol 1e-4 against CI's 1e-3, for the numerics of the converter;
# its configuration triples the time-outs (the run takes longer than CI's 90 minutes)
converged: deps all
	mkdir -p build
	CIEFLAX_RELTOL=1e-4 $(SIGNOFF) sim converged/converged.toml adc --corner tt | tee build/converged.txt

# outside CI: each block's bench at the crossings of crossings/crossings.toml, one bench a job
# (make -j4 crossings); the printed figures land in build/crossings/
CROSSING_BENCHES = preamp ladder bias th latch clkgen array_ends slice
CROSSING_CORNERS = slow_cold_high fast_hot_low ff_passives_wcs ss_passives_bcs
crossings: $(addprefix build/crossings/,$(CROSSING_BENCHES))

build/crossings/%: deps all
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do \
	  $(SIGNOFF) sim crossings/crossings.toml $* --corner $$corner > $@.$$corner.txt 2>&1 || echo "$* $$corner failed"; \
	done; touch $@

# outside CI: the trim bench at tt with the input common mode 10 mV above and below VCMO
vcmo: deps all
	mkdir -p build
	CIEFLAX_CM_OFFSET=0.01 $(SIGNOFF) sim signoff/cieflax.toml trim --corner tt | tee build/vcmo_plus10.txt
	CIEFLAX_CM_OFFSET=-0.01 $(SIGNOFF) sim signoff/cieflax.toml trim --corner tt | tee build/vcmo_minus10.txt

# outside CI: the adc bench at tt with three fixed mismatch samples, and the model on the same samples of the
# converter's own netlist; signoff sim exits 1 for the rows that a sample run leaves without a figure
seeds: deps all
	mkdir -p build
	$(SIGNOFF) sim signoff/cieflax.toml adc --corner tt --samples 3 > build/seeds.txt 2>&1 & \
	$(SIGNOFF) sim signoff/cieflax.toml model_seed --corner tt --samples 3 > build/model_seeds.txt 2>&1; \
	wait; cat build/seeds.txt build/model_seeds.txt

# outside CI: the datasheet's curves from the model and wake benches at tt, and the drawn array
datasheet-plots: deps all
	$(SIGNOFF) sim signoff/cieflax.toml model --corner tt
	$(SIGNOFF) sim signoff/cieflax.toml wake --corner tt
	$(PYTHON) tools/datasheet_plots.py --model build/signoff/cieflax.sim.model/spec/model/tt \
	  --wake build/signoff/cieflax.sim.wake/spec/wake/tt --out docs
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/plot.py -rd gds=build/layout/preamp_array.gds \
	  -rd png=docs/preamp_array_layout.png -rd width=1400 -rd height=240

# trim-step table of the production trim procedure, from the ladder bench at tt
steps: deps netlists
	$(PYTHON) tools/trim_steps.py

test: deps all
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending (rows not met yet, parts not built yet):"
	@cat signoff/pending

signoff: deps all
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

check: test pending signoff

clean:
	rm -rf build
