# wensley-rail

wensley-rail is a fully integrated switched-capacitor DC-DC converter IP for SKY130. It makes a regulated 1.0 V rail of up to 500 uA from a 1.62 to 1.98 V supply. Its conversion ratio p/q (0 < p < q < 8) comes from negative-output feedback through voltage negators, after the rational converter described in "A rational-conversion-ratio switched-capacitor DC-DC converter using negative-output feedback" (section on the rational converter). Two cascaded 2:1 stages (S2, S1) and two negators (NM, NX) give VOUT = X2/2 + X1/4 + XL/4, where each stage input selects VDD, VSS, NM or NX. A PI error amplifier and a current-starved ring VCO set the switching frequency.

```
 VREF, VOUT/2 --> error amp (PI) --> VCTRL --> VCO ------+
 VOUT tap --> droop comparator --> VCO boost             +--> clock mux --> NOV --> phase gates --+
 CLK_TEST -----------------------------------------------+                                       v
 RATIO[5:0] --> ratio logic --> rail selects, role enables, mode ---------------------> power array
                 ^                                     S2, S1, NM, S2X (HV), NX (HV)
 power-on reset -+                                                       VOUT --> 2 nF, load
 VOUT, OUT1, NM, VCTRL --> test mux --> divider --> buffer --> TEST_OUT
 VOUT taps --> droop and overshoot comparators --> assist current into the PI capacitor
 bias generator --> amplifiers, comparators, VCO floor
```

## Ratio per supply

| supply | ratio | unloaded VOUT | headroom at 1.0 V |
|---|---|---|---|
| 1.62 to 1.78 V | 2/3 | 1.08 to 1.19 V | 80 to 187 mV |
| 1.78 to 1.98 V | 3/5 | 1.07 to 1.19 V | 68 to 188 mV |

The ratio pins are set by the system. The select registers are clocked by the clock-mux output, so the VCO clocks them whenever TEST_EN is low. A power-on reset holds them cleared, with every role and select off, until VDD passes about 1.3 V and for about 1 us after, and they then load the pins' code. RST_N resets only the test sequencer, so RST_N may be tied low in use.

## Results

Every figure below comes from the schematic with estimated wire loads, because the array is not drawn yet. Figures, CPU minutes and peak memory are from a CI run of commit 797f173 (`.ci/run` on a clean clone, `signoff run signoff/wensley_rail.toml`, 2,670 s for the spec group). Its verdict was SIGNOFF FAIL. At the slow corner four test-ratio runs ended with their two settled errors more than 2 mV apart, so they printed no figure, and a run without a figure is an error that signoff/pending cannot excuse. Every other failing item was listed in signoff/pending except ratio_1_7, which has been added since. The full CI has not been rerun after that change. CPU minutes and peak memory were sampled from each ngspice process every 3 s and are given for the costliest run of the bench. Expansion times come from the separate runs named in the notes below the table. Runs of under 0.1 CPU minutes were not always sampled.

| bench | rows | tt_1v80_27c | ss_1v62_m40c | ff_1v98_125c | state | simulated | CPU min | peak MB |
|---|---|---|---|---|---|---|---|---|
| function | function_typical, function | 1058.7 mV | 917.6 mV | 1129.2 mV | open (integrator windup) | 24 us, up to 840 periods at 35 MHz | 28.0 | 1046 |
| function | function_unknown | 0 | 0 | 0 | met | | | |
| efficiency | efficiency_typical, efficiency | 49.7 % (VOUT 910 mV) | 17.7 % (141 mV) | 43.2 % (997 mV) | open | 7 us, about 70 periods | 13.1 | 2423 |
| regulation | vout_light | 1059.9 mV | 1021.9 mV | 1156.4 mV | open | 11 us, 1 to 35 MHz | 5.3 | 1043 |
| regulation | vout_heavy | 990.2 mV | 608.5 mV | 984.1 mV | open | | | |
| regulation | undershoot | 80.3 mV | 459.5 mV | 204.2 mV | open | | | |
| quiescent | quiescent | 13.0 uA | | | met | 30 us near the VCO floor | 1.5 | 1043 |
| test_ratio | ratio_1_7 | 9.4 mV | not settled (-17.6, -13.9) | 17.0 mV | open | 12 us, 120 periods at 10 MHz | 6.3 | 1044 |
| test_ratio | ratio_1_2 | -2.3 mV | not settled (-3.0, -14.3) | -2.0 mV | open | | | |
| test_ratio | ratio_3_5 | -1.0 mV | not settled (19.1, 4.9) | 0.0 mV | open | | | |
| test_ratio | ratio_2_3 | 0.6 mV | 2.2 mV | 7.5 mV | met | | | |
| test_ratio | ratio_6_7 | -6.1 mV | not settled (18.4, -8.9) | -21.1 mV | open | | | |
| setpoint | vout_mismatch (20 samples) | 988.8 to 1012.5 mV | | | met | DC search | 0.3 | 106 |
| test_path | test_path, test_path_mismatch (30 samples) | 1.4 to 20.4 mV over samples | | | met | DC sweeps | 0.3 | 75 |
| buffer_loop | buffer_pm | 68.1 to 84.5 deg over the corners and nodes | | | met | AC | < 0.1 | 16 |
| ea_loop | ea_pm | 110.7 to 111.7 deg over the corners | | | met | AC | 0.5 | 133 |
| bias_startup | bias_startup | 1.000 | 1.000 | 1.000 | met | 10 us and 1 ms ramps | 0.2 | 96 |
| idle_wells | idle_vneg, idle_vpos | below 0.03 mV at every corner | | | met | DC | 0.2 | 1476 |
| droop_trip | droop_trip, droop_trip_mismatch (20 samples) | 951.3 to 966.6 mV over corners and samples | | | met | 26 us ramp | 0.6 | 100 |
| por | por_release, por_delay | 1.304 V, 0.83 us (1 us ramp) | 1.157 V, 1.03 us | 1.434 V, 0.69 us | met | 1 us and 1 ms ramps | 0.3 | 58 |
| logic_gates | logic_gates | 0 wrong | 0 wrong | 0 wrong | met | 187 clocks at 25 MHz | 13.6 | 1562 |
| logic_cosim | logic_cosim, logic_cosim_unknown | 0, 0 | 0, 0 | 0, 0 | met | 187 clocks | 0.3 | 191 |
| logic_reset | logic_reset | 0 unknown | | | met | Icarus | | |

