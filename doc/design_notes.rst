Design notes
============

Simulation cost of the whole converter
--------------------------------------
A start-up run at typical took 63 CPU minutes for 12 us. The VCO ran near 86 MHz while the droop comparator held BOOST, and every period switches twelve power units, ten phase gates and the clocked decoder flops. The fix is a boost frequency near 25 to 30 MHz and fewer clocked flops in the decoder.

Measurements in the control section
-----------------------------------
``tran`` and ``meas`` inside ``.control`` do not evaluate brace expressions, so the first function run stopped with TSTOP invalid. Deck parameters that the control section needs are passed with ``.csparam`` and read as ``$&name``.

HV well rails while NX is idle
------------------------------
In 3/5 and 2/3 the NX rail is not clocked, so well rails tied to NX would float and drift under leakage. The decoder now lowers WNEG_NX and WPOS_NX whenever NX is unused, and the array then ties VNEG to VSS and VPOS to VDD through static switches.

Select registers without a clock
--------------------------------
Clocking the select registers from CLK_TEST alone would leave the converter without a ratio in normal operation. They take the clock-mux output, which is the VCO when TEST_EN is low, and have no reset. RST_N resets only the sequencer.

g5v0d10v5 finger width
----------------------
A g5v0d10v5 device with 5 um fingers (w=20, nf=4) stops ngspice with a negative Pclm. Fingers of 10 um are used instead.
