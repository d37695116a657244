reference loop gain, broken at the op-amp's inverting input
.option method=gear sparse

vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* reference input and power-down, both from real source impedances
vrefin refsrc 0 0.6
rrefin refsrc vrefin 1k
vpd pdsrc 0 0
rpd pdsrc pd 1k
vpdh pdhsrc 0 0
rpdh pdhsrc pdh 1k

xbias pdh iopamp ifollow biasok vdd vdda 0 bias_gen
xamp vrefin inn gate iopamp pdh vdda 0 ref_opamp
xfol gate fb vref1 ifollow pd pdh vdd 0 ref_follower

* both dividers and the arrays behind their switches on vref1
xdivp vref1 vref2p vref3p vref4p 0 ref_divider
xdivn vref1 vref2n vref3n vref4n 0 ref_divider
xarr vref1 0 cap_cmim w=16.3u l=16.3u
xwire vref1 0 cparasitic c=100f

* closed copy for noise and output impedance
vrefinc refsrcc 0 dc 0.6 ac 1
rrefinc refsrcc vrefinc 1k
xbiasc pdh iopampc ifollowc biasokc vdd vdda 0 bias_gen
xampc vrefinc fbc gatec iopampc pdh vdda 0 ref_opamp
xfolc gatec fbc vref1c ifollowc pd pdh vdd 0 ref_follower
xdivpc vref1c vref2pc vref3pc vref4pc 0 ref_divider
xdivnc vref1c vref2nc vref3nc vref4nc 0 ref_divider
xarrc vref1c 0 cap_cmim w=16.3u l=16.3u
xwirec vref1c 0 cparasitic c=100f
iprobe 0 vref1c dc 0 ac 1

* loop break: closed at dc, open above a millihertz
lbreak fb inn 1e6
cbreak inn inject 1e3
vinject inject 0 dc 0 ac 1

.control
noise v(vref1c) vrefinc dec 20 1k 1g
let vref1_noise_uv = onoise_total*1e6
print vref1_noise_uv

save v(fb) v(inn) v(vref1c)
ac dec 40 10 1g
let loop = -v(fb)/v(inn)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac dc_gain find loop_db at=10
meas ac gbw when loop_db=0 fall=1
meas ac phase_at find loop_phase when loop_db=0 fall=1
meas ac gain_at find loop_db when loop_phase=-180 fall=1
if (gbw > 0)
  let gbw_mhz = gbw/1e6
  let phase_margin_deg = 180 + phase_at
  let dc_gain_db = dc_gain
  print dc_gain_db gbw_mhz phase_margin_deg
end

* joined followers with the array estimate
let zout = mag(v(vref1c))
meas ac zout_flat find zout at=100k
let zout_corner = zout_flat/sqrt(2)
meas ac corner when zout=$&zout_corner fall=1
let follower_rout_ohm = zout_flat
let follower_tau_ns = 1e9/(2*pi*corner)
print follower_rout_ohm follower_tau_ns

if (gain_at < 0)
  let gain_margin_db = -gain_at
  print gain_margin_db
end
rusage all
.endc
.end
