Design notes
============

Simulation cost of the whole converter
--------------------------------------
A start-up run at typical took 63 CPU minutes for 12 us. The VCO ran near 86 MHz while the droop comparator held BOOST, and every period switches twelve power units, ten phase gates and the clocked decoder flops. Both branches of the VCO's control mirror now pass through a PMOS limiter, which holds the maximum, boost included, between 25 and 40 MHz (see the VCO ceiling below).

The logic is co-simulated in every whole-converter deck except the efficiency deck, which cut a deck from 3,445 to about 1,470 kit instances and its set-up from 208 s to about 12 s.

Measurements in the control section
-----------------------------------
``tran`` and ``meas`` inside ``.control`` do not evaluate brace expressions, so the first function run stopped with TSTOP invalid. Deck parameters that the control section needs are passed with ``.csparam`` and read as ``$&name``.

HV well rails while NX is idle
------------------------------
In 3/5 and 2/3 the NX rail is not clocked, so well rails tied to NX would float and drift under leakage. The decoder now lowers WNEG_NX and WPOS_NX whenever NX is unused, and the array then ties VNEG to VSS and VPOS to VDD through static switches.

Select registers without a clock
--------------------------------
Clocking the select registers from CLK_TEST alone would leave the converter without a ratio in normal operation. They take the clock-mux output, which is the VCO when TEST_EN is low. They are cleared only by the power-on reset, because the converter powers the logic and no outside reset can be relied on. RST_N resets only the sequencer.

g5v0d10v5 finger width
----------------------
A g5v0d10v5 device with 5 um fingers (w=20, nf=4) stops ngspice with a negative Pclm. Fingers of 10 um are used instead.

Power-on reset in benches that start at full supply
---------------------------------------------------
A test-mode run that started with VDD already at 1.8 V never switched. The operating point charged the delay capacitor of the power-on reset, so POR_N was high from the first time step, the select registers were never reset, and every output of the co-simulated logic stayed unknown. Benches that start at full supply now set the delay node to 0.5 V with ``.ic``, so POR_N starts low and releases about 0.5 us later.

Deck temperature
----------------
The efficiency, quiescent and regulation decks carried ``.temp 27``. A deck's own ``.temp`` follows the corner's and overrides it, so those benches ran at 27 C at every corner. The line is removed from every bench.

Cost of a whole-converter time step
-----------------------------------
In test mode at 10 MHz a whole-converter deck takes about 1,500 accepted time points per microsecond, even while the power-on reset holds every role off, because each clock edge runs through the clock mux, the non-overlap generator, ten phase gates and the unit drivers. With about 1,300 kit devices each Newton iteration costs about 5 ms, so a 10 us test-ratio run takes about 14 CPU minutes at typical. Stopping the VCO (VCTRL at 0 V) saved only 5 %, damping the package resonance of the bench supply saved nothing, and Gear integration was slower than trapezoidal. Relaxed tolerances (reltol 3e-3, vntol 10 uV, abstol 0.1 nA) cut the time by 1.6 and are used in every whole-converter deck.

Droop comparator offset
-----------------------
A fixed-seed mismatch run of the trip point (droop_trip, 20 samples at typical) spread from 920 to 984 mV referred to VOUT, with a sigma of 15.8 mV. The window that keeps the comparator out of the ripple valley at the fast corner and holds the undershoot below its limit is 947 to 976 mV. The input pair (4 um2 each) and the mirror (1 um2 each) were too small for that window. They are now 64 um2 and 16 um2, and the divider tap was moved so that the trip sits near 961 mV. The same 20 samples then spread from 952.6 to 968.2 mV, with a sigma of 4.3 mV. The larger pair loads the divider tap with about 0.4 pF, which slows the comparator, so the undershoot must be checked again.

Test mux switches at the slow corner
------------------------------------
With standard-threshold transmission gates a 1.0 V node at the slow corner and -40 C left under 0.1 V of gate drive, so the mux dropped 27 mV and the test-path error read 121 mV. The gates now use low-threshold devices.

Op-amp input pair at the fast corner
------------------------------------
At the fast corner and 125 C with 0.09 V at the input, the input pair of the op-amp left saturation and the test-path error read 92 mV. The mirror devices were widened and shortened (w=4, l=2) to lower their gate-source voltage.

Anti-windup clamp of the integrator
-----------------------------------
The clamp device across the integrator starts to conduct near 0.9 V of VCTRL at the fast corner and 125 C, well below its intended 1.3 V, and gives the integrator a finite DC gain. At VCTRL 1.0 V this moves the set point by 18 mV at the fast corner and 3.5 mV at typical. At 500 uA VCTRL sits near 0.8 V, where the effect is below 0.5 mV. The clamp is not changed yet, because a longer or stacked device must first be checked against start-up at the slow corner.

Time step with co-simulated logic
---------------------------------
With XSPICE bridges in the deck, ngspice lowers trtol from 7 to 1 for the whole circuit, and the whole-converter decks took several times the steps on every clock edge. ``.options trtol`` cannot undo this. The control variable ``set xtrtol=7`` restores it, and every co-simulated deck sets it. In a 1.2 us window at 35 MHz this took 994 steps instead of 4,655, and VOUT moved by 1.5 mV.

Flop timing in the transistor-level logic bench
-----------------------------------------------
With ngspice's default maximum step of 10 ns, a transistor-level flop at the slow corner loaded a clock late and four outputs read wrong. The logic bench holds the step to 4 ns.

