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
Source column says which blocks a figure rests on; signoff's own table calls
every row of the macro's configuration "on the schematic" because the
configuration is of kind models. The figures are those of the whole `signoff
run` of .ci/run on a clean clone with an empty HOME on 2026-12-25, at commit
cb057ea (its spec/values.csv), at the corners tt (1.2 V, 3.3 V, 27 C), ss_cold
(1.08 V, 3.0 V, -20 C, worst-case passives) and ff_hot (1.32 V, 3.6 V, 85 C,
best-case passives).

| Row | Bench | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| DC codes, worst distance from the best-fit line | dc_codes | 2 LSB | 0.42 | 0.63 | 0.00 | extracted core, schematic rest |
| Gain error against the 1.0 Vpp span (reported) | dc_codes | none | -5.09 % | -5.45 % | -4.69 % | extracted core, schematic rest |
| Systematic offset (reported) | dc_codes | none | 0 LSB | 0.06 LSB | 0 LSB | extracted core, schematic rest |
| Model against transistors on the 16 DC codes | dc_codes | 1 LSB | 1 | 1 | 0 | model and transistors |
| Comparator offset, sigma of 20 mismatch samples, worse of 0.8 and 0.5 V common mode (reported) | comparator_offset | none | 2.79 mV | | | extracted comparator |
| Kickback, comparator clock to latch trip, worse of ideal references and the reference path | kickback | 0.25 LSB | 0.056 | 0.045 | 0.062 | extracted comparator and array, schematic drivers, buffer and switch |
| Kickback, worst of 10 mismatch samples | kickback | 0.25 LSB | 0.056 | | | extracted comparator and array, schematic drivers, buffer and switch |
| Threshold change between the states that decide a major carry and the final decisions beside it (own row) | carry_threshold | 0.25 LSB | 0.009 | 0.134 | 0.008 | extracted comparator and array, schematic drivers, buffer and switch |
| Worst DNL over 20 mismatch samples | model | 0.7 LSB | 0.49 | | | model |
| SNDR at -0.5 dBFS near Nyquist | model | 54 dB | 58.88 | 58.99 | 57.92 | model |
| SFDR at -0.5 dBFS near Nyquist (stretch) | model | 65 dB | 78.24 | 74.99 | 77.84 | model |
| Wake-up, PD falling to READY, for PD falling 150 ns before a rising CLKS edge; at other phases READY can come up to one frame (200 ns) later | wakeup | 2 us | 1.560 | 1.560 | 1.560 | extracted core, schematic rest |
| First READY code against the code 1 us later | wakeup | 1 LSB | 0 | 0 | 0 | extracted core, schematic rest |
| Power-down current, both rails | pd_current | 5 uA | | | 3.13 | gate-level logic |
| Power-down nodes that follow their start and reach a gate or port | pd_current | 0 | 0 | 0 | 0 | gate-level logic |
| Power at 5 MS/s, both rails | power | 1.0 mW | 0.633 | | | gate-level logic |
| Codes of the power bench's frames against the ideal transfer | power | 4 LSB | 3 | | | gate-level logic |
| Reference loop phase margin | opamp_loop | 55 deg | 75.7 | 76.4 | 74.6 | schematic |
| Bias start-up to 5 % of the final current | bias_startup | 1.0 us | 0.15 | 0.17 | 0.14 | schematic |
| Bias current error when BIASOK rises (own row) | bias_startup | 0.05 | 0.0018 | 0.0007 | 0.0049 | schematic |
| Comparator input noise at its pins, estimated from .noise (stretch, missed) | comparator_noise | 200 uV | 217 | 191 | 284 | extracted comparator |
| Comparator threshold shift after a large decision | comparator_memory | 0.1 LSB | 0.006 | 0.030 | 0.006 | extracted comparator |
| Array span with the trim, extracted comparator as load | cdac_span | 1.03 to 1.06 Vpp | 1.049 | 1.053 | 1.044 | extracted array and comparator |
| Slowest bottom-plate time constant | cdac_settling | 0.5 ns | 0.24 | 0.31 | 0.23 | extracted array, schematic driver |
| Slowest bottom-plate time constant at 1.08 V, 3.0 V and 85 C (own row) | cdac_settling | 0.5 ns | 0.34 | 0.40 | 0.29 | extracted array, schematic driver |
| Switch threshold less its gate voltage when the pull-down turns on (own row) | cdac_settling | at least 0 mV | 522 | 650 | 291 | extracted array, schematic driver |
| Top-plate residual 6.5 ns after the MSB switch | cdac_settling | 0.25 LSB | 0.052 | 0.141 | 0.009 | extracted array |
| Tracking SNDR of the sampling switch near Nyquist | bootstrap_tracking | 65 dB | 91.2 | 93.5 | 87.3 | extracted array |
| On-resistance spread over 0.55 to 1.05 V | bootstrap_tracking | 20 ohm | 4.8 | 9.5 | 3.4 | extracted array |
| Sampling switch node below VSS | bootstrap_rails | 100 mV | 35 | 44 | 43 | schematic switch |
| Unboosted switch node above VDD | bootstrap_rails | 100 mV | 42 | 53 | 26 | schematic switch |
| Largest VGS, VGD or VDS in the switch over the whole run | bootstrap_rails | 1.65 V | 1.53 | 1.56 | 1.55 | schematic switch |
| Held samples against their best-fit line | bootstrap_rails | 0.25 LSB | 0.09 | 0.06 | 0.13 | extracted array |
| VREF1 error 6.5 ns after the MSB group draws its charge | ref_settling | 0.24 mV | 0.040 | 0.095 | 0.102 | schematic |
| Logic testbench around the model, failures | logic_bench | 0 | 0 | | | RTL and model |
| Unknown outputs after RESET in Icarus | logic_reset | 0 | 0 | | | RTL |
| Setup slack, slow and fast corners, 5 % derate | logic_flow | 0 ns | 0.149 | | | routed logic |
| Hold slack, slow and fast corners, 5 % derate | logic_flow | 0 ns | 0.121 | | | routed logic |
| Routing violations | logic_flow | 0 | 0 | | | routed logic |

