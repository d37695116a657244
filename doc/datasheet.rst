sar_adc datasheet
=================

sar_adc is a differential 10-bit, 5 MS/s successive-approximation ADC hard
macro for the column readout of an image sensor on IHP SG13G2. It samples a
1.0 Vpp differential input at 0.8 V common mode on the top plates of two
capacitor arrays through bootstrapped switches and resolves ten bits with one
dynamic comparator in ten cycles of a 60 MHz bit clock. Each array is a
four-reference CDAC: 63 unit capacitors switch from VREF1 = 0.6 V and one unit
each from VREF1/2, VREF1/4 and VREF1/8, so 66 units of 20 fF per side replace
the 512 of a binary array. Switching is monotonic, so a group only ever falls
from its reference to VSS during a conversion. The macro powers down between
frames and raises READY once the first code after wake-up has settled.

Block diagram
-------------

::

   VINP --1k--> bootstrap_switch --+-- TOPP --+             +-- cdac_driver (P) <-- SWP[9:1]
                                   |  cdac_array (2 x 66)   |       ^ VREF1, VREF2P..VREF4P
   VINN --1k--> bootstrap_switch --+-- TOPN --+             +-- cdac_driver (N) <-- SWN[9:1]
                                       |                            ^ VREF1, VREF2N..VREF4N
                                 comparator --> COMPP/COMPN --> sar_logic --> D[9:0], READY
   VREFIN --> ref_opamp --> ref_follower (replica, two followers on VREF1) --> ref_divider (P, N)
   PD --> level_shifter --> bias_gen (BIASOK), ref_opamp      CLKS, CLKB, RESET --> sar_logic

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Function
   * - bootstrap_switch
     - Top-plate sampling switch on sg13_lv with a boosted gate, one per side.
   * - cdac_array
     - 2 x 66 cap_cmim units of 20 fF with a dummy ring and a drawn top-plate
       trim capacitance on each side, common-centroid.
   * - cdac_driver
     - Bottom-plate switches of one side: sg13_hv VREF1 switches driven to
       VDDA through level shifters, break before make against the pull-down.
   * - comparator
     - Integrating NMOS-input preamplifier with a cascoded pair and a tail
       that conducts through the conversion and is off while the inputs are
       sampled, cross-coupled pmos clamps that hold the cascode nodes through
       the decision, latch, kickback dummies and an output hold latch.
   * - ref_opamp, ref_follower, ref_divider
     - Miller-compensated two-stage op-amp on sg13_hv, replica source
       followers with drains on VDD, and matched rppd dividers for the taps.
   * - bias_gen, level_shifter
     - Self-biased current reference with a start-up path and the BIASOK
       flag, and the PD level shifter to VDDA.
   * - sar_logic
     - Frame sequencer, SAR register, output register and wake-up counter
       (SystemVerilog).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Direction
     - Description
   * - VINP, VINN
     - in
     - 1.0 Vpp differential at 0.8 V common mode, each side from 1 kohm
   * - VREFIN
     - in
     - 0.6 V reference, high impedance
   * - CLKS
     - in
     - 5 MS/s sample clock, rising with a falling CLKB edge
   * - CLKB
     - in
     - 60 MHz bit clock, 12 cycles per frame
   * - PD
     - in
     - Power-down, active high
   * - RESET
     - in
     - Logic reset, active high
   * - D9..D0
     - out
     - Offset-binary code, D9 is the MSB
   * - READY
     - out
     - High once the first code after wake-up has settled
   * - VDD
     - supply
     - 1.2 V core
   * - VDDA
     - supply
     - 3.3 V analog
   * - VSS
     - supply
     - Ground and negative reference

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - VDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - VDDA
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - Temperature
     - -20 C
     - 27 C
     - 85 C
   * - VREFIN
     -
     - 0.6 V
     -
   * - Input common mode
     -
     - 0.8 V
     -
   * - Differential input span
     -
     - 1.0 Vpp
     -
   * - Source impedance, each side
     -
     - 1 kohm
     -
   * - CLKB
     -
     - 60 MHz
     -
   * - CLKS
     -
     - 5 MHz
     -

The figures below were simulated at three corners: tt (typical devices,
1.2 V, 3.3 V, 27 C), ss_cold (slow devices, 1.08 V, 3.0 V, -20 C, worst-case
passives) and ff_hot (fast devices, 1.32 V, 3.6 V, 85 C, best-case passives).

Conversion
----------

