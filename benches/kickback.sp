comparator kickback on the sampled top plates
* The input is sampled and the comparator then decides four times with the top plates floating.
* For decision 1 group 7 of one side sits on VSS, so the comparator takes a large input of a known
* sign. The group returns to VREF1 before decision 2, which sees the sampled input again. Kickback is
* the largest differential top-plate excursion from the comparator clock's rising edge to the latch
* trip in decisions 2 and 3, for inputs of +-0.25 and +-1 LSB. The step of the floating top
* plates between decisions 2, 3 and 4, with the comparator back in reset, is hold leakage and is
* printed apart as hold_step_lsb, with the +-0.5 V inputs that leak most.

.param vcm=0.8 vdiff=0.9765625m dropp=0 dropn=0

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* references, full on groups 9 to 4, half, quarter and eighth on 3, 2 and 1; group 7 of the side
* set by dropp or dropn falls to VSS for decision 1 and returns before decision 2
vref1 ref1 0 0.6
vref2 ref2 0 0.3
vref3 ref3 0 0.15
vref4 ref4 0 0.075
rbp9 ref1 bp9 50
rbp8 ref1 bp8 50
vgp7 gp7 0 pwl(0 0.6 51n 0.6 51.1n {0.6 - 0.6*dropp} 67n {0.6 - 0.6*dropp} 67.1n 0.6)
rbp7 gp7 bp7 50
rbp6 ref1 bp6 50
rbp5 ref1 bp5 50
rbp4 ref1 bp4 50
rbp3 ref2 bp3 50
rbp2 ref3 bp2 50
rbp1 ref4 bp1 50
rbn9 ref1 bn9 50
rbn8 ref1 bn8 50
vgn7 gn7 0 pwl(0 0.6 51n 0.6 51.1n {0.6 - 0.6*dropn} 67n {0.6 - 0.6*dropn} 67.1n 0.6)
rbn7 gn7 bn7 50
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
let kick_worst = 0
let step_worst = 0

foreach cm 0.8 0.5
  foreach diff 0.244140625m -0.244140625m 0.9765625m -0.9765625m 0.5 -0.5
    foreach previous 1 -1
      * the large inputs decide alike after either group, so they run once
      if abs($diff) < 2m or $previous > 0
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
        tran 50p 110n

        let vd = v(topp) - v(topn)
        let latch = v(xdut.lp) + v(xdut.ln)
        let half = v(vdd)[0]/2

        * decision 1 after SAMPLE falls is the previous one, which must take the sign of the dropped group
        meas tran clk1 when v(clk)=$&half rise=1 td=51n
        meas tran trip1 when latch=$&half rise=1 td=$&clk1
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
          meas tran clkk when v(clk)=$&half rise=$&k td=51n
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
            meas tran tripk when latch=$&half rise=1 td=$&clkk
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

let kickback_lsb = kick_worst
let hold_step_lsb = step_worst
print kickback_lsb hold_step_lsb
rusage all
.endc

.end
