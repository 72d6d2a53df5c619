PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export TMPDIR := /tmp

CONFIG := signoff/wensley_rail.toml
DECODER := build/rtl/wr_decoder.spice
COSIM := build/rtl/wr_decoder_cosim.spice
TABLE := build/rtl/wr_decoder_table.txt

.PHONY: all build decoder startup check test-decoder test-figures signoff crossings clean

all: build

build: decoder

decoder: $(DECODER) $(COSIM) $(TABLE)

build/rtl/wr_decoder.v: rtl/wr_ratio_pkg.sv rtl/wr_sequencer.sv rtl/wr_output_buffer.sv rtl/wr_decoder.sv scripts/synth_decoder.tcl
	TERM=$${TERM:-xterm} yosys -q -c scripts/synth_decoder.tcl

$(DECODER): build/rtl/wr_decoder.v scripts/netlist_to_spice.py
	python3 scripts/netlist_to_spice.py

# whole-converter decks co-simulate the same netlist in icarus
$(COSIM): build/rtl/wr_decoder.v scripts/logic_cosim.py scripts/netlist_to_spice.py
	python3 scripts/logic_cosim.py

# settled outputs for every code, from the package, for the transistor bench
$(TABLE): rtl/wr_ratio_pkg.sv scripts/logic_table.sv
	mkdir -p build/rtl
	iverilog -g2012 -s logic_table -o build/rtl/logic_table.vvp rtl/wr_ratio_pkg.sv scripts/logic_table.sv
	vvp -n build/rtl/logic_table.vvp | grep -v '\$$finish' > $@

# main job: start-up from the supply ramp at typical, prints vout_mv
startup: build
	signoff sim $(CONFIG) function --corner tt_1v80_27c

test-decoder: build
	sh tests/decoder/run.sh rtl
	sh tests/decoder/run.sh gate
	sh tests/decoder/run.sh reset
	python3 -m unittest discover -s tests/decoder -p 'test_logic_*.py'

test-figures:
	python3 -m unittest discover -s tests/figures -p 'test_*.py'

signoff: build
	signoff run $(CONFIG)

check: test-decoder test-figures signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# each block's shortest bench at the crossings, outside CI; figures in build/crossings
crossings: build
	sh scripts/crossings.sh build/crossings

clean:
	rm -rf build
