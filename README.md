# sar_adc: 10-bit 5 MS/s SAR ADC for SG13G2

sar_adc is a differential 10-bit, 5 MS/s successive-approximation ADC hard macro for
the pixel-column readout of an image sensor on IHP SG13G2. It samples a 1.0 Vpp
differential input at 0.8 V common mode on the top plates of two capacitor arrays
through bootstrapped switches. Each array uses four references: 63 unit capacitors
switch from VREF1 = 0.6 V and one unit each from VREF1/2, VREF1/4 and VREF1/8, so
66 units per side replace the 512 of a binary array. Switching is monotonic. One
NMOS-input dynamic comparator with a kickback dummy decides ten bits in ten cycles
of a 60 MHz bit clock. A reference buffer (two-stage op-amp on 3.3 V, replica
source followers on 1.2 V, rppd dividers), a self-biased current reference with a
start-up path and a bias-good flag, and the SystemVerilog SAR logic complete the
macro.

```
 VINP --1k--> bootstrap_switch --+-- TOPP --+             +-- cdac_driver (P) <-- SWP[9:1]
                                 |  cdac_array (2 x 66)   |       ^ VREF1, VREF2P..VREF4P
 VINN --1k--> bootstrap_switch --+-- TOPN --+             +-- cdac_driver (N) <-- SWN[9:1]
                                     |                            ^ VREF1, VREF2N..VREF4N
                               comparator --> COMPP/COMPN --> sar_logic --> D[9:0], READY
 VREFIN --> ref_opamp --> ref_follower (replica, two followers on one VREF1) --> ref_divider (P, N)
 PD --> level_shifter --> bias_gen (BIASOK), ref_opamp        CLKS, CLKB, RESET --> sar_logic
```

## Results

The comparator and the capacitor array are simulated from their extracted
layouts (capacitance only) in every bench of the macro. The other blocks are
schematics with kit devices, junction areas and estimated wire loads. The
Source column says which blocks a figure rests on. The figures are those of the
whole `signoff run` of .ci/run on a clean clone on 2026-12-23 (its
spec/values.csv), at the corners tt (1.2 V, 3.3 V, 27 C), ss_cold (1.08 V,
3.0 V, -20 C, worst-case passives) and ff_hot (1.32 V, 3.6 V, 85 C, best-case
passives).

| Row | Bench | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| DC codes, worst distance from the best-fit line | dc_codes | 2 LSB | 0.45 | 0.52 | 0.29 | extracted core, schematic rest |
| Gain error against the 1.0 Vpp span (reported) | dc_codes | none | -9.23 % | -9.83 % | -8.60 % | extracted core, schematic rest |
| Systematic offset (reported) | dc_codes | none | 0 LSB | -0.13 LSB | 0 LSB | extracted core, schematic rest |
| Comparator offset, sigma of 20 mismatch samples (reported) | comparator_offset | none | 3.69 mV | | | extracted comparator |
| Kickback per decision | kickback | 0.25 LSB | 0.005 | 0.001 | 0.029 | extracted comparator and array, schematic switch |
| Kickback, worst of 10 mismatch samples | kickback | 0.25 LSB | 0.005 | | | extracted comparator and array, schematic switch |
| Comparator threshold shift after a large decision | comparator_memory | 0.1 LSB | 0.014 | 0.014 | 0.010 | extracted comparator |
| Comparator decision for 0.25 LSB at 0.5 V common mode | comparator_decision | 4 ns | 2.07 | 3.88 | 1.46 | extracted comparator |
| Array span with comparator and switch loads | cdac_span | 1.0 Vpp | 1.117 | 1.121 | 1.113 | extracted array |
| Wake-up, PD falling to READY | wakeup | 2 us | 1.36 | 1.36 | 1.36 | extracted core, schematic rest |
| First READY code against the code 1 us later | wakeup | 1 LSB | 0 | 0 | 0 | extracted core, schematic rest |
| Power-down current, both rails | pd_current | 5 uA | | | 2.48 | gate-level logic |
| Power-down nodes that follow their start and reach a gate or port | pd_current | 0 | 0 | 0 | 0 | gate-level logic |
| Power at 5 MS/s, both rails | power | 1.0 mW | 0.53 | | | gate-level logic |
| Reference loop phase margin | opamp_loop | 55 deg | 75.7 | 76.5 | 74.6 | schematic |
| Bias start-up to 5 % of the final current | bias_startup | 1.0 us | 0.14 | 0.15 | 0.13 | schematic |
| Comparator input noise, estimated from .noise (stretch) | comparator_noise | 200 uV | 174 | 125 | 241 | extracted comparator |
| Slowest bottom-plate time constant | cdac_settling | 0.5 ns | 0.42 | 0.47 | 0.40 | extracted array |
| Top-plate residual 6.5 ns after the MSB switch | cdac_settling | 0.25 LSB | 0.015 | 0.027 | 0.005 | extracted array |
| Tracking SNDR of the sampling switch near Nyquist | bootstrap_tracking | 65 dB | 90.3 | 93.3 | 86.9 | extracted array |
| On-resistance spread over 0.55 to 1.05 V | bootstrap_tracking | 20 ohm | 4.3 | 8.5 | 3.0 | extracted array |
| Sampling switch node below VSS | bootstrap_rails | 100 mV | 35 | 52 | 35 | schematic switch |
| Unboosted switch node above VDD | bootstrap_rails | 100 mV | 42 | 53 | 23 | schematic switch |
| Largest VGS or VDS in the switch | bootstrap_rails | 1.65 V | 1.17 | 1.30 | 1.15 | schematic switch |
| Held samples against their best-fit line | bootstrap_rails | 0.25 LSB | 0.09 | 0.06 | 0.14 | extracted array |
| VREF1 error 6.5 ns after the MSB group draws its charge | ref_settling | 0.24 mV | 0.100 | 0.087 | 0.118 | schematic |

