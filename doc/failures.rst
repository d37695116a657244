Design failures
===============

Each failure met while the blocks were designed, with its cause and the fix
that was kept. Figures come from schematic simulations at the corner named.

Comparator too slow at low common mode
   The first sizing took 4.74 ns to decide 0.25 LSB at 0.5 V common mode at
   ss_cold. The 0.5/0.5 um tail switch dropped about 90 mV in triode and left
   the input pair in weak inversion. The tail was widened to 1 um (3.30 ns),
   and the pair to 10 um to recover noise and offset.

Noise bench read the wrong spectrum
   A second .noise analysis in the same deck read the first run's spectrum
   through the fixed plot name noise1, so the 0.5 V figure depended on the
   order of the runs (127 instead of 159 uV). The deck now returns to the
   previous plot after each analysis.

Comparator tail cut after the decision
   Turning the tail off once the latch had resolved was tried to save energy.
   A three-input NOR of the latch outputs loaded them unequally and gave a
   wrong decision at ss_cold and 0.5 V, and a series cut device slowed that
   case to 3.77 ns. Neither was kept.

Sampling bench stopped at ss_cold
   bootstrap_tracking stopped with "timestep too small" on the sample clock
   node at ss_cold, driven by an ideal edge through 200 ohm with no other
   load. The clock wire's estimated 10 fF was added to the bench, which is
   also closer to the real load.

Sampling switch on-resistance at ss_cold
   With a 6 um main switch the on-resistance reached 352 ohm at 1.05 V input
   at ss_cold, above the 300 ohm tracking budget. The switch was widened to
   8 um (281 ohm).

Whole-macro operating point gave NaN
   The first whole-macro transient stopped in its operating point with every
   node at NaN. With the sampling switches open the top plates have no DC
   path at all. The benches now give the top plates their last sampled level
   as an initial condition, which is how the held charge enters the
   operating point.

Follower sink mirror gave twice its current
   A single 24 um sg13_lv finger mirrored from a 2 um diode at 0.36 V of gate
   drive sank 123 uA instead of 64 uA, because the threshold depends on width
   and the overdrive was small. The mirror now uses identical 1/2 um unit
   fingers with more overdrive.

Bias core current twice its target
   With a 30 kohm source resistor the core ran at 4.8 uA instead of 2.5 uA,
   because its devices sit in moderate inversion rather than weak inversion.
   The resistor was raised to 47 kohm (l = 180 um).

Reference recovery after an array step
   With the replica on the filtered gate, each array step dipped the gate
   through Cgs and the loop integrated the FB dip, leaving 0.27 mV 6.5 ns after
   the step and a tail of about 25 ns. The replica was moved ahead of the gate
   filter, which left the loop, and the filter became 10 kohm and 2 pF
   (0.09 mV, settled in 2.5 ns).

Reference overshoot at wake-up
   While the op-amp output slewed 1.5 V the first-stage output was pulled to
   VSS and the second stage recovered late, so VREF1 overshot to 0.80 V and
   took 0.77 us to settle to 0.05% at ss_cold. A clamp on the first-stage
   output, with a matching leakage device on the diode side to keep the offset
   small, brought this to 0.56 us.

Bias start-up node stopped the simulator at ss_cold
   The 1 fF kick node of bias_gen stopped the transient with "timestep too
   small" when PDH fell. Its wire load estimate of 3 fF was added.

Loop bandwidth short at slow and hot
   The reference loop's GBW was 4.7 MHz at ss, 85 C and low supplies, against
   the 5 MHz target. The Miller capacitor was reduced from 1.0 to 0.9 pF
   (5.2 MHz, phase margin still 75 degrees).

Start-up fault crashed the bench instead of failing it
   With the start-up path cut, bias_startup stopped with "timestep too small"
   on PDH, which a bench source drove directly. The bench now takes PDH from the
   level shifter as the macro does, and prints the length of the run after PDH
   falls as a lower bound of the start time when the current never starts.

Wake-up count took a frame already running
   The first RTL counted a frame that was already in progress when BIASOK
   rose. An arming flop now lets only frames that start after the wake-up
   release count towards the six.

Synthesis saw no kit cells
   Yosys left 31 outputs undriven because it did not know the kit cells' pin
   directions. The Liberty file is now read as a library before mapping.

Vector ports lost in the gate netlist
   splitnets -ports turned the buses into escaped scalars, so the testbench
   could not bind to the gate netlist. Plain splitnets is used and the
   converter to SPICE expands the buses itself.

Unknown outputs after RESET in the logic testbench
   PD and BIASOK were held at a level from time 0, so the edge-triggered
   asynchronous clears never fired in simulation. The testbench drives its
   control inputs from 1 ns.

First frame after reset lost
   In the first whole-macro run the first conversion gave code 0. The logic
   comes out of reset with CLKS taken as high, so it waits for a CLKB edge with
   CLKS low before it accepts a CLKS edge, and the bench raised CLKS before
   such an edge. The benches now raise CLKS first one bit period later.

