Design review
=============

The plan was reviewed before design work began, and a second reading of it
raised four more cases (S1 to S4). The revised plan after the first cut was
read again against the landed netlists (R12 to R16), and more cases came
from the first cut, the drawn core and the model (F1 to F10). The drawn core
was then measured again (R17 to R24), and the intercept redesign was
measured with its branch turned off (R30 to R34, and R36 to R40 from the
plan that followed). Each case below was worked through the
plan and, where the circuit now exists, checked by the shortest simulation
that shows it. Figures come from ``signoff run signoff/mixer.toml``, in which
the transconductor and the multiplier are extracted and the bias and IF
buffer are schematics, unless a row names another run.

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
     - PMOS sources on the core outputs take the part of the quad current
       that the loads cannot, and the followers only hold A and B near the
       LO crossover. At the tt operating point the sources carry 0.79 mA
       each and the followers 35 uA (``make budget``, schematic).
     - mixing at every corner (conv_gain row), budget alpha and operating
       point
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
     - R and MP were chosen from -15 dBm two-tone runs of the whole mixer,
       not from a fit with the drains held. R is now 5.2 kohm, and on the
       extracted core R and MP's current move the intercept by under
       0.15 dB (intercept tuning note).
     - twotone, budget coefficient table (g1 to g5), model bench
       (model_iip3)
   * - R6
     - With a constant-gm current MN's overdrive falls to 0.10 to 0.18 V at
       slow_cold.
     - costs margin
     - MN is 96/0.13 um at 1.82 mA at tt, and the budget prints its
       overdrive at every corner: 0.15 to 0.17 V, so the 0.22 V target is
       missed. The node A level, not the overdrive, limits MN, so its
       saturation over the whole LO cycle is judged instead.
     - budget operating point table, own row mn_saturation at every corner
       and at the crossings (``make crossings``)
   * - R7
     - A constant-gm quad current spreads the load drop about three times.
     - blocks conv_gain and iip3
     - The quad share comes partly from I_Q, whose drop on rppd spreads 1.12
       times over the corners and listed crossings.
     - mixing and twotone at fast_hot, reference bench, ``make crossings``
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
     - The model-visible fault is in the IF coupling capacitor, which the
       model takes from its design value in model/mixer.va. The patch draws
       both capacitors 3.6 um long instead of 36 um.
     - fault coupling_capacitor (model_agreement row)
   * - R11
     - The CPU table no longer adds up once settling, faults and the drawn
       blocks are included.
     - costs margin
     - With both core blocks extracted, one finger per device, a two-tone
       run takes about 3 minutes instead of 30 s, so the supply and
       temperature crossings moved to ``make crossings``. With the model
       bench (about 5 minutes per corner) and its coupling fault, the whole
       CI run took 1900 s on 8 cores in a clean clone of commit 17fb4d0,
       a little over the 30-minute aim. The fault alone adds about 320 s,
       because it reruns the model bench at every corner. The model bench's single-tone
       transistor runs were then shortened and the drawn blocks' own
       configurations moved beside the mixer's in ``.ci/run``: a clean-clone
       run on commit d4c5846 took 1017 s, before the tuned core's larger
       multiplier was drawn.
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
     - Fixed. The branch lift raises SP and SN above the node A crest, and
       MP keeps 285 to 335 mV under the two tones over the three corners
       (``signoff sim signoff/mixer.toml mixing twotone noise --samples 0``,
       extracted core). Its margin over 4 kT/q is judged at the crossings
       too.
     - own rows mp_headroom and mp_saturation, ``make crossings``
   * - S3
     - The quad's DC per node is set from the IF swing, but it must carry the
       larger RF peak current, so it reaches zero near the envelope peaks.
     - blocks iip3
     - Holds at slow_cold. The row now reads the current of the
       multiplier's A and B ports on the extracted core (quad, follower and
       the port's capacitance): 0.25, 0.16 and 0.36 of its mean at tt,
       slow_cold and fast_hot, in the run named in S2. The quad switches'
       own current, read on the schematic by ``make budget``, falls lower,
       because the tuned branch drives MN harder at its troughs while the
       intercept rises. Still open.
     - own row quad_current (pending)
   * - S4
     - The start-up rows watched only the reference current and compared it
       with the record's own last sample.
     - blocks startup
     - Fixed. The start-up bench compares the reference, MN, current source
       and IF buffer currents with a second mixer on a steady supply, so a
       circuit stuck at zero fails.
     - startup bench (startup and startup_zero rows)
   * - R12
     - With the transconductor replaced by a linear source the first cut gave
       only +4.5 dBm, and without the MP branches +3.57 against +3.97 dBm. The
       core set the intercept and hid the derivative superposition.
     - blocks iip3 margin and iip3_stretch
     - Fixed at the cause: the quad switches sat in triode at every LO peak
       and node A carried the IF swing onto MN's drain. The LO is terminated
       in 100 ohm, the quad is four times wider, and PMOS sources on the
       outputs lift them above node A's crest. The core is now drawn. The
       stretch goal is still missed.
     - twotone and mixing at every corner (iip3, conv_gain), budget intercept
       split
   * - R13
     - Intercept plus gain stayed within about 1 dB across every lever tried,
       so the first revision's core target was out of reach.
     - blocks the plan
     - Every lever was judged by the output-referred intercept at constant
       gain, at the three corners. It rose by 3.3 to 5.2 dB on the schematic.
     - budget (IIP3 plus gain per part and corner), the core redesign note
   * - R14
     - The LO termination and output sources each cost gain, headroom or
       noise on their own.
     - blocks conv_gain or nf_dsb
     - Taken together with a wider MN (96/0.13 um), which restores the gain,
       and output sources of 300/0.5 um, which keep their saturation at the
       output crest. The noise bench was run on every step that was kept.
     - mixing at fast_hot (conv_gain), noise bench (nf_dsb)
   * - R15
     - The split held the drains at DC and drove the core without MN's and
       MP's drain admittance, so the parts did not compose.
     - blocks the budget's use
     - The transconductor is now driven with the node A and B waveforms of
       the mixer and the core keeps MN and MP in place. The cascade still
       reads 0.3 to 4.5 dB below the whole, because MN's drain admittance is
       counted twice and the sum is taken in phase. Two own rows follow MN's
       and MP's margins over the cycle.
     - budget intercept split, own rows mn_saturation and mp_saturation
   * - R16
     - A static commutation table would put the model's intercept 7 to 9 dB
       above the transistors.
     - blocks model_iip3's meaning
     - The model bench fits the core's output cubic from a transient of the
       whole mixer with its RF source at rest and two differential current
       tones drawn from A and B, so MN's and MP's drains stay in place. Its
       IIP3 now reads below the transistors' (F9), not above.
     - model bench (model_iip3, printed beside twotone)
   * - F1
     - MN sat 0.03 V inside triode at the fast_hot operating point, and
       dipped out of saturation at every LO crossover at every corner.
     - costs margin
     - Fixed. MN is 96/0.13 um on a flatter current, the LO is halved, and
       the VLO replica follows MN's current, so node A's low point tracks
       MN's saturation voltage.
     - own row mn_saturation at every corner
   * - F2
     - The plan asked for a rule script of our own for LU.b and the
       wide-metal spacing rules.
     - minor
     - Dropped. The sign-off's DRC runs the kit's deck, which holds both
       rules, on each drawn block.
     - drc of the transconductor's and the multiplier's configurations
   * - F3
     - On a fresh machine ``make test`` found no pytest and ``make main`` had no
       numpy for its post script.
     - minor
     - Fixed. Both targets make build/venv from requirements.txt and replace
       an empty or read-only HOME, and ``.ci/run`` calls ``make test``.
     - ``.ci/run`` on a clean clone with an empty HOME
   * - F4
     - The first drawing of the redesigned multiplier carried up to 2.9 mA of
       DC at fast_hot on 0.3 um lanes for nodes A and B, and 5.8 mA on the
       VDD and VSS rails, which no electromigration rule allows.
     - blocks release
     - Fixed against the project's own rule of 1 mA per um of Metal1 to
       Metal5 and 0.2 mA per via cut, since the kit's current-density figures
       could not be read here. Nodes A and B gained under 4 fF.
     - widths listed in the DC-current layout note; DRC and LVS of both
       drawn blocks
   * - F5
     - Some mismatch samples of the offset bench print OSDI vmax warnings on
       the bias resistors XRS and XRX at slow_cold and fast_hot.
     - minor
     - No fix needed. The warning fires above the rppd model's default vmax
       of 9.9e9 V, during the first Newton attempt at the operating point;
       gmin stepping then converges to a working point whose offset lies
       within the other samples' spread.
     - offset bench (if_offset row), OSDI vmax note
   * - F6
     - A tanh commutation curve left 4.4 % of t_max rms against the core's
       DC sweep at tt, because the swept curve runs straight to a sharp knee
       near 0.25 V and then creeps up.
     - blocks model_agreement
     - Fixed. The model takes t_max x / (1 + abs(x)^n)^(1/n) with the
       sharpness n fitted, which leaves 1.4 % rms. The bench stops above 3 %.
     - model bench, commutation fit tests
   * - F7
     - The core's output resistance at LO balance (175 ohm at tt) is lower
       than fully commutated (222 ohm), so an AC run at balance misplaces the
       model's output pole.
     - minor
     - Fixed. The pole takes t_max from the DC sweep and only the
       capacitance from the AC run.
     - model bench
   * - F8
     - The LO sweep needed gmin stepping with singular-matrix warnings at
       slow_cold, and reached only 0.574 V at the pins at fast_hot, where the
       LO termination is at its bcs value.
     - blocks model_agreement
     - Fixed. Each half of the sweep starts at balance, and the source reaches
       0.75 V per side. The LO termination is read from the same sweep, which
       took the fast_hot gain error from 1.13 to 0.99 dB (model bench at
       fast_hot before the change, and the datasheet's table run after it,
       both on the extracted core).
     - model bench at slow_cold and fast_hot
   * - F9
     - The model's IIP3 reads below the transistors' (+4.23 against +6.66 dBm
       at tt, +1.98 against +5.73 at slow_cold, +6.20 against +6.31 at
       fast_hot, extracted core as first drawn, the datasheet's table run). Its transconductor comes from a DC sweep with the
       drains held, so it lacks the third-order current that MN's drains make
       while A and B swing at twice the LO, which partly cancels the core's.
       The budget's split shows the same shortfall.
     - minor
     - None. The row is reported only, and the model errs on the low side.
       Gain agreement and compression are not affected.
     - model bench (model_iip3), budget intercept split
   * - F10
     - A coupling capacitor drawn 3.6 um long instead of 36 um costs the
       transistors 7 dB of gain, which the model, holding the design value,
       does not follow.
     - planted fault
     - Caught by model_agreement, with 6.8 to 9.0 dB of gain error over the
       three corners (faults check of ``signoff run signoff/mixer.toml`` in
       CI, extracted core).
     - fault coupling_capacitor
   * - R17
     - ss, 1.08 V, 85 C, extracted core, 8 fixed-seed mismatch samples: the
       IIP3 ran from +2.56 to +5.10 dBm and one sample missed +3 dBm. MN's
       current was copied from a one-finger VCM replica through a
       1.66/0.13 um lift-return mirror, so it spread with their mismatch.
     - blocks iip3 under mismatch
     - Fixed. The VCM replica is six MN fingers fed from its own PMOS line,
       which takes one small copy from the reference's gate line, and the
       lift return is 20/2 um. Over the 8 tt samples the IIP3 sigma fell
       from 0.38 to 0.11 dB on the core as first drawn, and it is 0.09 dB on
       the tuned core (``make datasheet``'s table run). ``make mismatch``,
       run on commit ee6fb5f,
       gives a least IIP3 of +6.33 dBm at slow_cold and +4.93 dBm at the
       crossing, and a least gain of 4.73 dB there, which misses the 5 dB
       design target but meets the 4 dB limit.
     - own rows conv_gain_mismatch and iip3_mismatch at tt, ``make
       mismatch``, replica note
   * - R18
     - tt, schematic: the 1.08 V headroom stack, not the linearized
       transconductor, held the intercept, and the best design kept in the
       topology gave +8.80 dBm. The stretch goal is +10 dBm.
     - blocks iip3_stretch
     - The LO termination, the DS resistor and lift, the output sources, the
       output filters and MN's current were tuned on the whole mixer, the
       last two steps on the extracted blocks. The extracted IIP3 is +8.18,
       +6.71 and +7.78 dBm (``make datasheet``'s table run on commit aea8a00) at tt, slow_cold and fast_hot, with 5.47, 5.82
       and 5.36 dB of gain and 14.4 dB of noise figure at tt. The stretch
       goal is missed: best +8.34 dBm extracted and +9.62 dBm on the
       schematic, over three recorded attempts and the levers listed in the
       intercept tuning note.
     - twotone at every corner (iip3, iip3_stretch), mixing, noise, budget
       intercept split, intercept tuning note
   * - R19
     - Every corner: the model's IIP3 lies 1.5 to 5 dB below the transistors'
       because the transconductor's common-mode square-law current is
       missing from it.
     - blocks model_iip3's meaning
     - Not fixed here. On the tuned core the model reads +3.73, +1.67 and
       +6.28 dBm against +8.18, +6.71 and +7.78 dBm (``make datasheet``'s
       table run). The model is reworked on the circuit that the trim
       leaves.
     - model bench (model_iip3)
   * - R20
     - twotone: the IF common-mode drift compared spans one 25 MHz beat
       apart in phase and printed -8 to -12 mV.
     - misreads a check
     - Fixed. The beat and its harmonics up to 250 MHz are fitted and
       removed before the spans are compared. The tuned core drifts by 1.3,
       2.4 and 0.6 mV at tt, slow_cold and fast_hot (the same table run).
     - twotone logs, ``tests/test_spectrum.py``
   * - R21
     - The budget divided the load drop by the whole quad current, so R0
       read 132 to 173 ohm and the commutation factor was inflated about
       1.7 times. It also said that the transconductor's VDD only biases
       MP's wells.
     - misleads the budget
     - Fixed. R0 takes the current through XR0P (251, 272 and 229 ohm,
       ``make budget``, schematic), the
       quad and load currents are printed apart, and the supply table says
       that the lift resistors draw from the transconductor's VDD.
     - budget gain split, ``tests/test_budget.py``
   * - R22
     - quad_current was pending as not measurable on the drawn multiplier,
       and two, not three, attempts had been made on the redesigned core.
     - pending reason not fully true
     - The two-tone bench drives a copy of the top with 0 V sources in IA
       and IB, so the row reads the multiplier's port currents on the
       extracted core. It stays pending at slow_cold (0.163 against 0.2, the
       same table run),
       with three attempts on the present core, best 0.166.
     - own row quad_current, quad current note, ``tests/test_bench_top.py``
   * - R23
     - ff, 1.08 V, 85 C: MP's margin over 4 kT/q may be used up, and no
       crossing ran the MN or MP saturation rows.
     - may block iip3 at a crossing
     - The rows run at every crossing. MP's margin was 29 mV short at that
       crossing with the first tuned branch, so the lift resistor was
       shortened, and no PMOS-fed lift was needed. The least margins are
       10.4 mV for MN (fast_hot, -40 C, 1.08 V) and 82 mV for MP, in the
       run on commit ee6fb5f, before the lift was redrawn as one strip.
     - ``make crossings`` (mn_saturation and mp_saturation rows)
   * - R24
     - A fresh clone: ``make main`` exited 1 on a pending row, most of its
       output was layout-tool start-up, and it never named its table.
     - misleads a user
     - Fixed. The main job passes when every failed row is pending, the
       layout tools write to logs, and the job prints where the table is.
     - ``make main``, ``tests/test_verdict.py``
   * - R30
     - Whole extracted mixer with MP's gate tied to VDD: the IIP3 moves by
       under 0.1 dB, and the README said that the two third-order terms
       subtract, which no run showed.
     - blocks the specification's technique
     - Not fixed. Three attempts with MN past its null and a lightly
       degenerated branch (lighter, AC-coupled MN gates, ten times
       stronger) gave at most +0.23 dB of worth on the schematic at tt.
       The branch draws its distortion current from the RF pin and returns
       its rectified current through VCM, and MN takes both back. The
       landed design is kept, the row is pending, and the README says what
       the branch does.
     - own row branch_worth (-0.07 dB at tt, CI), ``make branch``
       (doc/branch.md), branch note
   * - R31
     - MN's overdrive is 0.153, 0.152 and 0.173 V, below the 0.21 V where
       its g3 crosses zero with its drains held, so MN is expansive.
     - blocks the specification's technique
     - Not changed, for the reason in R30. The transconductor bench now
       prints MN's overdrive, its null and both g3 with their signs. With
       its drains on the bench's common-gate switches MN reads compressive
       at every corner (-1.66, -1.33 and -3.14 mA/V^3, 23, 12 and 47 mV
       past that null) and the branch expansive (+0.23, +0.20 and +0.69);
       with ideally held drains MN is expansive (+1.37 at tt, ``make
       budget``). A bias-law table for MN past its null is in the bias-law
       note.
     - transconductor bench at every corner and crossing, bias-law note
   * - R32
     - quad_current read the port current of A and B, and its troughs come
       from node A's fall through the port capacitance, not from MN near
       cut-off; the switches' own current would miss at tt too.
     - pending reason not true
     - The row is renamed port_current (figure port_min_ratio) and its
       pending reason gives the cause. At the trough node A falls at about
       1.6 V/ns while MN carries 0.29 to 0.46 of its mean, and the channel
       current reads 0.136, 0.032 and 0.282 (scratch two-tone runs on the
       schematic).
     - own row port_current, port current note
   * - R33
     - An AC-coupled LO, or the planned LO buffer: nothing inside the IP
       held the quad's gates at VLO.
     - a user trips over it
     - Fixed. The LO termination is two 60 ohm halves (120.05 ohm across at
       tt) with the centre tap on VLO, drawn in the multiplier, which passes
       DRC and LVS. The mixing and two-tone benches drive the LO through
       20 pF blocking capacitors, and VLO moves 0.21 mV under the LO.
     - mixing and twotone at every corner, ``signoff/multiplier.toml``,
       LO centre-tap note
   * - R34
     - A fresh clone: ``make main`` failed because it piped into tee before
       build/signoff existed.
     - a user trips over it
     - Fixed. The recipe makes the folder first.
     - the README's commands on a fresh clone
   * - R36
     - slow_cold: with MN at 0.23 to 0.26 V of overdrive the 1.08 V stack
       is 46 to 72 mV short.
     - blocks the technique at slow_cold
     - Measured, not applied. With MN just at its null (33 uA/um) MN's
       drain margin is -25 mV at slow_cold and -16 mV at ss, 1.08 V, 85 C.
       Node A's swing is the largest item (265 mV); a 100 ohm LO
       termination with node A 30 mV higher closes it to -4 mV, for about
       2 dB of intercept below the landed design.
     - stack note (scratch two-tone runs on the schematic)
   * - R37
     - A pure overdrive hold spreads gm by about 1 dB low at fast_hot and at
       ff, 1.08 V, 85 C.
     - blocks conv_gain at a crossing
     - A table of overdrive, g3 and gm at the three corners and four
       crossings compares the landed law, a current law from I_Q and an
       overdrive hold at 0.23 V. The overdrive hold follows the null best
       and keeps MN's gm within 17.8 to 21.6 mS per side. No law was put
       into the bias block, for the reason in R30.
     - bias-law note
   * - R38
     - Output sources left on today's law while MN moves to a new one leave
       the load drop under the floor at fast_hot.
     - blocks iip3 and conv_gain at fast_hot
     - Not applied, since MN's law is unchanged; the sources keep the law
       that follows MN's feed less the load's flat-drop share.
     - budget operating point, ``make crossings``
   * - R39
     - fast_hot with R about 260 ohm: MP keeps 10 to 22 mV of source-drain
       voltage without a lift, and a lift of 0.58 mA moves MN's gate.
     - blocks the branch at fast_hot
     - Not applied, since the branch is unchanged (5.2 kohm, lifted by
       7.9 kohm from the supply). In the attempts the lift stayed near
       0.1 mA with R of 0.3 to 1.3 kohm, and MP kept at least 55 mV over
       4 kT/q.
     - mp_saturation row at every corner
   * - R40
     - tt with MN at 2.4 to 2.8 mA: the output sources' noise may take the
       noise figure past the 15 dB target.
     - may cost the NF target
     - Not run, because no candidate with MN at the higher current was
       kept. The kept design's noise figure is in the nf_dsb row.
     - nf_dsb