Bridges of the co-simulated logic
---------------------------------
A d_cosim delay of 10 ps gave "time reversal" errors from the Icarus shim, because its step is finer than ngspice can place, so the delay is 100 ps. Icarus starts every input at 0, which asserted the active-low power-on reset for an instant and hid a missing reset, so POR_N enters the logic inverted. d_cosim also starts its outputs at 0 and passes on only changes, so an output that stays unknown read as 0. The wrapper holds its outputs at 0 for 1 ps and then follows the netlist.

The shim still prints "time reversal" when ngspice rejects a step after the logic has advanced. It happened a few times in a regulation run and in a start-up run, and ngspice counts it as an error, so such a run gives no figure.

Integrator windup after start-up
--------------------------------
The start-up run at typical ended at 1058.8 mV, above the 1030 mV limit. During the supply ramp the integrator and the droop assist drive VCTRL to the anti-windup clamp near 1.3 V. After VOUT reaches the set point VCTRL falls only about 65 mV/us, and more slowly as the overshoot shrinks, because the integrator is 1 MOhm into 2 pF. The VCO therefore stays near its maximum and VOUT near the open-loop 3/5 level for most of the run. A lower clamp alone would not do: from the VCTRL of the VCO ceiling to the 250 uA operating point is still about 0.25 V, or some 17 us at the integrator's rate.

The fix is an overshoot comparator (wr_over_cmp), the droop comparator's input stage with its inputs swapped, on a second tap 8.6 kOhm below the half point. It trips near 1.04 V and, while tripped, sources 1 uA into ASSIST, so VCTRL falls at about 0.5 V/us. With it, and with the lvt switches below at 0.35 um, a start-up run at typical (``signoff sim`` of the function bench at tt_1v80_27c, schematic, before the native cut-off below was added) ended at 990.2 mV, against 1061.9 mV for the same switches without it.

Latch of the overshoot assist
-----------------------------
The first overshoot comparator had no limit on its current. In DC sweeps of the amplifier loop (ea_loop) VCTRL read 1 mV at VOUT from 0.9 V upward at about half the points: with the integrator saturated at VSS, the 1 uA runs through RZ and RIN into the divider, lifts VTAPH by about 0.12 V and holds the comparator tripped. The same state can follow a long overshoot at no load. A native nfet_03v3_nvt in series, gate on VCTRL and source on ASSIST, stops the current once VCTRL falls to about 0.2 to 0.46 V over the corners, where the VCO is near its floor anyway. With it ea_loop finds a single crossing again (111.5 degrees at typical).

Start-up from low VOUT at 3/5
-----------------------------
At 3/5 the decoder enables only the PMOS half of the switches on VOUT, and they barely conduct while VOUT is low. Precharged to 0.1 V with the VCO at its maximum, VOUT reached 0.77 V after 1.2 us, and 0.95 V after 0.8 us with the NMOS half forced on. Enabling the NMOS half while BOOST is asserted would shorten the start-up.

Power-on reset
--------------
The detector is a res_high_po divider with matching MIM capacitors into a long NMOS near its zero-temperature-coefficient point, cascoded against a mirrored pull-up, with about 5 % hysteresis. The delay is a resistor into 1.4 pF whose charging path opens only after the trip. The release voltage spreads from 1.155 V (slow corner, 1 ms ramp) to 1.434 V (fast corner, 1 us ramp), and the delay from 0.69 to 1.54 us (por bench).

Junction areas of the logic's buffer cells
------------------------------------------
The kit's standard-cell netlists carry no junction areas, and the configuration takes the kit's own cell text, so the buffer cells of the co-simulated logic and the transistor-level logic run without them.

Test ratios at the slow corner
------------------------------
At ss_1v62_m40c the test-mode output settled far more slowly than at typical, so the two settled errors of 1/7, 1/2, 3/5 and 6/7 ended 3.7 to 27 mV apart after 5 us phases, and those runs printed no figure. Scratch runs with 10 us phases still had not settled (time constant near 3 us against about 0.75 us at typical).

The cause is the standard-threshold phase switches. At 1.62 V and -40 C they leave a dead band around 0.9 V: a 30 um nmos reads 3 kOhm at a 0.8 V node and an 80 um pmos 4.2 kOhm at 1.0 V (DC on-resistance runs of single devices), and VOUT, OUT1 and NM all sit there. The g5v0d10v5 pmos of the S2X and NX top plates read 1.45 kOhm at 1.4 V, which held 6/7. With lvt phase switches in the main unit (nfet_01v8_lvt 30 um; pfet_01v8_lvt 80 um at 0.35 um) 1/2, 3/5 and 1/7 settled at the slow corner (-1.7, -0.8 and -15.2 mV), and with the HV top-plate switches three times wider 6/7 settled too (-6.6 mV at the slow corner, -8.5 mV at typical and -14.9 mV at the fast corner, where it had read -21.1 mV).

The 0.35 um lvt pmos leaks 48 uA at 1.98 V and 125 C at the fast corner, and 1/7 there read 38.3 mV against 17.9 mV with the standard pmos (a run with only the HV change). The lvt pmos is therefore 0.5 um long, where it leaks 5.3 uA, less than the 14.5 uA of the standard 0.15 um device, and reads 339 Ohm at a 1.0 V node at the slow corner. With it 3/5 and 6/7 still settle at the slow corner (-0.3 and -6.0 mV) and 1/7 reads 16.0 mV at the fast corner. The gate area of the pmos switches grows about threefold, a cost in gate-drive loss that the efficiency runs carry.

