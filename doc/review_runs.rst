Review runs
===========

These runs stand outside CI because each takes minutes to an hour of CPU. They
are make targets over sweeps/sweeps.toml, which adds the crossing corners and
the long benches to the sign-off configuration. Every figure below comes from
the schematic with the drawn comparator and capacitor array extracted, unless
the run says otherwise. Each section names the commit that its runs were
made at; the crossings, the second set of DC inputs and the supply-order runs
were made on 2026-12-23 and come before the comparator's repair of finding 23
of the design review, and have not been repeated since.

Crossings of the specification's ranges
---------------------------------------

``make crossings`` runs each block's shortest bench at the five crossings that
the CI corners leave out. Passives follow the process (worst case with ss, best
case with ff) except in the last two columns, where they are set against it.

.. list-table::
   :header-rows: 1

   * - Bench (figure, limit)
     - ss, 1.08 V, 3.0 V, 85 C
     - ff, 1.08 V, 3.0 V, 85 C
     - ff, 1.32 V, 3.6 V, -20 C
     - ss_cold, passives bcs
     - ff_hot, passives wcs
   * - bootstrap_tracking (SNDR, 65 dB)
     - 92.8
     - 88.1
     - 87.3
     - 90.3
     - 89.2
   * - bootstrap_tracking (Ron spread, 20 ohm)
     - 7.9
     - 6.4
     - 2.6
     - 10.7
     - 2.5
   * - cdac_settling (group tau, 0.5 ns)
     - 0.39
     - 0.28
     - 0.16
     - 0.25
     - 0.25
   * - cdac_settling (residual, 0.25 LSB)
     - 0.002
     - 0.016
     - 0.018
     - 0.015
     - 0.007
   * - cdac_settling (break-before-make margin, 0 mV)
     - 516
     - 298
     - 493
     - 646
     - 281
   * - cdac_span (span, 1.0 Vpp)
     - 1.121
     - 1.112
     - 1.113
     - 1.113
     - 1.121
   * - kickback (per decision, 0.25 LSB)
     - 0.002
     - 0.029
     - 0.014
     - 0.001
     - 0.025
   * - comparator_decision (4 ns)
     - 3.40
     - 1.79
     - 1.36
     - 3.79
     - 1.51
   * - comparator_memory (0.1 LSB)
     - 0.014
     - 0.014
     - 0.014
     - 0.018
     - 0.010
   * - opamp_loop (phase margin, 55 deg)
     - 75.1
     - 74.1
     - 76.2
     - 74.9
     - 76.2
   * - bias_startup (1 us)
     - 0.165
     - 0.136
     - 0.117
     - 0.133
     - 0.145

Every block works at every crossing. The cdac_settling rows come from a run at
commit 0d3f801 with the boosted cdac_driver and the present level shifter
(``signoff sim sweeps/sweeps.toml cdac_settling --corner CROSSINGS``). Before
that driver the slowest time constant took 0.68 and 0.52 ns at the two hot
low-supply crossings, and that case is now the own row group_tau_hot_low in
CI. The other rows come from the earlier run of ``make crossings`` and were not
repeated after the driver, level shifter and bias generator changes.
The kickback_mismatch samples also ran at each crossing, since --corner
overrides a row's own corners, and are not read here.

Second set of DC inputs
-----------------------

``make dc_codes_second`` converts 16 inputs off the 1/32 V grid on the whole
macro, with near-full-scale inputs after ones of the other sign (+487, -471,
+455, -493, +23, -302, +311, -9, +203, -433, +129, -167, +371, -251, +67 and
-113 mV). Every corner ran through without a stop.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - INL (LSB)
     - Gain error
     - CPU
   * - tt
     - 964 74 934 53 533 231 800 503 700 109 631 356 856 278 574 406
     - 0.42
     - -9.3 %
     - 637 s
   * - ss_cold
     - 961 77 932 56 533 232 799 503 699 112 631 357 854 280 573 407
     - 0.62
     - -9.8 %
     - 659 s
   * - ff_hot
     - 967 71 937 50 533 229 802 503 701 106 632 355 859 277 574 406
     - 0.52
     - -8.6 %
     - 600 s

