comparator decision time for a 0.25 LSB input
* A first evaluation of -50 mV sets the hold latch against the decision that is timed, so the outputs
* must cross over. The input steps to the 0.25 LSB test value during the reset, and the second
* evaluation is timed from CLK rising through half VDD to OUTP and OUTN being half VDD apart. Both
* signs are run and the slower is printed.

.param vcm=0.5 vprev=0 vtest=0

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
save v(clk) v(outp) v(outn) v(vdd)

foreach sign 1 -1
  let previous = -50m*$sign
  let test = 0.25*lsb*$sign
  alterparam vprev = $&previous
  alterparam vtest = $&test
  reset
  tran 20p 26n
  let half = v(vdd)[0]/2
  let apart = $sign*(v(outp) - v(outn))
  meas tran tclk when v(clk)=half rise=2
  meas tran tout when apart=half rise=1 from=17n
  let delay = 1e9*(tout - tclk)
  echo "sign $sign: $&delay ns"
  set delayval = "$&delay"
  destroy
  if $delayval > worst
    let worst = $delayval
  end
end

let decision_ns = worst
print decision_ns
rusage all
.endc

.end