NX at 1/7 at the slow corner
----------------------------
With the wider HV switches, 1/7 at ss_1v62_m40c read -19.7 mV from above and -24.9 mV from below and printed no figure, with NX at +197 mV and VNEG at +248 mV instead of about -0.2 V. The VNEG..VDD level shifters have g5v0d10v5 pmos pull-ups, weak at 1.62 V and -40 C, and they also drove the three times larger drivers of the nmos top-plate switches. The likely path, read from the fix and not measured directly, is their crowbar current while flipping slowly, into VNEG and through the well tie into NX. With the nmos-side drivers back at their first size and the shifter pull-ups at 4 um, NX reads -187 mV and 1/7 settles at 8.6 mV at the slow corner, 10.4 mV at typical and 16.5 mV at the fast corner (test_ratio runs, schematic).

Leakage into ASSIST at the fast corner
--------------------------------------
The first overshoot comparator switched its source current with a short pmos at the mirror's drain. At 125 C at the fast corner that switch leaks into ASSIST, and every nA there moves the set point by about 2 mV at VOUT through RIN. ea_loop at ff_1v98_125c found no VCTRL crossing near its operating point. Taking the mirror gate to VDD while idle cured this (110.6 degrees at ff_1v98_125c), but connecting that gate back to IBIAS on every trip disturbed the comparator's own bias, and the start-up run at the slow corner rose from 1019.5 to 1051.4 mV (CI runs of the two commits, schematic). The switch is now 1 um long instead (1.5 pA of leakage at 125 C fast, against 89 nA at 0.15 um), and the mirror gate stays on IBIAS. The start-up run then reads 1013.3 mV at the slow corner and ea_loop 110.6 degrees at the fast corner (signoff sim runs, schematic).

At typical the start-up run read 989.6 mV before the level-shifter and driver change above and 1024.1 and 1023.0 mV after it, with either form of the switch. The run ends close to its 1030 mV limit, and the cause of those 34 mV is not yet found.

Settling time of the test ratios
--------------------------------
After the changes above, 6/7 at the slow corner ended 2.05 mV apart (-4.0 and -6.1 mV) after 5 us phases. Each phase is now 6 us, and the run reads -5.7 mV. Every test-ratio run costs about a fifth more.


NX and the HV units at the fast corner
--------------------------------------
With the stacked MIM in every unit, 6/7 at ff_1v98_125c read -15.3 mV, with NX at 2.198 V against 2.263 V. An array deck with VOUT held at 6/7 of VDD drew 50 uA from NX into VPOS with the clock running and 17 nA with it stopped, so leakage is not the cause. Each top-plate pmos driver takes about 6 uA from VPOS at 10 MHz and each VSS..VPOS shifter about 1.4 uA, and on every edge the eight gates pull the 3 pF VPOS reservoir down to about 1.93 V, which the tie refills from NX. With VPOS fed from a bench source 6/7 still read -10.1 mV, so most of the error is the output resistance of the HV path rather than its load. Reservoirs of 20 pF on VPOS and VNEG gave -16.0 mV, and doubling only the HV capacitor or only its bottom switches gave -11.7 and -12.9 mV.

The HV unit therefore takes the main unit's 120 pF and its lvt bottom switches. 6/7 then reads -3.5, -3.5 and -7.7 mV and 1/7 reads 2.2, 2.2 and 4.3 mV at tt, ss and ff (test_ratio runs, schematic). The MIM area grows from about 0.30 to 0.36 mm2, and the wider bottom switches of the idle HV units hang on VOUT and OUT1 in normal operation, so they count in the leakage at 125 C.

High-mode start from NX at 0 V
------------------------------
The included initial state presets NX only for the codes whose rails it decodes (1/7 and 6/7). At 5/7 the run starts in high mode with NX at 0 V and locks with NX at 1.12 V and VPOS at 0.88 V, because VPOS follows NX through the static tie, stays below VDD, and the top-plate pmos switches never turn off. Presetting NX to VDD until EN_NX rises did not break the lock. From a corrected initial state 5/7 settles at about +44 mV at the slow corner with the 60 pF HV unit, because the S2X switch to VOUT has only about 1.16 V of gate drive at -40 C. The bootstrapped gate below mends that switch. A start sequence that holds WPOS_NX low until NX is above VDD is not built. The low-mode start from NX at 0 V (2/7 at the slow corner) settles at +2.2 mV.

Tolerances of the long benches
------------------------------
The test-ratio deck runs at ``xtrtol=15``. At the slow corner 6/7 took 177 s instead of 264 s and the two settled errors moved by 0.02 mV or less. With the larger HV units the phases are 5 us, and the largest gap between the two settled errors is 0.60 mV (2/7 at the slow corner). The transistor-level logic bench takes KLU and the whole-converter tolerances, which cut a 1.5 us run at the slow corner from 114 to 58 s, with all twenty codes kept.

