IVERILOG ?= iverilog
COSIM_SOURCES = rtl/encoder_cosim.sv rtl/encoder.sv

.PHONY: cosim
cosim: build/cosim/encoder.vvp

# the wrapper goes first: its timescale carries over to the encoder
build/cosim/encoder.vvp: $(COSIM_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s encoder_cosim -o $@ $(COSIM_SOURCES)

# the converter benches: the same RTL replayed on the thermometer words of the analog run
REPLAY_SOURCES = benches/encoder_replay.sv rtl/encoder.sv
cosim: build/cosim/replay.vvp

build/cosim/replay.vvp: $(REPLAY_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s encoder_replay -o $@ $(REPLAY_SOURCES)

# the encoder through the stock OpenROAD flow outside the sign-off: its power, leakage and cell count for
# the converter benches, in the committed rtl/encoder_power.toml
.PHONY: encoder-power
encoder-power:
	rm -rf build/flow
	$(PYTHON) benches/flow.py --run-dir build/flow --write rtl/encoder_power.toml
