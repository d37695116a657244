comparator kickback on the sampled top plates, with ideal references and through the reference path
* The input is sampled and the comparator then decides several times with the top plates floating.
* Decision 1 sees a dropped group of known side, so it takes a known sign, and the group returns
* before decision 2, which sees the sampled input again. Kickback is the largest differential
* top-plate excursion from the comparator clock's rising edge to the latch trip in decisions 2 and 3,
* for inputs of +-0.25 and +-1 LSB. The latch has tripped where lp and ln are VDD/2 apart; where
* lp+ln crosses VDD/2 both are still near 0.3 V and equal, and the preamplifier still integrates.
*
* Part 1 (path=0) holds the bottom plates on ideal references through 50 ohm, at 0.8 and 0.5 V common
* mode, after a decision 1 of each sign; group 7 drops. The step of the floating plates between
* decisions 2, 3 and 4, with the comparator back in reset, is hold leakage and is printed apart as
* hold_step_lsb, with the +-0.5 V inputs that leak most.
*
* Part 2 (path=1) hangs the bottom plates on both cdac_drivers, fed by the reference buffer and its
* bias generator as in the macro. Groups 9 to 5 of the heavy side sit on VSS and every other group on
* its reference, the state of the last decisions of a +-15/32 V input, and the inputs are sampled
* near the 0.57 V that the plates reach there. Group 4 drops on the side that sends decision 1 against
* the sampled sign. The four cases run as frames of one transient, since the operating point of the
* reference buffer costs as much as a frame. Over the same windows this part also prints the largest
* excursions of VREF1, of the plates' common mode and of the drops across group 9's VREF1 switch and
* pull-down, and counts the decisions that went against the sampled input and the frames whose
* decision 1 kept the sampled sign in spite of the dropped group.
*
* kickback_lsb is the worse of the two parts, since the plates in the macro see the reference path.
* Run with -D ideal_only, the deck stops after part 1.
.include cells/ref_buffer.spice

.param path=0 vcm=0.8 vdiff=0.9765625m dropp=0 dropn=0

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* comparator and array, common to both parts
xdut topp topn clk tailen outp outn vdd 0 comparator
* The tail enable rises 0.7 ns after SAMPLE falls, near the earliest edge of the macro's inverter and
* two delay cells (0.62 ns at ff_hot), and falls as SAMPLE rises, from 200 ohm as the other controls.
* It is low at time zero, as it is in the macro while the inputs are sampled, so that the operating
* point has the tail off. With the kit's cells themselves in the deck, the operating point of the
* reference path did not converge (gmin and source stepping failed); that was before the shunt below
* and has not been tried with it.
rtailen tailenin tailen 200
xarray topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 0 cdac_array

* inputs from 1 kohm
rinp sinp inp 1k
rinn sinn inn 1k

rsample samplein sample 200
xswp inp topp sample pd vdd 0 bootstrap_switch
xswn inn topn sample pd vdd 0 bootstrap_switch

* bit clock, high in the first half of each 16.667 ns cycle; it is high at time zero, so that the
* comparator is in reset in the operating point, as it is in the macro while the inputs are sampled
vclkb clkbin 0 pulse({vdd} 0 8.333n 100p 100p 8.233n 16.667n)
rclkb clkbin clkb 100

* clock gate as drawn in sg13g2_nor3_1: CLK is high while the bit clock and SAMPLE are both low
xgp0 gn3 clkb vddc vddc sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xgp1 gn2 sample gn3 vddc sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xgp2 clk 0 gn2 vddc sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xgn0 clk clkb 0 0 sg13_lv_nmos w=0.77u l=0.13u as=0.262p ad=0.262p ps=2.22u pd=2.22u
xgn1 clk sample 0 0 sg13_lv_nmos w=0.77u l=0.13u as=0.262p ad=0.262p ps=2.22u pd=2.22u
xgn2 clk 0 0 0 sg13_lv_nmos w=0.77u l=0.13u as=0.262p ad=0.262p ps=2.22u pd=2.22u

* register inputs
xlpn yp outp 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xlpp yp outp vddc vddc sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xlnn yn outn 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xlnp yn outn vddc vddc sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u

.if (path == 0)

vinp sinp 0 {vcm + vdiff/2}
vinn sinn 0 {vcm - vdiff/2}