The gain error follows from the span of the drawn array (1.11 to 1.12 Vpp in
cdac_span), which is wider than the 1.0 Vpp input because the extracted
top-plate parasitic is 20 fF a side instead of the budgeted 160 fF.

Supply order
------------

``make supply_order`` ramps VDDA with VDD at 0, then ramps VDD over 10 us with
PD and RESET following it, on the whole macro with the gate-level logic, and
reads the largest terminal voltage of every device (scripts/stress.py). The
runs start from every node at 0 V, and the VDD ramp is cut into 50 ns
segments (doc/failures.rst). The 1 us runs below were made at commit 30e9a43,
with the PD level shifter's 6 um power-up cap.

.. list-table::
   :header-rows: 1

   * - Corner, VDDA ramp
     - PDH with VDD absent
     - PDH at the end
     - Largest sg13_lv VGS / VDS
     - Largest sg13_hv VGS
   * - ss_cold, 1 us
     - 3.0 V (power-down)
     - 3.0 V
     - 1.08 / 1.12 V
     - 3.01 V
   * - ff_hot, 1 us
     - 3.6 V (power-down)
     - 3.6 V
     - 1.32 / 1.32 V
     - 3.60 V

The level shifter comes up in power-down, the follower gate stays at 0 V, and
no sg13_lv device sees more than its supply. With the 2 um power-up cap, the
run at ff_hot left PDH at 1.16 V with PDHB at VDDA, because PDH now also
carries bias_gen's slow copy of PDH (doc/failures.rst).

A 1 ms VDDA ramp at ss_cold, run at commit 19391b1 (before the level shifter,
driver and bias generator changes), completed in 57 minutes of CPU with PDH at
VDDA throughout, sg13_lv devices within 1.12 V and sg13_hv devices within
3.0 V. The 1 ms runs on the present design had not completed when this was
written, so signoff/pending keeps the case.

Late VDDA
---------

``make vdda_late`` wakes the macro with VDDA arriving 3 us after PD falls, with
a +15/32 V input.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest READY before VDDA
     - VREF1 when VDDA is up
     - Wake-up
     - First READY code against settled
     - CPU
   * - tt
     - 0.06 uV
     - 20 mV
     - 4.36 us
     - 0 LSB
     - 1272 s
   * - ss_cold
     - 0.001 uV
     - 19 mV
     - 4.56 us
     - 0 LSB
     - 1397 s
   * - ff_hot
     - 4.6 uV
     - 14 mV
     - 4.36 us
     - 0 LSB
     - 1235 s

READY stays low until the references are up and then follows the normal count.

Terminal voltages at ff_hot
---------------------------

``make stress`` runs a whole-macro wake-up at ff_hot (VDDA up in 0.1 us
during power-down, PD falling at 0.3 us, conversions to 2.75 us) and reads the
largest voltage between gate and channel, drain and source, and each junction
of all 788 devices of the analog blocks and clock gates. The limits are those
of the SG13G2 Process Specification, Rev. 1.2, sections 2.1 and 2.2 (sg13_lv:
VGS at most 1.65 V, drain breakdown at least 2.0 V) and sections 2.4 and 2.5
(sg13_hv: VGS at most 3.3 V at the drawn lengths), with VDDA of 3.6 V on
sg13_hv devices accepted as in finding 7. The run below was made at commit
467f8ec, with the slow-release bias_gen, the level shifter that releases each
output only after the other side has switched and the boosted cdac_driver,
before BIASOK was delayed. The first run, before those changes, read 4.22 V on
the bias start-up device and 3.96 V on the level shifter loads.

