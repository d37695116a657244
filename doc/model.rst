Real-number model
=================

sar_adc_model (model/sar_adc_model.sv) is the macro for chip simulations. It
contains rtl/sar_logic.sv unchanged and replaces the analog blocks by their
equations, with the macro's pins and timing, so it can take the macro's place
in a chip simulation. It runs in Icarus Verilog 13 (``-g2012``) and in
Verilator 5.046 (``--timing``), with a timescale of 1 ns / 1 ps.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - VINP, VINN
     - input real
     - input voltages at the sources that feed the 1 kohm column stage
   * - VREFIN
     - input real
     - reference input, 0.6 V
   * - VDD, VDDA
     - input real
     - supplies; BIASOK follows VDDA, VDD is not used
   * - CLKS, CLKB, PD, RESET
     - input logic
     - as on the macro
   * - D[9:0], READY
     - output logic
     - from sar_logic

The signal BIASOK inside the module is low while VDDA is below 2.5 V or PD is
high. It rises bias_start after PD falls with VDDA present and falls at once
when VDDA falls or PD rises. VREF1 settles from zero with the time constant
ref_tau after BIASOK rises. CLKB and CLKS pass latch-based gates enabled by
NOT PD, as in the macro.

Equations
---------

At the falling edge of SAMPLE each top plate holds the sample of its input
``x = VIN - 0.8 V``::

  held = 0.8 + sample_offset + sample_gain x + sample_square x^2 + sample_cube x^3
         - (track_tau + track_tau_slope x) dVIN/dt + sample_noise g

where dVIN/dt is the slope of the input's last update (zero once the input has
not moved for 5 ns) and g a Gaussian draw. When group k of a side leaves its
reference Vk (VREF1 for groups 9 to 4, VREF1 times tap_2 to tap_4 for groups 3
to 1), its plate falls by ``weight_k Vk (1 + weight_slope (v - 0.8))`` with v
the plate's level midway through the step, and the other plate falls by
coupling_k times that step. VREF1 is vref1_ratio times VREFIN.

The comparator evaluates at each falling CLKB edge while CONV is high. It takes
the difference of the plates scaled by ``1 + kick_scale``, adds kick_imbalance
times the weight switched so far on side P less that on side N, the offset,
``(memory + kickback)`` towards its previous decision and, with the noise on,
comparator_noise times a Gaussian draw. Its output holds until the next
decision.

Parameters
----------

The plusarg ``+model_params=FILE`` names a text file with one ``name value``
per line. A line with an unknown name or without a value stops the simulation.
Without the file, the model takes the design values below. ``+model_seed=N``
seeds the noise, and ``noise_on 0`` turns it off.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Design value
     - Taken from
   * - weight_p_k, weight_n_k (k = 1 to 9)
     - V/V
     - units / 66
     - top-plate step of each group in place, per volt of its reference
   * - weight_slope_p, weight_slope_n
     - 1/V
     - 0
     - MSB steps at two plate levels
   * - coupling_p_k, coupling_n_k
     - V/V
     - 0
     - the other plate's step at each group step
   * - vref1_ratio
     - V/V
     - 1
     - VREF1 from the reference buffer under the array
   * - tap_p_2 to tap_p_4, tap_n_2 to tap_n_4
     - V/V
     - 1/2, 1/4, 1/8
     - divider taps under the array
   * - sample_offset, sample_gain, sample_square, sample_cube (_p, _n)
     - V, V/V, 1/V, 1/V^2
     - 0, 1, 0, 0
     - held samples at 0.55, 0.8 and 1.05 V (sample_cube stays 0)
   * - track_tau, track_tau_slope (_p, _n)
     - ns, ns/V
     - 0, 0
     - held samples of two ramps of 3 mV/ns
   * - sample_noise
     - V rms
     - 0
     - kT/C of one side, from its unit weight and the drawn unit
   * - comparator_offset
     - V
     - 0
     - comparator_offset deck (threshold search), sign reversed
   * - comparator_noise
     - V rms
     - 0
     - comparator_noise deck, estimated from .noise
   * - kickback
     - V
     - 0
     - kickback deck, part on ideal references (run with ``-D ideal_only``)
   * - memory
     - V
     - 0
     - comparator_memory deck, half the difference of the thresholds after a low and after a high decision, at the worse common mode
   * - kick_imbalance, kick_scale
     - V/V
     - 0
     - not characterised, left at 0 (see Characterisation)
   * - noise_on
     -
     - 1
     - set to 0 for noiseless runs
   * - bias_start, ref_tau
     - ns
     - 150, 60
     - design values

