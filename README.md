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

VREF is the reference input at 0.5 V, VOUT regulates to twice VREF, and the benches drive it from 0.5 V through 10 kOhm. TEST_OUT is specified into at most 10 pF and at least 1 Mohm, the load of the test-path and buffer benches, and a larger capacitance, such as a tester pin with a probe, lowers the buffer's phase margin and can take it below 50 degrees.

## Results

Figures are from a CI run of commit 124e49c (`.ci/run` on a clean clone with the shared lock beside it and an empty HOME: `signoff run` ended SIGNOFF OPEN on signoff/wensley_rail.toml, 46 of 64 items, after 2,402 s of spec runs, and SIGNOFF PASS on signoff/wensley_rail_array.toml; the whole run took 41.5 minutes and 309 CPU minutes on eight cores, with nothing else running). Every whole-converter bench and the losses bench ran with the extracted power units (capacitance only, fingers merged) and every other block as its schematic. signoff's table labels these rows "schematic", because the blocks other than the units are not drawn yet. The unit rows run on Magic's extracted units. The closed-loop benches print VOUT's minimum and maximum over each window beside its mean and drift, and the VOUT range column gives them.

| bench | rows | tt_1v80_27c | ss_1v62_m40c | ff_1v98_125c | state | VOUT range in the window (tt, ss, ff) | simulated |
|---|---|---|---|---|---|---|---|
| function | function_typical, function | 974.5 mV | 976.9 mV | 1000.8 mV | met | 940 to 1013, 932 to 1019, 942 to 1052 mV | 24 us from the supply ramp |
| function | function_settled (drift, last 3 us) | -13.6 mV | -12.7 mV | -29.4 mV | open | one or two droop trips in the window at each corner | |
| efficiency | efficiency_typical, efficiency, efficiency_stretch | 77.2 % | 79.2 % | 71.4 % | met, stretch not at ff | 994 to 1012, 987 to 1004, 999 to 1013 mV | about 5 us, whole periods from 1 us after the enable |
| efficiency | efficiency_vout, drift rows, efficiency_wrong | 996.9 to 1007.2 mV, VOUT drift within 1.5 mV, VCTRL within 0.9 mV, 0 wrong | | | met | | |
| efficiency | efficiency_enable_clocks | 5 | 6 | 6 | open (8 in the RTL) | | |
| losses | losses_leakage | 0.023 uW | 0.002 uW | 20.7 uW | met | | block runs at the corner |
| regulation | vout_light | 1001.6 mV | 1002.5 mV | 1014.6 mV | met, but a limit cycle at ff | 985 to 1016, 985 to 1017, 948 to 1078 mV | own 50 uA operating point, then a step to 500 uA |
| regulation | vout_heavy | 1004.7 mV | 1014.5 mV | 1001.6 mV | met | 994 to 1012, 1008 to 1019, 973 to 1024 mV | |
| regulation | undershoot | 71.3 mV | 76.3 mV | 80.2 mV | met | | |
| regulation | light_settled, light trips | -0.44 mV, no trips | -0.47 mV, no trips | 10.0 mV, one trip of each comparator | open at ff | | |
| regulation | heavy_settled, heavy trips | 0.39 mV, no trips | -0.34 mV, no trips | 0.06 mV, no trips | met | | |
| quiescent | quiescent | 15.0 uA | | | met, read with EN_S2, EN_S1 and EN_NM still low (the no-load current with the roles enabled is not yet measured) | | 30 us near the VCO floor |
| quiescent | quiescent_wrong | 3 wrong (roles not yet enabled) | | | open | | |
| test_ratio | ratio_1_7 | 2.0 mV | 1.7 mV | 3.6 mV | met | | 10 MHz; phases 2.5 us (3.5 us at ss), 3.5 us (5 us at ss) where NX is used |
| test_ratio | ratio_1_2, ratio_3_5, ratio_2_3 | -1.9 to 1.7 mV over the corners | | | met | | |
| test_ratio | ratio_6_7 | -4.1 mV | -4.4 mV | -3.8 mV | met | | |
| test_ratio | ratio_2_7_slow, ratio_5_7_slow | | 3.3 mV, -7.0 mV | | met | | |
| setpoint | vout_mismatch (20 samples) | 995.7 to 1005.8 mV | | | met | | DC search |
| test_path | test_path, test_path_mismatch (30 samples) | 1.1 mV, 7.9 mV worst sample | 2.9 mV | 5.0 mV | met | | DC sweeps |
| buffer_loop | buffer_pm | 61.3 to 78.7 deg over the corners and nodes | | | met | | AC |
| ea_loop | ea_pm | 66.0 to 70.1 deg over the corners | | | met | | AC |
| bias_startup | bias_startup | 1.000 at every corner | | | met | | 10 us and 1 ms ramps |
| idle_wells | idle_vneg, idle_vpos | below 0.04 mV at every corner | | | met | | DC |
| droop_trip | droop_trip, droop_trip_mismatch | 947.3 mV, 940.1 to 956.2 mV over 20 samples | 946.7 mV | 949.1 mV | open | | ramp, ends at the trip |
| over_trip | over_trip, over_trip_mismatch | 1046.7 mV, 1038.1 to 1056.7 mV over 20 samples | 1047.1 mV | 1044.3 mV | open | | ramp, ends at the trip |
| por | por_release, por_delay | 1.155 to 1.434 V, 0.69 to 1.54 us over the corners and ramps | | | met | | 1 us and 1 ms ramps |
| logic_gates | logic_gates | 0 wrong | 0 wrong | 0 wrong | met | | 187 clocks at 25 MHz |
| logic_cosim | logic_cosim, logic_cosim_unknown | 0, 0 | 0, 0 | 0, 0 | met | | 187 clocks |
| logic_reset | logic_reset | 0 unknown | | | met | | Icarus |
| unit_loss | unit_loss_main (Magic's extracted unit) | 19.4 uW | 16.7 uW | 27.4 uW | met | | 48 periods at 4.3 MHz |
| unit_loss | unit_loss_hv (Magic's extracted unit) | 33.7 uW | 48.4 uW | 27.8 uW | met | | |
| unit_loss | unit_loss_sx (Magic's extracted unit) | 24.5 uW | 22.4 uW | 30.7 uW | met | | |

Every whole-converter bench also prints wrong_outputs, the count of logic outputs that differ from the decoding of the code on the pins at the end of the run. It read 0 in function, efficiency, regulation and every test ratio, and 3 in quiescent. The model rows, the sequencer's own bench and the flow rows have no bench yet. Everything open is listed in signoff/pending.

The start-up waveforms of the CI runs of df1e342 and 124e49c do not show a settled loop. At each corner VOUT ends in a sawtooth near the droop trip: each edge lifts it by 50 to 100 mV and it falls at the 250 uA load, and one or two droop trips fall inside the last 3 us. At the fast corner and 50 uA the regulation run limit-cycles between 948 and 1078 mV with one trip of each comparator. At typical and slow corners the regulation windows and every efficiency window show steady switching ripple with idle comparators. The waveforms of the CI run of 124e49c, plotted and read at every corner, show the same: start-up still falling from its overshoot or in the sawtooth at the end, the limit cycle at the fast corner and 50 uA, and steady ripple with idle comparators in the other regulation windows and in every efficiency window.

The loss split from the losses bench at 3/5, 500 uA and VDD 1.8 V (CI run of df1e342, extracted units) is 66.3 uW of drive at typical, 60.5 at the slow corner and 88.1 at the fast corner, with plates 9.7, 9.3 and 11.0 uW, controller 27.3, 21.0 and 40.1 uW and logic 3.0, 2.6 and 4.6 uW. Its own sum gives 77.4, 78.9 and 71.0 %, within 0.5 points of the efficiency bench.

The efficiency deck keeps the logic as kit-cell transistors and runs at the default tolerances with trtol=1, because under the whole-converter tolerances a VCO edge inside one time step flipped the flops' internal nodes and the decoder restarted its sequence.

## Drawn power units

The power units wr_power_unit, wr_power_unit_hv and wr_power_unit_sx are drawn by one klayout.db script, layout/draw_units.py, which writes build/gds. Each unit is a 173 um square stacked MIM (cap_mim_m3_2 over cap_mim_m3_1, 120 pF) above a row of eight phase switches, each in its own guard ring with its final driver to its left. The supply rails run in met3 along the lower edge, the terminals T1, B1, T2 and B2 in met3 across each switch pair, and the driver inputs in met1 above the driver rings. The HV unit holds its nmos top-plate switches and their pull-downs on VNEG in a deep n-well inside an n-well ring tied to VDD, and its pmos top-plate switches in n-wells on VPOS. The S2X unit is the HV unit with a bootstrapped gate for its T2 pmos, the switch from the S2X top plate to VOUT: a 0.2 pF MIM kicks that gate about 0.65 V below VSS at the slow corner, so that 5/7 and 6/7 settle with slow devices at 1.62 V and -40 C. The NX units keep the plain HV unit. All three units pass the kit's KLayout deck, Magic's full rules and LVS in signoff/wensley_rail_array.toml, which also holds one row on each unit alone, its loss as a 2:1 stage from VDD into 125 uA at 4.3 MHz (benches/unit_loss.sp).

| unit | size | area | extracted bottom plate to VSS | extracted top plate to VSS |
|---|---|---|---|---|
| wr_power_unit | 186 x 205 um | 38,037 um2 | 452 fF | 28 fF |
| wr_power_unit_hv | 188 x 211 um | 39,671 um2 | 452 fF | 27 fF |
| wr_power_unit_sx | 234 x 211 um | 49,345 um2 | 457 fF | 27 fF |

Every whole-converter bench takes the extracted units (capacitance only), with the fingers of each transistor merged back into one device with nf by scripts/merge_fingers.py, so that the deck keeps its instance count. The pictures doc/wr_power_unit.png, doc/wr_power_unit_hv.png and doc/wr_power_unit_sx.png are made from the GDS by layout/render_units.py (`make pictures`).

## Simulation of the whole converter

Every analog block is a transistor-level subcircuit on the kit. The ratio logic (decoder, select registers and test sequencer) is synthesised to sky130_fd_sc_hd cells and simulated at two levels. The logic_gates bench runs the gate netlist as kit cell transistors at every corner and compares every output with the decoding for the seventeen ratios and three invalid codes. Every other whole-converter bench runs the same netlist in Icarus through ngspice's d_cosim, behind adc bridges with one threshold at half the corner's VDD, and its output buffer cells stay transistors behind dac bridges, so every control input of the array is driven by a real cell. These benches print unknown_outputs, the count of logic outputs left unknown at the end of the run. The efficiency bench keeps the logic as cell transistors, so that its supply current counts. Closed-loop and test-mode benches start from an initial state near their operating point (benches/include/initial_state.spice), with the power-on reset asserted for its last 0.5 us.

## Simulation cost

CPU minutes and peak memory of single runs come from `make costs` on commit 6a2d5b0 (each run under `signoff sim` and /usr/bin/time, four side by side while other ngspice runs shared the eight cores, so the CPU minutes are those of a loaded machine, as in CI). The budget is the plan's per run at the worst corner. The whole `.ci/run` is budgeted at 240 CPU minutes. The sampled benches ran in a second pass with the job list of commit 6545efa, at typical with two samples, so their line covers the nominal run and two samples, or the two samples alone for setpoint, whose only row is sampled. The lines for test_ratio, droop_trip, over_trip and unit_loss come from bench_cost.sh on commit 261f7ca with job lists of those benches alone, three side by side beside two other ngspice runs.

| bench | tt_1v80_27c | ss_1v62_m40c | ff_1v98_125c | budget | peak GB |
|---|---|---|---|---|---|
| function | 13.6 | 8.4 | 18.1 | 12 | 0.91 |
| efficiency | 14.7 | 14.0 | 13.9 | 10 | 2.26 |
| regulation | 5.0 | 5.8 | 7.0 | 8 | 0.91 |
| quiescent | 2.0 | | | 5 | 0.91 |
| test_ratio | 2.1 (3/5) | 3.6 (1/2), 3.5 (6/7) | 4.9 (1/7) | 4 | 0.92 |
| logic_gates | 4.7 | 4.8 | 4.8 | 2 | 1.53 |
| losses | 3.4 | 3.1 | 3.2 | | 1.65 |
| setpoint, two runs | 0.6 | | | 0.5 a sample | 0.12 |
| test_path, three runs | 0.5 | | | 0.5 a sample | 0.10 |
| droop_trip, three runs | 0.9 | | | 0.5 a sample | 0.12 |
| over_trip, three runs | 0.8 | | | 0.5 a sample | 0.12 |
| ea_loop | | 0.6 | | 2 | 0.15 |
| logic_cosim | | 0.4 | | 2 | 0.19 |
| por | | 0.3 | | 2 | 0.10 |
| idle_wells | | | 0.3 | 2 | 1.20 |
| bias_startup | | 0.1 | | 2 | 0.11 |
| unit_loss (array configuration) | 0.3 (main unit) | 0.3 (hv unit) | 0.3 (main unit) | | 0.11 |

The CI run of 124e49c took 309 CPU minutes in all, with nothing else on the machine. In it the three function runs took 64 wall minutes, the three efficiency runs 65, the seventeen test-ratio runs 82 and the three regulation runs 31, each about half as long again as in the CI run of df1e342, and a short deck took 15 % longer on the idle machine afterwards than beside other runs earlier in the day, so these minutes vary with the machine. The test-ratio codes that use NX run 3.5 us phases at typical and the fast corner and 5 us at the slow corner, and the others 2.5 and 3.5 us. The trip benches end once the comparator has tripped on its ramp, and unit_loss runs with a 2 ns step ceiling. Function, efficiency, test_ratio at 1/7 with fast devices and logic_gates are over their budgets, and signoff/pending lists them with the cuts tried (doc/design_notes.rst, "Tolerances of the long benches" and "Efficiency deck tolerances").

## Tools

The project needs ngspice 45 with the Icarus d_cosim library, Icarus Verilog, Yosys with read_slang, Magic, Netgen, KLayout, Python 3 with the klayout module, the SKY130 kit under PDK_ROOT, and `signoff`, the sign-off command that judges every bench against the specification's rows. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints.

## Use

Run the start-up bench at typical (it prints vout_mv):

    make startup

Pass the tests (the logic tests, the figure and layout tests, then `signoff run` on every configuration, then the open list):

    .ci/run

Run each block's shortest bench at the crossings of the ranges (slow devices hot, fast devices cold, fast devices hot at 1.62 V, and passives against transistors), and regulation with slow devices at 1.77 V on 2/3 and at 1.78 V on 3/5, outside CI, with the figures in build/crossings:

    make crossings

Time single bench runs (CPU minutes, peak memory and wall minutes of each line of scripts/bench_cost_jobs.txt, four at a time by default, with the table in build/costs/costs.txt):

    make costs

Make targets: `build` (the logic netlists, the drawn units and their extracted netlists from source), `layout` (the units' GDS), `units` (their merged extracted netlists), `pictures`, `startup` (the main job), `check` (the tests), `crossings`, `costs`.