Two later cuts came from the step ceiling. At ss_1v62_m40c the logic bench took 8,241 time points with a 2 ns ceiling, 6,705 with 4 ns and 6,181 with 4 ns and trtol=15, each with no wrong output, and 6,098 with 10 ns, where six outputs read wrong. The bench now runs at 4 ns and trtol=15 and reads 0 wrong outputs at tt, ss and ff with 6,181 to 6,337 points. A point costs about 4.3 Newton iterations of 12.5 ms, most of it in the device load of about 3,500 kit transistors, and setting up the deck takes about 30 s, so the twenty codes at ten clocks each cannot fit the 2 CPU minutes of a logic bench at this deck size. The test-ratio deck went from a 2 ns to a 10 ns ceiling, which cut 3/5 at typical from 8,459 to 5,942 points and 6/7 at the slow corner from 8,161 to 5,662, and moved the settled errors by 0.1 and 0.4 mV (``signoff sim`` and copies of its decks, extracted units).

Three further cuts followed from where the runs spend their points. unit_loss had its 0.1 ns print step as its step ceiling, about 110,000 points for 48 periods. With a 2 ns ceiling a run took 10 to 12 s instead of 129 s, and the loss moved by 0.2 % at most in both units at every corner (copies of the decks of the CI run of df1e342, extracted units). The trip benches now stop once the comparator output has passed 90 % of VDD on the ramp. Their trip points were unchanged (droop_trip 946.7 mV at the slow corner, over_trip 1044.3 mV at the fast corner) and a run took about half the CPU, 13 s a droop_trip run at the slow corner against 29 s in CI. In the test-ratio deck the time points are spread evenly at about 65 a clock period, so only shorter phases help. With 2.5 us phases 6/7 at typical had not settled from its initial state (-0.2 mV from above against -3.9 mV from below), so the codes that use NX keep 3.5 us, and 5 us at the slow corner. The codes that leave NX idle settle faster. With 2.5 us phases at typical and the fast corner and 3.5 us at the slow corner, 1/2, 2/3 and 3/5 moved by 0.4 mV at most against the CI run and their two settled errors agreed within 0.4 mV. A 4 ns step ceiling in the efficiency deck at the slow corner took 742 s, no less than the 713 s of an earlier run with 2 ns, because at trtol=1 the truncation error sets the step there, so that deck is unchanged.

Efficiency deck tolerances
--------------------------
Copies of the efficiency deck at ss_1v62_m40c with trtol=3 and trtol=2 took 5,110 and 6,234 time points against 8,511 at trtol=1, but the transistor logic did not keep its sequence. The RTL raises EN_S2 on the eighth clock after the power-on reset releases (Icarus, 3/5). At trtol=1 the deck raises it on the ninth clock, at trtol=3 on the seventh and at trtol=2 on the fifth, and at trtol=2 it fell again at 3.6 us and the VOUT drift read -8.4 mV. At typical trtol=3 enabled the roles at 0.67 us instead of 1.34 us and the drift read -4.2 mV. The deck stays at trtol=1 and about 12 CPU minutes at the slow corner, above the plan's 10. Counted again from the decoder's own CLK and POR_N, in copies of the efficiency decks of the CI run of df1e342 run to 2.4 us, the transistor logic raises EN_S2 on the eighth rising edge after the release at the slow corner, as the RTL does (Icarus, 3/5), but on the tenth at typical and on the fourth at the fast corner, where the roles come on before the settle delay can have run. The deck now writes the supply, POR_N, CLK and EN_S2 to enable.txt, and ``bench_figures.py enable-clocks`` prints the count as efficiency_enable_clocks, which must be 8 at every corner.

Leakage of the standard pmos at 125 C
-------------------------------------
A standard pfet_01v8 at 0.15 um leaks about 125 nA/um at 1.8 V, 125 C and fast devices, against 0.09 nA/um for the hvt device and 0.009 nA/um for a standard device at 0.3 um (single-device DC runs). The off selects, the phase gates, the unit drivers and the non-overlap generator took 160 uW at 3/5 with the clock stopped, and the off XL select to VDD alone about 72 uW. Every pmos of the selects, the bypass, the phase gates, the driver pull-ups and the non-overlap outputs is now hvt, with the VDD selects and the bypass widened from 320 to 384 um to keep their on-resistance. The array then leaks 20.7 uW at the fast corner (losses bench). The phase switches stay lvt, because one main unit serves S2, S1 and NM and each of its switch positions meets a mid-rail node in some role.

With hvt pull-ups in its NOR gates the non-overlap generator's dead time at the slow corner read 5.07 ns, over the 5 ns bound. The NOR pull-ups are standard again and the output and pre-driver pmos are wider, and the dead time reads 4.94, 3.36 and 2.83 ns at ss, tt and ff.

Flops of the transistor logic in the efficiency deck
----------------------------------------------------
Under the whole-converter tolerances a VCO edge fell inside a single time step, the internal nodes of a kit-cell flop jumped and rang from step to step (EN_S2 overshot to about 2.05 V, and a code register flipped while its input sat high), and the decoder saw a changed code and restarted its break-before-make sequence. At the slow corner every output read 0 V at the end of the first-cut run. A 0.5 ns step or Gear integration held at some corners and not at others. The efficiency deck now runs at the default tolerances with trtol=1 and a 2 ns step, and is clean at all three corners. It starts VCTRL at 0.77, 0.712 or 0.68 V, chosen by the kit's oxide corner parameter because a deck cannot read its corner, and its load follows EN_S2, so the converter never idles unloaded.

