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

Every figure below comes from the schematic (no block is drawn yet), with kit
devices, junction areas and estimated wire loads, and names the bench that made it.

The figures are those of the whole `signoff run` in .ci/run on 2026-12-23 (its
spec/values.csv), at the corners tt (1.2 V, 3.3 V, 27 C), ss_cold (1.08 V, 3.0 V,
-20 C, worst-case passives) and ff_hot (1.32 V, 3.6 V, 85 C, best-case passives).

| Row | Bench | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| DC codes, worst distance from the best-fit line | dc_codes | 2 LSB | 0.36 | 0.45 | 0.58 | schematic |
| Gain error against the 1.0 Vpp span (reported) | dc_codes | none | -5.72 % | -6.10 % | -5.36 % | schematic |
| Systematic offset (reported) | dc_codes | none | 0 LSB | 0 LSB | 0.06 LSB | schematic |
| Comparator offset, sigma of 20 mismatch samples (reported) | comparator_offset | none | 3.07 mV | | | schematic |
| Kickback per decision | kickback | 0.25 LSB | 0.005 | 0.001 | 0.030 | schematic (the row asks for the extracted layout) |
| Wake-up, PD falling to READY | wakeup | 2 us | 1.36 | 1.36 | 1.36 | schematic |
| First READY code against the settled code | wakeup | 1 LSB | 0 | 0 | 1 | schematic |
| Power-down current, both rails | pd_current | 5 uA | | | 2.46 | schematic, gate-level logic |
| Nodes whose power-down level follows their start | pd_current | 0 | 209 | 329 | 111 | schematic, gate-level logic, all inside kit standard cells |
| Power at 5 MS/s, both rails (VDD 0.38 mW, VDDA 0.14 mW) | power | 1.0 mW | 0.52 | | | schematic, gate-level logic |
| Reference loop phase margin | opamp_loop | 55 deg | 75.7 | 76.5 | 74.6 | schematic |
| Bias start-up to 5 % of the final current | bias_startup | 1.0 us | 0.14 | 0.15 | 0.13 | schematic |
| Comparator input noise, estimated from .noise (stretch) | comparator_noise | 200 uV | 168 | 124 | 235 | schematic |
| Slowest bottom-plate time constant | cdac_settling | 0.5 ns | 0.40 | 0.45 | 0.38 | schematic |
| Top-plate residual 6.5 ns after the MSB switch | cdac_settling | 0.25 LSB | 0.014 | 0.025 | 0.006 | schematic |
| Tracking SNDR of the sampling switch near Nyquist | bootstrap_tracking | 65 dB | 79.3 | 83.8 | 74.5 | schematic |
| On-resistance spread over 0.55 to 1.05 V | bootstrap_tracking | 20 ohm | 42 | 105 | 22 | schematic |
| VREF1 error 6.5 ns after the MSB group draws its charge | ref_settling | 0.24 mV | 0.100 | 0.087 | 0.118 | schematic |

The model rows (model agreement, DNL, SNDR, SFDR) and the logic rows (testbench
around the model, reset test, flow) have no bench yet and are listed in
signoff/pending, with the two open rows above (power-down nodes inside the kit's
standard cells, and the sampling switch's on-resistance spread).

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

## Sign-off

The project needs the `signoff` command, which judges every row of the
specification from the benches in signoff/sar_adc.toml. Only a last line of
SIGNOFF PASS is signed off. Until then the run ends in SIGNOFF OPEN, and
signoff/pending lists every unmet figure and every part not built yet, with its
reason.

## CPU time

Each ngspice run uses one thread. The table gives the analysis time that ngspice
reports (rusage) for each bench in the whole `signoff run` of .ci/run on
2026-12-23, where eight jobs shared the machine's eight logical cores, so each
figure is higher than on a quiet core.

| Bench | Simulated | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| dc_codes (whole macro, cosimulated logic) | 3.29 us | 849 s | 856 s | 790 s |
| wakeup (whole macro, cosimulated logic) | 2.75 us | 639 s | 679 s | 591 s |
| pd_current (whole macro, gate-level logic, three runs) | 3 x 0.5 us | 424 s | 439 s | 417 s |
| power (whole macro, gate-level logic) | 0.875 us | 479 s | | |
| bootstrap_tracking | 12.85 us | 47 s | 48 s | 43 s |
| cdac_settling | 50 ns | 22 s | 22 s | 23 s |
| ref_settling, bias_startup, kickback, opamp_loop, comparator_noise | | 1 to 9 s each | | |

On a quiet core the whole macro with the cosimulated logic takes 151 s per
simulated microsecond (dc_codes at tt, 496 s for 3.29 us in a `signoff sim` run
with two other simulations on the machine), within the 3 minutes per microsecond
that CI needs. Under the eight parallel jobs of CI the same bench takes 258 s per
microsecond. That CI run took 1032 s of wall time, and the next run of .ci/run, with
the same benches and figures, took 895 s.
