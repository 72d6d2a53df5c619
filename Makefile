PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export TMPDIR := /tmp

CONFIG := signoff/wensley_rail.toml
ARRAY_CONFIG := signoff/wensley_rail_array.toml
UNITS := wr_power_unit wr_power_unit_hv wr_power_unit_sx
GDS := $(UNITS:%=build/gds/%.gds)
EXTRACTED := $(UNITS:%=build/units/%.spice)
DECODER := build/rtl/wr_decoder.spice
COSIM := build/rtl/wr_decoder_cosim.spice
TABLE := build/rtl/wr_decoder_table.txt

.PHONY: all build decoder layout units pictures startup check test-decoder test-figures test-layout signoff crossings costs clean

all: build

build: decoder units

decoder: $(DECODER) $(COSIM) $(TABLE)

layout: $(GDS)

units: $(EXTRACTED)

# the committed pictures of the drawn units
pictures: $(GDS) layout/render_units.py
	python3 layout/render_units.py build/gds doc

$(GDS) &: layout/draw_units.py
	python3 layout/draw_units.py build/gds

# every whole-converter deck takes the drawn units with their fingers merged into nf devices
$(EXTRACTED) &: $(GDS) scripts/merge_fingers.py $(UNITS:%=cells/%.spice) $(ARRAY_CONFIG)
	signoff extract $(ARRAY_CONFIG) $(UNITS)
	for unit in $(UNITS); do python3 scripts/merge_fingers.py build/extracted/$$unit.spice build/units/$$unit.spice || exit 1; done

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

test-layout:
	python3 -m unittest discover -s tests/layout -p 'test_*.py'

signoff: build
	signoff run $(CONFIG)

check: test-decoder test-figures test-layout signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# each block's shortest bench at the crossings, outside CI; figures in build/crossings
crossings: build
	sh scripts/crossings.sh build/crossings

# CPU minutes and peak memory of single bench runs, outside CI; table in build/costs
costs: build
	sh scripts/bench_cost.sh build/costs

clean:
	rm -rf build