Whole-macro transient above its CPU budget
   With the cosimulated logic ngspice cut the truncation-error tolerance of the
   whole circuit to 1, and 0.4 us took 85 s of CPU. The sign-off configuration
   sets xtrtol to the default 7 (49 s), and the whole-macro benches use KLU
   (45 s).

Stack nodes left floating in power-down
   The first pd_floating run found the node between the two series devices of
   the sampling switch's enable gate, and the PMOS stack node of the tap
   drivers' non-overlap NOR, at levels that followed their start. Both series
   devices of each stack are off in power-down. A small PMOS now holds each
   node at VDD in that state (xmpm in bootstrap_switch, xmkeep in the NOR).
   The series-stack nodes inside the kit's standard cells of the gate-level
   logic behave the same way and are counted in the row.

Operating point of the block benches by transient fallback
   kickback and bootstrap_tracking start with the sampling switches open, so
   the top plates had no DC path and ngspice found the operating point only
   through its transient fallback. Both benches now give the top plates an
   initial level.

Power bench stopped on a bit-clock edge
   The whole-macro transient with the gate-level logic stopped with "timestep
   too small" shortly after a CLKB edge, at 475 ns of 875 ns in CI and at 376
   to 835 ns in private runs with KLU or the default solver, reltol 1e-3 or
   1e-4, gmin 1e-10, trapezoidal integration or clocks buffered at the pins.
   The clock gate (sg13g2_lgcp_1) drove the clock pins of all 45 flops of the
   logic, which the cosimulated logic hides behind one buffer input. An
   sg13g2_buf_8 now follows the clock gate, as clock-tree synthesis would
   place, and the run completes (0.53 mW at tt in a private run of the deck).

Wake-up run stopped during a decision
   One CI run of wakeup at tt stopped with "timestep too small" 1.6 ns after a
   CLKB fall, while the comparator regenerated, and the same deck stopped at
   the same instant with a larger Newton iteration limit. Several internal
   nodes of the comparator, the sampling switch, the drivers and the level
   shifter had no wire load at all. Each got its estimated load of 0.3 to
   1 fF, and the run completes.

Tie cell node left to leakage
   Once pd_floating counted only nodes that reach a gate or a block port, one
   node was left at ss_cold: the inner node of the kit's sg13g2_tiehi, which
   fed the first stage of both reset synchronisers. A diode-connected NMOS
   and the gate of a PMOS are all that it reaches, so only leakage sets its
   level and it kept 0.18 to 0.30 V from its start after 0.5 us at -20 C. The
   first stages now take their own released clear as data, and the logic
   needs no tie cell.

Array pattern clumped the MSB group
   The first placement of the array dealt the groups outward by radius, which
   clumped group 9 on one side of each half and gave about 30 times the
   gradient error of the pattern that was kept. The kept pattern was found by
   a search that weights second- and fourth-order gradients by each group's
   weight, and the layout script checks its counts and point symmetry.

Bottom-plate tracks coupled the groups
   The first routing gave every column nine Metal4 tracks at 0.5 um pitch, so
   groups 9 to 6 carried 146, 148, 94 and 67 fF of bottom-plate load, mostly
   from neighbouring tracks under other groups' plates. Each column now holds
   only the tracks of its own groups, on Metal3 at the widest spacing, and the
   unit pitch grew from 5.4 x 5.8 to 6.0 x 6.4 um (73, 64, 41 and 30 fF).

Comparator remembered its last decision
   The threshold moved by up to 0.13 mV (0.13 LSB) toward the previous
   decision at ss_cold. The output hold latch was driven from the latch nodes
   lp and ln directly, so its state loaded them unequally. Inverters now
   isolate lp and ln, and a NAND hold latch is set by their outputs
   (0.002 to 0.026 LSB on the schematic).

Comparator threshold at rest read as an offset
   The operating point leaves a hold latch midway between its states, and
   while it hung on lp and ln the first evaluation showed offsets of 0.5 to
   2.5 mV. The isolation above removed this, and the memory bench notes it.

Drawn comparator offset and decision time
   The first extraction had -1.7 mV of systematic offset, because the lp and
   ln verticals had unequal neighbours, and took 6.7 ns to decide at ss_cold,
   because the latch nets ran the full height of the block (20 fF on lp and
   ln). The latch nets now cross the axis in their own gap with every gate
   facing it (9 fF), the latch devices are twice as wide, and the integrating
   capacitors shrank from 5 to 3.6 um square so that fn and fp keep their
   schematic capacitance (3.88 ns at ss_cold, extracted).

Sampling switch nodes below VSS
   At ss_cold the pg node of the sampling switch followed cbb to -0.21 V at
   turn-off, which kept xmtop on, so the gate hung at 0.17 V and the boost
   capacitor sagged. At turn-on the gate drew its charge from the boost
   capacitor while cbb floated, pulling cbb to -0.30 V. pg is now tied to the
   input, xmpre lifts the gate from VDD first, and the bottom-plate switch
   xmcb is timed by the gate level (gs, gl). The worst excursion fell from 296
   to 51 mV at ss_cold.