Clock count of the transistor logic
-----------------------------------
Copies of the efficiency decks of the CI run of df1e342, run to 2.4 us, raised EN_S2 on the 10th rising clock after the power-on reset at typical and on the 4th at the fast corner, against the 8th in the RTL and at the slow corner. A deck of the decoder netlist alone reproduced it with the efficiency tolerances and 2 ns ceiling (6 at tt and ff). Its clock came from the kit clock mux, fed by a sine through a kit inverter so that no source breakpoint fell at the edges. The selects_on flop changed state while CLK was steady, about 1 ns before an edge. With a 0.1 ns ceiling the same deck counted 8 at both corners and followed the RTL sequence edge by edge, so the netlist is correct. Every flop takes CLK directly and reads 0 at the operating point, and the supply stayed within 1 mV, so clock skew, reset and supply noise are ruled out. Gear integration counted 4 at typical and never enabled at the fast corner.

The truncation test floors the tolerance of every charge at chgtol, 1e-14 C by default, which is more than the internal nodes of a kit-cell flop hold, so the flip of such a node is not seen. With chgtol=1e-16 at trtol=1 the short deck counted 8 at tt and ff. In the short deck 1e-15 counted 7 and trtol=3 with 1e-16 counted 5 at the fast corner. Whole 5.2 us efficiency runs with chgtol=1e-16 (copies of the CI decks of df1e342) counted 8 at tt and ff and read 77.06 and 71.39 %, against 76.97 and 71.46 % in CI, so the figure read after the enable holds. They took 1,922 and 2,050 CPU s against about 14 CPU minutes, which the whole run's 240 CPU minutes cannot carry, so the efficiency deck keeps its tolerances and its count stays open. The logic_gates bench (trtol=15, 4 ns ceiling) compares only the final outputs of each code and is as exposed.

A fixed PI against the plant's spread
-------------------------------------
Above the output pole the plant gain is the VCO gain times the load over the output capacitance, and together with the pole it changes about 4 and 23 times between the fast corner at 50 uA and the slow corner at 500 uA. The first network (2 us integral and 1 us zero) was unstable at the fast corner and 50 uA in an averaged estimate, which fits the 1128 mV that vout_light read there. With both time constants at 7 us (2 MOhm and 3.5 pF) the estimate gives about 58 degrees there and 99 degrees or more elsewhere, but the integral crossover at 500 uA falls to about 6 to 8 kHz, far below the 200 kHz allowed, and start-up has not settled by the end of the function run (drift up to -9.9 mV at the slow corner). The estimate is a scratch calculation, not yet the project's model. Holding both needs a loop gain that follows the load, or the half-unit mode.

At the fast corner and 50 uA the converter switches near 0.5 MHz and each edge delivers about 60 mV, so droop bursts overshoot past the overshoot trip, and the loop limit-cycles with VCTRL held near 0.25 V. The overshoot assist now stops below a VCTRL of about 0.43 V at the fast corner, 0.55 V at typical and 0.64 V at the slow corner, from a copy of the VCO's control device compared against about 3 nA, and its current is 0.25 uA with four times the hysteresis, because at 1 uA start-up was driven about 0.3 V below its operating point. The limit cycle remains (light_settled).

Droop comparator delay
----------------------
BOOST rose 193 ns after VOUT crossed the trip on a 0.25 mV/ns droop: 71 ns from the divider resistance into the input pair and the rest from the first stage slewing at 1 uA. With a 4 uA tail and a 0.5 pF capacitor from VOUT to the tap it rises after 68 ns, and the undershoot reads 73 to 83 mV over the corners.

Comparator trips and the ripple
-------------------------------
The droop tap now sits 12.9 kOhm above the half point (946.7 to 949.1 mV over the corners) and the overshoot tap 9.8 kOhm below it (1044.3 to 1047.1 mV). With an offset sigma near 4.3 and 5 mV neither fits its window: an overshoot trip near 1058 mV, which holds three sigma above the fast-corner ripple crest, let start-up at the slow corner park at 1049.5 mV below it, and the droop window of 947 to 976 mV cannot hold three sigma below the 972 mV ripple trough. Both rows are open.

Op-amp offset
-------------
In a 30-seed run of the amplifier alone the input pair gave 3.4 mV of a 4.0 mV offset sigma. The pair is now 196 um2 a side and the mirror 72 um2, which gives 1.17 mV at the input. The set point then spreads 995.8 to 1005.8 mV over 20 samples (sigma 3.16 mV), and the worst test-path error over 30 samples is 7.9 mV. With RIN at 2 MOhm every nA into ASSIST moves the set point by about 4 mV at VOUT.

Crossings
---------
``make crossings`` runs the block benches and the short row benches at five crossings: slow devices at 125 C and 1.62 V, fast devices at -40 C and 1.98 V, fast devices at 125 C and 1.62 V, slow devices with low resistors and capacitors at -40 C and 1.62 V, and fast devices with high ones at 125 C and 1.98 V. A run on the cells of commit ea185ab found these. The VCO maximum read 51.4 MHz with fast devices at 125 C and 1.62 V and 41.1 MHz with slow devices at 125 C, above 40 MHz, which the VCO ceiling below mends. With fast devices, high passives, 125 C and 1.98 V the error amplifier loop's DC sweep crosses the 1.0 V VCTRL level three times, so that bench gives no margin there (67.8 degrees at 0.70 V). The worst test-path error is 17.1 mV with fast devices at 125 C and 1.62 V. The power-on reset releases at 1.17 to 1.42 V after 0.61 to 1.17 us, the bias starts at every crossing, the non-overlap dead time stays within 2.4 to 4.9 ns, the droop trip within 947.3 to 949.8 mV and the op-amp margins above 60 degrees. The vco_tb search for 10 MHz printed a failed measure at two crossings and still gave its figures. The start-ups in each NX mode were not run.