The logic rows run once, at the flow's own Liberty corners (slow 1.08 V at
125 C, fast 1.32 V at -40 C), and are printed in the tt column. Every binding
row is met, so sar_adc ends in SIGNOFF PASS. The comparator noise stretch
figure is missed at tt and ff_hot: the integration of the cascoded comparator
with its tail on through the conversion starts at the clock edge, and three
attempts to recover it are recorded in doc/failures.rst and listed in
signoff/pending.

The comparator's tail conducts through the whole conversion, so the input
pair's gate charge no longer follows the clock, and the pair is cascoded, so
the integrator nodes' fall stays off its drains. The tail is off while the
inputs are sampled and turns on 0.62 to 0.94 ns after SAMPLE falls, once the
sampling switches are off: a pair that conducts at the sampling instant steers
its current with the input, and its input capacitance then bent the held
charge (an INL of 0.89 LSB at tt and a model DNL of 0.83 LSB, doc/failures.rst).
Through the decision, cross-coupled pmos clamps feed each cascode node from
VDD once the other side's integrator node has fallen by a threshold, so the
cascode nodes, and with them the pair's gate charge, hold still until the latch
trips; without them the integrator nodes' fall dragged the cascode nodes
towards VSS before the trip, and the top plates moved about 0.7 LSB
(doc/failures.rst).

The kickback figure is the largest differential top-plate excursion from the
comparator clock's rising edge to the latch trip, where lp and ln are VDD/2
apart, for inputs within 1 LSB of threshold, the worse of two parts: the
bottom plates on ideal references at 0.8 and 0.5 V common mode after a
decision of either sign (0.0017 to 0.012 LSB), and the bottom plates on both
cdac_drivers and the reference buffer with groups 9 to 5 of one side on VSS,
where the comparator's common-mode kick (0.22 to 0.27 mV on the plates up to
the trip) returns through VREF1 onto the side still on it. The second part
sets the row. With the dummies' gates on VSS (make kickback_dummies, a patched
copy, run at commit d258db0, before the clamps and with each window ended
where lp+ln crossed VDD/2) the first part reads
0.016, 0.020 and 0.012 LSB at tt, ss_cold and ff_hot and the second 0.102,
0.078 and 0.116 LSB: the dummies cancel 86 to 93 % of the differential kick
but double the common-mode kick through their overlaps on the cascode nodes.
The kickback deck puts a 1 Tohm shunt on every node (ngspice's rshunt), with
which its operating point converges by gmin stepping at every corner and in
every mismatch sample; it moves a floating top plate by less than 0.0001 LSB
over a frame.

carry_threshold bisects the comparator's threshold in place (extracted
comparator and array, real drivers and reference buffer) in the state that
decides each major carry and in the final-decision states of the codes on
either side, and prints the largest change between them. `make carries`
converted 25 inputs in 0.25 LSB steps across T(256), T(512) and T(768) at every
corner on the whole macro and found no missing code; code 511 is 0.75 LSB wide
and the others 1.00 to 1.25 LSB (doc/review_runs.rst).