* sampling for one cycle, up to the edge of the bit clock that starts decision 1
vsample samplein 0 pulse(0 {vdd} 0 100p 100p 16.567n 1)
vtailen tailenin 0 pwl(0 0 17.367n 0 17.467n {vdd})

vpd pdin 0 0
rpd pdin pd 200

* references, full on groups 9 to 4, half, quarter and eighth on 3, 2 and 1; group 7 of the side
* set by dropp or dropn falls to VSS for decision 1 and returns before decision 2
vref1 ref1 0 0.6
vref2 ref2 0 0.3
vref3 ref3 0 0.15
vref4 ref4 0 0.075
rbp9 ref1 bp9 50
rbp8 ref1 bp8 50
vgp7 gp7 0 pwl(0 0.6 17.667n 0.6 17.767n {0.6 - 0.6*dropp} 33.667n {0.6 - 0.6*dropp} 33.767n 0.6)
rbp7 gp7 bp7 50
rbp6 ref1 bp6 50
rbp5 ref1 bp5 50
rbp4 ref1 bp4 50
rbp3 ref2 bp3 50
rbp2 ref3 bp2 50
rbp1 ref4 bp1 50
rbn9 ref1 bn9 50
rbn8 ref1 bn8 50
vgn7 gn7 0 pwl(0 0.6 17.667n 0.6 17.767n {0.6 - 0.6*dropn} 33.667n {0.6 - 0.6*dropn} 33.767n 0.6)
rbn7 gn7 bn7 50
rbn6 ref1 bn6 50
rbn5 ref1 bn5 50
rbn4 ref1 bn4 50
rbn3 ref2 bn3 50
rbn2 ref3 bn2 50
rbn1 ref4 bn1 50

* the top plates have no DC path before the first sample, so the operating point takes a level for them
.ic v(topp)=0.8 v(topn)=0.8

.else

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

* four frames of four cycles: sampling, decision 1 against the sampled sign with group 4 dropped,
* decisions 2 and 3; frames 0 and 1 have side P heavy, frames 2 and 3 side N, and the inputs are
* +0.25, -1, -0.25 and +1 LSB
.param lsb=0.9765625m d0={0.25*lsb} d1={-lsb} d2={-0.25*lsb} d3={lsb}
vinp sinp 0 pwl(0 {vcm + d0/2} 66.667n {vcm + d0/2} 66.767n {vcm + d1/2} 133.333n {vcm + d1/2}
+ 133.433n {vcm + d2/2} 200n {vcm + d2/2} 200.1n {vcm + d3/2})
vinn sinn 0 pwl(0 {vcm - d0/2} 66.667n {vcm - d0/2} 66.767n {vcm - d1/2} 133.333n {vcm - d1/2}
+ 133.433n {vcm - d2/2} 200n {vcm - d2/2} 200.1n {vcm - d3/2})
vsample samplein 0 pulse(0 {vdd} 0 100p 100p 16.567n 66.667n)
vtailen tailenin 0 pulse(0 {vdd} 17.367n 100p 100p 49.2n 66.667n)

* switch controls from 200 ohm, high for VSS; the heavy side changes once decision 3 of frame 1
* has been taken
vswp9 swp9in 0 pwl(0 {vdd} 131.333n {vdd} 131.433n 0)
vswp8 swp8in 0 pwl(0 {vdd} 131.333n {vdd} 131.433n 0)
vswp7 swp7in 0 pwl(0 {vdd} 131.333n {vdd} 131.433n 0)
vswp6 swp6in 0 pwl(0 {vdd} 131.333n {vdd} 131.433n 0)
vswp5 swp5in 0 pwl(0 {vdd} 131.333n {vdd} 131.433n 0)
vswp4 swp4in 0 pwl(0 0 17.467n 0 17.567n {vdd} 34.133n {vdd} 34.233n 0
+ 217.467n 0 217.567n {vdd} 234.133n {vdd} 234.233n 0)
vswn9 swn9in 0 pwl(0 0 131.333n 0 131.433n {vdd})
vswn8 swn8in 0 pwl(0 0 131.333n 0 131.433n {vdd})
vswn7 swn7in 0 pwl(0 0 131.333n 0 131.433n {vdd})
vswn6 swn6in 0 pwl(0 0 131.333n 0 131.433n {vdd})
vswn5 swn5in 0 pwl(0 0 131.333n 0 131.433n {vdd})
vswn4 swn4in 0 pwl(0 0 84.133n 0 84.233n {vdd} 100.8n {vdd} 100.9n 0
+ 150.8n 0 150.9n {vdd} 167.467n {vdd} 167.567n 0)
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

