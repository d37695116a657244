* level_shifter
.subckt level_shifter IN OUT OUTB VDD VDDA VSS

* input inverter on VDD
xmpi inb IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.9u pd=1.9u
xmni inb IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* pull-downs: wide because their gate swings only to VDD (1.08 V at ss_cold, 0.3 V over the hv threshold)
xmn1 OUTB IN VSS VSS sg13_hv_nmos w=4u l=0.6u as=1.3p ad=1.3p ps=8.7u pd=8.7u
xmn2 OUT inb VSS VSS sg13_hv_nmos w=4u l=0.6u as=1.3p ad=1.3p ps=8.7u pd=8.7u

* cross-coupled loads: narrow and long so the pull-downs win at ss_cold
xmp1 OUTB OUT VDDA VDDA sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmp2 OUT OUTB VDDA VDDA sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* power-up default: OUT starts high (power-down) when VDDA rises before VDD, because both pull-downs are off then
xcu OUT VDDA cap_cmim w=2u l=2u
xcd OUTB VSS cap_cmim w=2u l=2u

* wiring
xcwo OUT VSS cparasitic c=2f
xcwb OUTB VSS cparasitic c=2f
xcwi inb VSS cparasitic c=0.5f
.ends level_shifter

* held in power-down (IN high): OUTB by xmn1, OUT by xmp2, inb by xmni
