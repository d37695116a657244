comparator memory of the previous decision
* Three thresholds are found by bisection: from rest (one evaluation after the operating point), and
* on a second evaluation that follows a large decision of each sign. The input steps from the previous
* value to the test value in the middle of the reset, as the array switches in a conversion. The figure
* is the larger shift from the threshold at rest, at the worse of the two common modes. Note that the
* operating point leaves the output hold latch midway between its states, so the threshold at rest
* only means something while the hold latch is kept apart from the latch nodes.

.param vcm=0.8 vprev=0 vtest=0

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* clock gate as drawn in sg13g2_nor3_1, two inputs low; evaluations from 1 ns and from 17.67 ns
vclkb clkbin 0 pulse({vdd} 0 1n 100p 100p 8.233n 16.667n)
rclkb clkbin clkb 100
xgp0 gn3 clkb vddc vddc sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xgp1 gn2 0 gn3 vddc sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xgp2 clk 0 gn2 vddc sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xgn0 clk clkb 0 0 sg13_lv_nmos w=0.77u l=0.13u as=0.262p ad=0.262p ps=2.22u pd=2.22u
xgn1 clk 0 0 0 sg13_lv_nmos w=0.77u l=0.13u as=0.262p ad=0.262p ps=2.22u pd=2.22u
xgn2 clk 0 0 0 sg13_lv_nmos w=0.77u l=0.13u as=0.262p ad=0.262p ps=2.22u pd=2.22u

* inputs from 1 kohm, stepping from the previous to the test value at 13 ns
vp sp 0 pwl(0 {vcm + vprev/2} 13n {vcm + vprev/2} 13.1n {vcm + vtest/2})
vn sn 0 pwl(0 {vcm - vprev/2} 13n {vcm - vprev/2} 13.1n {vcm - vtest/2})
rp sp inp 1k
rn sn inn 1k

* EN high: the tail conducts as it does through a conversion
xdut inp inn clk vdd outp outn vdd 0 comparator

* register inputs
xlpn yp outp 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xlpp yp outp vddc vddc sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xlnn yn outn 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xlnp yn outn vddc vddc sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u

.option method=gear

.control
let lsb = 0.9765625m
let worst = 0
save v(outp) v(outn)

foreach cm 0.8 0.5
  alterparam vcm = $cm

  * threshold at rest, bisection over +-10 mV in 12 steps to 5 uV
  let low = -10m
  let high = 10m
  let step = 0
  while step < 12
    let middle = (low + high)/2
    alterparam vprev = $&middle
    alterparam vtest = $&middle
    reset
    tran 20p 9n
    meas tran dp find v(outp) at=9n
    meas tran dn find v(outn) at=9n
    if dp > dn
      let high = middle
    else
      let low = middle
    end
    destroy
    let step = step + 1
  end
  let rest = (low + high)/2
  set restval = "$&rest"

  * threshold after a decision of +-100 mV, bisection over +-2 mV about the rest in 10 steps to 4 uV
  foreach previous 0.1 -0.1
    alterparam vprev = $previous
    let low = rest - 2m
    let high = rest + 2m
    let step = 0
    while step < 10
      let middle = (low + high)/2
      alterparam vtest = $&middle
      reset
      tran 20p 25.5n
      meas tran dp find v(outp) at=25.5n
      meas tran dn find v(outn) at=25.5n
      if dp > dn
        let high = middle
      else
        let low = middle
      end
      destroy
      let step = step + 1
    end
    let after = (low + high)/2
    if abs(after - rest) > 1.99m
      echo "cm $cm previous $previous: threshold outside the search window"
    end
    if $previous > 0
      let after_high = after
    else
      let after_low = after
    end
  end

  let shift = max(abs(after_high - rest), abs(after_low - rest))/lsb
  let rest_mv = 1e3*rest
  let high_mv = 1e3*after_high
  let low_mv = 1e3*after_low
  echo "cm $cm: rest $&rest_mv mV, after high $&high_mv mV, after low $&low_mv mV, shift $&shift LSB"
  set shiftval = "$&shift"
  set restmv = "$&rest_mv"
  set highmv = "$&high_mv"
  set lowmv = "$&low_mv"
  setplot const
  if $shiftval > worst
    let worst = $shiftval
    let threshold_rest_mv = $restmv
    let threshold_after_high_mv = $highmv
    let threshold_after_low_mv = $lowmv
  end
end

let comparator_memory_lsb = worst
print comparator_memory_lsb threshold_rest_mv threshold_after_high_mv threshold_after_low_mv
rusage all
.endc

.end