pd_current counts a node as floating when its power-down level follows its
starting level and it reaches a MOS gate or a block port (the kit cells' pins
included), read from the netlists as simulated. Nodes that reach only the
diffusions of off devices, such as the series-stack nodes inside the kit's
standard cells, cannot turn anything on and are printed apart as stack_nodes
(98 to 318 at the three corners).

The gain error is larger than with the estimated loads because the drawn
array's top-plate parasitic is 20 fF a side instead of the budgeted 160 fF, so
the span is 1.12 Vpp and the 1.0 Vpp input uses about 90 % of the codes.

Under mismatch (make dc_codes_mismatch, three fixed-seed samples at tt, about
1030 to 1070 s of CPU each) the 16 DC inputs give INL of 0.49 to 0.89 LSB and
offsets of -2.6 to +3.2 LSB:

| Run | Codes of +1, -1, +3, -3, ... +15, -15 /32 V | INL |
|---|---|---|
| nominal | 541 482 599 424 657 366 715 308 773 250 831 192 889 134 947 76 | 0.45 |
| sample 1 | 538 480 596 422 654 364 711 306 770 247 828 190 886 132 944 74 | 0.89 |
| sample 2 | 544 485 603 427 662 368 720 309 779 250 838 191 897 133 955 74 | 0.49 |
| sample 3 | 540 481 599 422 657 364 715 305 774 247 832 188 891 130 949 71 | 0.86 |

The model rows (model agreement, DNL, SNDR, SFDR) and the logic rows (testbench
around the model, reset test, flow) have no bench yet and are listed in
signoff/pending with the other open items.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VINP, VINN | in | 1.0 Vpp differential at 0.8 V common mode, each side from 1 kohm |
| VREFIN | in | 0.6 V reference, high impedance |
| CLKS | in | 5 MS/s sample clock, rising with a falling CLKB edge |
| CLKB | in | 60 MHz bit clock, 12 cycles per frame |
| PD | in | power-down, active high |
| RESET | in | logic reset, active high |
| D9..D0 | out | offset-binary code, D9 is the MSB, 10 CLKB cycles after the sampling instant |
| READY | out | high once the first code after wake-up has settled |
| VDD | supply | 1.2 V core (1.08 to 1.32 V) |
| VDDA | supply | 3.3 V analog (3.0 to 3.6 V) |
| VSS | supply | ground and negative reference |

## Blocks

| Block | File | Function |
|---|---|---|
| bootstrap_switch | cells/bootstrap_switch.spice | top-plate sampling switch with a boosted gate, one per side |
| cdac_array | cells/cdac_array.spice | 2 x 66 cap_cmim units of 20 fF with a dummy ring (generated by scripts/gen_cdac_array.py) |
| cdac_driver | cells/cdac_driver.spice | bottom-plate switches of one side: sg13_hv VREF1 switches behind level shifters, break before make |
| comparator | cells/comparator.spice | integrating NMOS-input preamplifier, latch, kickback dummies, output hold latch |
| ref_opamp | cells/ref_opamp.spice | Miller-compensated two-stage op-amp on sg13_hv |
| ref_follower | cells/ref_follower.spice | replica follower in the loop, gate RC filter, two output followers on VREF1 |
| ref_divider | cells/ref_divider.spice | eight matched rppd segments with taps at 1/2, 1/4 and 1/8 |
| bias_gen | cells/bias_gen.spice | self-biased current reference, start-up path, BIASOK |
| level_shifter | cells/level_shifter.spice | PD to VDDA levels, powers up in power-down while VDD is absent |
| ref_buffer | cells/ref_buffer.spice | op-amp, follower and both dividers |
| sar_adc | cells/sar_adc.spice | the macro, with sg13g2_lgcp_1 clock gates and one sg13g2_nor3_1 comparator clock |
| sar_logic | rtl/sar_logic.sv | frame sequencer, SAR register, output register, wake-up counter |