pd_current counts a node as floating when its power-down level follows its
starting level and it reaches a MOS gate or a block port (the kit cells' pins
included), read from the netlists as simulated. Nodes that reach only the
diffusions of off devices, such as the series-stack nodes inside the kit's
standard cells, cannot turn anything on and are printed apart as stack_nodes.

The drawn array's own top-plate parasitic is 20 fF a side, far below the
planned 160 fF, so four ring units a side are drawn as a top-plate trim. The
span, measured with the comparator's tail off as at the sampling instant, is
then 1.044 to 1.053 Vpp and the gain error about -5 %. The narrowest span
(1.044 Vpp at ff_hot) leaves 22 mV at each end, room for a 3-sigma comparator
offset of 8.4 mV.

Under mismatch (make dc_codes_mismatch, three fixed-seed samples at tt, about
1030 to 1070 s of CPU each) the 16 DC inputs gave INL of 0.49 to 0.89 LSB and
offsets of -2.6 to +3.2 LSB. These runs were made on the design before the
top-plate trim and the comparator's repair and have not been repeated since:

| Run | Codes of +1, -1, +3, -3, ... +15, -15 /32 V | INL |
|---|---|---|
| nominal | 541 482 599 424 657 366 715 308 773 250 831 192 889 134 947 76 | 0.45 |
| sample 1 | 538 480 596 422 654 364 711 306 770 247 828 190 886 132 944 74 | 0.89 |
| sample 2 | 544 485 603 427 662 368 720 309 779 250 838 191 897 133 955 74 | 0.49 |
| sample 3 | 540 481 599 422 657 364 715 305 774 247 832 188 891 130 949 71 | 0.86 |

## Model

The real-number model (model/sar_adc_model.sv, described in doc/model.rst)
contains rtl/sar_logic.sv unchanged and has the macro's pins and timing, so a
chip simulation can put it in the macro's place. It runs in Verilator and in
Icarus. The model bench characterises the blocks at its own corner and sample:
each group's weight as its top-plate step in place, with the extracted array
and comparator, both sampling switches, both drivers and the reference buffer
attached and the comparator's tail off as at the sampling instant, the sampling transfer and tracking term
of the switch, VREF1 and the taps as loaded, the comparator's offset and its
noise from .noise, and the figures of the kickback and comparator_memory decks.
It then runs the model. Its
comparator noise is estimated from .noise (ngspice has no periodic noise
analysis and its devices are silent in transient), and the bench prints a line
that says so. dc_codes runs the same characterisation at its corner and the
model on its 16 inputs with the noise off. No model parameter is fitted to the
codes that the model is compared with.

| Model run (CI run above) | CPU |
|---|---|
| one 4096-point SNDR record | 0.1 s |
| one 1024-code DNL ramp | 1.2 to 2.0 s |
| characterisation at a corner (weights, offset, noise, kickback, memory) | 208 to 218 s |
| characterisation of a mismatch sample (weights and divider only) | 65 s on average, 1308 s for all 20 |

## Logic