Sample dragged at turn-off
   The gate discharge drained the boost capacitor through xmtop, and cbb
   pulled the input and the top plate down while the switch was still on.
   The held samples were 0.33 to 0.49 LSB off a straight line and remembered
   the previous sample. xmtop was narrowed to 0.5 um against a 0.6 um xmpu,
   and cbb is released only once the gate is low (at most 0.15 LSB).

Sampling switch on-resistance spread
   The spread over 0.55 to 1.05 V was 42, 105 and 22 ohm at tt, ss_cold and
   ff_hot against 20 ohm, from the body effect. A 300 fF boost capacitor alone
   gave 39.7 ohm at ss_cold, and the main device in an isolated p-well whose
   bulk follows the input alone gave 27.3 ohm. Both together give 4.3, 8.5
   and 3.0 ohm.

Group time constant at the hot low-supply crossings
   At ss with 1.08 V and 85 C the slowest bottom-plate time constant was
   0.68 ns (0.52 ns at ff with 1.08 V and 85 C) against the 0.5 ns budget,
   while the top-plate residual 6.5 ns after the MSB switch stayed at
   0.041 LSB. Widening the group 9 switches by half and group 8 by a third
   made the pull-down slower (0.77 ns), because the same driver then charges
   a larger gate, and left the rising edge at 0.68 ns, which the follower's
   output impedance sets. The change was not kept.

Gate-discharge cascode at turn-off
   Over the whole bootstrap_rails transient the cascode xmg1 saw 1.69 to 1.71 V
   drain to source at every turn-off (tt, ss_cold and ff_hot), against the
   1.65 V of the process specification, because xmg2 pulled ng to 0.2 V
   while the gate was still boosted to 2.0 V. A weaker xmg2 (0.5 um) slowed the
   gate's fall, and xmpre's gate then saw up to 1.83 V once its gate had
   fallen ahead of the boosted node. xmg1 is now 3 um against a 1 um xmg2, so
   ng follows the gate down. The largest terminal voltage of any switch device
   is 1.54, 1.56 and 1.56 V at tt, ss_cold and ff_hot, and the gate reaches
   the input level 15 to 30 ps sooner after SAMPLE falls.

Span of the drawn array
   The drawn array's top-plate parasitic is 20 fF a side instead of the
   budgeted 160 fF, so the span was 1.117 Vpp at tt in cdac_span (1.103 Vpp
   with the extracted comparator as load) and the DC codes had a gain error
   of -9.2% (codes 947 and 76 at +-15/32 V). Four ring units of the top row
   on each side now have their top plates on TOPP or TOPN and their bottom
   plates on VSS, as a drawn trim. The span is 1.043, 1.048 and 1.038 Vpp at
   tt, ss_cold and ff_hot, and the gain error at tt is -4.0% (codes 972 and
   51).

Model codes short of the transistor codes at the ends of the span
   With the group weights, the coupling of each step onto the other plate, the
   sampling transfer and the comparator offset taken in place, the model
   converted the 16 DC inputs at tt 3 LSB inside the transistor codes at
   +-15/32 V (944 and 79 against 947 and 76), although the plate voltages of
   the whole-macro run agreed with the model's within 0.05 mV at every
   decision. The transistor comparator decided the last two bits against the
   sign of the plates by up to 1.9 mV, in proportion to the input. While it
   evaluates, its kick reaches VREF1 and comes back to each plate through the
   groups still on VREF1, so the plates move apart with the weight switched on
   each side. The weight deck now clocks the comparator at every decision and
   the model takes the plate excursion from the clock edge to the latch trip
   against that weight (0.62% at tt). The model then agrees within 1 LSB at tt
   (15 of 16 codes exact).

Setup slack of the routed logic
   The logic flow holds CLKB to SAMPLE, CONV and the switch controls to
   0.54 ns, because the cdac_driver takes 0.96 ns from SW to its bottom plate
   at ss_cold (cdac_settling) and the plan allows 1.5 ns from the register to
   the switched bottom plate. At the slow Liberty corner (1.08 V, 125 C) with
   the 5% derate the routed path took 0.64 ns, a clock tree of 0.30 ns under
   the fanout limit of 8 and 0.34 ns from clock to output. The stock tree with
   port buffers and 50 ps of uncertainty gave -0.371 ns of setup slack, a tree
   of sg13g2_buf_8 and sg13g2_buf_16 without uncertainty -0.223 ns, the
   switch-control flops driving their ports without buffers -0.123 ns, and a
   tree of sg13g2_buf_16 alone -0.100 ns, which was kept. The remaining path
   lay in the driver, whose break-before-make waited for the level-shifted
   switch gate to fall below the sg13_hv threshold. With the faster driver
   below (0.65 ns) the constraint is 0.80 ns.