.. list-table::
   :header-rows: 1

   * - Model
     - Gate to channel
     - Drain to source
     - Gate to bulk
   * - sg13_lv_nmos
     - 1.57 V (xsamplep.xmpre, 493 ns)
     - 1.49 V
     - 2.25 V
   * - sg13_lv_pmos
     - 1.45 V
     - 1.50 V
     - 1.45 V
   * - sg13_hv_nmos
     - 3.66 V (xdriverp.xg9.xmdet, 460 ns)
     - 3.66 V
     - 3.66 V
   * - sg13_hv_pmos
     - 3.74 V (xdriverp.xg9.xls.xmp2, 2659.7 ns)
     - 3.74 V
     - 3.74 V

Every sg13_lv device stays within 1.65 V gate to channel. The 2.25 V gate to
bulk belongs to the boosted gates of the sampling switch, whose channel is
formed while the gate is high. No node is clamped by a junction any more. The
VREF1 switch gates still pass VDDA by up to 0.14 V for under a nanosecond:
they go below VSS when SW falls (doc/failures.rst) and are lifted above VDDA
through the switch when the first sample after wake-up steps the bottom
plates. The case is listed in signoff/pending.

Conversions across the major carries
------------------------------------

``make carries`` converts 25 inputs stepped by 0.25 LSB (0.244 mV) across each of
T(256), T(512) and T(768) on the whole macro (extracted comparator and array,
the other blocks as schematics, the logic cosimulated), at tt, ss_cold and
ff_hot, and runs the model characterised at the same corner on the same inputs.
Each window is centred on the carry's transition on the corner's line of the
16 DC codes (scripts/carries.py), and the bench fails if the codes it shows do
not reach two codes below the carry and one above. A code's width is the
number of inputs that gave it times 0.25 LSB, so widths are known to about
0.25 LSB; codes at a window's end are left out.

The runs of T(256) and T(768) were made at commit a054df4 and those of T(512)
at commit d258db0 (ff_hot at a054df4); the two commits differ only in the
windows of T(256) and T(768). Every run ran through.

.. list-table::
   :header-rows: 1

   * - Carry
     - Corner
     - Inputs
     - Codes seen
     - Missing
     - Widths of the inner codes, transistors (LSB)
     - Model against transistors
   * - T(256)
     - tt
     - -0.26636 to -0.26050 V
     - 252 to 258
     - none
     - 253 to 257: 1.00 each
     - 1 LSB
   * - T(256)
     - ss_cold
     - -0.26733 to -0.26148 V
     - 253 to 258
     - none
     - 254 to 257: 1.00 each
     - 1 LSB
   * - T(256)
     - ff_hot
     - -0.26514 to -0.25928 V
     - 252 to 258
     - none
     - 253 to 257: 1.00 each
     - 1 LSB
   * - T(512)
     - tt
     - -0.00269 to +0.00317 V
     - 509 to 515
     - none
     - 510: 1.00, 511: 0.75, 512 to 514: 1.00
     - 1 LSB
   * - T(512)
     - ss_cold
     - -0.00293 to +0.00293 V
     - 508 to 515
     - none
     - 509, 510: 1.00, 511: 0.75, 512 to 514: 1.00
     - 1 LSB
   * - T(512)
     - ff_hot
     - -0.00293 to +0.00293 V
     - 508 to 515
     - none
     - 509, 510: 1.00, 511: 0.75, 512 to 514: 1.00
     - 1 LSB
   * - T(768)
     - tt
     - +0.26050 to +0.26636 V
     - 765 to 771
     - none
     - 766: 1.25, 767 to 770: 1.00
     - 1 LSB
   * - T(768)
     - ss_cold
     - +0.26148 to +0.26733 V
     - 765 to 771
     - none
     - 766 to 770: 1.00 each
     - 1 LSB
   * - T(768)
     - ff_hot
     - +0.25928 to +0.26514 V
     - 765 to 771
     - none
     - 766: 1.25, 767 to 770: 1.00
     - 1 LSB

