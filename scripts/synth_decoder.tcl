yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output $root/build/rtl/wr_decoder.v

# abc hangs with a long TMPDIR or no TERM
set ::env(TMPDIR) /tmp
if {![info exists ::env(TERM)]} { set ::env(TERM) dumb }

file mkdir [file dirname $output]

read_slang --top wr_decoder \
    $root/rtl/wr_ratio_pkg.sv $root/rtl/wr_sequencer.sv $root/rtl/wr_decoder.sv
synth -top wr_decoder -flatten

# mapping
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
setattr -unset keep w:*
opt_clean -purge

# a port that aliases another net gets its own buffer, since a subcircuit
# cannot short two of its ports
insbuf -buf sky130_fd_sc_hd__buf_1 A X

tee -o $root/build/rtl/wr_decoder_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