Driver delay against the setup budget
   The cdac_driver took 0.96 ns at ss_cold from SW rising to its group 9
   bottom plate leaving VREF1 (cdac_settling, schematic), while the setup
   budget leaves it 0.80 ns next to the 0.64 ns of the routed logic. Most of
   the time went into discharging the sg13_hv switch gate, since the level
   shifter's pull-down sees only VDD on its gate (1.08 V at ss_cold) and the
   gate reached 0.7 V only 1.98 ns after SW. An sg13_hv NMOS (xmdis, L
   0.6 um) driven from SW now discharges the switch gate alongside the
   shifter, 0.35 of the switch width and never under 0.3 um. Group 9 takes
   0.65 ns at ss_cold, 0.26 ns at tt and 0.15 ns at ff_hot. Group 4 alone
   takes 0.54 ns at ss_cold (0.57 ns before), and groups 5 to 8 switched
   together 0.52 to 0.55 ns. A wider device slows the gate's rise through its
   drain: 0.5 of the switch width gave 0.61 ns with a group 9 time constant
   of 0.497 ns against 0.5 ns, and the full switch width 0.31 ns with
   0.579 ns. The current through the group 9 switch while the pull-down
   turns on fell from 243 to 66 uA at ss_cold, 582 to 329 uA at tt and 710
   to 569 uA at ff_hot, because the switch is off sooner.

Comparator noise at ff_hot
   The noise estimate of the extracted comparator, then referred to the far
   side of its sources (next note), read 241 uV at ff_hot and 0.8 V common
   mode against the specification's 200 uV, because the integration to the
   latch trip is shortest there (0.59 ns, against 2.16 ns at ss_cold and
   0.5 V). Integrating capacitors of 4.5 um square (31 fF) gave 228 uV but
   took 4.18 ns to decide at ss_cold, over the 4 ns limit. Latch nmos three
   times as wide on top of them brought the decision back to 3.98 ns at
   223 uV. Neither was kept. Every lever that lengthens the integration at
   ff_hot (capacitance, a weaker tail) slows the decision at ss_cold by about
   the same ratio, and a wider input pair loads the top plates. Input devices
   50% wider, resized in the extracted netlist, left a span of 1.031 Vpp at
   ff_hot against the lower limit of 1.03 Vpp.

Noise estimate referred through the source pole
   The noise deck divided the output density by the transfer from the far
   side of its 1 kohm sources. Their pole with the comparator's input
   capacitance divides only the test signal, so the input-referred density
   rose from 6.3 nV/rtHz at 100 MHz to 20 nV/rtHz at 10 GHz at ff_hot, and
   nearly half of the noise power came from above 1 GHz. A decision sees a
   held top plate, not that pole. The deck now divides by the transfer from
   the comparator's own pins, taken from an .ac on the same grid, and reads
   188, 141 and 107 uV at ff_hot, tt and ss_cold (extracted comparator,
   worse of 0.8 and 0.5 V common mode). The old referral with sources of
   100 ohm gave 191 uV at ff_hot, within 2%.

Kickback through the reference path
   With the bottom plates on the real cdac_drivers and reference buffer
   (kickback_reference, since folded into kickback as its second part,
   extracted comparator and array, schematic drivers and buffer), groups 9
   to 5 of one side on VSS and the plates near 0.57 V, the plates move
   apart by 3.80, 2.78 and 4.58 LSB at tt, ss_cold and ff_hot
   between the comparator clock and the latch trip, against 0.25 LSB, and
   every 1 LSB input of the sign against the heavy side is decided wrong. The
   kickback deck on ideal references reads 0.014 LSB. The comparator's input
   pair pulls both plates down by 12.7 mV at tt, first by its inversion
   charge as the tail falls from VDD and then through about 16 fF from the
   falling integrator nodes (3.2 fF of drawn wiring from each input to fn and
   to fp, the input devices' overlap and the dummies). On the light side that
   charge flows through VREF1, whose impedance is about 300 ohm up to 300 MHz
   (189 ohm at 1 GHz), so VREF1 dips by 4.15 mV. The drops across group 9's
   VREF1 switch (1.72 mV) and its pull-down on the heavy side (1.80 mV)
   nearly cancel, so the plates part by about 0.9 of the VREF1 dip, nearly
   the share of the light side's array that sits on VREF1. Three mends were
   tried at tt, and none was kept:

   .. list-table::
      :header-rows: 1

      * - Change
        - kickback_reference at tt
        - Other rows
      * - 20 pF of cap_cmim (115 um square) on VREF1 in ref_follower
        - 0.69 LSB
        - ref_recovery 3.30 mV against 0.24 mV, because the followers
          (300 ohm) then restore the MSB's charge with a time constant near
          6 ns
      * - 2 pF (36.5 um square), the largest that holds ref_recovery at every
          corner (0.039 to 0.103 mV; 2.5 pF gave 0.260 mV at ss_cold)
        - 2.44 LSB, 1 LSB inputs still decided wrong
        - opamp_loop unchanged (75.7 degrees at tt), since VREF1 is outside
          the loop
      * - A cascoded input pair (5/0.13 um sg13_lv_nmos with the gate on
          VDD, dummies and input wiring on the cascode nodes) and a 0.3/1 um
          tail bleeder in place of the tail reset to VDD, patched into the
          extracted comparator netlist, with the 2 pF
        - 0.71 LSB (1.28 LSB without the 2 pF), common-mode kick 3.2 mV,
          no decision wrong
        - the comparator's own rows were not run and the layout was not
          drawn, since the row is missed anyway

   The cascode alone read 4.13 LSB, because the pair's inversion charge at
   turn-on is then the larger part. Decoupling helps against that charge,
   while the kick's steady current during the integration (about 14 uA at
   tt, the VREF1 dip over its impedance) would need a reference impedance under about 20 ohm, or 50 pF or more
   of decoupling, which ref_recovery rules out with the present followers.

