# insdbl build rules. Everything built lands under build/.

IVERILOG ?= iverilog

.PHONY: all rtl clean

all: rtl

# The self-test logic compiled for Icarus; benches/selftest.sp loads it into ngspice's d_cosim.
rtl: build/rtl/selftest.vvp

build/rtl/selftest.vvp: rtl/selftest.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -o $@ rtl/selftest.sv

clean:
	rm -rf build/rtl
