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
