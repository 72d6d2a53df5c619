#!/bin/sh
# decoder test on the RTL, or on the gate netlist with "gate"
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
pdk_root=${PDK_ROOT:-/opt/pdk}
work=${TMPDIR:-/tmp}/wr_decoder_test.$$
mkdir -p "$work"
trap 'rm -rf "$work"' EXIT

case ${1:-rtl} in
  rtl)
    sources="$root/rtl/wr_ratio_pkg.sv $root/rtl/wr_sequencer.sv $root/rtl/wr_decoder.sv"
    defines="" ;;
  gate)
    models=$pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    sources="$models/primitives.v $models/sky130_fd_sc_hd.v $root/build/rtl/wr_decoder.v"
    defines="-DGATE_LEVEL -DFUNCTIONAL -DUNIT_DELAY=#0.1 -I$work"
    # The cell models hold unknown state until it is clocked out, which a
    # gate netlist without reset never does, so every flop starts from a
    # fixed pseudo-random state instead, as in silicon.
    awk 'BEGIN { srand(7); print "initial begin" }
         /sky130_fd_sc_hd__(e?df[a-z]*)_[0-9]+ / { flops[++count] = $2
           printf "  force dut.%s.buf_Q = 1'"'"'b%d;\n", $2, rand() < 0.5 }
         END { print "  @(posedge clk);"; print "  #1;"
               for (i = 1; i <= count; i++) printf "  release dut.%s.buf_Q;\n", flops[i]
               print "end" }' "$root/build/rtl/wr_decoder.v" > "$work/initial_state.svh" ;;
  *)
    echo "usage: run.sh [rtl|gate]" >&2
    exit 2 ;;
esac

iverilog -g2012 $defines -o "$work/decoder.vvp" $sources "$root/tests/decoder/decoder_tb.sv"
vvp -n "$work/decoder.vvp" "+table=$root/tests/cases/decoder_expected.txt"
