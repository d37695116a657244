comparator kickback through the reference path on unbalanced bottom plates
* The bottom plates hang on both cdac_drivers, fed by the reference buffer and its bias generator as
* in the macro. Groups 9 to 5 of the heavy side sit on VSS throughout and every other group on its
* reference, the state of the last decisions of a +-15/32 V input, and both inputs are sampled near
* the 0.57 V that the plates reach there. Group 4 of one side falls to VSS for decision 1, so that
* decision goes against the sampled sign, and returns before decision 2. Kickback is the largest
* differential top-plate excursion from the comparator clock's rising edge to the latch trip in
* decisions 2 and 3, for inputs of +-0.25 and +-1 LSB. Over the same windows the deck also prints the
* largest excursions of VREF1, of the top plates' common mode and of the drops across group 9's VREF1
* switch and pull-down, and the count of decisions that went against the sampled input.
.include cells/ref_buffer.spice

.param vcm=0.57 vdiff=0.9765625m heavyp=1 heavyn=0 dropp=0 dropn=0

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vdda vdda 0 {vdda}

* power-down released, references from the reference buffer
vpd pdin 0 0
rpd pdin pd 1k
xpdshift pd pdh pdhb vdd vdda 0 level_shifter cu=6u
xbias pdh iopamp ifollow biasok vdd vdda 0 bias_gen
xokload biasok 0 cparasitic c=5f
vrefin refin 0 0.6
rrefin refin vrefin 1k
xref vrefin iopamp ifollow pd pdh vref1 vref2p vref3p vref4p vref2n vref3n vref4n vdd vdda 0 ref_buffer
xwvref1 vref1 0 cparasitic c=50f

* switch controls from 200 ohm, high for VSS
vswp9 swp9in 0 {vdd*heavyp}
vswp8 swp8in 0 {vdd*heavyp}
vswp7 swp7in 0 {vdd*heavyp}
vswp6 swp6in 0 {vdd*heavyp}
vswp5 swp5in 0 {vdd*heavyp}
vswp4 swp4in 0 pwl(0 0 50.8n 0 50.9n {vdd*dropp} 67.467n {vdd*dropp} 67.567n 0)
vswn9 swn9in 0 {vdd*heavyn}
vswn8 swn8in 0 {vdd*heavyn}
vswn7 swn7in 0 {vdd*heavyn}
vswn6 swn6in 0 {vdd*heavyn}
vswn5 swn5in 0 {vdd*heavyn}
vswn4 swn4in 0 pwl(0 0 50.8n 0 50.9n {vdd*dropn} 67.467n {vdd*dropn} 67.567n 0)
rswp9 swp9in swp9 200
rswp8 swp8in swp8 200
rswp7 swp7in swp7 200
rswp6 swp6in swp6 200
rswp5 swp5in swp5 200
rswp4 swp4in swp4 200
rswn9 swn9in swn9 200
rswn8 swn8in swn8 200
rswn7 swn7in swn7 200
rswn6 swn6in swn6 200
rswn5 swn5in swn5 200
rswn4 swn4in swn4 200
rswp3 0 swp3 200
rswp2 0 swp2 200
rswp1 0 swp1 200
rswn3 0 swn3 200
rswn2 0 swn2 200
rswn1 0 swn1 200

* array and bottom-plate drivers
xarray topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 0 cdac_array
xdriverp swp9 swp8 swp7 swp6 swp5 swp4 swp3 swp2 swp1 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1
+ vref1 vref2p vref3p vref4p vdd vdda 0 cdac_driver
xdrivern swn9 swn8 swn7 swn6 swn5 swn4 swn3 swn2 swn1 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1
+ vref1 vref2n vref3n vref4n vdd vdda 0 cdac_driver

* inputs from 1 kohm
vinp sinp 0 {vcm + vdiff/2}
vinn sinn 0 {vcm - vdiff/2}
rinp sinp inp 1k
rinn sinn inn 1k

* sampling from 16.7 ns to 50 ns, the edge of the bit clock that starts decision 1
vsample samplein 0 pulse(0 {vdd} 16.667n 100p 100p 33.233n 1)
rsample samplein sample 200
xwsample sample 0 cparasitic c=8f
xswp inp topp sample pd vdd 0 bootstrap_switch
xswn inn topn sample pd vdd 0 bootstrap_switch

* bit clock, high in the first half of each 16.667 ns cycle
vclkb clkbin 0 pulse(0 {vdd} 0 100p 100p 8.233n 16.667n)
rclkb clkbin clkb 100

* clock gate as drawn in sg13g2_nor3_1: CLK is high while the bit clock and SAMPLE are both low
xgp0 gn3 clkb vddc vddc sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xgp1 gn2 sample gn3 vddc sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xgp2 clk 0 gn2 vddc sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xgn0 clk clkb 0 0 sg13_lv_nmos w=0.77u l=0.13u as=0.262p ad=0.262p ps=2.22u pd=2.22u
xgn1 clk sample 0 0 sg13_lv_nmos w=0.77u l=0.13u as=0.262p ad=0.262p ps=2.22u pd=2.22u
xgn2 clk 0 0 0 sg13_lv_nmos w=0.77u l=0.13u as=0.262p ad=0.262p ps=2.22u pd=2.22u
xwclk clk 0 cparasitic c=5f

xdut topp topn clk outp outn vdd 0 comparator

* the top plates have no DC path before the first sample, so the operating point takes a level for them
.ic v(topp)=0.57 v(topn)=0.57

