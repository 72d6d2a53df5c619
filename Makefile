PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export TMPDIR := /tmp

CONFIG := signoff/wensley_rail.toml
DECODER := build/rtl/wr_decoder.spice

.PHONY: all build decoder startup check test-decoder signoff clean

all: build

build: decoder

decoder: $(DECODER)

build/rtl/wr_decoder.v: rtl/wr_ratio_pkg.sv rtl/wr_sequencer.sv rtl/wr_decoder.sv scripts/synth_decoder.tcl
	TERM=$${TERM:-xterm} yosys -q -c scripts/synth_decoder.tcl

$(DECODER): build/rtl/wr_decoder.v scripts/netlist_to_spice.py
	python3 scripts/netlist_to_spice.py

# main job: start-up from the supply ramp at typical, prints vout_mv
startup: build
	signoff sim $(CONFIG) function --corner tt_1v80_27c

test-decoder: build
	sh tests/decoder/run.sh rtl
	sh tests/decoder/run.sh gate

signoff: build
	signoff run $(CONFIG)

check: test-decoder signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