Comparator's common-mode kick at its source
   The kick of the note above was then cut in the comparator itself. The
   attempts were simulated on the extracted netlist of the earlier layout
   with devices patched in, with the kickback_reference deck at tt, and the
   common-mode kick of each was read on 1.48 pF plates at 0.5, 0.57 and
   0.8 V and at the three corners:

   .. list-table::
      :header-rows: 1

      * - Change
        - Result
      * - Antiphase devices: an nmos of 2 um on each input, drain and source
          on a node that rises as the comparator clock rises, so its channel
          returns charge as the pair's forms, with the cascodes and the tail
          resting near its operating level
        - kickback_reference 0.62 LSB. The antiphase device lets go when its
          node passes the input less a threshold, and the pair takes charge
          when the tail falls past the same level, so one leads the other by
          0.1 to 0.2 ns in a direction that turns with the common mode. The
          plates saw spikes of +1.3 to -2.6 mV, and no delay of the
          antiphase node suited 0.5 and 0.8 V at once.
      * - A static tail (0.5/0.5 um nmos with its gate on VDD) and cascodes
          between the pair and fn, fp, so the pair's gate charge no longer
          changes with the clock
        - 0.32 LSB, common-mode kick 0.9 mV. What is left is the cascode
          node falling by about 5% of fn while fn integrates, and faster as
          the cascode nears triode at the latch trip. Input-referred noise
          rose to 224 uV at tt, because the integration starts at the clock
          edge instead of after the tail has fallen.
      * - The static tail at 1.5/0.5 um with a smaller pair (two 5/0.25 um
          fingers), dummies on the cascode nodes, 6 um integrating
          capacitors, the input wiring kept 5 um from the drain tracks, and
          2 pF on VREF1
        - kept: kickback_reference 0.176, 0.096 and 0.184 LSB at tt, ss_cold
          and ff_hot on the drawn layout, common-mode kick 0.67 to 0.90 mV,
          no decision against the input

   The dummies add as much overlap on the cascode nodes as the pair's own
   drains, and they double the residual kick (0.54 against 0.29 mV at
   0.5 V), but the specification names them and they take the differential
   kickback from 0.023 to 0.001 LSB. Longer or wider cascodes raise the
   cascode node, so they leave saturation before the latch trips and the
   kick grows (1.0 to 1.3 mV with 8/0.25 um). Without the 2 pF the kept
   design read 0.27 and 0.43 LSB at ss_cold and ff_hot.

Comparator noise with the static tail
   The static tail starts the integration at the clock edge, and the drawn
   integrator nodes carry less wiring, so the noise estimate reads 214, 199
   and 271 uV at tt, ss_cold and ff_hot against the stretch figure of
   200 uV (the earlier comparator read 141, 107 and 188 uV). Three changes
   were tried on the extracted netlist and none was kept: integrating
   capacitors of 6.6 um square gave 254 uV at ff_hot and 3.87 ns at
   ss_cold; input fingers of 7/0.18 um gave 278 uV; both together gave
   249 uV but 4.19 ns at ss_cold, over the 4 ns decision limit. A wider
   tail shortens the integration at ff_hot further. The noise stays listed
   in signoff/pending as a missed stretch figure.

Comparator input capacitance with the tail always on
   With the static tail conducting while the inputs were sampled, the
   input pair steered its current with the plates' difference, so its
   input capacitance depended on that difference: 40 fF (differential) at
   balance and 34 fF at 0.3 V on the extracted comparator at tt, where the
   earlier clocked comparator held 39.6 fF throughout. The charge held at
   the sampling instant then carried a cubic term of the input. The
   whole-macro DC codes at tt bent to an INL of 0.89 LSB (0.42 LSB before),
   and the model, whose weight deck took each step with the capacitance of
   its own swing, gave code 511 half its width at tt and a worst DNL of
   0.83 LSB over the 20 mismatch samples, over the specification's 0.7 LSB
   (the CI run at commit 46517ca). The tail's gate now follows SAMPLE
   through an inverter and two delay cells, so the tail is off at the
   sampling instant and conducts through the conversion from 0.62 to 0.94 ns
   after SAMPLE falls, once the sampling switches are off. The held charge
   is that of the pair off, linear in the input, and the charge that the
   pair draws when its tail turns on is equal on both plates whenever they
   are balanced. The DC codes at tt read an INL of 0.42 LSB again, and the
   model's worst DNL at tt is 0.11 LSB. One delay cell left only 0.16 ns
   between the switches' turn-off and the tail's turn-on at ff_hot.

