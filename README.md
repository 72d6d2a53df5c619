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

Every figure below comes from the schematic with estimated wire loads, because the array is not drawn yet. Figures, CPU minutes and peak memory are from a CI run of commit 00e4bc2 (`.ci/run` on a clean clone, `signoff run` ended SIGNOFF OPEN after 3,009 s of spec runs on 8 cores). CPU minutes are the worst single run of the bench over the corners, read from /proc while eight runs shared the machine; ranges over corners and samples are given where a row has several.

| bench | rows | tt_1v80_27c | ss_1v62_m40c | ff_1v98_125c | state | simulated | CPU min | peak MB |
|---|---|---|---|---|---|---|---|---|
| function | function_typical, function | 1023.0 mV | 1013.3 mV | 1023.6 mV | met | 24 us, up to 840 periods at 35 MHz | 17.8 | 1025 |
| function | function_unknown | 0 | 0 | 0 | met | | | |
| efficiency | efficiency_typical, efficiency | 39.3 % (VOUT 929 mV) | 19.6 % (173 mV) | 31.8 % (1019 mV) | open | 7 us, about 70 periods | 15.7 | 2406 |
| regulation | vout_light | 1056.3 mV | 1044.2 mV | 1127.8 mV | open | 11 us, 1 to 35 MHz | 3.9 | 1024 |
| regulation | vout_heavy | 1001.4 mV | 1020.7 mV | 1007.5 mV | met | | | |
| regulation | undershoot | 168.3 mV | 164.3 mV | 217.9 mV | open | | | |
| quiescent | quiescent | 13.7 uA | | | met | 30 us near the VCO floor | 2.1 | 1024 |
| test_ratio | ratio_1_7 | 10.2 mV | 8.6 mV | 16.5 mV | met | 12 us, 120 periods at 10 MHz | 10.3 | 1024 |
| test_ratio | ratio_1_2 | -2.3 mV | -1.8 mV | -1.9 mV | met | | | |
| test_ratio | ratio_3_5 | -1.4 mV | -0.3 mV | 0.6 mV | met | | | |
| test_ratio | ratio_2_3 | 0.4 mV | 0.7 mV | 8.2 mV | met | | | |
| test_ratio | ratio_6_7 | -8.6 mV | -5.7 mV | -23.2 mV | open | | | |
| setpoint | vout_mismatch (20 samples) | 980.3 to 1018.8 mV | | | met | DC search | 0.8 | 119 |
| test_path | test_path | 1.8 mV | 3.7 mV | 2.5 mV | met | DC sweeps | 0.3 | 76 |
| test_path | test_path_mismatch (30 samples) | 1.7 to 25.3 mV, 1 sample above 25 mV | | | open | | | |
| buffer_loop | buffer_pm | 68.1 to 84.5 deg over the corners and nodes | | | met | AC | < 0.1 | 16 |
| ea_loop | ea_pm | 110.6 to 111.6 deg over the corners | | | met | AC | 1.0 | 146 |
| bias_startup | bias_startup | 1.000 | 1.000 | 1.000 | met | 10 us and 1 ms ramps | 0.4 | 109 |
| idle_wells | idle_vneg, idle_vpos | below 0.04 mV at every corner | | | met | DC | 0.2 | 1412 |
| droop_trip | droop_trip, droop_trip_mismatch (20 samples) | 948.7 to 968.1 mV over corners and samples | | | met | 26 us ramp | 1.0 | 113 |
| por | por_release, por_delay | 1.304 V, 0.83 us (1 us ramp) | 1.155 V, 1.54 us | 1.434 V, 0.69 us | met | 1 us and 1 ms ramps | 0.5 | 57 |
| logic_gates | logic_gates | 0 wrong | 0 wrong | 0 wrong | met | 187 clocks at 25 MHz | 17.3 | 1564 |
| logic_cosim | logic_cosim, logic_cosim_unknown | 0, 0 | 0, 0 | 0, 0 | met | 187 clocks | 0.6 | 191 |
| logic_reset | logic_reset | 0 unknown | | | met | Icarus | | |

The model rows (model_ratios, loop_pm, model_agreement, ripple_stretch) and the sequencer's own bench and flow rows have no bench yet. The stretch efficiency row reads 39.3 % at typical against its 75 %. Everything open is listed in signoff/pending.

Expansion before the first time step was 24 s for the test-ratio deck (a profiling run at typical with `rusage all`, before the overshoot comparator was added), about 12 s for the function deck, and 5 s for the transistor-level logic bench. The function deck held 1,473 kit device instances when counted; the overshoot comparator and its tap add 19 more. The efficiency deck, which keeps the logic as cell transistors, holds the logic's 2,493 cell transistors in addition and peaked at 2.4 GB. The plan's CPU budgets at the worst corner are function 12, efficiency 10, regulation 8, quiescent 5 and test_ratio 4 minutes per ratio, and each loop, start-up or logic bench 2. Function, efficiency, test_ratio and the transistor-level logic bench are over them. In a calibration run of the commit before (2a261df) with less contention, the worst runs took 13.0 (function), 10.8 (efficiency), 5.5 per ratio with 5 us phases (test_ratio) and 11.7 (logic_gates) CPU minutes.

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
