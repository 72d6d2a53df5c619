wensley-rail bias start-up from fast and slow supply ramps

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include cells/wr_vco.spice
.include cells/wr_opamp.spice
.include cells/wr_bias.spice
.include cells/wr_droop_cmp.spice
.include cells/wr_over_cmp.spice
.include cells/wr_test_buf.spice
.csparam vdd = {vdd}

* ramp time, set again for the slow ramp
.param ramp = 10u
.csparam ramp = {ramp}

* supply ramp through the package
VSUPPLY supply 0 pwl(0 0 {ramp} {vdd})
RSUPPLY supply vdd_pin 0.2
LSUPPLY vdd_pin vdd 1n
CDECOUPLE vdd 0 10n

* bench reference, and the comparator's tap 20 mV above it
VREF ref_source 0 pwl(0 0 {ramp} 0.5)
RREF ref_source vref 10k
VTAP tap_source 0 pwl(0 0 {ramp} 0.52)
RTAP tap_source vtap 10k
VTAPH taph_source 0 pwl(0 0 {ramp} 0.48)
RTAPH taph_source vtaph 10k
RASSIST assist vref 100k

* test mode off
RTEST test_en 0 10k
RTESTIN test_in 0 10k
CTEST test_out 0 10p
RTESTLOAD test_out 0 1meg

XBIAS ib_ea ib_cmp ib_buf ib_vco ib_ovr vdd 0 wr_bias

* bias outputs into their own amplifiers and vco, through ammeters
VMEA ea_in ib_ea 0
VMCMP cmp_in ib_cmp 0
VMVCO vco_in ib_vco 0
XAMP vref amp_out amp_out ea_in vdd 0 wr_opamp
XCMP vtap vref assist boost cmp_in vdd 0 wr_droop_cmp
XOVR vtaph vref assist 0 ib_ovr vdd 0 wr_over_cmp
XVCO 0 boost vco_in clk_vco vdd 0 wr_vco
XTBUF test_in test_out test_en ib_buf vdd 0 wr_test_buf
CWCLK clk_vco 0 50f

.control
set num_threads=1
save vdd vmea#branch vmcmp#branch vmvco#branch

* fast ramp, then slow
* the final value is taken 200 us after the ramp and must agree with the one 50 us earlier
foreach ramp_time 10u 1m
  alterparam ramp = $ramp_time
  reset
  let ramp_end = $ramp_time
  let sample = ramp_end + 10u
  let late = ramp_end + 150u
  let final = ramp_end + 200u
  tran 20n $&final 0 200n uic

  let worst = 2
  foreach branch vmea vmcmp vmvco
    let at_sample = -1
    let at_late = -1
    let at_final = -1
    meas tran at_sample find {$branch}#branch at=$&sample
    meas tran at_late find {$branch}#branch at=$&late
    meas tran at_final find {$branch}#branch at=$&final
    if at_final < 0.1u or abs(at_late/at_final - 1) > 2m
      echo "$branch current not settled: $&at_late A then $&at_final A"
      quit 1
    end
    let ratio = at_sample/at_final
    echo "ramp $ramp_time, $branch: $&at_final A final, ratio $&ratio"
    if ratio < worst
      let worst = ratio
    end
  end
  echo "start_ratio = $&worst"
end
.endc
.end