* register inputs
xlpn yp outp 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xlpp yp outp vddc vddc sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xlnn yn outn 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xlnp yn outn vddc vddc sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u

.option method=gear

.control
let lsb = 0.9765625m
let kick_worst = 0
let vref_worst = 0
let cm_worst = 0
let switch_worst = 0
let pull_worst = 0
let wrong = 0

* each heavy side takes inputs of both signs and sizes, 4 runs in all
foreach heavy 1 -1
  foreach size 0.244140625m -0.9765625m
    let diffv = $heavy * $size
    set diff = "$&diffv"
    if $heavy > 0
      alterparam heavyp = 1
      alterparam heavyn = 0
    else
      alterparam heavyp = 0
      alterparam heavyn = 1
    end
    * decision 1 goes against the sampled sign, decision 3 follows decision 2
    if $diff > 0
      alterparam dropp = 1
      alterparam dropn = 0
      let sign = 1
    else
      alterparam dropp = 0
      alterparam dropn = 1
      let sign = -1
    end
    alterparam vdiff = $diff
    reset
    save v(topp) v(topn) v(clk) v(xdut.lp) v(xdut.ln) v(vdd) v(vref1) v(bp9) v(bn9)
    tran 0.1n 96n

    let vd = v(topp) - v(topn)
    let vc = (v(topp) + v(topn))/2
    let latch = v(xdut.lp) + v(xdut.ln)
    let half = v(vdd)[0]/2

    * group 9 of the light side on VREF1 and of the heavy side on VSS
    if $heavy > 0
      let onref = v(bn9) - v(vref1)
      let onvss = v(bp9)
    else
      let onref = v(bp9) - v(vref1)
      let onvss = v(bn9)
    end

    meas tran vref1_quiet find v(vref1) at=50n
    if vref1_quiet < 0.5 or vref1_quiet > 0.7
      echo "heavy $heavy diff $diff: VREF1 at $&vref1_quiet V, the reference buffer did not start"
      quit 1
    end

    meas tran clk1 when v(clk)=$&half rise=1 td=51n
    meas tran trip1 when latch=$&half rise=1 td=$&clk1
    let settled = trip1 + 1n
    meas tran lp1 find v(xdut.lp) at=$&settled
    meas tran ln1 find v(xdut.ln) at=$&settled
    if (lp1 - ln1) * sign > 0
      echo "heavy $heavy diff $diff: decision 1 did not take the dropped group's sign"
      quit 1
    end

    * excursions from the clock edge to the latch trip, decisions 2 and 3
    let kick = 0
    let vrefkick = 0
    let cmkick = 0
    let switchkick = 0
    let pullkick = 0
    let against = 0
    let k = 2
    while k < 4
      meas tran clkk when v(clk)=$&half rise=$&k td=51n
      meas tran tripk when latch=$&half rise=1 td=$&clkk
      meas tran vdstart find vd at=$&clkk
      meas tran vcstart find vc at=$&clkk
      meas tran vrstart find v(vref1) at=$&clkk
      meas tran swstart find onref at=$&clkk
      meas tran pdstart find onvss at=$&clkk
      let excursion = abs(vd - vdstart)
      let cmexcursion = abs(vc - vcstart)
      let vrexcursion = abs(v(vref1) - vrstart)
      let swexcursion = abs(onref - swstart)
      let pdexcursion = abs(onvss - pdstart)
      meas tran peak max excursion from=$&clkk to=$&tripk
      meas tran cmpeak max cmexcursion from=$&clkk to=$&tripk
      meas tran vrpeak max vrexcursion from=$&clkk to=$&tripk
      meas tran swpeak max swexcursion from=$&clkk to=$&tripk
      meas tran pdpeak max pdexcursion from=$&clkk to=$&tripk
      let decided = tripk + 1n
      meas tran lpk find v(xdut.lp) at=$&decided
      meas tran lnk find v(xdut.ln) at=$&decided
      if (lpk - lnk) * sign < 0
        let against = against + 1
      end
      if peak/lsb > kick
        let kick = peak/lsb
      end
      if vrpeak > vrefkick
        let vrefkick = vrpeak
      end
      if cmpeak > cmkick
        let cmkick = cmpeak
      end
      if swpeak > switchkick
        let switchkick = swpeak
      end
      if pdpeak > pullkick
        let pullkick = pdpeak
      end
      let k = k + 1
    end
    echo "heavy $heavy diff $diff: kickback $&kick LSB, VREF1 $&vrefkick V, decisions against the input $&against"
    set kv = "$&kick"
    set rv = "$&vrefkick"
    set cv = "$&cmkick"
    set sv = "$&switchkick"
    set pv = "$&pullkick"
    set av = "$&against"
    setplot const
    if $kv > kick_worst
      let kick_worst = $kv
    end
    if $rv > vref_worst
      let vref_worst = $rv
    end
    if $cv > cm_worst
      let cm_worst = $cv
    end
    if $sv > switch_worst
      let switch_worst = $sv
    end
    if $pv > pull_worst
      let pull_worst = $pv
    end
    let wrong = wrong + $av
    destroy all
  end
end

let kickback_reference_lsb = kick_worst
let kick_vref1_mv = vref_worst*1e3
let kick_common_mode_mv = cm_worst*1e3
let kick_switch_mv = switch_worst*1e3
let kick_pulldown_mv = pull_worst*1e3
let kick_wrong_decisions = wrong
print kickback_reference_lsb kick_vref1_mv kick_common_mode_mv kick_switch_mv kick_pulldown_mv kick_wrong_decisions
rusage all
.endc

.end