rtl/sar_logic.sv goes through the kit's stock OpenROAD flow by
scripts/logic/flow.sh (constraints in flow/sar_logic), with CORNERS slow and
fast and a 5 % derate, in about 75 s. The SDC holds CLKB to SAMPLE, CONV and
the switch controls to 0.80 ns: the plan allows 1.5 ns from the register to the
switched bottom plate, the cdac_driver takes 0.59 ns of it at ss_cold
(cdac_settling, switch_delay_ns), and 50 ps are kept for the crossings of the
corners. The routed path takes 0.65 ns
at the slow corner and 0.27 ns at the fast one. The transistor benches delay
the cosimulated logic's outputs by exactly that 0.80 ns, with the bridges and
kit buffers added on top, so they hold for any routed delay that the flow
accepts, and a unit test fails if the two values
differ. logic_reset is an Icarus reset test that counts every output that is
unknown after RESET. logic_bench is a self-checking testbench around the model
with conversions, clipping beyond the span, PD inside a frame, BIASOK low and
falling, RESET and the wake count. `make pd_edge_sweep` runs PD and RESET
edges at 36 offsets across a CLKB period on the routed netlist with its SDF
delays at the slow and fast corners. It found no failure on the netlist routed
under 0.80 ns (run at commit 9ce5387, doc/review_runs.rst).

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
| cdac_array | cells/cdac_array.spice | 2 x 66 cap_cmim units of 20 fF, a top-plate trim of 4 units a side and a dummy ring (generated by scripts/gen_cdac_array.py) |
| cdac_driver | cells/cdac_driver.spice | bottom-plate switches of one side: sg13_hv VREF1 switches behind level shifters, boosted gate discharge, pull-down released below the switch threshold |
| comparator | cells/comparator.spice | integrating NMOS-input preamplifier with a cascoded pair and a tail that conducts through the conversion (off while sampling, pin EN), cross-coupled pmos clamps that hold the cascode nodes through the decision, latch, kickback dummies on the cascode nodes, output hold latch |
| ref_opamp | cells/ref_opamp.spice | Miller-compensated two-stage op-amp on sg13_hv |
| ref_follower | cells/ref_follower.spice | replica follower in the loop, gate RC filter, two output followers on VREF1 |
| ref_divider | cells/ref_divider.spice | eight matched rppd segments with taps at 1/2, 1/4 and 1/8 |
| bias_gen | cells/bias_gen.spice | self-biased current reference, start-up path, BIASOK delayed until the currents have settled, power-down switches released from a 5 ns copy of PDH |
| level_shifter | cells/level_shifter.spice | PD to VDDA levels, powers up in power-down while VDD is absent (6 um power-up cap in the PD shifter); each pull-down lets go only after the other side has switched |
| ref_buffer | cells/ref_buffer.spice | op-amp, follower and both dividers |
| sar_adc | cells/sar_adc.spice | the macro, with sg13g2_lgcp_1 clock gates, one sg13g2_nor3_1 comparator clock, and the comparator's tail enable from SAMPLE through an sg13g2_inv_1 and two sg13g2_dlygate4sd3_1 |
| sar_logic | rtl/sar_logic.sv | frame sequencer, SAR register, output register, wake-up counter |
| sar_adc_model | model/sar_adc_model.sv | real-number model of the macro with sar_logic inside |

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
dummies surrounds the field. Four ring units of the top row on each side (at
mirrored places in both halves) are the top-plate trim, with their top plates
on TOPP or TOPN and their bottom plates on VSS, and the other 42 dummies have
both plates on VSS. Every top plate has the same TopVia2 and TopMetal2 strap
segment to TOPP or TOPN, and each column holds Metal3 tracks for its own
groups only, at the widest spacing, so the bottom plates couple little to each
other. Each unit stays its own cap_cmim in the
extraction, and the groups agree within 0.17% per unit.

| Figure (extracted, tt) | Value | Budget |
|---|---|---|
| Unit capacitance | 20.3 fF | 20 fF |
| Top-plate wiring parasitic to VSS and the other side, without the trim | 20.4 fF a side, 1.55% of the array | |
| Span with the extracted comparator and the switch output as loads, before the trim | 1.103 Vpp | |
| Span with the trim (cdac_span) | 1.043 Vpp | 1.03 to 1.06 Vpp |
| Bottom-plate load of groups 9 to 6 | 73, 64, 41, 30 fF | |

![comparator](doc/comparator_layout.png)

The comparator (853 um2, 40.8 x 20.9 um) is mirrored about the horizontal
axis, with each net's partner in the other half. The input row is a
cross-coupled quad of the two 5 um fingers of each input device with the
2.5 um fingers of the kickback dummies at its ends; the gates leave it upwards
to the input tracks and the drains downwards to the cascode nodes, so the
input tracks have no drain wiring within 5 um, and ground verticals beside
the inputs give both the same neighbours. The 6 x 7.2 um integrating
capacitors lie over the quad, and the cascode clamps sit beside the
integrator resets. In the extraction of the comparator sign-off of the CI run
at commit cb057ea the wiring on INP and INN is 9.3 fF each, on fn and fp 9.8 fF,
on cn and cp 11.9 fF, and each input couples 0.17 fF to the cascode nodes and
0.01 fF to the integrator nodes.

## Setting up and running

The project uses the tools of this machine (ngspice 45, Verilator, Yosys with
read_slang, Icarus Verilog, the kit's stock OpenROAD flow in $FLOW_HOME, Python
3 with its standard library only) and the kit in $PDK_ROOT. CI installs no apt
or pip package. Two commands do the whole set-up from a fresh clone:

```
make dc_codes    # builds the logic, then converts the 16 DC inputs at typical, runs the model beside them and prints codes, INL and model_error_lsb
make test        # builds the logic and the model, then runs the unit tests and the logic testbench
```

