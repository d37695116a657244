cdac_array full-scale span with the comparator input and the sampling switch output as loads

vdd vdd 0 {vdd}

* input at the common mode through 1 kohm
vcm cm 0 0.8
rinp cm inp 1k
rinn cm inn 1k

* sampling switch output: boosted gate falls at 5 ns, power-down clamp off
vgate gate_source 0 pwl(0 {0.8 + vdd} 5n {0.8 + vdd} 5.1n 0)
rgate gate_source gate 200
vpd pd_source 0 0
rpd pd_source pd 200
xswp topp gate inp 0 sg13_lv_nmos w=8u l=0.13u as=1.36p ad=1.36p ps=16.68u pd=16.68u
xswn topn gate inn 0 sg13_lv_nmos w=8u l=0.13u as=1.36p ad=1.36p ps=16.68u pd=16.68u
xclp topp pd 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xcln topn pd 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* comparator in reset with its tail off (EN low), as at the sampling instant: the thresholds follow
* the steps of the array with the pair's charge as it was held, since the charge that the pair draws
* once its tail conducts is equal on both plates whenever they are balanced
vclk clk_source 0 0
rclk clk_source clk 200
xcomp topp topn clk 0 outp outn vdd 0 comparator

* bottom plates held on their references while sampling, then side P falls to VSS at 10 ns
* and side N at 20 ns, each group through about 0.2 ns of source resistance
.param edge = 100p
vbp9 sp9 0 pwl(0 0.6 10n 0.6 {10n + edge} 0)
vbp8 sp8 0 pwl(0 0.6 10n 0.6 {10n + edge} 0)
vbp7 sp7 0 pwl(0 0.6 10n 0.6 {10n + edge} 0)
vbp6 sp6 0 pwl(0 0.6 10n 0.6 {10n + edge} 0)
vbp5 sp5 0 pwl(0 0.6 10n 0.6 {10n + edge} 0)
vbp4 sp4 0 pwl(0 0.6 10n 0.6 {10n + edge} 0)
vbp3 sp3 0 pwl(0 0.3 10n 0.3 {10n + edge} 0)
vbp2 sp2 0 pwl(0 0.15 10n 0.15 {10n + edge} 0)
vbp1 sp1 0 pwl(0 0.075 10n 0.075 {10n + edge} 0)
vbn9 sn9 0 pwl(0 0.6 20n 0.6 {20n + edge} 0)
vbn8 sn8 0 pwl(0 0.6 20n 0.6 {20n + edge} 0)
vbn7 sn7 0 pwl(0 0.6 20n 0.6 {20n + edge} 0)
vbn6 sn6 0 pwl(0 0.6 20n 0.6 {20n + edge} 0)
vbn5 sn5 0 pwl(0 0.6 20n 0.6 {20n + edge} 0)
vbn4 sn4 0 pwl(0 0.6 20n 0.6 {20n + edge} 0)
vbn3 sn3 0 pwl(0 0.3 20n 0.3 {20n + edge} 0)
vbn2 sn2 0 pwl(0 0.15 20n 0.15 {20n + edge} 0)
vbn1 sn1 0 pwl(0 0.075 20n 0.075 {20n + edge} 0)
rbp9 sp9 bp9 312
rbp8 sp8 bp8 625
rbp7 sp7 bp7 1.25k
rbp6 sp6 bp6 2.5k
rbp5 sp5 bp5 5k
rbp4 sp4 bp4 10k
rbp3 sp3 bp3 10k
rbp2 sp2 bp2 10k
rbp1 sp1 bp1 10k
rbn9 sn9 bn9 312
rbn8 sn8 bn8 625
rbn7 sn7 bn7 1.25k
rbn6 sn6 bn6 2.5k
rbn5 sn5 bn5 5k
rbn4 sn4 bn4 10k
rbn3 sn3 bn3 10k
rbn2 sn2 bn2 10k
rbn1 sn1 bn1 10k

xarr topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 0 cdac_array

.control
save v(topp) v(topn)
tran 10p 30n
meas tran p_sampled find v(topp) at=9.9n
meas tran n_sampled find v(topn) at=9.9n
meas tran p_low find v(topp) at=19.9n
meas tran n_held find v(topn) at=19.9n
meas tran p_held find v(topp) at=29.9n
meas tran n_low find v(topn) at=29.9n
let step_p_mv = 1e3 * (p_sampled - p_low)
let step_n_mv = 1e3 * (n_held - n_low)

* differential change at each side's step, so the kick through the top-plate coupling counts against the span
let span_vpp = (p_sampled - n_sampled) - (p_low - n_held) + (p_held - n_low) - (p_low - n_held)
* the span without any top-plate load is 2 x 0.6 x 511/528
let parasitic_pct = 100 * (1.161364 / span_vpp - 1)
print span_vpp step_p_mv step_n_mv parasitic_pct
rusage all
.endc
.end
