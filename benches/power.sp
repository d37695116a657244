sar_adc power at 5 MS/s with the gate-level logic

.include build/logic/stdcells.spice
.include build/logic/sar_logic_gates.spice
.include cells/ref_buffer.spice
.include cells/sar_adc.spice

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* clocks with 100 ps edges from 50 ohm, CLKS rising with a falling CLKB edge
vclkb clkb_source 0 pulse(0 {vdd} 8.3333n 100p 100p 8.2333n 16.6667n)
rclkb clkb_source clkb 50
vclks clks_source 0 pulse(0 {vdd} 66.6667n 100p 100p 99.9n 200n)
rclks clks_source clks 50
xwclkb clkb 0 cparasitic c=10f
xwclks clks 0 cparasitic c=10f

* reset held through the operating point, one frame of start, then three measured frames
vpd pd_source 0 0
rpd pd_source pd 1k
vreset reset_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rreset reset_source reset 1k

* reference and a different input in every frame, 1 kohm per side
vrefin refin_source 0 0.6
rrefin refin_source vrefin 1k
vinp inp_source 0 pwl(0 0.909375 275n 0.909375 276n 0.753125 475n 0.753125 476n 0.971875)
rinp inp_source vinp 1k
vinn inn_source 0 pwl(0 0.690625 275n 0.690625 276n 0.846875 475n 0.846875 476n 0.628125)
rinn inn_source vinn 1k

xadc vinp vinn vrefin clks clkb pd reset d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ready vdd vdda 0 sar_adc

* the top plates have no DC path while the switches are open, so the operating point takes them
* from the last sample
.ic v(xadc.topp)=0.8 v(xadc.topn)=0.8

* output pins
xcd9 d9 0 cparasitic c=5f
xcd8 d8 0 cparasitic c=5f
xcd7 d7 0 cparasitic c=5f
xcd6 d6 0 cparasitic c=5f
xcd5 d5 0 cparasitic c=5f
xcd4 d4 0 cparasitic c=5f
xcd3 d3 0 cparasitic c=5f
xcd2 d2 0 cparasitic c=5f
xcd1 d1 0 cparasitic c=5f
xcd0 d0 0 cparasitic c=5f
xcready ready 0 cparasitic c=5f

* KLU solves the whole macro's matrix about 8% faster than the default solver. The run keeps the
* sign-off reltol of 1e-4: under 1e-3 the fast switch-gate discharge of the cdac_driver stopped it at a
* comparator decision, and a wiring change of 0.5 fF moved its codes by up to 7 LSB.
.option klu

.control
save i(vdd) i(vdda) v(vdd) v(vdda) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 0.5n 885n
meas tran core_current avg i(vdd) from=275n to=875n
meas tran analog_current avg i(vdda) from=275n to=875n
meas tran core_level find v(vdd) at=500n
meas tran analog_level find v(vdda) at=500n
let vdd_power_mw = -core_current * core_level * 1e3
let vdda_power_mw = -analog_current * analog_level * 1e3
let power_mw = vdd_power_mw + vdda_power_mw

* codes of the three measured frames, on D 8 ns after the start of the frame that follows each
* The expected code is the ideal transfer of the array's span at the typical corner (cdac_span,
* 1.043 Vpp), so the distance holds the gain and offset left by the sampling and the comparator.
let span = 1.043
let half = core_level / 2
let code_error_lsb = 0
let undecided = 0
let frame = 0
foreach read 483n 683n 883n
  if frame = 0
    let input = -0.09375
  else
    let input = 0.34375
  end
  let code = 0
  foreach bit d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
    meas tran level find v($bit) at=$read
    if abs(level - half) < 0.3 * core_level
      let undecided = undecided + 1
    end
    let code = 2 * code
    if level > half
      let code = code + 1
    end
  end
  let expected = floor(512 + input * 1024 / span)
  echo "frame $&frame: code $&code, expected $&expected"
  if abs(code - expected) > code_error_lsb
    let code_error_lsb = abs(code - expected)
  end
  let frame = frame + 1
end

print power_mw vdd_power_mw vdda_power_mw
if undecided = 0
  let power_code_error_lsb = code_error_lsb
  print power_code_error_lsb
else
  echo "$&undecided output bits neither low nor high, so no code error is printed"
end
rusage all
.endc
.end
