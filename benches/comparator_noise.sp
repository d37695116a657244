comparator input-referred noise
* Input-referred noise estimated from .noise, since a dynamic comparator has no operating point while
* it evaluates. The preamplifier is frozen at mid-integration (CLK high, fn and fp held through chokes
* halfway between VDD and their level when the latch fires), and its input-referred density is weighted
* by the integrator's sinc^2 response over the integration time Tint taken from a transient. For white
* noise that is a bandwidth of 1/(2 Tint), and the flicker part is kept. The latch's own noise, divided
* by the preamplifier's gain, is not included. Both common modes are run and the worse is printed.
* The output density is referred to the comparator's own pins, INP against INN, through the transfer
* of an .ac on the same grid. Referred to the far side of the 1 kohm sources instead, it would rise
* about fourfold by 10 GHz, because their pole with the input capacitance divides the test signal,
* while a decision sees a held top plate.

.param vcm=0.8 vmid=0.9

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* clock gate as drawn in sg13g2_nor3_1, two inputs low; CLK is high in the operating point
vclkb clkbin 0 dc 0 pulse({vdd} 0 1n 100p 100p 8.233n 16.667n)
rclkb clkbin clkb 100
xgp0 gn3 clkb vddc vddc sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xgp1 gn2 0 gn3 vddc sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xgp2 clk 0 gn2 vddc sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xgn0 clk clkb 0 0 sg13_lv_nmos w=0.77u l=0.13u as=0.262p ad=0.262p ps=2.22u pd=2.22u
xgn1 clk 0 0 0 sg13_lv_nmos w=0.77u l=0.13u as=0.262p ad=0.262p ps=2.22u pd=2.22u
xgn2 clk 0 0 0 sg13_lv_nmos w=0.77u l=0.13u as=0.262p ad=0.262p ps=2.22u pd=2.22u

* inputs from 1 kohm
* The source resistors are made noiseless because the sampled kT/C noise has its own budget line.
vcm cm 0 {vcm}
vin sp cm dc 0 ac 1
rp sp inp 1k noisy=0
rn cm inn 1k noisy=0

* EN high: the tail conducts as it does through a conversion
xdut inp inn clk vdd outp outn vdd 0 comparator

* register inputs
xlpn yp outp 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xlpp yp outp vddc vddc sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xlnn yn outn 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xlnp yn outn vddc vddc sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u

* mid-integration hold, open during the transient
vmid mid 0 {vmid}
rhn mid hn 1e15 noisy=0
rhp mid hp 1e15 noisy=0
lhn hn xdut.fn 1e9
lhp hp xdut.fp 1e9

.option method=gear

.control
set worst = 0
set done = 0
foreach cm 0.8 0.5
  alterparam vcm = $cm
  reset

  * integration time, CLK rising to the latch leaving VSS
  save v(clk) v(xdut.fn) v(xdut.lp)
  tran 5p 6n
  let vs = v(xdut.fn)[0]
  let half = vs/2
  let start = 0.1*vs
  meas tran tclk when v(clk)=half rise=1
  meas tran tlatch when v(xdut.lp)=start rise=1
  meas tran vlatch find v(xdut.fn) when v(xdut.lp)=start rise=1
  let tint = tlatch - tclk
  let hold = (vs + vlatch)/2
  set tintval = "$&tint"
  set holdval = "$&hold"

  * transfer from the pins and output density at the frozen point, on one grid
  delete all
  alter vmid dc = $holdval
  alter rhn = 1
  alter rhp = 1
  ac dec 100 1k 100g
  let gain = mag(v(xdut.fn) - v(xdut.fp))/mag(v(inp) - v(inn))
  set acplot = $curplot
  noise v(xdut.fn, xdut.fp) vin dec 100 1k 100g

  * sinc^2 weighting and trapezoidal integration on the spectrum, which is the plot before the totals
  setplot previous
  let uv = 0
  let f = frequency
  let x = pi*f*$tintval
  let s = (onoise_spectrum/{$acplot}.gain)^2 * (sin(x)/x)^2
  let n = length(f)
  let total = mean(0.5*(s[0,n-2] + s[1,n-1])*(f[1,n-1] - f[0,n-2]))*(n-1)
  let uv = sqrt(total)*1e6
  let ns = $tintval*1e9
  echo "cm $cm: tint $&ns ns, noise $&uv uV"
  if uv > 1 and uv < 10000 and ns > 0.05 and ns < 5
    let count = $done + 1
    set done = "$&count"
    if uv > $worst
      set worst = "$&uv"
    end
  end
end

* both common modes must give an estimate
let noise_uv = $worst
if $done = 2
  print noise_uv
else
  echo "error: noise estimate out of range"
end
rusage all
.endc

.end
