Design review
=============

Each row restates a fault found in the plan before design, with the fix and the test or run that covers it. A test marked open is listed in signoff/pending.

.. list-table::
   :header-rows: 1

   * - failing case
     - severity
     - fix
     - test or run
   * - S2X and NX as single units pass charge only through the NX rail capacitance, so 1/7 misses by about 80 mV
     - serious
     - every role is two halves in opposite phase
     - ratio_1_7 and ratio_6_7 (test_ratio prints nx_mv, vneg_mv and vpos_mv beside err_mv), open
   * - switches to VOUT with only the PMOS half stay off at 1/7, where VOUT is 0.26 V
     - serious
     - the decoder enables the TG half with the larger drive per node and code
     - decoder test (tests/decoder) checks the half for every code, ratio_1_7 open
   * - plate parasitics of NM pump about 19 uA through the small S2X and NX, so 1/7 lands near the 18 mV limit
     - serious
     - S2X and NX are two 30 pF halves each
     - ratio_1_7, ratio_6_7, model_ratios, open
   * - auto-selecting well rails see only VDD/7 and float at 1/7 and 6/7
     - serious
     - the mode bit sets VNEG and VPOS through static switches, with a cross-coupled clamp for power-up and MIM reservoirs
     - test_ratio prints NX, VNEG and VPOS; start-up runs in each NX mode from NX at 0 V, not yet made
   * - 3/5 chosen at 1.7 V settles near 0.96 V with slow devices
     - serious
     - 2/3 below 1.78 V and 3/5 from 1.78 V
     - regulation runs at 1.77 V and 1.78 V with slow devices, not yet made
   * - the standard-threshold input pair leaves the input range near 0.55 V at the slow corner
     - serious
     - pfet_01v8_lvt input pair
     - test_path with the sweep to 1.5 V at the slow corner, open
   * - the droop comparator chatters at its threshold while the integrator climbs slowly
     - moderate
     - assist current into the PI capacitor while tripped, anti-windup clamp; an overshoot comparator sources the opposite current above about 1.04 V, against windup after start-up
     - undershoot and vout_heavy; regulation prints vctrl_settle_us, open
   * - code 0 was both the sweep command and an invalid code
     - moderate
     - validity is judged on the code that reaches the decoder
     - decoder test, code 0 with TEST_EN high and low
   * - static selects below the phase-switch width add about 20 Ohm
     - moderate
     - selects four times as wide as the phase switches they feed
     - efficiency, vout_heavy, open
   * - gate drive for 50 Ohm of R_FSL is twice its budget
     - moderate
     - R_FSL of 85 Ohm at about 10 MHz
     - efficiency rows and model_agreement, open
   * - no per-bench CPU count, start-up bench near 14 CPU minutes
     - moderate
     - budgets in switching periods, .ic near the operating point, anti-windup
     - README bench budgets; the start-up bench is above budget, listed as cpu_budget
   * - ripple near 28 mV at the fast corner
     - moderate
     - none, the stretch row gates nothing
     - ripple_stretch, printed once the model exists
   * - a test ratio precharged near target passes with a dead or weak array
     - serious
     - one converter settles from 40 mV above target, a bench current pulse takes it about 40 mV below, and the worse of the two settled errors is reported only where they agree within 2 mV
     - test_ratio at 1/7, 1/2, 3/5, 2/3 and 6/7
   * - select registers clocked only by CLK_TEST never load a ratio in normal operation
     - serious
     - select registers clocked by the clock-mux output, reset only by the power-on reset, CLK_TEST static in closed-loop benches
     - function, efficiency, regulation and quiescent hold CLK_TEST low
   * - well rails float while NX is idle in 3/5 and 2/3
     - serious
     - idle state ties VNEG to VSS and VPOS to VDD
     - idle_wells, a DC run of the array at every corner (rows idle_vneg and idle_vpos)
   * - the S2X switch to VOUT has about 1.16 V of drive at 5/7 and 2/7 at the slow corner
     - serious
     - bootstrapped T2 gate in the S2X units alone (wr_power_unit_sx), the NX units keep the plain HV unit
     - test_ratio at 5/7 and 2/7 at ss_1v62_m40c (rows ratio_5_7_slow and ratio_2_7_slow), unit_loss_sx
   * - sequencer steps faster than the output settles
     - moderate
     - 512 clocks per tap step
     - not yet checked by a bench (sequencer_dwell_check)
   * - droop comparator offset in no budget
     - moderate
     - the trip point, referred to VOUT, must stay within 947 to 976 mV, above the undershoot allowance and below the ripple valley at the fast corner; larger input pair and mirror, tap centred near 961 mV
     - droop_trip at every corner and droop_trip_mismatch (20 fixed-seed samples)
   * - adc bridges with a threshold band report unknown for a full-swing high and on every edge, and reset-less select registers never leave unknown, so VOUT stays near 0 V
     - serious
     - single-threshold adc bridges at half the corner's VDD, dac levels from VDD, every register reset by the power-on reset
     - every whole-converter bench prints unknown_outputs; function_typical
   * - reset-less select registers stay unknown at gate level, and the converter powers the logic that would reset it
     - serious
     - a power-on reset block holds the select registers until VDD passes about 1.3 V and for about 1 us after; RST_N resets only the sequencer
     - por at every corner with 1 us and 1 ms ramps; logic_reset; function
   * - co-simulated logic draws no current, so the flops' power and their clock load go missing
     - moderate
     - the efficiency bench keeps the logic as kit-cell transistors and the clock bridge carries the clock pins' capacitance
     - efficiency rows; model_agreement
   * - about 25 whole-converter transients at 10 CPU minutes each exceed the CI budget
     - moderate
     - a CPU budget per bench (function 12, efficiency 10, regulation 8, quiescent 5, test_ratio 4 per ratio)
     - README table of CPU minutes per bench from the CI run
   * - a test_ratio deck with two converters needs about 2.4 GB, so eight side by side exhaust the machine
     - moderate
     - one converter per deck, settled from above and then from below in one run
     - test_ratio; README table of peak memory per bench