Regulation with slow devices on either side of the ratio change ran through ``signoff sim`` at ss_1v62_m40c with the supply at 1.77 V (2/3) and 1.78 V (3/5), extracted units. From the deck's VCTRL of 0.55 V for that supply range the VCO ran near its floor while the array waited for its enable, and the decoder's sequence enabled the roles only at 40 us, too late for the step. From 0.61 V, which the deck now takes with slow devices between 1.7 and 1.9 V, the roles came on at 17.8 and 17.9 us. At 1.78 V on 3/5, with 68 mV of headroom at 500 uA, VOUT read 1001.1 mV at 50 uA (985.6 to 1013.8 mV, 0.38 MHz) and 1003.0 mV at 500 uA (997.1 to 1006.8 mV, 5.3 MHz), the undershoot 71.2 mV, and both comparators stayed idle. At 1.77 V on 2/3 the 50 uA window held fewer than two clock periods, so the run gave no figure. There 2/3 leaves 180 mV of headroom, so each clock edge lifts VOUT by up to 80 mV and the VCO waits several microseconds at its floor for the 50 uA load to bring it back. VOUT spanned 958.5 to 1041.1 mV in that window, with both comparators idle. This is the light-load limit cycle of high headroom, which the light mode is to cure.

Drawn power units
-----------------
Both units are drawn by ``layout/draw_units.py`` (klayout.db) from the kit's layers. Each switch sits in its own guard ring with its two driver devices to its left, each in a ring of its own, the supply rails run in met3 along the lower edge, and the stacked MIM (173 um square) sits above the row of switches. The top-plate net is met4, the bottom-plate net met3 and met5, joined through a met4 island along the left edge of the stack. The deep n-well of the HV unit holds the nmos top-plate switches and their pull-downs on VNEG inside an n-well ring tied to VDD. The first draw gave four KLayout markers of the 3 um met2 rule (0.25 um from a pmos drain bus to the gate pad's via), which a shorter drain bus cured. Both units then passed the kit's KLayout deck, Magic's full rules and LVS (``signoff run`` of the array configuration).

LVS reads a MIM's top plate first. The upper capacitor of the stack has its top plate on met5, which is the bottom-plate net, so the schematics list it as ``XC2 BOT TOP``. Magic extracts no deep n-well junction diode, so the two parasitic diodes that stood for it in the HV schematic are gone, and the extracted netlist carries the junction as capacitance (61 fF from VNEG to VDD). The estimated wire loads are gone from both schematics too. The extraction gives 452 fF from the bottom plate to VSS against the 540 fF estimate, and 28 fF from the top plate against 30 fF.

Magic adds the met3 to met4 and met4 to met5 overlap capacitance inside the MIM footprint (about 4.6 pF a unit between the plates) on top of the two MIM devices, although the MIM plates shield that field. The extracted flying capacitance is therefore about 4 % above the drawn 120 pF. It is left in, because it is Magic's figure, and it makes the slow-switching output resistance of the extracted units about 4 % optimistic.

Magic writes each finger as its own transistor, 76 a unit, which would have added about 700 kit instances to each whole-converter deck. ``scripts/merge_fingers.py`` merges the fingers back into one device with nf, as in the schematic, and the models configuration takes that netlist (``extracted``), which signoff matches against the schematic.

Threads of the short decks
--------------------------
A unit_loss run under ``signoff sim`` without ``set num_threads=1`` in its own control section took 22 s of CPU against 14 s with it, and ngspice ran two threads. The por deck lacked the line as well. Both decks now set it, as every other deck does.

Loss of one unit as a 2:1 stage
-------------------------------
The unit_loss bench runs one unit from VDD into 125 uA at 4.3 MHz with B2 on VSS, the HV unit with its wells idle (VNEG on VSS, VPOS on VDD). The extracted main unit loses 19.4, 16.7 and 27.4 uW at tt, ss and ff and the HV unit 33.7, 48.4 and 27.8 uW (``signoff run`` of the array configuration), about 3 to 4 uW above the schematic without wire loads. With its wells idle the HV unit's g5v0d10v5 top switches have only 1.8 V of gate drive, so its output resistance (1.3 kOhm at typical, 2.55 kOhm at the slow corner) sets its loss. Schematic copies showed that the row catches a unit with the lower MIM alone at the fast corner, but not a switch at half width, whose lower gate drive outweighs its conduction loss at this frequency. LVS catches the width.

Efficiency window at the slow corner with the drawn units
---------------------------------------------------------
With the extracted units the efficiency run at ss_1v62_m40c read a VOUT drift of -3.38 mV across its window (own bound 3 mV), with VCTRL falling from its 0.77 V start (CI run of commit 79c9234). Started at 0.755 V it reads 0.53 mV of VOUT drift and 0.97 mV of VCTRL drift, 79.0 % and 997.0 mV (``signoff sim`` at the slow corner). A start at 0.762 V lost the decoder's state in the transistor-level logic (EN_S2 and every role enable at 0 V at the end of the run, efficiency near zero), the flop artefact described above, so that deck remains sensitive to where a clock edge falls inside a time step.