A frame is 12 cycles of CLKB (200 ns). The rising edge of CLKS is aligned with
a falling edge of CLKB, and the logic starts a frame at the next rising edge of
CLKB.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - CLKB cycles
     - Action
   * - 0 and 1
     - SAMPLE is high and the switches track the input for 33.3 ns, with
       every group on its reference, the comparator in reset and its tail
       off.
   * - 2
     - SAMPLE falls at the rising edge (the sampling instant). The
       comparator's tail turns on 0.62 to 0.94 ns later, once the sampling
       switches are off. Decision 1 is made while CLKB is low.
   * - 3 to 11
     - At each rising edge the last decision is registered and one group of
       one side falls to VSS. The array settles while CLKB is high, and the
       next decision is made while CLKB is low.
   * - 0 of the next frame
     - Decision 10 is registered, D and READY are updated and the next frame
       samples.

The latency from the sampling instant to D is 10 cycles of CLKB (167 ns). The
comparator holds its decision in an output latch through its reset, so the
register edge never races the comparator's reset. The code is offset binary,
with mid-scale between codes 511 and 512 at zero differential input.

Power-down, wake-up and reset
-----------------------------

PD high stops the gated clocks on whole pulses, forces the comparator into
reset, turns off the bias generator and the reference buffer, and clamps
VREF1, the follower gates and both top plates to VSS. Every internal node is
then held by a conducting device. A PD pulse inside a frame aborts the
conversion, D keeps its last code and READY falls at once.

After PD falls, the bias generator starts and raises BIASOK once its output
currents are within 0.5 % of their final values (0.20 to 0.30 us after PD),
and the reference loop settles. The wake-up counter counts frames only while BIASOK is high and
raises READY with the code of the sixth counted frame. The wake-up time of
the results holds for PD falling 150 ns before a rising CLKS edge; at other
phases READY can come up to one frame (200 ns) later. READY falls at once when
BIASOK falls (for example when VDDA is lost). RESET clears D, READY and the
wake-up count at once, and its release is synchronised by two flip-flops on the
gated CLKB.

.. figure:: wakeup.png

   PD, READY, VREF1 and the code D in a wake-up at tt with a +15/32 V input
   (transistors, a wakeup run at tt on commit cb057ea, which keeps its
   waveform; READY rises 1.560 us after PD).

Results
-------

Every figure below comes from the whole sign-off run of the CI script on a
clean clone at commit cb057ea on 2026-12-25. Transistor figures simulate the
comparator and the capacitor array from their extracted layouts (capacitance
only) and the other blocks as schematics with junction areas and estimated
wire loads. Model figures come from the real-number model with parameters
from block simulations at the same corner and sample. That run ended in
SIGNOFF PASS for the comparator, the capacitor array and the macro, with
every binding row met.

.. list-table:: Specification rows
   :header-rows: 1
   :widths: 34 12 10 10 10 24

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - 16 DC codes, worst distance from the best-fit line
     - 2 LSB
     - 0.42
     - 0.63
     - 0.00
     - transistors
   * - Top-plate kickback per decision, worse of ideal references and the
       reference path
     - 0.25 LSB
     - 0.056
     - 0.045
     - 0.062
     - transistors
   * - Kickback, worst of 10 mismatch samples
     - 0.25 LSB
     - 0.056
     -
     -
     - transistors
   * - Threshold change between the states of a major carry and the final
       decisions beside it
     - 0.25 LSB
     - 0.009
     - 0.134
     - 0.008
     - transistors
   * - Worst DNL over 20 mismatch samples
     - 0.7 LSB
     - 0.49
     -
     -
     - model
   * - SNDR at -0.5 dBFS near Nyquist
     - 54 dB
     - 58.9
     - 59.0
     - 57.9
     - model
   * - SFDR at -0.5 dBFS near Nyquist (stretch)
     - 65 dB
     - 78.2
     - 75.0
     - 77.8
     - model
   * - Model against transistors, 16 DC codes
     - 1 LSB
     - 1
     - 1
     - 0
     - model and transistors
   * - Wake-up, PD falling to READY, for PD falling 150 ns before a rising
       CLKS edge; at other phases READY can come up to one frame (200 ns) later
     - 2 us
     - 1.560
     - 1.560
     - 1.560
     - transistors
   * - First READY code against the settled code
     - 1 LSB
     - 0
     - 0
     - 0
     - transistors
   * - Power-down current, both rails
     - 5 uA
     -
     -
     - 3.13
     - transistors, gate-level logic
   * - Floating power-down nodes
     - 0
     - 0
     - 0
     - 0
     - transistors, gate-level logic
   * - Power at 5 MS/s, both rails
     - 1.0 mW
     - 0.633
     -
     -
     - transistors, gate-level logic
   * - Reference loop phase margin
     - 55 deg
     - 75.7
     - 76.4
     - 74.6
     - transistors
   * - Bias start-up to 5 % of the final current
     - 1.0 us
     - 0.15
     - 0.17
     - 0.14
     - transistors
   * - Comparator input noise at its pins, from .noise (stretch)
     - 200 uV
     - 217 (missed)
     - 191
     - 284 (missed)
     - transistors
   * - Logic testbench failures
     - 0
     - 0
     -
     -
     - RTL and model
   * - Unknown outputs after RESET
     - 0
     - 0
     -
     -
     - RTL in Icarus
   * - Setup slack of the routed logic
     - 0 ns
     - 0.149
     -
     -
     - stock flow, slow and fast corners
   * - Hold slack of the routed logic
     - 0 ns
     - 0.121
     -
     -
     - stock flow, slow and fast corners
   * - Routing violations
     - 0
     - 0
     -
     -
     - stock flow