No code is missing at any carry or corner, and the model shows none either.
Its codes lie within 1 LSB of the transistors' on every input, and its inner
widths are 0.75 to 1.25 LSB, with code 511 at 0.75 LSB as on the transistors.
The macro's simulations took 1816 to 2135 s of CPU a run.

Before the comparator's tail was turned off during sampling, the same target
at commit 46517ca (windows centred on the line of an earlier CI run) also
found no missing code, with code 511 at 0.75 LSB at every corner, but the
model there gave code 511 0.50 LSB, and the DC codes at tt bent to an INL of
0.89 LSB (Design failures, Comparator input capacitance with the tail always
on).

Near-equal inputs at ss_cold
----------------------------

The 25 inputs of finding 28 of the design review, +0.2578 V to +0.2637 V in
steps of 0.244 mV, were converted once more on the whole macro at ss_cold at
commit d258db0, with the dc_codes deck's schedule and a private copy of its
bench that prints the codes. All 25 frames ran through (1849 s of CPU), with
codes rising from 761 to 767 in order and four or five inputs for each code
between the ends.

Kickback without the dummies
----------------------------

``make kickback_dummies`` copies the project to build/review/dummies_on_vss,
applies sweeps/dummies_on_vss.patch there and runs the kickback bench at tt,
ss_cold and ff_hot. The patch ties the gates of the comparator's four kickback
dummies to VSS in the layout and in the schematic alike, and the patched
layout passes DRC and LVS, so the bench simulates its extraction with the
extracted array. The kickback figure is the largest differential top-plate
excursion from the comparator clock's rising edge to the latch trip, for
inputs of +-0.25 and +-1 LSB, first with the bottom plates on ideal references
at 0.8 and 0.5 V common mode after a decision of either sign, then with the
bottom plates on both cdac_drivers and the reference buffer with groups 9 to 5
of one side on VSS. kickback_lsb is the worse of the two. hold_step_lsb is the
step of the floating plates between decisions, with the comparator in reset.
The run below was made at commit d258db0; the figures as drawn come from
``signoff sim signoff/sar_adc.toml kickback --corner CORNER --samples 0`` on the
same commit.

.. list-table::
   :header-rows: 1

   * - Corner
     - ideal references, as drawn
     - ideal references, dummy gates on VSS
     - reference path, as drawn
     - reference path, dummy gates on VSS
     - common-mode kick, as drawn
     - common-mode kick, dummy gates on VSS
   * - tt
     - 0.0015 LSB
     - 0.0162 LSB
     - 0.168 LSB
     - 0.102 LSB
     - 0.85 mV
     - 0.42 mV
   * - ss_cold
     - 0.0015 LSB
     - 0.0199 LSB
     - 0.120 LSB
     - 0.078 LSB
     - 0.81 mV
     - 0.35 mV
   * - ff_hot
     - 0.0016 LSB
     - 0.0117 LSB
     - 0.173 LSB
     - 0.116 LSB
     - 0.82 mV
     - 0.48 mV

On ideal references the dummies cancel 86 to 93 % of the differential kick.
Their overlaps on the cascode nodes double the common-mode kick, though, and
with the reference path that part dominates, so kickback_lsb (the worse part)
reads 0.168, 0.120 and 0.173 LSB as drawn against 0.102, 0.078 and 0.116 LSB
without them. Both stay below the specification's 0.25 LSB. The specification
names the dummy, and it keeps the kick of the inputs' own difference off the
plates.

In the reference-path part, two of the eight decisions of the +-0.25 LSB
inputs went against the input at every corner (kick_wrong_decisions = 2,
frame with side N heavy and -0.25 LSB). The plates at the clock edge of
decision 2 stood 0.26 mV (first frame) and 0.61 mV (that frame) from the
sampled difference at tt, while they stood within 0.04 mV in the two frames
that follow no change of state: the deck samples for one cycle only, 2 ns
after the heavy side swaps, and VREF1 is still recovering while the plates
are held. The same count came from a copy with the tail always on. In the
CI run at commit c2dbafe the count was 2 at every corner and 2 or 4 in the
ten mismatch samples at tt; in the CI run at commit cb057ea, with each window
ended at the latch trip and the comparator's cascode clamps, it was 2 at every
corner and 4 in nine of the ten samples (2 in the other). The
macro samples for two cycles after its groups return. kickback_lsb starts at
the clock edge and leaves that offset out.

