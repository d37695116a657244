reference buffer wake-up, dc accuracy and recovery from array charge
.option method=gear
.include cells/ref_buffer.spice

vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* power-down released at 0.1 us
vpd pdsrc 0 pwl(0 {vdd} 0.1u {vdd} 0.1001u 0)
rpd pdsrc pd 1k
vpdh pdhsrc 0 pwl(0 {vdda} 0.1u {vdda} 0.1001u 0)
rpdh pdhsrc pdh 1k
vrefin refsrc 0 0.6
rrefin refsrc vrefin 1k

xbias pdh iopamp ifollow biasok vdd vdda 0 bias_gen
xref vrefin iopamp ifollow pd pdh vref1 vref2p vref3p vref4p vref2n vref3n vref4n vdd vdda 0 ref_buffer
xokload biasok 0 cparasitic c=5f

* array estimate: both sides' groups on vref1 behind the floating top plates
xarr vref1 0 cap_cmim w=16.3u l=16.3u
xwire vref1 0 cparasitic c=100f
* one unit on each tap
xtap2p vref2p 0 cap_cmim w=3.6u l=3.6u
xtap3p vref3p 0 cap_cmim w=3.6u l=3.6u
xtap4p vref4p 0 cap_cmim w=3.6u l=3.6u
xtap2n vref2n 0 cap_cmim w=3.6u l=3.6u
xtap3n vref3n 0 cap_cmim w=3.6u l=3.6u
xtap4n vref4n 0 cap_cmim w=3.6u l=3.6u

* switched load from 2.0 us
* A 32-unit group draws its charge as the far plate falls by an msb top-plate step (0.26 V)
* to VSS. The plate is restored one bit cycle later, so an event comes every 16.7 ns.
xload vref1 plate cap_cmim w=20.4u l=20.4u
xpull plate pull 0 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrestore plate restore step 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vstep step 0 0.26
vpull pullsrc 0 pulse(0 {vdd} 2.0015u 100p 100p 16.2667n 33.3333n)
rpull pullsrc pull 200
vrestore restoresrc 0 pulse({vdd} 0 2.0012u 100p 100p 16.8667n 33.3333n)
rrestore restoresrc restore 200

.control
save v(vref1) v(vref2p) v(vref4n) v(vrefin) i(vdd) i(vdda)
tran 0.5n 2.4u

* quiet operating point
meas tran quiet avg v(vref1) from=1.95u to=2.0u
meas tran input avg v(vrefin) from=1.95u to=2.0u
meas tran half avg v(vref2p) from=1.95u to=2.0u
meas tran eighth avg v(vref4n) from=1.95u to=2.0u
meas tran ivdd avg i(vdd) from=1.9u to=2.0u
meas tran ivdda avg i(vdda) from=1.9u to=2.0u
meas tran pdvdd avg i(vdd) from=0.02u to=0.09u
meas tran pdvdda avg i(vdda) from=0.02u to=0.09u

* wake-up to 0.05 %
let wake_error = abs(v(vref1) - quiet)
meas tran awake when wake_error=3e-4 cross=last from=0.1u to=1.95u

* recovery after the first pull and after pulls in steady state
let settle_worst = 0
let pull_worst = 0
let restore_worst = 0
foreach k 0 1 9 10
  let event = 2.0015e-6 + $k*33.3333e-9
  let before = event - 0.3e-9
  let check = event + 6.5e-9
  let back = event + 16.6667e-9
  let back_check = back + 6.5e-9
  let back_before = back - 0.3e-9
  let window = event + 16e-9
  meas tran pre_$k find v(vref1) at=$&before
  meas tran post_$k find v(vref1) at=$&check
  meas tran back_pre_$k find v(vref1) at=$&back_before
  meas tran back_post_$k find v(vref1) at=$&back_check
  let pull_error = abs(post_$k - pre_$k)
  let restore_error = abs(back_post_$k - back_pre_$k)
  let event_error = abs(v(vref1) - pre_$k)
  let settle = 1
  meas tran out_$k when event_error=0.24e-3 cross=last from=$&event to=$&window
  meas tran end_$k find event_error at=$&window
  let settle = out_$k - event
  if (end_$k > 0.24e-3)
    let settle = window - event
  end
  if (pull_error > pull_worst)
    let pull_worst = pull_error
  end
  if (restore_error > restore_worst)
    let restore_worst = restore_error
  end
  if (settle > settle_worst)
    let settle_worst = settle
  end
end
meas tran dip min v(vref1) from=2.0u to=2.4u

let vref1_error_mv = (quiet - input)*1e3
let tap_error_mv = (half - quiet/2)*1e3
if (abs(eighth - quiet/8) > abs(half - quiet/2))
  let tap_error_mv = (eighth - quiet/8)*1e3
end
let wake_settle_us = (awake - 0.1e-6)*1e6
let recovery_mv = pull_worst*1e3
let restore_recovery_mv = restore_worst*1e3
let settle_ns = settle_worst*1e9
let dip_mv = (quiet - dip)*1e3
let iddq_vdd_ua = -ivdd*1e6
let iddq_vdda_ua = -ivdda*1e6
let pd_vdd_ua = -pdvdd*1e6
let pd_vdda_ua = -pdvdda*1e6
print vref1_error_mv tap_error_mv wake_settle_us recovery_mv settle_ns restore_recovery_mv dip_mv
print iddq_vdd_ua iddq_vdda_ua pd_vdd_ua pd_vdda_ua
rusage all
.endc
.end