The SNDR is estimated with comparator noise from .noise, because ngspice has
no periodic noise analysis and its devices are silent in transient. The
logic's figures come from its own Liberty corners (1.08 V at 125 C and 1.32 V
at -40 C) with a 5 % derate. The constraint from CLKB to the switch controls
(0.80 ns) leaves the cdac_driver's 0.59 ns at ss_cold inside the 1.5 ns
allowed from the register to the switched bottom plate, and the routed path
takes 0.65 ns at the slow corner.

.. list-table:: Reported figures
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Gain error against the 1.0 Vpp span
     - -5.09 %
     - -5.45 %
     - -4.69 %
     - transistors
   * - Systematic offset
     - 0 LSB
     - 0.06 LSB
     - 0 LSB
     - transistors
   * - Comparator offset, sigma of 20 mismatch samples, worse of 0.8 and
       0.5 V common mode
     - 2.79 mV
     -
     -
     - transistors
   * - Array span with the trim
     - 1.049 Vpp
     - 1.053 Vpp
     - 1.044 Vpp
     - extracted array and comparator
   * - Sampling gain
     - -0.28 %
     - -0.28 %
     - -0.27 %
     - transistors

The narrowest span (1.044 Vpp) leaves 22 mV at each end, room for a 3-sigma
comparator offset (8.4 mV), so neither end code is lost to offset.

Kickback is the largest differential top-plate excursion from the comparator
clock's rising edge to the latch trip, where the latch nodes are VDD/2 apart.
Through the reference path it is the comparator's common-mode kick (0.22 to
0.27 mV on both plates up to the trip) returning through VREF1 onto the side
whose groups are still on VREF1. The comparator's cross-coupled clamps hold
its cascode nodes, and with them the input pair's gate charge, until the
latch trips. Conversions stepped by
0.25 LSB across T(256), T(512) and T(768) at every corner showed no missing
code, with code 511 0.75 LSB wide and the others 1.00 to 1.25 LSB (make
carries, review runs).

.. figure:: dc_codes.png

   Codes and distance from the best-fit line of the 16 DC conversions at the
   three corners (transistors, CI run at commit cb057ea).

.. figure:: model_dnl.png

   DNL of the 20 mismatch samples at tt (model, CI run at commit cb057ea).

.. figure:: model_spectrum.png

   Spectrum of a -0.5 dBFS sine near Nyquist at tt, 4096 samples, comparator
   noise estimated from .noise (model, CI run at commit cb057ea).

.. figure:: model_agreement.png

   Model codes against transistor codes on the 16 DC inputs at tt (CI run at
   commit cb057ea).

Mismatch and crossings
~~~~~~~~~~~~~~~~~~~~~~

Kickback under 10 mismatch samples stays at or below 0.056 LSB, and the DNL
of 20 samples of the capacitors and the divider at or below 0.49 LSB. The
16 DC conversions under three transistor-level mismatch samples gave INL of
0.49 to 0.89 LSB and offsets of -2.6 to +3.2 LSB, run on the design before the
top-plate trim and the comparator's repair (make dc_codes_mismatch). Each block's shortest bench also ran
at the five crossings of the specification's ranges (make crossings, recorded
in doc/review_runs.rst). The slowest bottom-plate time constant at 1.08 V,
3.0 V and 85 C is now a row of its own in CI (0.34, 0.40 and 0.29 ns at tt,
ss and ff against 0.5 ns).

Layout
~~~~~~

.. figure:: cdac_array_layout.png

   Capacitor array, 87 x 101 um, common-centroid with a dummy ring and four
   trim units a side in the top row.

.. figure:: comparator_layout.png

   Comparator, 853 um2, mirrored about the horizontal axis, with the input
   devices and the kickback dummies in a cross-coupled quad.

Views delivered
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - View
     - Files
   * - Schematic (SPICE, ngspice)
     - cells/\*.spice, with the macro in cells/sar_adc.spice
   * - Layout of the comparator and the array
     - layout/comparator.py and layout/cdac_array.py, which write GDS into
       build/layout (``make layout``)
   * - RTL of the logic
     - rtl/sar_logic.sv
   * - Real-number model
     - model/sar_adc_model.sv
   * - Testbenches
     - benches/\*.sp and the configurations in signoff/
