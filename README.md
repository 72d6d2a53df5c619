# wensley-rail

wensley-rail is a fully integrated switched-capacitor DC-DC converter IP for SKY130. It makes a regulated 1.0 V rail of up to 500 uA from a 1.62 to 1.98 V supply. Its conversion ratio p/q (0 < p < q < 8) comes from negative-output feedback through voltage negators, after the rational converter described in "A rational-conversion-ratio switched-capacitor DC-DC converter using negative-output feedback" (section on the rational converter). Two cascaded 2:1 stages (S2, S1) and two negators (NM, NX) give VOUT = X2/2 + X1/4 + XL/4, where each stage input selects VDD, VSS, NM or NX. A PI error amplifier and a current-starved ring VCO set the switching frequency.

```
 VREF, VOUT/2 --> error amp (PI) --> VCTRL --> VCO ------+
 VOUT tap --> droop comparator --> VCO boost             +--> clock mux --> NOV --> phase gates --+
 CLK_TEST -----------------------------------------------+                                       v
 RATIO[5:0] --> decoder --> rail selects, role enables, mode -------------------------> power array
                                                       S2, S1, NM, S2X (HV), NX (HV)
                                                                         VOUT --> 2 nF, load
 VOUT, OUT1, NM, VCTRL --> test mux --> divider --> buffer --> TEST_OUT
 bias generator --> amplifiers, comparator, VCO floor
```

The ratio is 2/3 below 1.78 V and 3/5 from 1.78 V. The decoder registers are clocked by the clock-mux output, so the VCO clocks them whenever TEST_EN is low, and they have no reset.

## Results

Every figure below comes from the schematic with estimated wire loads. The array is not drawn yet.

| row | figure | run | state |
|---|---|---|---|
| function_typical | no value, the run timed out after 15 minutes | `signoff sim signoff/wensley_rail.toml function --corner tt_1v80_27c` | open |
| every other row | not yet measured | `signoff run signoff/wensley_rail.toml` | listed in signoff/pending |

A scratch start-up run at typical with interim level shifters and test-path blocks reached 870 mV 12 us after the start of the 10 us supply ramp and was still rising. It took 63 CPU minutes, because the VCO ran near 86 MHz with BOOST asserted.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VOUT | out | 1.0 V, 2 nF external decoupling |
| VREF | in | 0.5 V reference |
| RATIO5..RATIO0 | in | p[2:0], q[2:0] |
| TEST_EN | in | test mode, clock from CLK_TEST |
| RST_N | in | sequencer reset only |
| CLK_TEST | in | 10 MHz test clock |
| TEST_OUT | out | buffered test node, 10 pF and 1 MOhm load |
| RATIO_ERR | out | invalid code |

## Tools

The project needs ngspice, Yosys with read_slang, Icarus Verilog, Python 3, the SKY130 kit under PDK_ROOT, and `signoff`, the sign-off command that judges every bench against the specification's rows. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

## Use

Run the start-up bench at typical (it prints vout_mv):

    make startup

Pass the tests (the decoder test on RTL and gates, then `signoff run` on every configuration, then the open list):

    .ci/run

Make targets: `build` (the decoder netlist from source), `startup` (the main job) and `check` (the tests).

## Bench budgets

| bench | periods | CPU time |
|---|---|---|
| function | 10 us ramp and 14 us of start-up, up to 300 periods at 25 MHz | above 60 minutes at typical (scratch run) |
| efficiency | 10 us at about 10 MHz, 100 periods | not yet measured |
| regulation | 16 us, up to 160 periods | not yet measured |
| quiescent | 30 us at the VCO floor, a few periods | not yet measured |
| test_ratio | two converters, 6 us at 10 MHz, 60 periods each, doubled once if the two disagree by 2 mV | not yet measured |
