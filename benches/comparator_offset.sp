comparator offset by threshold search
* Each step evaluates once from reset and bisects the input difference on the decision. The sample's
* mismatch stays fixed across alterparam and reset, so the search converges on this sample's threshold.
* The search runs at 0.8 V common mode, where a conversion starts, and at 0.5 V, near which its last
* decisions fall. The threshold of larger magnitude is printed, with its sign.

.param vcm=0.8 vdiff=0

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* clock gate as drawn in sg13g2_nor3_1, two inputs low; one evaluation from 4 ns to 12 ns
vclkb clkbin 0 pulse({vdd} 0 4n 100p 100p 8n 20n)
rclkb clkbin clkb 100
xgp0 gn3 clkb vddc vddc sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xgp1 gn2 0 gn3 vddc sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xgp2 clk 0 gn2 vddc sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xgn0 clk clkb 0 0 sg13_lv_nmos w=0.77u l=0.13u as=0.262p ad=0.262p ps=2.22u pd=2.22u
xgn1 clk 0 0 0 sg13_lv_nmos w=0.77u l=0.13u as=0.262p ad=0.262p ps=2.22u pd=2.22u
xgn2 clk 0 0 0 sg13_lv_nmos w=0.77u l=0.13u as=0.262p ad=0.262p ps=2.22u pd=2.22u

* inputs from 1 kohm
vp sp 0 {vcm + vdiff/2}
vn sn 0 {vcm - vdiff/2}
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
let worst = 0
save v(outp) v(outn)

foreach cm 0.8 0.5
  alterparam vcm = $cm

  * bisection over +-20 mV, 12 steps to 10 uV
  let low = -20m
  let high = 20m
  let step = 0
  while step < 12
    let middle = (low + high)/2
    alterparam vdiff = $&middle
    reset
    tran 20p 11.5n
    meas tran dp find v(outp) at=11.5n
    meas tran dn find v(outn) at=11.5n
    if dp > dn
      let high = middle
    else
      let low = middle
    end
    destroy
    let step = step + 1
  end

  let threshold = (low + high)/2
  let threshold_mv = 1e3*threshold
  echo "cm $cm: threshold $&threshold_mv mV"
  if abs(threshold) > 19.9m
    echo "error: cm $cm threshold outside the search window"
    quit 1
  end
  if abs(threshold) > abs(worst)
    let worst = threshold
  end
end

let offset_mv = 1e3*worst
print offset_mv
rusage all
.endc

.end
