IVERILOG ?= iverilog
COSIM_SOURCES = rtl/encoder_cosim.sv rtl/encoder.sv

.PHONY: cosim
cosim: build/cosim/encoder.vvp

# the wrapper goes first: its timescale carries over to the encoder
build/cosim/encoder.vvp: $(COSIM_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s encoder_cosim -o $@ $(COSIM_SOURCES)