The two followers drive one VREF1 node, so both arrays switch from the same
reference and a follower offset cannot open a mid-scale step.

## Layout

The comparator and the capacitor array are drawn by klayout.db scripts with
the kit's PCells (layout/comparator.py, layout/cdac_array.py), which `make
layout` runs into build/layout. Each has its own configuration of kind analog
(signoff/comparator.toml, signoff/cdac_array.toml) with zero DRC errors, an
LVS match and one row on the block alone, and signoff/sar_adc.toml gives both
their layout, so every bench of the macro simulates their extraction.

![capacitor array](doc/cdac_array_layout.png)

The array places 14 x 13 units of 3.6 um square on a 6.0 x 6.4 um pitch
(87 x 101 um). Side P fills the left half and side N is its mirror image. Each
group of two or more units is point-symmetric about the centre of its half,
and the single units of groups 4 to 1 sit on the middle cells. A ring of
dummies with both plates on VSS surrounds the field. Every top plate has the
same TopVia2 and TopMetal2 strap segment to TOPP or TOPN, and each column holds
Metal3 tracks for its own groups only, at the widest spacing, so the bottom
plates couple little to each other. Each unit stays its own cap_cmim in the
extraction, and the groups agree within 0.17% per unit.

| Figure (extracted, tt) | Value | Budget |
|---|---|---|
| Unit capacitance | 20.3 fF | 20 fF |
| Top-plate parasitic to VSS and the other side | 20.4 fF a side, 1.55% of the array | 160 fF, 12% |
| Span with comparator input and switch output as loads (cdac_span) | 1.117 Vpp | at least 1.0 Vpp |
| Bottom-plate load of groups 9 to 6 | 73, 64, 41, 30 fF | |

![comparator](doc/comparator_layout.png)

The comparator (971 um2) is mirrored about the horizontal axis, with each net's
partner in the other half. The input row interdigitates the two 5 um fingers of
each input device and the 2.5 um fingers of the kickback dummies about a common
centroid, and INP, INN, fn and fp swap tracks where they cross the axis. The
extracted wiring on INP and INN is 14.2 fF each (0.002 fF apart), on fn and fp
18.0 and 17.8 fF, and on the latch nodes 9.0 fF each. The systematic offset of
the extraction is 0.15 mV at 0.8 V common mode.

## Setting up and running

The project uses the tools of this machine (ngspice 45, Verilator, Yosys with
read_slang, Icarus Verilog, Python 3 with its standard library only) and the kit in
$PDK_ROOT. It installs no apt or pip package. Two commands do the whole set-up from a
fresh clone:

```
make dc_codes    # builds the logic, then converts the 16 DC inputs at typical and prints codes and INL
make test        # builds the logic, then runs the unit tests and the logic testbench
```

`make dc_codes` takes about 10 minutes of one core. `make signoff` runs the whole
sign-off, which CI (.ci/run) also runs.

The runs that are too long for CI are make targets over sweeps/sweeps.toml,
which adds the crossing corners and the long benches to the sign-off
configuration. Their results are in doc/review_runs.rst.

| Target | Run |
|---|---|
| `make crossings` | each block's shortest bench at the five crossings of the specification's ranges |
| `make dc_codes_second` | 16 DC inputs of a second set at every corner |
| `make dc_codes_mismatch` | dc_codes under three fixed-seed mismatch samples at tt |
| `make supply_order` | VDDA ramped over 1 us and 1 ms with VDD absent, then VDD |
| `make vdda_late` | wake-up with VDDA 3 us late |
| `make stress` | largest terminal voltages in a whole-macro wake-up at ff_hot |

## Sign-off

The project needs the `signoff` command, which judges every row of the
specification from the benches in signoff/sar_adc.toml. Only a last line of
SIGNOFF PASS is signed off. Until then the run ends in SIGNOFF OPEN, and
signoff/pending lists every unmet figure and every part not built yet, with its
reason.

## CPU time

Each ngspice run uses one thread. The table gives the analysis time that ngspice
reports for each bench in the whole `signoff run` of .ci/run on a clean clone
on 2026-12-23, where eight jobs shared the machine's eight cores with three
more whole-macro runs of make dc_codes_mismatch, so each figure is higher than
on a quiet core.

| Bench | Simulated | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| dc_codes (whole macro, cosimulated logic) | 3.29 us | 1031 s | 1021 s | 990 s |
| wakeup (whole macro, cosimulated logic) | 2.75 us | 782 s | 787 s | 745 s |
| pd_current (whole macro, gate-level logic, three runs) | 3 x 0.5 us | 453 s | 589 s | 469 s |
| power (whole macro, gate-level logic) | 0.875 us | 565 s | | |
| kickback, comparator_memory, bootstrap_rails | | 1 to 9 s each | | |

That CI run took 1180 s of wall time.
