* comparator
.subckt comparator INP INN CLK OUTP OUTN VDD VSS

* preamplifier
xtail tail CLK VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ in triode: about 160 uA at 0.8 V common mode, and a low enough drop for a 4 ns decision at 0.5 V and ss_cold
xinp fn INP tail VSS sg13_lv_nmos w=10u l=0.4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 0.4 um sits near the lowest threshold, 4 um2 for offset and noise within the 40 fF input budget
xinn fp INN tail VSS sg13_lv_nmos w=10u l=0.4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ matched to xinp
xresetn fn CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ recharges the integrator in about 1 ns at ss_cold
xresetp fp CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to xresetn
xresettail tail CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ parks the tail at VDD so every evaluation starts from the same state

* integrating loads
xcintn fn VSS cap_cmim w=5u l=5u $ about 38 fF, sets the integration time and so the noise
xcintp fp VSS cap_cmim w=5u l=5u $ matched to xcintn

* kickback dummies
* Each dummy is half an input device with drain and source on the opposite integrator node. Its two
* overlaps and, once fn falls into triode, its half channel match the gate-drain capacitance of the
* input device, so the differential charge returns in antiphase.
xdummyp fp INP fp VSS sg13_lv_nmos w=5u l=0.4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ half of xinp, one finger of the same width
xdummyn fn INN fn VSS sg13_lv_nmos w=5u l=0.4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ matched to xdummyp

* latch clock
xclkbn clkb CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives the latch reset gates only
xclkbp clkb CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch
* The falling integrator nodes feed the latch through pmos devices in series with the cross-coupled
* pmos, so the latch draws no current before fn falls or after it has decided.
xlatchpp sp ln VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on top so sp is tied to VDD in reset
xlatchpn sn lp VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinputp lp fn sp VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns on once fn has fallen by a threshold
xinputn ln fp sn VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlatchnp lp ln VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlatchnn ln lp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xresetlp lp clkb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clears the latch while CLK is low
xresetln ln clkb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output hold latch, nor pair set by lp and reset by ln
xholdpn1 OUTN lp VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u $ kit inverter strength
xholdpn2 OUTN OUTP VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u
xholdpp1 holdn lp VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u $ on top so holdn is tied to VDD while lp rests low
xholdpp2 OUTN OUTP holdn VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u
xholdnn1 OUTP ln VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u
xholdnn2 OUTP OUTN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u
xholdnp1 holdp ln VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u
xholdnp2 OUTP OUTN holdp VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u

* wire loads
xwinp INP VSS cparasitic c=2f
xwinn INN VSS cparasitic c=2f
xwfn fn VSS cparasitic c=2f
xwfp fp VSS cparasitic c=2f
xwtail tail VSS cparasitic c=1f
xwlp lp VSS cparasitic c=1f
xwln ln VSS cparasitic c=1f
xwclk CLK VSS cparasitic c=2f
xwclkb clkb VSS cparasitic c=1f
xwoutp OUTP VSS cparasitic c=2f
xwoutn OUTN VSS cparasitic c=2f
xwsp sp VSS cparasitic c=0.5f
xwsn sn VSS cparasitic c=0.5f
xwholdn holdn VSS cparasitic c=0.5f
xwholdp holdp VSS cparasitic c=0.5f

.ends comparator

* held in power-down (CLK low):
* fn, fp by xresetn, xresetp to VDD
* tail by xresettail to VDD
* clkb by xclkbp to VDD
* sp, sn by xlatchpp, xlatchpn to VDD
* lp, ln by xresetlp, xresetln to VSS
* holdn, holdp by xholdpp1, xholdnp1 to VDD
* OUTP, OUTN by the hold latch, which keeps the last decision