The model rows (model_ratios, loop_pm, model_agreement, ripple_stretch), the sequencer's own bench and flow rows, and the stretch efficiency row have no bench yet. Everything open is listed in signoff/pending.

Expansion before the first time step was 24 s for the test-ratio deck (a profiling run at typical with `rusage all`), about 12 s for the function deck, and 5 s for the transistor-level logic bench. The function deck holds 1,473 kit device instances. The efficiency deck, which keeps the logic as cell transistors, holds the logic's 2,493 cell transistors in addition and peaked at 2.4 GB. The plan's CPU budgets at the worst corner are function 12, efficiency 10, regulation 8, quiescent 5 and test_ratio 4 minutes per ratio, and each loop, start-up or logic bench 2. Function, efficiency, test_ratio and the transistor-level logic bench are over them.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VOUT | out | 1.0 V, 2 nF external decoupling |
| VREF | in | 0.5 V reference, high impedance |
| RATIO5..RATIO0 | in | p[2:0], q[2:0] |
| TEST_EN | in | test mode, clock from CLK_TEST |
| RST_N | in | sequencer reset only, may be tied low |
| CLK_TEST | in | 10 MHz test clock, held static in normal operation |
| TEST_OUT | out | buffered test node, 10 pF and 1 MOhm load |
| RATIO_ERR | out | invalid code (p = 0, p >= q or q < 2) |

In test mode with the pins at code 0 the sequencer steps through the seventeen ratios in ascending order and, within each, through the taps VOUT, OUT1, NM and VCTRL. With a valid code on the pins it holds that ratio and steps only the taps. Every tap is held for 512 CLK_TEST periods (51.2 us at 10 MHz), and TEST_OUT is sampled in the last 32 periods of each tap.

## Simulation of the whole converter

Every analog block is a transistor-level subcircuit on the kit. The ratio logic (decoder, select registers and test sequencer) is synthesised to sky130_fd_sc_hd cells and simulated at two levels. The logic_gates bench runs the gate netlist as kit cell transistors at every corner and compares every output with the decoding for the seventeen ratios and three invalid codes. Every other whole-converter bench runs the same netlist in Icarus through ngspice's d_cosim, behind adc bridges with one threshold at half the corner's VDD, and its output buffer cells stay transistors behind dac bridges, so every control input of the array is driven by a real cell. These benches print unknown_outputs, the count of logic outputs left unknown at the end of the run. The efficiency bench keeps the logic as cell transistors, so that its supply current counts. Closed-loop and test-mode benches start from an initial state near their operating point (benches/include/initial_state.spice), with the power-on reset asserted for its last 0.5 us.

## Tools

The project needs ngspice 45 with the Icarus d_cosim library, Icarus Verilog, Yosys with read_slang, Python 3, the SKY130 kit under PDK_ROOT, and `signoff`, the sign-off command that judges every bench against the specification's rows. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints.

## Use

Run the start-up bench at typical (it prints vout_mv):

    make startup

Pass the tests (the logic tests, the figure tests, then `signoff run` on every configuration, then the open list):

    .ci/run

Make targets: `build` (the logic netlists from source), `startup` (the main job), `check` (the tests).
