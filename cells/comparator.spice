* comparator
.subckt comparator INP INN CLK EN OUTP OUTN VDD VSS

* preamplifier
* The tail conducts through the whole conversion, so the input pair's gate charge never changes with
* the clock. A tail switched by the clock drew about 12.7 mV of common-mode charge from the top plates
* at each decision, and VREF1 returned it to one side only. Only the integrator nodes are clocked, and
* the cascodes keep their fall off the pair's drains.
* EN is low while the inputs are sampled and rises once the sampling switches are off. A pair that
* conducts steers its tail current with the input difference, and its input capacitance then falls
* from 40 to 34 fF (differential) between 0 and 0.3 V, which bent the transfer by about 0.5 LSB and
* made a cubic term of the held charge. With the tail off at the sampling instant, the held charge is
* that of the pair off, linear in the input; the charge that the pair draws when the tail turns on is
* equal on both plates whenever they are balanced, so no threshold moves with it.
xtail tail EN VSS VSS sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ in triode, 50 to 180 uA over the corners and common modes; wider decides sooner but shortens the integration and raises the noise
* Each input device is two fingers of 5 um, drawn as a cross-coupled quad with the other input.
xinp1 cn INP tail VSS sg13_lv_nmos w=5u l=0.25u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 2.5 um2 a side, the gate charge that the late fall of cn couples back scales with it
xinp2 cn INP tail VSS sg13_lv_nmos w=5u l=0.25u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xinn1 cp INN tail VSS sg13_lv_nmos w=5u l=0.25u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xinn2 cp INN tail VSS sg13_lv_nmos w=5u l=0.25u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xcascn fn VDD cn VSS sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=6.36u pd=5.76u $ cn moves about 5% of fn; wider or longer raises cn, so the cascode leaves saturation before the latch trips
xcascp fp VDD cp VSS sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=6.36u pd=5.76u
* Cascode clamps. With the tail on through the decision, fn and fp fall on past the point where the
* cascodes leave saturation, and cn and cp would follow them towards VSS before the latch trips. The
* input pair's gate charge then grew with the fall (its overlaps and the dummies' channels), a
* common-mode kick of about 3 mV on the top plates, which VREF1 returns unequally to the two sides:
* 0.69 LSB of differential excursion before the trip. Each clamp feeds one cascode node from VDD once
* the other side's integrator node has fallen by a threshold, about where the latch begins to move,
* so the pair's current comes from the clamps, cn and cp stay within a few tens of mV of their level
* and fn and fp stop near them. Driven from the other side, the clamps also regenerate: the side that
* falls faster starves the other's cascode, which gives back the gain that a clamp takes from the
* integrator. Driven from their own side they took that gain, and the comparator's threshold after
* a rest moved by 0.19 LSB against the one after a decision (memory bench, tt).
xclampn cn fp VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=4.36u pd=3.76u $ 0.045 to 0.062 LSB of kick over the corners; 2 um, with 2 um latch pmos, let cn sag to 0.18 LSB at tt (schematic)
xclampp cp fn VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=4.36u pd=3.76u
xresetn fn CLK VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=5.36u pd=4.76u $ holds fn within 60 mV of VDD against the static tail current (56 and 58 mV at tt and ss_cold, 0.8 V)
xresetp fp CLK VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=5.36u pd=4.76u

* integrating loads
xcintn fn VSS cap_cmim w=6u l=7.2u $ 65 fF, the integration time that holds the noise near 200 uV with the static tail and the clamps
xcintp fp VSS cap_cmim w=6u l=7.2u

* kickback dummies
* Each dummy is half an input device with drain and source on the other side's cascode node. Its two
* overlaps match the input device's gate-drain overlap, so the differential charge returns in
* antiphase. It is drawn as two 2.5 um fingers, one in each row of the quad.
xdummyp1 cp INP cp VSS sg13_lv_nmos w=2.5u l=0.25u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ two 2.5 um fingers, half of xinp, at both ends of the input row
xdummyp2 cp INP cp VSS sg13_lv_nmos w=2.5u l=0.25u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xdummyn1 cn INN cn VSS sg13_lv_nmos w=2.5u l=0.25u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xdummyn2 cn INN cn VSS sg13_lv_nmos w=2.5u l=0.25u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* latch clock
xclkbn clkb CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives the latch reset gates only
xclkbp clkb CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch
* The falling integrator nodes feed the latch through pmos devices in series with the cross-coupled
* pmos, so the latch draws no current before fn falls or after it has decided. The nmos are twice
* the width that the schematic alone needed, because the drawn wiring more than doubles the load on
* lp and ln. The pmos are 4 um, because the clamps stop fn and fp near the cascode nodes, about
* 0.6 V below VDD: with 2 um (and 4 um clamps, 6 um capacitors) the drawn comparator took 4.13 ns
* to decide at 0.5 V and ss_cold.
xlatchpp sp ln VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=5.36u pd=4.76u $ on top so sp is tied to VDD in reset
xlatchpn sn lp VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=5.36u pd=4.76u
xinputp lp fn sp VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=5.36u pd=4.76u $ turns on once fn has fallen by a threshold
xinputn ln fp sn VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=5.36u pd=4.76u
xlatchnp lp ln VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlatchnn ln lp VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xresetlp lp clkb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clears the latch while CLK is low
xresetln ln clkb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output hold latch
* Inverters isolate the latch nodes from the hold latch. Driven from lp and ln directly, a hold latch
* loads them unequally by its state while they rise together, and the next threshold then moves by up
* to 0.13 mV (ss_cold).
xbufpn lpb lp VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u $ kit inverter strength
xbufpp lpb lp VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u
xbufnn lnb ln VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u
xbufnp lnb ln VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u

* nand pair set by lpb and reset by lnb
xholdpn1 holdp lpb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u $ at the bottom so holdp is tied to VSS while lpb rests high
xholdpn2 OUTP OUTN holdp VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u
xholdpp1 OUTP lpb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u
xholdpp2 OUTP OUTN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u
xholdnn1 holdn lnb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u
xholdnn2 OUTN OUTP holdn VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u
xholdnp1 OUTN lnb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u
xholdnp2 OUTN OUTP VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u

.ends comparator

* held in power-down (CLK low):
* fn, fp by xresetn, xresetp to VDD
* cn, cp by xcascn, xcascp from fn and fp; xclampn, xclampp are off with fn and fp at VDD
* tail by xtail to VSS (EN is high in power-down), with the input pair off since the top plates are
* clamped to VSS
* clkb by xclkbp to VDD
* sp, sn by xlatchpp, xlatchpn to VDD
* lp, ln by xresetlp, xresetln to VSS
* lpb, lnb by xbufpp, xbufnp to VDD
* holdp, holdn by xholdpn1, xholdnn1 to VSS
* OUTP, OUTN by the hold latch, which keeps the last decision