`make dc_codes` takes about 17 minutes of one core. `make signoff` runs the
whole sign-off, which CI (.ci/run) also runs. The datasheet's plots are drawn
by scripts/plot_datasheet.py and scripts/plot_model.py from the folders of a
sign-off run. They need matplotlib (pip install matplotlib==3.10.8), which CI
neither installs nor runs.

The runs that are too long for CI are make targets, most of them over
sweeps/sweeps.toml, which adds the crossing corners and the long benches to the
sign-off configuration. Their results are in doc/review_runs.rst.

| Target | Run |
|---|---|
| `make crossings` | each block's shortest bench at the five crossings of the specification's ranges |
| `make dc_codes_second` | 16 DC inputs of a second set at every corner |
| `make dc_codes_mismatch` | dc_codes under three fixed-seed mismatch samples at tt |
| `make supply_order` | VDDA ramped over 1 us and 1 ms with VDD absent, then VDD |
| `make vdda_late` | wake-up with VDDA 3 us late |
| `make stress` | largest terminal voltages in a whole-macro wake-up at ff_hot |
| `make kickback_dummies` | kickback on a patched copy with the comparator's dummy gates on VSS |
| `make carries` | 25 whole-macro conversions stepped by 0.25 LSB across each of T(256), T(512) and T(768) at every corner, with the model's codes beside them (CARRY_JOBS=2 parallel runs by default, about 30 minutes of CPU a run) |
| `make pd_edge_sweep` | PD and RESET edges at 36 offsets across a CLKB period, routed logic with its SDF delays |

## Sign-off

The project needs the `signoff` command, which judges every row of the
specification from the benches in signoff/sar_adc.toml. Only a last line of
SIGNOFF PASS is signed off. A binding row that is missed and listed in
signoff/pending gives SIGNOFF OPEN instead. signoff/pending also lists the
project's own open items (missed stretch figures, crossing cases, review finds
not yet mended), each with its reason, which gate nothing. Four planted faults, each a patch applied to a copy, are caught in CI:
the bias start-up device's gate (bias_startup), an MSB unit of the array on
group 8's track (LVS of the array), the divider's quarter tap one segment too
high (sndr, 50.9 to 51.1 dB in the CI run above) and the wake count
running while BIASOK is low (logic_bench).

In the CI run above comparator, cdac_array and sar_adc ended in SIGNOFF PASS,
every fault was caught, and .ci/run exited with 0. signoff/pending still lists
the project's own open items (the missed comparator noise stretch figure, the
hv transient overshoot, the slow supply order and the CI cost), which gate
nothing. `signoff run signoff/sar_adc.toml --release` ended in SIGNOFF PASS at
commit 0ca325f and has not been run since.

## CPU time

Each ngspice run uses one thread. The table gives the elapsed time of each
bench's run folder in the whole `signoff run` of .ci/run above (from the
times of its first and last files), where eight jobs shared the machine's
eight cores, so each figure is higher than on a quiet core.

| Bench | Simulated | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| dc_codes (whole macro, cosimulated logic, then the model's characterisation) | 3.29 us | 1338 s | 1345 s | 1255 s |
| wakeup (whole macro, cosimulated logic) | 3.0 us | 946 s | 968 s | 883 s |
| pd_current (whole macro, gate-level logic, three runs) | 3 x 0.5 us | 431 s | 535 s | 439 s |
| power (whole macro, gate-level logic, reltol 1e-4) | 0.885 us | 1042 s | | |
| carry_threshold | | 369 s | 413 s | 375 s |
| model (characterisation and model) | | 208 s | 218 s | 208 s |
| model, 20 mismatch samples at tt | | 1308 s in all | | |
| kickback (ideal references and the reference path) | | 116 s | 111 s | 123 s |
| kickback, 10 mismatch samples at tt | | 1286 s in all | | |
| cdac_settling (the corner and its 1.08 V, 3.0 V, 85 C case) | | 60 s | 65 s | 64 s |
| logic_flow (stock flow, two cores) | | about 66 s of wall time | | |
| other benches, all corners together | | 670 s | | |

That CI run took 2487 s of wall time and 257.7 minutes of CPU (user and
system time of .ci/run and its children). Both miss their aims, 30 minutes of
wall time on eight cores and 200 minutes of CPU, and on a two-core machine
the run would take about 129 minutes, past CI's limit of 120 minutes; the miss
is listed in signoff/pending. Against the run at commit c2dbafe (3099 s, 316.5
minutes) every whole-macro deck took less with the same benches; no bench was
cut to meet it.