Supply-order runs that stopped
   The supply-order deck (VDDA ramped with VDD at 0, then VDD) found no
   operating point with both supplies at 0 at ss_cold, because the isolated
   p-wells of the sampling switches and the nodes around them have no path
   but junctions at zero bias. The 1 ms ramp stopped with the time step too
   small while VDD ramped, at ff_hot and, once the run started from 0 V, at
   0.37 V of VDD at ss_cold, on a diode of those wells, with steps of up to
   1 us through the VDD ramp. The deck now starts from every node at 0 V (uic),
   the state after a long time unpowered, and cuts VDD's 10 us ramp into 200
   segments whose corners are breakpoints, so the steps stay at 50 ns or
   less there. The 1 ms run at ss_cold then completes (57 minutes of CPU):
   PDH stays at VDDA through both ramps, no sg13_lv device sees more than
   1.12 V and no sg13_hv device more than 3.0 V.

Driver pull-down on before the reference switch was off
   The detector xmdet of the cdac_driver released the pull-down while the
   sg13_hv switch gate still stood at 1.64 V at ss_cold, 2.29 V at tt and
   2.81 V at ff_hot (cdac_settling, group 9), far above the switch threshold
   of 0.55 to 0.71 V, so the switch and the pull-down conducted together. Two
   causes added up. The lv pull-up of node ready overpowered the 0.3 um
   detector until the gate had fallen by only a volt or two, and the gate fell
   at 2.8 V/ns at ss_cold, because every device that discharged it had no more
   than VDD on its gate, so waiting for the threshold would have cost 0.4 ns.
   The discharge device now has its gate kicked from VDD to about 1.8 V by a
   cap_cmim when SW rises, with an lv device below it that carries the current,
   and the detector is 2 um against a 0.5 um pull-up. The switch gate is at
   0.07, 0.12 and 0.27 V when the pull-down's gate crosses its threshold
   (group 9 at ss_cold, tt and ff_hot), and the delay to the bottom plate is
   0.58 ns at ss_cold against 0.67 ns before.

Switch gate rise set the time constant at hot low supply
   The slowest time constant at ss with 1.08 V, 3.0 V and 85 C (0.68 ns) was
   the rising edge of group 9. At ss_cold the switch gate rose at 0.75 V/ns
   through the level shifter's 0.3 um load device, VREF1 moved by only 12 mV,
   and the bottom plate followed the gate a threshold below it, so a wider
   switch only added gate capacitance. An sg13_hv PMOS driven by the
   shifter's other output (0.45 um in group 9) now helps the rise, and the
   unboosted discharge device was removed from the gate. The slowest time
   constant is 0.39 ns at that crossing, 0.28 ns at ff with 1.08 V and 85 C,
   and 0.31 ns at ss_cold.

Settling bench read the switch's charge instead of the pull-down
   Once the switch gate fell fast, the switch threw part of its channel charge
   onto the bottom plate, which dipped by up to 0.12 V before the pull-down
   acted. The delay to 0.54 V then read the dip (0.12 ns at ff_hot), and the
   rising time constant at ff_hot read the recovery from the dip (a negative
   figure). The rising edges are now measured from 25 ns on, and the delay is
   taken at the half level and moved back along the pull-down's exponential to
   its 10 % point. On the previous driver the two definitions agree within
   0.02 ns (0.67 against 0.65 ns at ss_cold).

Power bench under a loose reltol
   With the boosted switch-gate discharge of the cdac_driver, the power
   bench stopped with "timestep too small" at a comparator decision at tt
   (385 ns, and 619 ns after a change of the gate pull-up), under the
   deck's own reltol of 1e-3. With a wiring estimate 0.5 fF larger it ran
   through but read 424, 856 and 856 against the expected 419, 849 and 849.
   The deck now keeps the sign-off reltol of 1e-4, under which the frames
   convert exactly and the power reads 0.533 mW, at about twice the CPU
   time (1042 s against 540 s at tt).

