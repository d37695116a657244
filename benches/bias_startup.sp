bias generator start-up from zero current and after a power-down pulse
.option method=gear

vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* power-down released at 0.2 us, pulsed again from 2.5 to 2.8 us
vpd pdsrc 0 pwl(0 {vdd} 0.2u {vdd} 0.2001u 0 2.5u 0 2.5001u {vdd} 2.8u {vdd} 2.8001u 0)
rpd pdsrc pd 1k
* PDH from the level shifter, as in the macro
xshift pd pdh pdhb vdd vdda 0 level_shifter cu=6u
vrefin refsrc 0 0.6
rrefin refsrc vrefin 1k

* bias generator with its own loads, currents sensed on the way
xbias pdh iopamp_b ifollow_b biasok vdd vdda 0 bias_gen
vsop iopamp iopamp_b 0
vsfo ifollow_b ifollow 0
xamp vrefin fb gate iopamp pdh vdda 0 ref_opamp
xfol gate fb vref1 ifollow pd pdh vdd 0 ref_follower
xdivp vref1 vref2p vref3p vref4p 0 ref_divider
xdivn vref1 vref2n vref3n vref4n 0 ref_divider
xokload biasok 0 cparasitic c=5f
.csparam pdh_half={vdda/2}
.csparam ok_half={vdd/2}

.control
save i(vsop) i(vsfo) v(biasok) v(pdh)
tran 1n 5u

* currents in from the op-amp and out to the followers
let iop = i(vsop)
let ifo = i(vsfo)
meas tran iop_first find iop at=2.4u
meas tran ifo_first find ifo at=2.4u
meas tran iop_final find iop at=4.9u
meas tran ifo_final find ifo at=4.9u

* both currents within 5 % of their settled values
meas tran pdh_fall1 when v(pdh)=$&pdh_half fall=1
meas tran pdh_fall2 when v(pdh)=$&pdh_half fall=2
if (iop_first > 1u & ifo_first > 2u & iop_final > 1u & ifo_final > 2u)
  let err_first = abs(iop/iop_first - 1) + abs(ifo/ifo_first - 1)
  let err_pulse = abs(iop/iop_final - 1) + abs(ifo/ifo_final - 1)
  meas tran settle1 when err_first=0.05 cross=last from=0.2u to=2.4u
  meas tran settle2 when err_pulse=0.05 cross=last from=2.8u to=4.9u
  let first_start_us = (settle1 - pdh_fall1)*1e6
  let pulse_start_us = (settle2 - pdh_fall2)*1e6
  let start_us = first_start_us
  if (pulse_start_us > start_us)
    let start_us = pulse_start_us
  end
  let iopamp_ua = iop_final*1e6
  let ifollow_ua = ifo_final*1e6
  print start_us first_start_us pulse_start_us
  print iopamp_ua ifollow_ua

  * bias-good flag
  meas tran ok1 when v(biasok)=$&ok_half rise=1
  meas tran ok2 when v(biasok)=$&ok_half rise=2
  let biasok_us = (ok1 - pdh_fall1)*1e6
  if ((ok2 - pdh_fall2)*1e6 > biasok_us)
    let biasok_us = (ok2 - pdh_fall2)*1e6
  end
  print biasok_us

  * current error at each rise of the flag, on the same measure as start_us
  meas tran err_ok1 find err_first at=$&ok1
  meas tran err_ok2 find err_pulse at=$&ok2
  let biasok_error = err_ok1
  if (err_ok2 > biasok_error)
    let biasok_error = err_ok2
  end
  print biasok_error
else
  * no start within the run: the whole run after PDH falls is printed, a lower bound of the start time
  echo bias current did not start
  let start_us = 5 - pdh_fall1*1e6
  print start_us
end

rusage all
.endc
.end