Review of the change after the first cut
----------------------------------------

The first cut was measured in steady state at 500 uA and its loop, set point and NX rail were read from its runs. The plan then took a stacked MIM in every unit, per-terminal switch and select devices, a loop and set-point budget, settled bench windows, a loss-split bench and the drawn units. The rows below are the faults found in that change by hand calculation, and the cases that the first cut's own runs showed.

.. list-table::
   :header-rows: 1

   * - failing case
     - severity
     - fix
     - test or run
   * - a crossover near a tenth of the switching frequency at typical lands near a third of it at the fast corner and 1.98 V, where the stacked MIM brings the frequency near 2 MHz at 500 uA, and the half-period delay and the output pole then take most of the margin
     - serious
     - crossover at most a tenth of the lowest switching frequency at each load (about 200 kHz at 500 uA), with the divider pole and the sampling delay in the margin
     - loop_pm (model, open); regulation drift rows, open at the fast corner at 50 uA (light_settled), where the half-unit mode is not built
   * - a ripple near 57 mV peak to peak at the fast corner and 1.98 V puts its trough and crest within two sigma of the droop and overshoot trips, so some parts limit-cycle in steady state
     - serious
     - each trip with three sigma of its offset outside the ripple at every corner and load (droop at most about 958 mV, overshoot at least about 1045 mV), comparator delay near 50 ns; one unit per half at high supply as the fallback mode
     - droop_trip and over_trip with mismatch, both open; regulation counts the comparators' trips in its settled windows, none at tt and ss, one of each at ff and 50 uA
   * - the slow-corner allowance (540, 150 and 85 uW) gives 64.5 %, below 65 %
     - serious
     - gate drive at most 130 uW at the slow corner, with plates and logic at that corner's frequency
     - efficiency at ss_1v62_m40c (78.0 % in CI); losses
   * - with the load on from the start, the array idles while the power-on reset and the decoder run, VOUT falls about 200 mV and the droop assist winds VCTRL up, so every closed-loop bench begins with a start-up
     - serious
     - the load comes on once the roles are enabled, with the .ic written for that moment
     - drift figures of efficiency and regulation
   * - the budgets add up to about 280 CPU minutes with faults, drawn units, the model and the flow, and about 380 at the measured test_ratio and logic costs
     - moderate
     - 240 CPU minutes in all, test_ratio at 4 a run, the transistor-level logic bench at 2 a corner, faults on short benches
     - README table of CPU minutes; cpu_budget
   * - benches share no results, so the efficiency deck cannot print a split taken from other benches
     - moderate
     - one command bench simulates the blocks itself at the corner and prints the split
     - losses
   * - two units are drawn and one row stood on one unit alone
     - moderate
     - one row on each unit
     - array_layout (open)
   * - halving the frequency doubles the ripple, so the stretch ripple row misses at typical too
     - moderate
     - ripple budget restated; the half-unit mode is the way back
     - ripple_stretch (model, open)
   * - the off bypass gate was left out of the leakage count
     - moderate
     - counted with the selects, long or stacked because it is static
     - losses at ff_1v98_125c
   * - the efficiency window of the first cut (4 to 7 us after a load step at 1 us) was read while the loop was still settling, at 39.3 % at typical
     - serious
     - efficiency starts at its own operating point and reads whole switching periods, printing the drift of VOUT and VCTRL
     - efficiency rows with vout_drift_mv and vctrl_drift_mv (76.3 %, 78.0 % and 70.5 % at tt, ss and ff in CI)
   * - the efficiency run at the slow corner never enabled the array, and its unknown count read 0 because 0 V is a known level
     - serious
     - every whole-converter bench compares the logic outputs with the decoding of its code at the end of the run
     - function_wrong, efficiency_wrong, regulation_wrong, quiescent_wrong and the five ratio_P_Q_wrong rows
   * - the loop settled too slowly for fixed windows (VOUT 23 mV above its DC set point after start-up at typical, still drifting about 1 mV in 4 us at 500 uA)
     - serious
     - crossover and margin set as above, figures read only where the drift is small
     - regulation and function drift rows, open (function_settled, light_settled at the fast corner)
   * - the set point spread 980.3 to 1018.8 mV over 20 samples (sigma 10.7 mV), and the same amplifier as test buffer missed the test-path limit in one of 30 samples
     - serious
     - larger input pair and mirror in the amplifier, set-point sigma at most 3.3 mV at VOUT
     - vout_mismatch (20 samples, sigma 3.16 mV), test_path_mismatch (30 samples, 7.9 mV worst)
   * - NX sags under the level shifters, HV gates and leakage it feeds at 125 C, so 6/7 read -23.2 mV at the fast corner
     - serious
     - NX made stiff against its load
     - ratio_6_7 and ratio_1_7 at every corner (worst -3.6 and 4.0 mV in CI), with the HV unit at the main unit's 120 pF and bottom switches