Bias start-up device past VDDA at power-down release
   In the whole-macro wake-up at ff_hot (make stress) xmstart of bias_gen saw
   4.22 V from gate to drain 1.9 ns after PD fell. The long pull-up of the
   start-up node kick (0.3 x 40 um) had its gate on PDH, and its channel
   coupled the 3.6 V edge into kick, which only a switch releasing on the same
   edge held. Kick fell 0.61 V below VSS, where its drain junction clamped it,
   against pbias at VDDA. The fast release of the other hold switches also
   took nbias 30 mV below VSS and pbias 12 mV above VDDA. The pull-up is now
   0.15 x 20 um, and it and every hold switch take their gate from pdhs, PDH
   through 200 kohm of rhigh and 25 fF, so each switch lets go while it still
   conducts. A first version that kept the long gate on VSS behind a short
   switch left the node between them driven by off devices alone while VDDA
   ramped, and the simulation took that node to -12 V. After the change
   xmstart sees 3.613 V at most in make stress, and the start-up takes 0.153,
   0.170 and 0.138 us at tt, ss_cold and ff_hot (bias_startup, 0.14, 0.15
   and 0.13 us before).

Level shifter loads past VDDA at every edge
   The cross-coupled sg13_hv PMOS loads of the level shifters saw up to
   3.96 V from gate to channel at ff_hot (make stress). A pull-down whose gate
   fell at once left its low output floating until the other side had
   switched, and its own channel charge drove that output 0.36 V below VSS
   against a PMOS gate whose source is at VDDA. The pull-down of OUTB now
   takes its gate from a second inverter, both pull-down gates fall through a
   0.15/0.5 um NMOS, and a small sg13_hv NMOS from VDD lifts each output as
   soon as its pull-down is told to let go. A 2.4 fF cap_cmim from IN to OUT
   cancels most of the kick of the OUT pull-down's gate, which had lifted PDH
   22 mV above VDDA. The shifters' own nodes now stay within 3.611 V. The
   second inverter adds 0.05 ns to the cdac_driver's switch-off at ss_cold
   (0.707 ns, cdac_settling), and the group 9 time constant there is
   0.492 ns (0.490 ns before). A half-width dummy on OUTB against the
   overlap kick of the OUTB pull-down's gate, and a 1 um lift on OUTB, both
   slowed the switch gate's rise, to time constants of 0.517 and 0.495 ns.

Switch gate below VSS when the switch turns on
   With the merged driver and level shifter, make stress at ff_hot (commit
   467f8ec) read 3.737 V from gate to channel on the group 9 shifter's load
   xmp2, whose gate is the VREF1 switch gate. When SW falls, xmen lets go of
   node m while xmdis is still on with its kicked gate, so the falling edges
   of SW and of the kick node pull m to -0.22 V, and xmdis passes that to the
   switch gate (-0.139 V in a copy of cdac_settling at ff_hot). A hold device
   from m to VSS gated by swb held m, but it also emptied the switch gate
   through xmdis while SW was low, so the switch never closed. xmen driven
   from swd instead of SW, so that it lets go together with the kick, left
   -0.091 V on the gate and slowed the switch-off from 0.31 to 0.34 ns at
   ff_hot. Neither was kept, and the case stays in signoff/pending.

BIASOK inside the start-up overshoot
   BIASOK rose 0.040 to 0.058 us after PDH fell, while the bias currents
   were still in their start-up overshoot (off their final values by 10.7 to
   18.6 in sum, bias_startup). Start-up sizings that settle faster (xmstart
   3 um long, xmweak 8 um long, a faster pdhs, xmn2 1 um long) settled no
   sooner than 0.12 to 0.18 us, and xmweak 8 um long did not start at
   ss_cold. The flag now waits: once the current detector trips, node settle
   (64 fF) drains through a 1/27 copy of the core current, and BIASOK is
   settle inverted. BIASOK then rises 0.20 to 0.30 us after PDH with the
   currents within 0.07 to 0.49% of their final values. READY comes one
   frame later, 1.56 us after PD at every corner against 1.36 us before, so
   the wakeup deck now runs to 3 us to read the settled code.

PD level shifter powered up enabled at ff_hot
   After the level shifter and bias generator repairs, make supply_order at
   ff_hot with a 1 us VDDA ramp and VDD at 0 left PDH at 1.16 V and PDHB at
   VDDA, the enabled state that finding 2 of the design review rules out.
   PDH now also carries the 25 fF of bias_gen's slow copy of PDH through
   200 kohm, which is fast against the ramp, so the 2 um cap_cmim from OUT to
   VDDA no longer won the race against the other side. The level shifter
   takes its power-up cap as a parameter, and the PD shifter has 6 um
   (cu=6u), while the cdac_driver's shifters keep 2 um. PDH then sits at
   VDDA when VDDA is up at ss_cold and ff_hot (1 us ramps), and the bias
   start-up is unchanged (0.139 to 0.171 us).

Comparator inputs coupled to the integrator nodes
   The first drawn comparator ran the Metal2 tracks of INP, INN, fn and fp
   side by side at 0.5 um pitch above the input quad, and its extraction
   coupled 3.2 fF from each input to fn and to fp, so every fall of the
   integrator nodes drew common-mode charge from the top plates. In the
   layout of the cascoded pair the gates leave the quad upwards to the input
   tracks and the drains leave it downwards to cn and cp near the axis, and
   ground verticals flank the inputs where they cross the axis. Each input
   now couples 0.17 fF to cn and cp and 0.01 fF to fn and fp, and every
   coupling of INP above 0.1 fF matches that of INN to the mirror node
   within 1% (extracted, bb9abcd).