Characterisation
----------------

The model bench (scripts/model_bench.py) runs at each corner and mismatch
sample. Its weight deck holds the extracted array and comparator, both sampling
switches, both cdac_drivers and the reference buffer with its bias and level
shifter. Four frames step every group in the order of a conversion near
mid-scale on either side and near each end of the span, so each group switches
on a plate that falls from 0.8 V to 0.5 V, and two short frames sample ramps.
The comparator stays in reset with its tail off (EN low), as it is at the
sampling instant in the macro. The thresholds follow the array's steps with
the pair's charge as it was held, because the charge that the pair draws once
its tail conducts is equal on both plates whenever they are balanced. With the
tail on, the pair steers its current with the plates' difference and its
input capacitance moves by up to 6 fF, so each step took the capacitance of
its own swing and the MSB's weight moved against the others (a systematic
DNL of 0.46 LSB at code 511 in the model at tt, design failures, Comparator
input capacitance with the tail always on). The deck therefore no longer
clocks the comparator, and kick_imbalance and kick_scale stay at 0. Their
last characterised values, on the comparator with the tail always on at
commit 46517ca and tt, were 0.00011 and -0.0014: the first moves a
threshold by at most 0.05 LSB, and the second scales the difference without
changing its sign. At the corners the comparator_offset, comparator_noise,
kickback and comparator_memory decks run as they stand, with the tail on. A
mismatch sample runs only the weight deck, since the DNL rests on the
capacitors and dividers. No parameter is taken from the converted codes.

The model then converts a ramp of 128 steps per LSB past both ends of the span
with the noise off (DNL by code density) and, at the corners, a coherent sine
of 4096 samples with 2039 cycles at -0.5 dBFS of the 1.0 Vpp span with the noise
on (SNDR and SFDR). dc_codes runs the same characterisation at its corner and
converts its 16 inputs on the model with the noise off.

The comparator's common-mode kick while it evaluates reaches the plates
through VREF1 and the groups still on it, unequally when the two sides differ
in switched weight. With the tail on through the conversion and the cascode
nodes held by the clamps until the latch trips, it is 0.22 to 0.27 mV on the
plates, and the kickback deck's part with the drivers and the reference buffer
attached reads 0.045 to 0.062 LSB per decision up to the latch trip (CI run at
commit cb057ea). The kickback parameter takes the part on ideal references.

Results
-------

The figures come from the model with parameters characterised on the
schematic blocks and the extracted comparator and array, at the corner or
sample named, in the CI run at commit cb057ea (the model bench with its 20
samples at tt, and ``dc_codes`` for the agreement).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Worst DNL over 20 mismatch samples
     - 0.7 LSB
     - 0.49
     -
     -
   * - SNDR at -0.5 dBFS near Nyquist
     - 54 dB
     - 58.9
     - 59.0
     - 57.9
   * - SFDR (stretch)
     - 65 dB
     - 78.2
     - 75.0
     - 77.8
   * - Comparator noise, estimated from .noise
     -
     - 217 uV
     - 191 uV
     - 284 uV
   * - Model against transistors on the 16 DC inputs
     - 1 LSB
     - 1
     - 1
     - 0

.. image:: model_dnl.png

.. image:: model_spectrum.png

.. image:: model_agreement.png

scripts/plot_model.py draws these plots from the runs above and needs
matplotlib, which the project does not install.
