Design review
=============

The plan was reviewed before design work began, and a second reading of it
raised four more cases (S1 to S4). Each case below was worked through the
plan and, where the first-cut circuit now exists, checked by the shortest
simulation that shows it. Figures come from the schematic netlists in
``signoff run signoff/mixer.toml`` unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 33 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Two -15 dBm tones into unterminated pins swing the core by 0.33 to
       0.40 V per side at slow_cold, so the core clips on every envelope peak.
     - blocks iip3
     - A 100 ohm rppd termination, centre-tapped to VCM, halves the pin swing.
       Gain is held near 5 dB rather than 7 dB.
     - twotone at slow_cold (iip3 row), budget headroom table
   * - R2
     - A follower that carries the quad's DC has so much gm that alpha falls
       to 0.2 at slow_cold.
     - blocks conv_gain
     - PMOS sources on A and B carry about 0.8 mA each at tt. The followers
       carry about 30 uA at LO balance.
     - mixing at every corner (conv_gain row), budget alpha
   * - R3
     - Node A moves against the MN gate with the RF current, which the MN
       saturation row left out.
     - costs margin
     - The headroom table includes the swing of A under the two tones.
     - budget headroom table, twotone
   * - R4
     - The rectified MP current returns through the source legs and the VCM
       replica, and its 25 MHz beat becomes IM3 through MN's g2.
     - blocks iip3
     - The termination gives it a 12.5 ohm path to VCM, which carries 20 pF
       of MIM capacitance.
     - twotone, budget VCM ripple
   * - R5
     - Nulling g3 from a small-signal fit is not enough at -15 dBm, because
       the PMOS fifth-order term is nearly as large.
     - costs margin
     - R and MP were chosen from -15 dBm two-tone runs of the whole mixer.
       The optimum found with the drains held at a fixed voltage made the
       mixer worse, so R was raised to 2.1 kohm.
     - twotone, budget coefficient table (g1 to g5), model_iip3 (pending)
   * - R6
     - With a constant-gm current MN's overdrive falls to 0.10 to 0.18 V at
       slow_cold.
     - costs margin
     - MN is 48/0.2 um at 2.2 mA, and the budget prints its overdrive at every
       corner.
     - budget MN table, twotone at slow_cold
   * - R7
     - A constant-gm quad current spreads the load drop about three times.
     - blocks conv_gain and iip3
     - The quad share comes partly from I_Q, whose drop on rppd spreads 1.12
       times over the corners and listed crossings.
     - mixing and twotone at fast_hot, reference bench, crossing runs (pending)
   * - R8
     - The LO start steps the core common mode, and a slow IF coupling leaves
       part of the step in the record.
     - blocks iip3 and if_offset readings
     - The coupling time constant is 9.0 ns at tt (7.5 to 10.7 ns over the
       passive corners). Records start at 55 ns, five time constants at
       slow_cold, and each transient bench prints the IF common-mode drift.
     - mixing, twotone, offset and noise logs
   * - R9
     - The noise estimate left out folding from odd LO harmonics and the
       noise at A and B.
     - minor
     - The transconductor term carries pi^2/8 and comes from a .noise run
       whose output is the A to B voltage.
     - noise bench (nf_dsb row)
   * - R10
     - A fault planted where the model takes a sweep is followed by the model,
       so no check fails.
     - blocks the faults check
     - The model-visible fault will go into the IF coupling capacitor, which
       the model takes from its design value.
     - fault entry (pending with the model)
   * - R11
     - The CPU table no longer adds up once settling, faults and the drawn
       blocks are included.
     - costs margin
     - The whole CI run, sign-off and the planted start-up fault included,
       took 94 s of wall time on 8 cores in a clean clone, so there is room
       for the model and the layout.
     - ``.ci/run`` wall time
   * - S1
     - The noise formula divides the output term by the pin-referred gain,
       which the termination halves, so it understates that term by four
       times.
     - blocks nf_dsb
     - Fixed. The output term uses the gain from the source's open-circuit
       voltage to the IF, measured in the noise bench itself.
     - noise bench, ``tests/test_noise.py``
   * - S2
     - The LO lifts nodes A and B at each LO peak until MP has too little
       source-drain voltage to stay in weak-inversion saturation.
     - costs margin
     - Holds. MP keeps only 47 mV at tt (56 to 61 mV at the other corners)
       under the two tones. Holding the quad off at crossover was simulated
       and moved the signal current into the followers, costing gain and
       IIP3, so it was not taken. Still open.
     - own row mp_headroom (pending)
   * - S3
     - The quad's DC per node is set from the IF swing, but it must carry the
       larger RF peak current, so it reaches zero near the envelope peaks.
     - blocks iip3
     - Holds at slow_cold, where the least quad current is 0.6 % of its mean.
       The reference spread part is fixed, as in R7. Still open.
     - own row quad_current (pending)
   * - S4
     - The start-up rows watched only the reference current and compared it
       with the record's own last sample.
     - blocks startup
     - Fixed. The start-up bench compares the reference, MN, current source
       and IF buffer currents with a second mixer on a steady supply, so a
       circuit stuck at zero fails.
     - startup bench (startup and startup_zero rows)