Carry-threshold frames sampled over the returning groups
   A first carry_threshold deck raised SAMPLE at the bit clock edge and
   returned the last state's groups 0.8 ns later, with 7.6 ns of tracking.
   The plates then kept about 4 LSB of that step, which depends on the last
   state, so an input aimed from one frame landed up to 4 LSB off and the
   first carry took 13 frames at tt. The groups now return once the last
   decision is held, 1.5 ns before the frame ends, and SAMPLE stays high for
   a whole cycle (two where the input moves by more than 8 LSB), so an input
   lands within about 0.05 LSB of its aim.

Preamplifier zero taken for the decision threshold
   At ss_cold the latch turns at a preamplifier output of about -1 mV, not
   at zero, so the zero of the line lay up to 0.13 LSB outside the bracket
   of the decisions and one state needed five frames. A state whose line
   missed the bracket was bisected from the bracket's middle, which put the
   T(640) decision-3 threshold at -0.889 LSB against -0.780 LSB at tt. The
   deck now takes the output at which the decisions turn, kept between the
   highest output decided low and the lowest decided high, and bisects only
   where the line misses the bracket by more than 0.1 LSB. When the last
   carry's value fell outside that range, taking the middle of the range put
   the T(128) decision-3 threshold 0.10 LSB low at tt, so the value now moves
   only to the nearer edge.

Coarser steps on ideal references
   With 0.1 ns steps instead of 50 ps, the kickback deck's part on ideal
   references took 43 s instead of 58 s at tt with its figure within 1.1%,
   but read 0.0129 LSB at ss_cold against 0.0161 LSB, because the peak
   excursion fell between time points. The part keeps 50 ps steps.

Reference path without a first time point in a mismatch sample
   With the reference path in kickback, mismatch sample 7 of
   kickback_mismatch at tt gets no transient for that part. Gmin and source
   stepping fail, and the transient stops at its first time point on the
   deep-n-well diode of the P sampling switch's isolation box (xswp.xiso),
   the node of finding 28 of the design review. The top plates held at
   0.6 V instead of 0.57 V, a .nodeset in place of the .ic, gmin of 1e-11,
   and 300 to 500 operating-point iterations with 50 to 100 gmin and source
   steps all ended the same way. The part now stops with an error instead of
   printing zeros, so the row reads as not measured until that well has a
   defined path. In sample 9 the comparator's offset kept decision 1 on the
   sampled sign against the 8 LSB of group 4, which the part now counts
   (kick_first_kept_sign) instead of refusing the run.
   With the clamped comparator, samples 2, 8 and 9 stopped the same way,
   and samples 2 and 9 still did with the comparator in reset and its tail
   off in the operating point. A 1 Tohm shunt on every node (.option rshunt=1e12) lets gmin
   stepping converge at every corner and in all ten samples.

Common-mode kick growing until the latch trips
   The kickback deck ended each window where lp+ln crossed VDD/2. There lp
   and ln are both near 0.3 V and still equal, the preamplifier still
   integrates, and the latch trips 0.4 to 1.3 ns later. Ended at the trip,
   where lp and ln are VDD/2 apart, the reference-path part read 0.69, 0.71
   and 0.71 LSB at tt, ss_cold and ff_hot (drawn comparator). With the tail on
   through the decision, fn and fp fell past the cascodes' saturation, cn and
   cp followed them towards VSS, and the gate charge of the input pair and
   the dummies grew with the fall: about 3 mV of common-mode kick on the top
   plates at the trip, which VREF1 returned unequally to the two sides.
   Tried on the schematic comparator in the same deck at tt: an nmos clamp
   from VDD on each cascode node with its gate on VDD took up to 44 % of the
   integrator's current (2.2 ns to the trip, and decisions against a
   0.25 LSB input); a clamp switched by a detector on fn and fp came on too
   late (0.21 LSB); a cascode gate held at 0.9 V by an ideal source, as a
   trial of the path only, gave 0.19 LSB and leaves the pair no headroom at
   0.8 V common mode; pmos clamps driven from their own side's integrator
   node gave 0.05 LSB, but the drawn comparator's threshold after a rest
   then moved 0.19 LSB from the one after a decision. Kept: pmos clamps from
   VDD onto each cascode node, driven from the other side's integrator node,
   which regenerate instead of taking the integrator's gain. The latch pmos
   went to 4 um and the integrating capacitors to 6 x 7.2 um, so that the
   decision at 0.5 V and ss_cold (3.78 ns) and the noise estimate at ss_cold
   (191 uV) stay within their limits; a wider tail decided sooner but raised
   the noise. The deck's tail enable is low at time zero, since with the
   clamps the operating point of the reference-path part at ss_cold did not
   converge with the tail on. The drawn comparator now reads 0.045 to
   0.062 LSB at the trip.
