Design review
=============

The architecture was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was worked as a concrete failing
case, and the plan was changed before circuits were drawn. No limit was eased.
A second reading of the plan added findings 8 to 10. The review of the first
whole-macro landing added findings 11 to 15, and the review of the drawn-core
landing added findings 16 to 22. The review of the model and logic landing
added findings 23 to 28, of which 23 and 28 are in the table. Findings 24 to
27 (the model's threshold per decision state, the documents, the model's
wake-up parameters and the CI cost) are not covered yet. A reading of the
documents added finding 29, and a review of the kickback deck finding 30. The last column
names the test or run that covers the finding, and says where that does not
exist yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - VREF1 switches as sg13_lv transmission gates have almost no overdrive
       at ss_cold (NMOS Vgs 0.48 V against a threshold near 0.66 V), so a
       group settles with a time constant of 6 to 30 ns and leaves 17 to
       44 LSB on the top plate 6.5 ns after the MSB switch.
     - high
     - Each VREF1 switch is an sg13_hv NMOS whose gate swings to VDDA through
       a level shifter in cdac_driver, scaled with the group, and the
       pull-down waits for that gate to fall (break before make).
     - cdac_settling bench at every corner in CI (group time constant through
       the pull-down and the VREF1 switch, also at 1.08 V, 3.0 V and 85 C,
       residual at 6.5 ns, and the break_before_make row: the switch gate is
       below its threshold when the pull-down's gate crosses its own, groups
       9 and 4), and dc_codes at ss_cold.
   * - 2
     - The follower gate sits near 1.65 V at ss_cold. With VDDA up before VDD
       the op-amp can drive it to VDDA, past the drain breakdown of any
       sg13_lv device on that node.
     - high
     - Only sg13_hv devices and passives sit on the gate node. The level
       shifter powers up with its output in power-down while VDD is absent.
     - opamp_loop and bias_startup in CI, and the supply-order run outside
       CI (make supply_order), recorded in the review runs.
   * - 3
     - READY counted frames only, so with VDDA absent or the bias stuck at
       zero current it rose while the references sat near 0 V, and a VDDA
       dip never dropped it.
     - high
     - bias_gen raises BIASOK once its current is established, the wake-up
       counter counts only while BIASOK is high, and READY falls with BIASOK.
     - logic_bench cases with BIASOK low and falling (around the model, in
       CI), the planted fault wake_count_without_biasok that logic_bench
       catches, and the wake-up run with VDDA 3 us late outside CI (make
       vdda_late), recorded in the review runs.
   * - 4
     - Clocks gated by PD in plain gates give runt pulses, and the comparator
       clock stays high through power-down with the preamplifier outputs
       floating.
     - medium
     - CLKB and CLKS pass through sg13g2_lgcp_1 enabled by NOT PD. The
       comparator clock is one sg13g2_nor3_1 of CLKB, NOT CONV and PD. PD or
       RESET clears the frame state at once and is released through two
       flops.
     - pd_floating at every corner in CI, logic_bench cases of PD inside a
       frame, and make pd_edge_sweep (PD and RESET edges at 36 offsets on
       the routed netlist with its SDF delays, no failure, run on the
       netlist routed under the earlier 0.54 ns constraint), recorded in the
       review runs.
   * - 5
     - In power-down FB and the op-amp's input-pair source lie between off
       devices and keep their starting level for tens of microseconds.
     - medium
     - FB is clamped to VSS by an sg13_hv NMOS, the op-amp's tail and
       first-stage nodes and every bias line are pulled to a rail, and each
       block file names the device holding each node in power-down.
     - pd_floating at every corner in CI, which finds no node of the
       reference buffer or bias generator floating.
   * - 6
     - The power and power-down benches with the gate-level logic would take
       about 27 minutes on one core if run from a wake-up.
     - medium
     - Both start from the operating point with RESET held and simulate only
       the frames they measure.
     - CPU time of each bench in the README and the CI log, and the whole CI
       wall time.
   * - 7
     - Rail-to-rail VDDA of 3.6 V on sg13_hv gates exceeds the 3.3 V of the
       process specification's measurement conditions.
     - medium, partly accepted
     - The kit's own I/O library is characterised at 3.6 V with these
       devices, so rail-to-rail VDDA stays. An sg13_hv NMOS is drawn at L of
       0.6 um or more and a PMOS at 0.5 um or more wherever it sees all of
       VDDA.
     - Drawn lengths in the cell files, and the largest terminal voltages of
       every device in a whole-macro wake-up at ff_hot (make stress),
       recorded in the review runs. The edges that junctions clamped past a
       rail (4.22 V on the bias start-up, 3.96 V on the level shifter loads)
       are mended. The VREF1 switch gates still pass VDDA by up to 0.14 V for
       under a nanosecond, which stands in signoff/pending.
   * - 8
     - Separate P and N followers for VREF1 with an ordinary 2 mV offset
       between them make code 512 about 0.85 LSB too wide and code 511 as
       much too narrow, and no row with mismatch on the followers sees it.
     - high
     - VREF1 is one node driven by both followers in parallel, so both arrays
       switch from the same reference, and each side's divider hangs on it.
     - The structure of ref_buffer. The dnl row on the model is not built
       yet.
   * - 9
     - The transistor benches run the logic as RTL through d_cosim, without
       the routed logic's corner-dependent delay from CLKB to the switch
       controls. A delay 1.5 ns longer than simulated at ss_cold multiplies
       the settling residual by about 6.5.
     - high
     - The logic flow constrains CLKB to the switch controls to 0.80 ns,
       which leaves the cdac_driver's 0.65 ns at ss_cold inside the 1.5 ns
       from register to switched bottom plate. The transistor benches delay
       the d_cosim outputs by that maximum, with the bridges and buffers on
       top, so they hold for any routed delay that the flow accepts.
     - logic_setup_slack at the flow's slow and fast corners in CI, a unit
       test that the cosimulation delay equals the constraint, and
       dc_codes, wakeup and cdac_settling at every corner with that delay.
   * - 10
     - The model for the sndr row has no sampling switch, so a weak boost at
       ss_cold with an even on-resistance variation of 400 ohm over the input
       range would give HD3 near -53 dB while the model still reports
       59 dB.
     - high
     - bootstrap_tracking samples a coherent -0.5 dBFS sine near Nyquist on
       the array through the 1 kohm source at every corner, and prints the
       tracking SNDR and the on-resistance at 0.55, 0.8 and 1.05 V. The
       model takes the held sample's transfer up to its cubic term and the
       tracking time constant with its slope over the input from the
       switch's own decks at each corner.
     - bootstrap_tracking at every corner in CI, and sndr, which runs the
       model with the measured sampling transfer, at every corner in CI.
   * - 11
     - The comparator remembers its last decision. At ss_cold a decision
       took -0.052 mV as high after a high decision and +0.055 mV as low
       after a low one.
     - low
     - The hold latch loaded the latch nodes with its state. It is now set
       through inverters (0.01 to 0.014 LSB on the extracted comparator).
     - comparator_memory row (at most 0.1 LSB) at every corner in CI, on the
       extracted comparator.
   * - 12
     - ready_error_lsb was 1 at ff_hot, exactly at the limit, with the
       settled code read two frames after READY and the input on a
       transition.
     - medium
     - The settled code is read five frames (1 us) after READY, and the
       bench prints the VREF1 error of the READY frame's sampling instant as
       a code error at that input (0.002 LSB at ff_hot), so the count of six
       frames stays.
     - wakeup at every corner in CI.
   * - 13
     - pd_floating counted the series-stack nodes inside kit cells, which
       reach no gate, so the row could never be met and hid the nodes that
       matter.
     - medium
     - The row counts floating nodes that reach a gate or a block port, read
       from the netlists as simulated. Nodes that reach only diffusions are
       printed apart as stack_nodes. The recount found the inner node of a
       kit tie cell, which the logic no longer needs.
     - pd_current at every corner in CI, unit tests of both kinds of node.
   * - 14
     - Run files of a signoff trial were committed under build/.
     - low
     - Removed from the repository.
     - The before-stop checklist flags tracked files under build/.
   * - 15
     - The whole-macro dc_codes deck stopped with "timestep too small" at
       ss_cold with another input set, while the sampling switch's pg nodes
       sat 0.07 to 0.21 V below VSS.
     - high
     - pg is tied to the input, the gate is lifted from VDD before the boost
       capacitor is connected, and the bottom-plate switch is timed by the
       gate level, so no switch node goes more than about 50 mV beyond its
       rails.
     - switch_below_vss and switch_above_vdd rows at every corner in CI, and
       dc_codes with a second input set at every corner (make
       dc_codes_second), recorded in the review runs.
   * - 16
     - The kickback figure could not fail. It took the change of the
       differential top plate between decisions, when the comparator is back
       in reset and the floating plate's charge has returned, so it read hold
       leakage. With the dummies' gates on VSS it fell from 0.0048 to
       0.0036 LSB while the excursion during the decision tripled.
     - high
     - kickback_lsb is the largest differential top-plate excursion from the
       comparator clock's rising edge to the latch trip, for +-0.25 and
       +-1 LSB inputs at 0.8 and 0.5 V common mode, each after a decision of
       either sign. The step between decisions is printed apart as
       hold_step_lsb.
     - kickback at every corner and kickback_mismatch (10 samples at tt) in
       CI. make kickback_dummies runs a patched copy with the dummies' gates
       on VSS, recorded in the review runs (0.049 against 0.014 LSB at tt).
       The same deck takes the excursion with the bottom plates on the
       cdac_drivers and the reference buffer too, where the comparator's
       common-mode kick returns through VREF1 onto the side still on it, and
       kickback_lsb is the worse of the two parts. That part read 2.8 to
       4.5 LSB with the clocked tail of the earlier comparator (Design
       failures, Kickback through the reference path) and is met since
       finding 23's repair.
   * - 17
     - The switch stress row read device voltages at one instant, 0.4 ns
       before SAMPLE fell, and left out most drain-source voltages. Over the
       whole run the gate-discharge cascode xmg1 saw 1.69 to 1.71 V drain to
       source at every turn-off.
     - medium
     - terminal_max_v is the largest VGS, VGD or VDS of every switch device
       over the whole transient. xmg1 is three times as wide as xmg2, so ng
       follows the gate down (1.54 to 1.56 V). A weaker xmg2 was tried and
       overstressed xmpre instead.
     - switch_stress at every corner in CI, with unit tests of the reader.
   * - 18
     - The drawn array's top-plate parasitic is 20 fF a side instead of
       160 fF, so the span was 1.117 Vpp and the gain error -9.2%.
     - medium
     - Four ring units of the top row on each side are a drawn trim, with
       their top plates on TOPP or TOPN and their bottom plates on VSS, in
       the layout script and the generated schematic alike. cdac_span takes
       the extracted comparator as its load.
     - span_trim (1.03 to 1.06 Vpp) at every corner in CI, the array's own
       span row in its configuration, and gain_error in dc_codes.
   * - 19
     - The gain that a model takes from the capacitances or from cdac_span
       is 4 to 17 LSB off the transistor codes at full scale, while
       model_agreement allows 1 LSB.
     - high
     - The model bench steps each group in place, with the extracted array
       and comparator, both sampling switches, both drivers and the
       reference buffer attached, and takes the coupling onto the other
       plate. The comparator's tail is off in that deck, as at the sampling
       instant (finding 23). The sampling transfer, offset, noise and kickback come from
       their own decks at the same corner. No parameter is fitted to the
       codes that the model is compared with.
     - model_agreement at every corner in CI (dc_codes runs the same
       characterisation and the model on its 16 inputs).
   * - 20
     - cdac_settling held the top plates with 100 Mohm resistors, whose drift
       of about 0.028 LSB between the two readings could hide a residual up
       to 0.278 LSB.
     - low
     - The top plates float from an initial condition.
     - cdac_settling at every corner in CI.
   * - 21
     - The missed comparator noise stretch figure (241 uV at ff_hot) was not
       on the pending list.
     - low
     - Every missed stretch figure is listed under a key of the project's
       own, with its figure.
     - The pending list that CI prints. The noise deck now refers the noise
       to the comparator's own pins, and the stretch row is met at every
       corner (188 uV at ff_hot), so its line was removed.
   * - 22
     - The power bench printed power without showing that the gate-level
       logic converts, so a stalled logic would draw less and pass.
     - medium
     - The bench reads the codes of its three measured frames and prints
       their largest distance from the ideal transfer of the trimmed span.
     - power_converting row (at most 4 LSB) beside power at tt in CI.
   * - 23
     - Codes 767 and 256 never appeared in conversions stepped by 0.25 LSB
       across the major carries at tt. The comparator's input pair drew
       12.7 mV of common-mode charge from the top plates each time its
       clocked tail turned on and its integrator nodes fell. VREF1 returned
       that charge onto the side whose groups were still on it, so the
       threshold moved with the switching state, by 1.3 LSB from decision 2
       of the 767/768 carry to the final decisions beside it. The kickback
       bench missed it because it put the bottom plates on ideal sources.
     - high
     - The comparator's tail conducts through the whole conversion and the
       input pair is cascoded, so its gate charge no longer follows the
       clock and the integrator nodes' fall stays off its drains. The tail
       is off while the inputs are sampled and turns on 0.62 to 0.94 ns
       after SAMPLE falls, through an inverter and two delay cells, because
       a pair that conducts at the sampling instant steers its current with
       the input and its input capacitance then bends the held charge (an
       INL of 0.89 LSB and a model DNL of 0.83 LSB, Design failures). The
       inputs are drawn 5 um from the drain tracks, and VREF1 carries 2 pF.
       The common-mode kick on the plates is 0.86, 0.81 and 0.82 mV at tt,
       ss_cold and ff_hot (12.7 mV before), a little over the 0.8 mV aimed
       at, and the rows it feeds are met. The kickback bench
       also judges the plates with the real drivers and reference buffer in
       an unbalanced state.
     - kickback at every corner in CI (worse of ideal references and the
       reference path), kickback_mismatch, the carry_threshold row at every
       corner, dc_codes (INL) and dnl, and make carries at every corner,
       recorded in doc/review_runs.rst.
   * - 28
     - At ss_cold the dc_codes deck with 25 near-equal inputs (+0.258 to
       +0.264 V) stopped with 'timestep too small' at 3.269 us, as the 17th
       frame began to sample, on the deep-n-well diode of the P sampling
       switch's isolation box. The isolated p-well sat on cbb, which xmin
       and xmcb fight over at turn-on, which floats while the boost
       capacitor drags it at turn-off, and which dips 30 mV below VSS at
       ss_cold, so the well's junctions took every one of those edges.
     - medium
     - The well has its own node, tied to cbb through 24 kohm (rhigh), so it
       follows the input while the switch tracks, and held on VSS by its own
       device while the switch is off. bootstrap_rails watches it.
     - make carries at every corner (doc/review_runs.rst), the 25 inputs
       at ss_cold rerun as a review run, and every whole-macro deck of CI at
       every corner. The reference-path part of kickback takes the tail
       enable from a source, since its operating point does not converge
       with the kit's delay cells in the deck.
   * - 29
     - The wake-up time was given as one figure, though READY can come a
       frame later when PD falls at another phase of CLKS.
     - low
     - README and datasheet state the phase the figure holds for, and the
       frame more at other phases.
     - The wake-up rows of both tables and the datasheet's power-down section.
   * - 30
     - Windows ended before the latch trip; at the trip the plates moved
       0.69 to 0.71 LSB.
     - high
     - Windows end at the trip; cross-coupled pmos clamps hold the cascode
       nodes.
     - kickback and kickback_mismatch in CI.