xdriverp swp9 swp8 swp7 swp6 swp5 swp4 swp3 swp2 swp1 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1
+ vref1 vref2p vref3p vref4p vdd vdda 0 cdac_driver
xdrivern swn9 swn8 swn7 swn6 swn5 swn4 swn3 swn2 swn1 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1
+ vref1 vref2n vref3n vref4n vdd vdda 0 cdac_driver

* wiring of SAMPLE and CLK in the macro
xwsample sample 0 cparasitic c=8f
xwclk clk 0 cparasitic c=5f

.ic v(topp)=0.57 v(topn)=0.57

.endif

.option method=gear
* A 1 Tohm shunt on every node lets the operating point of the reference path converge by gmin
* stepping in every mismatch sample; without it, some samples stopped at the first time point on the
* deep-n-well diode of the P sampling switch's isolation box. It moves a floating top plate by less
* than 0.0001 LSB over a frame.
.option rshunt=1e12

.control
let lsb = 0.9765625m

* part 1, ideal references
let kick_worst = 0
let step_worst = 0

foreach cm 0.8 0.5
  foreach diff 0.244140625m -0.244140625m 0.9765625m -0.9765625m 0.5 -0.5
    foreach previous 1 -1
      * the large inputs decide alike after either group, so they run once
      if abs($diff) < 2m or $previous > 0
        alterparam path = 0
        alterparam vcm = $cm
        alterparam vdiff = $diff
        if $previous > 0
          alterparam dropp = 0
          alterparam dropn = 1
        else
          alterparam dropp = 1
          alterparam dropn = 0
        end
        reset
        save v(topp) v(topn) v(clk) v(xdut.lp) v(xdut.ln) v(vdd)
        let reached = 0
        tran 50p 77n
        let reached = time[length(time) - 1]
        if reached < 76.9n
          echo "error: cm $cm diff $diff: the transient stopped at $&reached s"
          quit 1
        end

        let vd = v(topp) - v(topn)
        let split = abs(v(xdut.lp) - v(xdut.ln))
        let half = v(vdd)[0]/2

        * decision 1 after SAMPLE falls is the previous one, which must take the sign of the dropped group
        meas tran clk1 when v(clk)=$&half rise=1 td=17.667n
        meas tran trip1 when split=$&half rise=1 td=$&clk1
        let settled = trip1 + 1n
        meas tran lp1 find v(xdut.lp) at=$&settled
        meas tran ln1 find v(xdut.ln) at=$&settled
        if abs($diff) < 2m and (lp1 - ln1) * $previous < 0
          echo "cm $cm diff $diff: decision 1 did not follow the previous sign $previous"
          quit 1
        end

        * excursion from the clock edge to the latch trip, decisions 2 and 3
        let kick = 0
        let hold = 0
        let k = 2
        while k < 5
          meas tran clkk when v(clk)=$&half rise=$&k td=17.667n
          meas tran vdstart find vd at=$&clkk
          let before = clkk - 0.3n
          meas tran vdbefore find vd at=$&before
          if k > 2
            let change = abs(vdbefore - vdlast)/lsb
            if change > hold
              let hold = change
            end
          end
          if k < 4
            meas tran tripk when split=$&half rise=1 td=$&clkk
            let excursion = abs(vd - vdstart)
            meas tran peak max excursion from=$&clkk to=$&tripk
            if peak/lsb > kick
              let kick = peak/lsb
            end
          end
          let vdlast = vdbefore
          let k = k + 1
        end
        if abs($diff) < 2m
          echo "cm $cm diff $diff previous $previous: kickback $&kick LSB, hold step $&hold LSB"
        else
          echo "cm $cm diff $diff previous $previous: hold step $&hold LSB"
        end
        set kv = "$&kick"
        set hv = "$&hold"
        setplot const
        if abs($diff) < 2m and $kv > kick_worst
          let kick_worst = $kv
        end
        if $hv > step_worst
          let step_worst = $hv
        end
        destroy all
      end
    end
  end