VCO ceiling
-----------
The ceiling was a copy of IB through the PMOS limiters, and IB follows the bias resistor's corner as well as temperature. At the corners of run_corner.sh (high passives with slow devices, low passives with fast devices) vco_tb read a maximum of 23.9 MHz at the slow corner and 42.6 MHz at the fast corner, where the frequency also fell above 1.2 V of VCTRL, and 29.2 to 51.4 MHz at the crossings. The resistor corner and temperature each move IB by about 1.4 times, and the ring's frequency per microampere falls about 1.2 times from 1.62 to 1.98 V. The figures of 27.5 and 34.4 MHz given earlier came from runs with typical passives.

A MOS current at full gate drive follows temperature and supply far too strongly (35 to 64 MHz over the corners and crossings), sums of IB with such currents spread at best 1.47 times, and a self-biased MOS reference without IB falls too much when hot (1.49 times). The limiters now copy a local reference. Half of IB runs through an nfet diode, a device four times wider sits on the same gate, and their weak-inversion gap (50 mV cold to 105 mV hot) is dropped across a triode lvt pair gated by VDD, which passes about 0.27 uA at typical. That current depends on IB only through a logarithm and rises with VDD about as the ring's charge per period does. Limiters and their diode use unit fingers of one width, because a copy ratio across the kit's width bins moved by about 10 % with the corner and hid the true spread.

vco_tb then reads a maximum of 33.9, 26.5 and 33.3 MHz at tt, ss and ff and 29.6 to 37.8 MHz at the five crossings, with the floors and the curve below 1.0 V of VCTRL unchanged within about 1 %. The VCO draws about 0.8 uA more at 10 MHz at typical. The reference node charges slowly, so after a 1 us supply ramp the VCO reaches its ceiling about 1.3 us later. In the start-up bench (``signoff sim``, extracted units) VOUT then read 980.2, 979.9 and 998.3 mV at tt, ss and ff against 971.9, 978.9 and 992.0 mV before, with drifts of 5.3, -24.9 and -24.0 mV in the last 3 us and two droop trips in that window at typical, so start-up ends in another phase of its unsettled recovery. The undershoot at the fast corner rose from 79.0 to 82.5 mV because the ceiling there fell from 42.6 to 33.3 MHz.

Gate bootstrap of the S2X switch to VOUT
----------------------------------------
In high mode VPOS is tied to NX and VNEG to VSS, so at 5/7 the pmos that joins the S2X top plate to VOUT has its gate at VSS, its source at VOUT and its n-well at NX. With slow devices at 1.62 V and -40 C that 120 um g5v0d10v5 pmos read 12.1 kOhm at a 1.157 V node, against 101 Ohm for the S2X pmos to NX and 206 Ohm for the NX pmos to XM (DC runs of single devices), and in the converter 5.7 kOhm in its phase against 83 to 214 Ohm for every other S2X and NX switch. Started from the 5/7 operating point, test_ratio read 41.8 and 40.7 mV with the unit schematics and 38.6 and 35.6 mV with the extracted units. The paired deep n-well nmos cannot take over, because with its body on VSS and its gate at VPOS it reads 66 kOhm at the same node.

A bootstrapped gate was built and drawn. The T2 pull-down ends on a node below VSS instead of on VSS, a clamp gated by the pmos gate holds that node at VSS while the gate is high, and a slow inverter with a 0.2 pF MIM then kicks the gate to about -0.84 V at the slow corner (-0.78 and -0.73 V at typical and fast), where the pmos reads under 200 Ohm. The pull-down and the clamp share an isolated p-well in a deep n-well on VDD. The HV unit grew from 39,671 to 49,661 um2, passed the kit's KLayout deck, Magic's rules and LVS, and unit_loss_hv read 24.6, 24.7 and 30.8 uW. Each HV unit then draws about 1.7 uA more from VPOS at 10 MHz, so the four HV units add about 7 uA to NX.

With it 5/7 at the slow corner read -7.0 mV on the unit schematics and -8.4 and -8.5 mV on the extracted units, and 1/7, 2/7 and 6/7 on the schematics moved by at most 1.1 mV. On the extracted units 6/7 at the slow corner settled more slowly: -2.7 and -5.4 mV after 5 us phases, which gives no figure, and -4.6 mV after 16 us against -3.6 mV before. A kick capacitor of 7 um square did not cure it (-2.3 and -5.5 mV). The cause and the fix follow.

Bootstrap of the S2X units alone
--------------------------------
With the bootstrap in every HV unit, 6/7 at the slow corner read -4.46 and -6.33 mV against -2.91 and -3.67 mV without it (test_ratio at ss_1v62_m40c, extracted units). The clamp was gated by PT2, so it let go as PT2 fell. PT2 then shared its charge with BOOST2 and stayed near 0.5 V until the 1/2 kick pull-down acted. In a bench of one unit at the slow corner the pmos gate reached 0.4 V 21.1 ns after its input, against 13.3 ns without the bootstrap, in a phase of about 37 ns, and in the converter the mean PT2 level of the S2X units drifted by 60 mV over the run, which set the slow tail. Every HV unit also drew 7.3 uA from VPOS instead of 5.5 to 5.8 uA. VPOS is fed from NX in high mode, so the current through the VPOS tie rose from 31.7 to 39.6 uA and NX fell from 1.804 to 1.780 V.