Comparator decisions in the DC conversions
------------------------------------------

This run was made with the earlier comparator, whose tail the clock switched,
before the repair of finding 23 of the design review. The dc_codes deck was
run once at tt with the top plates, VREF1, SAMPLE and the
comparator clock saved, and the plates were read 0.3 ns before each rising
edge of the comparator clock. Every group step agreed with the model bench's
weight deck within 0.05 mV. In 14 of the 16 frames the last decision went
against the sign of the plates, by 0.2 mV at +-3/32 V and by up to 1.9 mV at
+-15/32 V, always towards the side with more weight switched. The part of the
comparator's kick that returns through VREF1 and the groups still on it
explains the shift. The model then took it from the plate excursion in its
weight deck. With the tail now conducting through the whole conversion, the
weight deck holds the comparator with its tail off and no longer fits that
term (Real-number model, section Characterisation); the threshold in the
states that decide the major carries is judged by carry_threshold instead.

PD and RESET edges on the routed logic
--------------------------------------

``make pd_edge_sweep`` simulates the logic's routed netlist from the stock flow
(scripts/logic/flow.sh) in Icarus, behind the macro's own clock gating (the
PD inverter, both sg13g2_lgcp_1 gates, the sg13g2_nor3_1 comparator clock and
the sg13g2_buf_8 clock buffer). OpenSTA writes one SDF for each Liberty corner
from the routed parasitics, and every cell delay is annotated. A comparator
model decides 2 ns after its clock rises and holds its decision, and each frame
converts its own input. The run below was made at commit 9ce5387 on the
netlist routed with CLKB to the switch controls constrained to 0.80 ns. An
earlier run on the netlist routed under 0.54 ns gave the same figures.

PD rises at each of 36 offsets from a CLKB rising edge, in a different cycle of
the frame each time, and falls again at the same offset after 300 ns or more.
RESET is then raised inside a frame and released at the same offset. The
offsets are 20 steps across the period and 8 more within 0.4 ns of each CLKB
edge (-0.4, -0.2, -0.1, -0.05, 0.05, 0.1, 0.2 and 0.4 ns). Each case checks
that:

- no gated clock pulse (CLKBG, CLKSG and, outside PD and RESET, the comparator
  clock) is more than 1 ns shorter than its source pulse, and no output is
  unknown;
- PD or RESET clears SAMPLE, CONV and the switch controls within 3 ns, READY
  falls, D keeps its code in PD and is cleared by RESET, and CLKBG stops in PD;
- after the release every frame samples for two gated edges and converts for
  ten, its code is right and the switches are released at its end;
- READY rises with the code of the sixth counted frame, where the count may
  start on the third or the fourth gated edge after the release.

.. list-table::
   :header-rows: 1

   * - Corner
     - CLKB to SAMPLE
     - Cases
     - Codes checked
     - Failures
   * - slow (1.08 V, 125 C)
     - 0.560 ns
     - 72
     - 684
     - 0
   * - fast (1.32 V, -40 C)
     - 0.240 ns
     - 72
     - 684
     - 0

The check can fail: with the CLKB gate replaced by an sg13g2_and2_1 in a copy
of the clocking netlist, the same sweep at the slow corner reports CLKBG pulses
of 0.1 to 5.8 ns. Icarus evaluates no setup or hold check (the kit models'
delayed signals become copies of their inputs), so a PD edge inside a register's
setup window resolves to one side or the other, and both are covered by the
offsets near the edges. Its interconnect annotation loses nets that cross the
hierarchy, so the wire delays, 9 ps at most, are left out.