end

let kickback_ideal_lsb = kick_worst
let hold_step_lsb = step_worst
print kickback_ideal_lsb hold_step_lsb

if $?ideal_only
  quit 0
end

* part 2, reference path
let kick_worst = 0
let vref_worst = 0
let cm_worst = 0
let switch_worst = 0
let pull_worst = 0
let wrong = 0
let first_kept = 0

alterparam path = 1
alterparam vcm = 0.57
reset
save v(topp) v(topn) v(clk) v(xdut.lp) v(xdut.ln) v(vdd) v(vref1) v(bp9) v(bn9)
let reached = 0
tran 0.1n 267n
let reached = time[length(time) - 1]
if reached < 266.9n
  echo "error: the reference-path transient stopped at $&reached s"
  quit 1
end

let vd = v(topp) - v(topn)
let vc = (v(topp) + v(topn))/2
let split = abs(v(xdut.lp) - v(xdut.ln))
let half = v(vdd)[0]/2

meas tran vref1_quiet find v(vref1) at=16.667n
if vref1_quiet < 0.5 or vref1_quiet > 0.7
  echo "VREF1 at $&vref1_quiet V, the reference buffer did not start"
  quit 1
end

* frames: heavy side, input in LSB
let heavies = vector(4)
let heavies[0] = 1
let heavies[1] = 1
let heavies[2] = -1
let heavies[3] = -1
let sizes = vector(4)
let sizes[0] = 0.25
let sizes[1] = -1
let sizes[2] = -0.25
let sizes[3] = 1

let f = 0
while f < 4
  let heavy = heavies[f]
  let sign = 1
  if sizes[f] < 0
    let sign = -1
  end
  let diff = sizes[f]*lsb
  let from = f*66.667n + 17.667n

  * group 9 of the light side on VREF1 and of the heavy side on VSS
  if heavy > 0
    let onref = v(bn9) - v(vref1)
    let onvss = v(bp9)
  else
    let onref = v(bp9) - v(vref1)
    let onvss = v(bn9)
  end

  * decision 1 goes against the sampled sign, decision 3 follows decision 2
  meas tran clk1 when v(clk)=$&half rise=1 td=$&from
  meas tran trip1 when split=$&half rise=1 td=$&clk1
  let settled = trip1 + 1n
  meas tran lp1 find v(xdut.lp) at=$&settled
  meas tran ln1 find v(xdut.ln) at=$&settled
  * a mismatch sample's offset can outweigh the 8 LSB of group 4, so such a frame is counted, not refused
  if (lp1 - ln1) * sign > 0
    echo "heavy $&heavy diff $&diff: decision 1 did not take the dropped group's sign"
    let first_kept = first_kept + 1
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
    meas tran clkk when v(clk)=$&half rise=$&k td=$&from
    meas tran tripk when split=$&half rise=1 td=$&clkk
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
  echo "heavy $&heavy diff $&diff: kickback $&kick LSB, VREF1 $&vrefkick V, decisions against the input $&against"
  if kick > kick_worst
    let kick_worst = kick
  end
  if vrefkick > vref_worst
    let vref_worst = vrefkick
  end
  if cmkick > cm_worst
    let cm_worst = cmkick
  end
  if switchkick > switch_worst
    let switch_worst = switchkick
  end
  if pullkick > pull_worst
    let pull_worst = pullkick
  end
  let wrong = wrong + against
  let f = f + 1
end
setplot const

let kickback_reference_lsb = kick_worst
let kick_vref1_mv = vref_worst*1e3
let kick_common_mode_mv = cm_worst*1e3
let kick_switch_mv = switch_worst*1e3
let kick_pulldown_mv = pull_worst*1e3
let kick_wrong_decisions = wrong
let kick_first_kept_sign = first_kept
print kickback_reference_lsb kick_vref1_mv kick_common_mode_mv kick_switch_mv kick_pulldown_mv kick_wrong_decisions
print kick_first_kept_sign

let kickback_lsb = kickback_ideal_lsb
if kickback_reference_lsb > kickback_lsb
  let kickback_lsb = kickback_reference_lsb
end
print kickback_lsb
rusage all
.endc

.end