The clamp is now gated by KICK2, which holds BOOST2 at VSS until the kick, and the kick pull-down is 2/0.5. In the same bench the gate reaches 0.4 V after 15.3 ns and settles near -0.65 V at the slow corner, -0.55 V at typical and -0.40 V at the fast corner, where the clamp conducts slightly at the bottom of the kick. Only the S2X units take the bootstrap, as wr_power_unit_sx (49,345 um2 against 39,671 um2). The NX units keep the plain HV unit, because their T2 pmos joins NX and already has its full drive. With the new clamp in all four units, 6/7 at typical read -4.80 mV, 1.1 mV worse than without the bootstrap, because of the VPOS load on NX.

========  ======  ================  ==================
Ratio     Corner  Plain HV (mV)     S2X bootstrap (mV)
========  ======  ================  ==================
5/7       ss      +38.6, +35.6      -6.99, -6.91
6/7       ss      -2.91, -3.67      -3.89, -4.38
6/7       tt      -3.50, -3.67      -3.92, -4.12
6/7       ff      -3.06, -3.34      -3.71, -3.82
2/7       ss      2.89, 3.02        3.26, 2.94
1/7       ss      1.62, 1.61        1.65, 1.67
1/7       tt      1.96, 1.92        1.93, 1.96
1/7       ff      3.60, 3.59        3.60, 3.60
========  ======  ================  ==================

The figures are settled from above and from below (``signoff sim`` test_ratio, extracted units, 5 us phases at the slow corner and 3.5 us elsewhere). 5/7 reads -5.63 mV at typical and -5.95 mV at the fast corner. unit_loss_sx reads 24.5, 22.5 and 30.7 uW at tt, ss and ff. In high mode the VPOS tie still carries about 4 uA more than with the plain units, which costs 6/7 about 0.5 to 0.7 mV at every corner.

Integrator clamp leakage and the ea_loop crossing
-------------------------------------------------
The anti-windup clamp, a diode-connected nfet (0.42/4) from VCTRL to SUM, passes 8.6 nA at a VCTRL of 1.0 V at 125 C with fast devices, against 0.59 nA at typical (single-device DC runs). The integrator has no other DC path, so that current sets its DC gain, and holding VCTRL at 1.0 V takes VOUT 43 mV low with fast devices, high passives, 125 C and 1.98 V, 33 mV at the fast corner and 2 mV at typical. At that crossing 957 mV lies inside the droop comparator's hysteresis, so ea_loop's DC sweep found both comparator states and crossed the 1.0 V level three times. Leakage into ASSIST (about 0.03 nA), the overshoot assist and the amplifier's swing were ruled out. No diode size or type (longer, lvt, pmos, hvt pmos, stacked) passes under 1 nA at 1.0 V when hot and still clamps below the amplifier's swing at 1.62 V and -40 C, because the off-current slope at 125 C is about 120 mV per decade.

A clamp that compares a sense nfet (0.42/16, gate on VCTRL) with twice IBIAS and mirrors four times the excess into SUM passes 5 pA at typical and 52 pA at the fast corner and 125 C below its trip, which sits 0.1 to 0.25 V of VCTRL above the VCO ceiling. Without the leak VCTRL spans its range within a microvolt of VOUT, so ea_loop and setpoint then need a slow servo on VOUT, limited to 5 mV, to find their operating points. With both, ea_loop read 68.7, 70.1 and 65.9 degrees at tt, ss and ff, 66.2 to 68.9 degrees at the crossings and 67.7 degrees at the failing one, and setpoint 994.9 to 1005.0 mV over 20 samples. The start-up run at the slow corner, where the new clamp sits at 1.14 V instead of 1.40 V, then read 969.0 mV with 6.2 mV of drift, below the 970 mV of the function row, which read 979.9 mV with the VCO ceiling alone (``signoff sim``, extracted units). The clamp is therefore not taken in yet. It waits for the loop work that makes start-up settle within its run.

Closed-loop waveforms with the extracted units
----------------------------------------------
function, regulation and efficiency write VOUT, VCTRL and the comparator outputs or the enable to waves.txt in their run folders, and print VOUT's minimum and maximum over each window. The waveforms of the CI run of commit df1e342 were plotted and read at every corner.

Start-up overshoots to 1.06 V at typical and the slow corner and to 1.17 V at the fast corner while the droop assist and the integrator hold VCTRL high, then the overshoot assist brings VCTRL down. In the last 3 us VOUT is a sawtooth: each clock edge lifts it by 50 to 100 mV and the 250 uA load pulls it down to the droop trip, with one or two droop trips in the window (939 to 1013 mV at typical, 932 to 1022 mV at the slow corner, 941 to 1049 mV at the fast corner). The converter runs at a few MHz there because 3/5 and 2/3 leave 80 to 190 mV of headroom, so each edge carries a large charge into the 2 nF. The function figure is the mean of that unsettled sawtooth.

At typical and the slow corner the regulation windows show steady ripple with idle comparators (about 30 mV peak to peak at 50 uA near 0.35 MHz and 11 to 20 mV at 500 uA near 3.9 to 4.7 MHz). At the fast corner the 50 uA window is a limit cycle from 948 to 1078 mV with one trip of each comparator, and the 500 uA window shows 52 mV of ripple at 1.7 MHz with idle comparators. Every efficiency window shows steady ripple of 15 to 16 mV at 3.8 to 4.8 MHz after the enable.

