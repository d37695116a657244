comparator kickback on the sampled top plates
* After SAMPLE falls the comparator decides six times with the bottom plates held on their references.
* The differential top-plate voltage is read just before each decision and once after the last, and
* each step is what one decision left behind. The 0.5 V common mode is sampled directly, which puts the
* top plates where the last decisions of a conversion leave them without switching bottom plates.
* For the +-1 LSB inputs the largest excursion between the start of a decision and the latch resolving
* is printed as well, since that part acts on the decision in progress.

.param vcm=0.8 vdiff=0.9765625m

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* references, full on groups 9 to 4, half, quarter and eighth on 3, 2 and 1
vref1 ref1 0 0.6
vref2 ref2 0 0.3
vref3 ref3 0 0.15
vref4 ref4 0 0.075
rbp9 ref1 bp9 50
rbp8 ref1 bp8 50
rbp7 ref1 bp7 50
rbp6 ref1 bp6 50
rbp5 ref1 bp5 50
rbp4 ref1 bp4 50
rbp3 ref2 bp3 50
rbp2 ref3 bp2 50
rbp1 ref4 bp1 50
rbn9 ref1 bn9 50
rbn8 ref1 bn8 50
rbn7 ref1 bn7 50
rbn6 ref1 bn6 50
rbn5 ref1 bn5 50
rbn4 ref1 bn4 50
rbn3 ref2 bn3 50
rbn2 ref3 bn2 50
rbn1 ref4 bn1 50

xarray topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 0 cdac_array

* inputs from 1 kohm
vinp sinp 0 {vcm + vdiff/2}
vinn sinn 0 {vcm - vdiff/2}
rinp sinp inp 1k
rinn sinn inn 1k

* sampling from 16.7 ns to 50 ns, the edge of the bit clock that starts decision 1
vsample samplein 0 pulse(0 {vdd} 16.667n 100p 100p 33.233n 1)
rsample samplein sample 200
vpd pdin 0 0
rpd pdin pd 200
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

xdut topp topn clk outp outn vdd 0 comparator

* the top plates have no DC path before the first sample, so the operating point takes a level for them
.ic v(topp)=0.8 v(topn)=0.8

* register inputs
xlpn yp outp 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xlpp yp outp vddc vddc sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xlnn yn outn 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xlnp yn outn vddc vddc sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u

.option method=gear

.control
let lsb = 0.9765625m
let period = 16.667n
let worst = 0
let worst_peak = 0

foreach cm 0.8 0.5
  foreach diff 0.9765625m -0.9765625m 0.5 -0.5
    alterparam vcm = $cm
    alterparam vdiff = $diff
    reset
    save v(topp) v(topn) v(xdut.lp) v(xdut.ln) v(vdd)
    tran 50p 158.5n

    let vd = v(topp) - v(topn)
    let latch = v(xdut.lp) + v(xdut.ln)
    let half = v(vdd)[0]/2
    let k = 1
    let step_worst = 0
    let peak_worst = 0
    while k < 8
      let tk = (2.5 + k)*period - 0.3n
      meas tran vdk find vd at=$&tk
      if k > 1
        let change = abs(vdk - vdlast)/lsb
        if change > step_worst
          let step_worst = change
        end
      end
      if k < 7 and abs($diff) < 2m
        meas tran tdecide when latch=$&half rise=1 td=$&tk
        let excursion = abs(vd - vdk)
        meas tran pk max excursion from=$&tk to=$&tdecide
        if pk/lsb > peak_worst
          let peak_worst = pk/lsb
        end
      end
      let vdlast = vdk
      let k = k + 1
    end
    if abs($diff) < 2m
      echo "cm $cm diff $diff: worst step $&step_worst LSB, peak before the decision $&peak_worst LSB"
    else
      echo "cm $cm diff $diff: worst step $&step_worst LSB"
    end
    set sw = "$&step_worst"
    set pw = "$&peak_worst"
    setplot const
    if $sw > worst
      let worst = $sw
    end
    if $pw > worst_peak
      let worst_peak = $pw
    end
    destroy all
  end
end

let kickback_lsb = worst
let kickback_peak_lsb = worst_peak
print kickback_lsb kickback_peak_lsb
rusage all
.endc

.end
