Design review
=============

This table answers every finding of the plan's design review, the two cases of the second review, the findings of the third review on the drawn block and the faults found while the block was built. Each row gives the failing case in short, its severity, what the design does about it, and the test or run that covers it. Where that test is not built yet, the row names the line of ``signoff/pending`` that stands for it. Figures name the run that made them. ``boxtune loops`` and ``boxtune sweep`` run on the schematic of the committed sizing, and ``signoff sim ... gm --schematic`` on the schematic as well; the sign-off run in CI repeats the gm bench and runs the tune bench on the extracted netlists.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - The 198 mV common-mode swing at 0.2 fc does not fit the input window at ``ss_cold`` with a planned 0.35 V common mode, and a TIA with diode loads stops above about 0.26 V.
     - fatal
     - The TIA input stage is folded onto PMOS current-source loads. Every bound of the window (tail, TIA loads, TIA inputs, I_T cascode, output sink) is a relation of ``boxtune size``, which sets the common mode at the centre of the window over all corners and crossings and refuses a window narrower than the swing.
     - ``tests/test_sizing.py`` (window by hand at ``ss_cold``, a 400 mV swing refused with its corner). ``boxtune sweep`` sweeps the input over the common mode plus and minus 100 mV at ``ss_cold``, ``sf_cold``, ``fs_cold``, ``sf_cold_lh`` and ``fs_hot_lh`` (``tests/test_sweep.py``): V_DS0 moves by at most 0.41 % and the smallest V_SD of the tail is 105 mV, at ``sf_cold_lh``, 10 kHz. The thd bench at ``ss_cold`` gives 0.984 % at 1 kHz and 0.233 % at 10 kHz on the extracted block (``doc/lpf_biquad.rst``).
   * - 2
     - The common-mode V_DS0 loop integrates twice and had about 20 degrees of margin at ``ss_cold``, ibias,hi, and no bench stepped the transconductor at the ends of the range.
     - serious
     - The differential loop is compensated by Miller capacitors CC1 and CC2 from each conveyor gate to its drain, sized by ``boxtune size`` from the fold-mirror pole. The common-mode loop takes its zero from CS at ``s``, sized from the pair's gate transconductance at 1 kHz.
     - ``boxtune loops`` at ibias,lo and ibias,hi at ``tt``, ``ss_cold`` and ``ff_hot``, both loops, with ``tests/test_loops.py``. The gm bench steps the input by 10 mV at both ends and prints ``vsd_overshoot_pct``, bounded by a goal of 25 %.
   * - 3
     - The drain nodes carry the TIA input capacitance, and their pole fell below 10 fc at the top of the range at ``ss_cold``.
     - serious
     - The Miller capacitors split the conveyor pole from the TIA's, so at the top of the range the drain nodes no longer set the crossover; N stays at 3.
     - ``boxtune loops`` at ``ss_cold``, ibias,hi. The differential crossover at ibias,lo stays below 10 fc (listed miss in ``tests/test_loops.py``, see the last table).
   * - 4
     - The offset budget counted only the TIA inputs, and loads in weak inversion would fail the 10-sample linearity row most of the time.
     - serious
     - ``boxtune size`` budgets inputs, loads and folding mirrors and refuses a sigma above the design's ``tia_offset_sigma_mv``. With regular-Vt folding mirrors since the offset work the budget is 0.601 mV, at the plan's aim of 0.6 mV (0.705 mV before). The loads carry 1.25 ibias in moderate inversion at 1 kHz; strong inversion there would need a channel of about 300 um.
     - ``tests/test_sizing.py`` (bound honoured 1 % either side). ``signoff sim signoff/biquad.toml gm --corner tt --schematic --samples 10`` prints ``vds0_error_lo_mv`` and ``vds0_error_hi_mv``. The tune bench runs the 10 samples in every sign-off run; since the work on finding 14 all ten meet ``tuning_linearity`` (2.27 to 8.66 % on the extracted block).
   * - 5
     - A tuning range of 18 covered only the tied sign-off corners and missed the skewed and untied crossings.
     - serious
     - ``boxtune size`` covers every crossing of the design file with 10 % margin at each end, including the eight ``sf``/``fs`` by ``hl``/``lh`` by temperature crossings. Supply current, gain and notch are judged in the 1 to 10 kHz band only.
     - The tune bench judges ``supply_current``, ``dc_gain`` and ``notch_depth`` at nine points from exactly 1 to exactly 10 kHz, and ``tuning_low`` and ``tuning_high`` at the ends of the range with the tuning current set at the pin; all hold at the three corners in the sign-off run (``doc/lpf_biquad.rst``). ``boxtune crossings`` runs the tune, thd and settle benches at every corner and crossing on the extracted netlist (Crossings; run: ``boxtune crossings designs/wurx_lpf.sizing.toml --netlist build/extracted/lpf_biquad.spice`` on the commit that merges the gm_ota area work, which adds the gm bench to the study), and every binding row holds at all 20: the closest ends are ``sf_cold_hl`` at 0.925 kHz at ibias,lo and ``fs_hot_lh`` at 10.28 kHz at ibias,hi (0.783 and 10.35 kHz before the Gm relation held the mirrors and raised ibias,lo), and ``tests/test_crossings.py`` keeps the crossing nearest each limit as a case on the schematic.
   * - 6
     - With fixed tuning points the judged band did not reach 1 and 10 kHz, so a 10.2 % law read 8.4 %, and the law was judged at ``tt`` only.
     - serious
     - The tune bench finds the 1 and 10 kHz points by regula falsi in log fc against log ibias, to within 0.05 %, takes seven points between them, and the row ``tuning_linearity_corners`` judges every corner. Its post script prints 100 % when the band ends lie more than 0.2 % from 1 and 10 kHz.
     - ``tests/test_post_tune.py``: the plan's case r(f) = 1 + 0.26 (1 kHz / f) gives 10.236 %, cases either side of 10 %, the extremes in any place, a band end 0.21 % off, and damaged logs. The sign-off run gives 4.52, 5.00 and 4.60 % at ``tt``, ``ss_cold`` and ``ff_hot``.
   * - 7
     - The settle bench took its final value from its own end, so a loop that never starts read as settled.
     - serious
     - The plan's settle bench takes the final value from its en-high operating point. Each transconductor holds its output at vss while ``en`` is low.
     - The settle bench in every sign-off run: 156, 179 and 247 us at ``tt``, ``ss_cold`` and ``ff_hot`` on the extracted block, with ``vout`` held at vss until the edge. The fault ``stuck_conveyors`` fails ``enable_settling`` at every corner in every sign-off run: the band search takes the end of its sweep as the cut-off of a block that has none, and a point that the search does not reach reads as never settling (1500 us). ``tests/test_settle_deck.py`` runs the settle deck on a stand-in that passes no signal.
   * - 8
     - With ``en`` low the ibias path was cut and the benches drove the pin from an ideal source.
     - serious
     - Every bench and boxtune deck that feeds the tuning pin uses a PMOS mirror whose reference sits on its own supply, so when ``en`` low opens the pin (finding 19) the source leaves its compliance and no node is forced to an unbounded voltage.
     - ``tests/test_benches.py`` refuses an ideal source on the tuning pin of every band bench. The settle bench's DC point with ``en`` low converges at every corner on the extracted block (lpf_biquad, section Enable and power-up).
   * - 9
     - One beta per corner was 16 to 20 % off at the pair's real overdrive.
     - serious
     - The kit table keys beta and V_GS by current density and V_SD, and the prediction takes them at the pair's operating point.
     - ``tests/test_kit.py``: at the pair of the sizing at 1 and 10 kHz, a forced-current ``.op`` agrees with the table within 5 % in beta and 10 mV in V_SG at ``tt``, ``ss_cold`` and ``ff_hot``.
   * - 10
     - The locked pending list had no key for a planted fault or a crossing miss.
     - serious
     - The lock allows ``biquad:faults:*``, ``biquad:goals:*`` and ``crossings:*``.
     - ``signoff run`` checks the lock on every CI run.
   * - 11
     - The output noise was budgeted at 100 uVrms, while the pair alone gives about 200 uVrms.
     - minor
     - None. The stretch limit of 150 uVrms stays and is expected to be missed, and no current is spent on it.
     - The noise bench at the three corners: 408, 247 and 613 uVrms at ``tt``, ``ss_cold`` and ``ff_hot`` with fc at 1 kHz in the sign-off run of the commit that draws the pair at L 9 um (454, 271 and 686 before it). ``boxtune size`` predicts the noise of each device group, and ``tests/test_noise_deck.py`` holds the prediction against the bench at ``tt`` within 25 % and finds the TIA dominant at 1 kHz over the conveyors and output copies and the pair. The stretch row gates nothing and stands as ``stretch:output_noise`` with its five attempts (lpf_biquad, section Noise).
   * - 12
     - The lowest input left out the TIA's NMOS inputs, which set it when the pfet is fast and the nfet slow.
     - serious
     - The bound V_GS,TIA + V_DS,sat(TIA tail) + V_DS0 - V_SG is a relation of ``boxtune size`` at every corner and crossing, beside a like bound for the I_T cascode.
     - ``tests/test_sizing.py`` (both bounds by hand, the larger taken in both orders). ``boxtune sweep`` at ``sf_cold`` prints the TIA tail's V_DS, at least 473 mV over the swing.
   * - 13
     - The range rested on predicted cut-offs at crossings that were never simulated together.
     - serious
     - The eight ``sf``/``fs`` by ``hl``/``lh`` crossings are in the design file, so the sizing widens the range for them; with them in, the window closed only after the tail and conveyor widths were raised. The look bench at those crossings found the cut-off at ibias,lo 14 to 25 % above the predicted pole, and ``sf_cold_hl`` at 1.056 kHz on the schematic, so the sizing's margin at the low end is 1.2 (``tuning_margin_low``).
     - ``boxtune crossings``, as in finding 5: every binding row holds at every crossing on the extracted block. The stretch row ``off_current`` was missed at ``fs_hot``, ``fs_hot_hl`` and ``fs_hot_lh`` (14.7 nA) until the switch MEF opened the output fold while ``en`` is low; it now holds there at 6.24 to 6.25 nA with the TIA loads at L 12 um (crossings study on the extracted block of the commit that merges the gm_ota area work; lpf_biquad, section Enable and power-up).

Second review of the plan
-------------------------

Both cases of the second review repeat findings 12 and 13 above. Case 1 (the lowest input at ``sf``, -40 C, 10 kHz) was already handled as in finding 12; ``boxtune sweep`` at ``sf_cold`` shows the V_DS0 loop holding over the whole swing. Case 2 (the combined crossings) held for the plan: the first look at the eight crossings missed 1 kHz at ``sf_cold_hl``, which the widened low-end margin fixed. ``tests/test_crossings.py`` keeps that crossing and ``fs_hot_lh`` as cases on the schematic, at 0.976 kHz at ibias,lo and 11.08 kHz at ibias,hi (run: ``pytest tests/test_crossings.py``), and the crossings study now runs the tune, thd and settle benches there (Crossings).

Third review: mismatch of the drawn block
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 14
     - The difference of V_SD between M1 and M2 (about 3.6 mV rms over the mismatch samples) acts as an input offset of (V_ov - V_DS0) / V_DS0, about 13, times itself. At the 1 kHz point it moves ``n1`` and ``vout`` by over 100 mV, costs DC gain and breaks the tuning law.
     - fatal
     - The gm bench prints V_SD(M1) - V_SD(M2) at both ends of the range and the input offset at the 1 kHz point; ``boxtune offset`` finds the contributors, and ``boxtune size`` models them and checks the window against 3 sigma (gm_ota, section Offset and window). The split cascodes grew from W 1 L 1 to W 6 L 8, the output fold from W 1 L 4 to W 6 L 4 x2, the folding mirrors became regular-Vt, and M5K holds M5's drain at the output's level. One sigma of input offset fell from 66 to 18 mV at ``tt``, 1 kHz (sensitivity run), and the systematic offset from 18.7 to 1.4 mV. The window budget itself stays out of reach after four recorded attempts (worst room -66.6 mV), and the cell grew to 13,784 um2, over its 12,000 um2 goal.
     - The tune bench with the 10 samples at ``tt`` in every sign-off run, extracted block: linearity 2.27 to 8.66 % (before up to 30.6 %), DC gain -0.389 dB at worst (before -4.23 dB), offsets -28.3 to +35.9 mV (before -136 to +68 mV). ``tuning_linearity``, ``dc_gain_samples`` and ``output_offset_samples`` have left ``signoff/pending``; ``biquad:goals:gm_ota.area_um2`` stands there for the area.
   * - 15
     - At ``ff_hot``, 10 kHz, the bottom of the ``n1`` swing comes within 6 mV of the output sink's edge, and THD reaches 1.3 to 1.4 %.
     - fatal
     - The window's lower edge is the sink's edge plus 23 mV, from the thd bench at ``ff_hot`` (1 % THD lies 22.5 mV above the edge), and the input common mode rose from 0.214 to 0.242 V, the centre of the room. The 1 kHz point distorted through the Miller capacitors, which the common-mode swing of the pair's drains charges through the TIA; C_c fell from 1.69 to 1.22 pF with conveyors of W 3 L 4 (gm_ota, section Offset and window).
     - The thd bench in every sign-off run, extracted block: 0.731 % at worst (``ss_cold``, 1 kHz), 0.646 % at ``ff_hot``, 10 kHz, with ``n1`` down to 142.3 mV (before 1.389 % and 116.6 mV). In the 10 samples at ``tt`` THD reaches 0.71 % (before 35.4 %). ``thd`` and ``thd_samples`` have left ``signoff/pending``.
   * - 16
     - Halving W of the pair leaves about 0.65 of Gm, so only ``ff_hot`` catches the fault, and a wider range would let it escape.
     - serious
     - None in the design. The fault keeps ``spec:tuning_high``, and the range is never narrowed to catch it.
     - ``[[fault]] halved_triode_w`` in every sign-off run, judged by the tune bench: fc at ibias,hi falls to 10.82, 12.29 and 9.67 kHz at ``tt``, ``ss_cold`` and ``ff_hot``, so the fault is caught at ``ff_hot`` by 0.33 kHz.
   * - 17
     - At the hot crossings with resistors low and capacitors high the 10 kHz point needs up to 126 nA, and the block then draws over 5 uA.
     - serious
     - The bias branches of each transconductor are fractions of ibias (``vbp`` and ``vcp`` 0.25, ``vbl`` 0.5) and the tail ratio is 9, so the block draws 43.2 times a tuning current that is 8/9 of the former one per kHz (gm_ota, section Supply current). ``boxtune size`` computes the supply current at every corner and crossing and refuses a design over the plan's 4.75 uA; its relation gives 4.711 uA at ``fs_hot_lh``.
     - The tune deck at every hot crossing on the schematic, ``fs_hot_lh`` kept as a test case: 4.663 uA at 107.6 nA (5.38 uA before); on the extracted block 4.923 uA at 113.5 nA, within the 5 uA row but over the 4.75 uA budget, since the wiring's capacitance asks 5 % more tuning current. ``crossings:fs_hot_lh:supply_current`` has left ``signoff/pending``. The stacked diode MPD puts ``gm_prediction`` at 19.7 % at ``ss_cold`` (7.1 % before).
   * - 18
     - A 20 ms start-up transient at every operating point would take the sign-off run past its time.
     - serious
     - ngspice starts every operating point afresh, so the transient cannot be run once a deck (see the last table). Each ``.ac`` of the tune bench takes its operating point from a 5 ms transient with 20 us steps, the DC figures of all nine band points come from one DC sweep, and the band search stops once within 0.05 %.
     - One tune run at ``tt`` takes 21.5 s of one core on the extracted block, with 16 ``.ac`` points, and one thd run about 25 s. CPU times of ``.ci/run`` are in the closing notes.
   * - 19
     - With ``en`` low the tuning pin is pulled to vss while the bench's source still feeds it, so the off current would read the tuning current.
     - minor
     - The PMOS switch MES between the pin and the diodes, gated by the inverted ``en``, opens the pin while disabled; MEN holds the diodes' top ``vbc`` at vss. The changed block's draws put one of 40 samples at 10.34 % on ``tuning_linearity`` with the Miller ratio 1.7, so the ratio is 1.6, which halves the spread of the law over 40 samples (gm_ota, section Supply current).
     - The settle bench in every sign-off run: 0.120, 0.064 and 5.08 nA with ``en`` low at ``tt``, ``ss_cold`` and ``ff_hot`` on the extracted block, against the 10 nA stretch row (60 to 88 nA before), and the block starts from it at every corner and in every sample.

Faults found while building
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - failing case
     - severity
     - fix
     - test or run
   * - I_T was 1.14 ibias at 1 kHz and 1.05 at 10 kHz, because MNT ran at 0.8 V on its drain against 0.39 V on its diode, behind a PMOS mirror.
     - serious
     - The tuning current enters stacked diodes, and MNT works through the cascode MNTK, whose gate is the top diode, so its drain sits at the voltage of the bottom diode. The sizing bounds the input so that ``r`` holds MNTK saturated.
     - ``tests/test_bias.py`` (V_DS0 of the bias path within 3 % of the sizing at ``tt`` and ``ss_cold``). The gm bench prints ``it_ratio``, bounded by a goal of 0.97 to 1.03.
   * - The kit table fitted the resistor at ``tt`` only, while the combined library's ``ss`` and ``ff`` files move ``res_high_po`` by -3.3 and +3.5 %.
     - serious
     - ``boxtune kit`` fits the resistor and the MIM at every process.
     - ``tests/test_bias.py`` at ``ss_cold``.
   * - The table interpolated V_GS linearly between V_DS rows, which in the triode region left V_SG up to 37 mV off.
     - serious
     - V_GS is interpolated as a cubic in log density and in log V_DS.
     - ``tests/test_kit.py`` (V_SG within 10 mV at the pair's operating points).
   * - The TIA inputs at W 9 um sit 11 to 13 mV below the W 1 um table at ``sf``, -40 C.
     - minor
     - The kit table also holds the TIA inputs and loads at their own widths, and the window and offset relations use them.
     - ``tests/test_kit.py`` (V_GS at W 9 um and V_DS,sat at W 18.8 um within 10 mV).
   * - A low-threshold pfet carries 2 to 10 nA per square at V_GS = 0 at 85 C, so at ibias,lo the PMOS bias and the TIA loads lie below the kit table's reach at ``fs`` and ``ff``, hot.
     - minor
     - ``boxtune size`` takes V_DS,sat of such a device as the weak-inversion floor 3 kT/q, and the kit table marks the case apart from any other query outside it.
     - ``tests/test_sizing.py`` (the floor below the table, any other miss raised).
   * - Gmin and source stepping end at ``ss_cold`` in a state of the block with every conveyor off and ``vout`` near 0.5 V. A transient from ``en`` low never reaches it, and a transient started in it leaves it.
     - minor
     - The look bench takes its operating point from a transient at full supply (ngspice's ``optran``); boxtune's own decks of the transconductor skip gmin stepping.
     - The look bench at ``ss_cold``; the settle bench, which starts from ``en`` low, is not built: ``biquad:spec:enable_settling*``.
   * - The output conductance of low-threshold conveyors (Early voltage about 3.5 V at any length) made go/Gm 5 to 8 %, a DC gain error near 0.6 dB.
     - serious
     - M3 to M6 are regular-threshold ``nfet_01v8``, and the PMOS output mirror is cascoded.
     - ``dc_gain`` in the tune bench: -0.364 to -0.155 dB over the band at the three corners.
   * - At ibias,lo the differential loop crosses over at 2.9 to 4.4 fc, below the plan's 10 fc, because the conveyor's gain into the pair's drain conductance is about V_DS0 / (n kT/q), below one there. The transconductance then carries a pole near the crossover, which lifts the cut-off at the bottom of the range.
     - open
     - The sizing's low-end margin covers the lift. At the 1 kHz point of the band the ratio is about twice as large, and what is left in the tuning law is a rise of about 9 % in fc / ibias from 10 kHz down to 1 kHz, 4.5 to 5.0 % in ``tuning_linearity_corners``.
     - Listed miss in ``tests/test_loops.py`` with its figures.
   * - ngspice starts every operating point from its initial junction voltages, never from the previous solution, and Newton does not converge there, so a transient for the first point cannot be switched off for the later ones.
     - serious
     - Every ``.ac`` of the tune bench takes its operating point from a 5 ms transient at full supply with 20 us steps, which gives fc, gain and offset within 0.3 % of a 20 ms one with 5 us steps at the three corners. Only a DC sweep carries a solution from point to point.
     - The tune bench checks the state of its DC sweep against the 10 kHz point's own transient, within 1 mV of offset (``tests/test_post_tune.py``); in the sign-off run they agree within 3.4 uV.
   * - The source currents of an operating point found by a transient carry capacitor currents of its last time step, and they change with the step size.
     - serious
     - The tune bench takes the pin current, the supply current and the offset from a DC sweep of the band points, and drops the sweep's first point, which comes from the transient.
     - A check at ibias,lo on the extracted block, the look bench's transient of 20 ms with 5 us steps against a DC sweep: 174.8 against 165.9 nA at ``tt``, 168.1 against 150.1 nA at ``ss_cold`` and 182.9 against 179.8 nA at ``ff_hot``.
   * - Plain secant steps from the ends of the range missed 0.2 % in two mismatch samples, because ``meas`` interpolates linearly between the ``.ac`` points and 1 and 10 kHz are points of a 50-a-decade sweep, and because the law of samples 8 and 10 bends sharply below 3 kHz.
     - serious
     - The search keeps the target bracketed (regula falsi with Illinois steps), stops once within 0.05 %, and the ``.ac`` runs at 100 points a decade, which puts the interpolation error near 0.007 %.
     - The sign-off run: every corner and sample reaches both band ends within 0.05 %.
   * - The look bench set the mirror's reference, not the pin, to the ends of the range, and the mirror put the pin 1.5 % below to 5 % above them.
     - minor
     - The tune bench finds the ends at the pin from a DC sweep of the reference.
     - ``tests/test_benches.py`` (the sweep brackets both ends).
   * - ``gm_prediction`` read 11.0, 19.4 and 11.5 % at ibias,lo at the three corners: the relation took the pair's current at the drawn tail ratio and the output copies at 1/N, where the pair carried 7.3 to 9.1 times ibias (the stack MPD carries 16 to 25 % more than a quarter of one unit, and MNP's drain sits near vdd) and the copies 0.88 to 0.97 of their conveyors.
     - serious
     - The kit table holds the mirrors MND to MNP, MPD to MP0 and a conveyor to its copy from one-cell sweeps, and the relation reads them at their drains' voltages (gm_ota, section Transconductance). The tuning range's low end rose from 3.04 to 3.84 nA.
     - ``tests/test_mirrors.py`` (each mirror, the pair's current and the copies' gain against one-cell runs at the three corners, within 0.5 %); the gm bench on the schematic at the corners and crossings: -5.1 to +4.0 %, and +10.5 to +11.4 % at ibias,lo at the three ``fs_hot`` crossings, where the output fold and the V_DS0 loop lose 9 % at 85 C and 4 nA.

Random fault draw
-----------------

A random fault draw, run outside CI on the schematic netlists of project commit 9854371, halved the width of drawn devices (the length of a resistor) and ran the tune bench at ``tt``, ``ss_cold`` and ``ff_hot``. A draw is a score and never a gate. Each of its survivors was applied again, one at a time, to a scratch copy of ``build/netlist/`` of the design after the enable work (the switch MES and the Miller ratio 1.6), and every bench of the sign-off configuration ran on the schematic at the three corners, with the rows' mismatch samples (runs: ``signoff sim signoff/biquad.toml BENCH --schematic`` for gm, look, tune, thd, noise, settle and powerup, against the same runs on the unchanged netlists). Every instance of the draw still exists; ``xmp0_4`` is now one of 10 units of MP0 (one of 9 then), and the enable inverters' PMOS is W 0.84 um, so its half is 0.42 um. On these schematic draws the unchanged block already misses the project's output offset bound in one sample (-46.6 mV, sample 9) and the noise row at every corner, so those two rows judge no fault here.

.. list-table::
   :header-rows: 1

   * - fault
     - caught by, or the row it stands under
     - figures (unchanged, then with the fault; limit)
   * - gm_ota ``xcc1_0``, CC1 at W 11.55 um
     - ``draw:gm_ota.xcc1_0``
     - every row holds: ``vsd_overshoot`` 3.48 to 17.92 % (25), ``tuning_linearity`` 5.49 to 7.75 % over the samples (10), ``tuning_linearity_corners`` 2.91 to 5.36 % (10), ``powerup_settling_fast`` 173.5 to 242.8 us (500)
   * - gm_ota ``xmp0_4``, one of 10 MP0 units at W 3 um
     - ``gm_prediction``
     - 19.59 to 21.85 % at ``ss_cold`` (20); the unchanged block lies 0.41 % inside the row
   * - gm_ota ``xmntail_0``, one of 4 tail units at W 4 um
     - ``gm_prediction``
     - 19.59 to 20.14 % at ``ss_cold`` (20); also ``thd_samples`` 0.51 to 0.93 % (1) and ``tuning_linearity`` 5.49 to 8.56 % (10)
   * - lpf_biquad ``xc1_3``, one of 24 C1 units at W 7.85 um
     - ``draw:lpf_biquad.xc1_3``
     - C1 about 2 % low; ``tuning_linearity`` 5.49 to 5.94 % (10), ``thd_samples`` 0.51 to 0.56 % (1), ``tuning_high`` 15.59 to 15.91 kHz at ``ff_hot`` (at least 10)
   * - lpf_biquad ``xc1_10``, the same in another unit
     - ``draw:lpf_biquad.xc1_10``
     - as ``xc1_3`` within 0.1 %, since the schematic holds no position
   * - gm_ota ``xmip_0``, enable inverter PMOS at W 0.42 um
     - ``draw:gm_ota.xmip_0``
     - ``disable_time`` 0.5216 to 0.5230 us at ``ss_cold`` (5); every other row within 0.5 %
   * - lpf_bias ``xmip_0``, enable inverter PMOS at W 0.42 um
     - ``draw:lpf_bias.xmip_0``
     - every row within 0.5 %, ``disable_time`` included; no bench measures how fast the supply current falls after ``en`` falls, which this inverter starts

The enable inverters were static in every bench of the draw. The settle bench now also lowers ``en`` at the 10 kHz point and measures ``disable_us``, the time until ``vout`` is within 1 % of its en-high value from vss, under the project's stretch row ``disable_time`` (at most 5 us, 1 % of the enable row's 500 us) and its goal (lpf_biquad, section Enable and power-up). The draw's own run found two more faults caught outside the tune bench, which need no row and were not run again here: every unit of MP0 halved failed ``gm_prediction``, and ``xmnl_0`` halved voided the tune runs.

**Draw of seed 20261225.** A second draw took one drawn device at a time at half the width of a whole device, or at twice its length where half the width has no model (the devices of W 0.42 um), and ran the tune, thd, gm and settle benches on the schematic at ``tt``, ``ss_cold`` and ``ff_hot``. It caught three of its first six faults. The other three survived, all in the enable path, and its seventh fault ran two tune samples for more than 20 minutes each. Each of these four was applied again to its instance line in a scratch copy of the schematic netlists of project commit d6bd642 (a fault in ``gm_ota`` reaches both transconductors), and the benches that it can move ran beside the same runs on the unchanged netlists (runs: ``signoff sim signoff/biquad.toml BENCH --schematic``). An enable-path fault ran ``settle`` and ``powerup`` at the three corners, ``settle`` with the 10 mismatch samples at ``tt`` (``--corner tt --samples 10``) and one ``tune`` at ``tt`` for the static rows; the fold mirror ran the loop-gain analysis on a sizing with the same fault, ``gm`` and ``tune`` at the three corners.

The kit's own spread of a row is taken from the unchanged block in two ways: the standard deviation over the 10 mismatch samples at ``tt``, and the span of the row's worst value over the three corners. A row judged at the corners alone takes its figure in each sample (runs: ``signoff sim signoff/biquad.toml settle --schematic --corner tt --samples 10``, and the same with ``powerup`` and with ``gm``); ``tuning_linearity_corners``, ``thd`` and ``dc_gain`` take the samples of their mismatch rows. A survivor that moves no row by more than that spread is tolerated and stays in ``signoff/pending`` as a ``draw:`` row, beside three attempts to make a row that the design must already meet catch it. Where a fault moves a figure of ``off_current`` in one sample by 0.4 to 0.5 pA, the other samples of the same run move by less than 0.1 pA: ngspice's default absolute current tolerance, 1 pA, which the benches keep, bounds what that row resolves at ``tt`` (0.121 nA, samples 0.1205 to 0.1217 nA).

.. list-table::
   :header-rows: 1

   * - fault
     - caught by, or the row it stands under
     - figures (unchanged, then with the fault; limit)
     - kit's spread (sigma over the samples; span over the corners) against the largest move
     - attempts
   * - gm_ota ``xmin``, the enable inverter's NMOS (``nfet_01v8`` W 0.42 L 1) at L 2 um
     - ``draw:gm_ota.xmin``; tolerated
     - ``disable_time`` 0.5178 to 0.5180 us at ``ss_cold`` (5); ``enable_settling`` 247.68 to 247.69 us at ``ff_hot`` (500); ``enable_settling_1khz`` 879.0 to 879.6 us at ``tt`` (goal 500); ``powerup_settling_fast`` 175.02 to 175.00 us at ``ss_cold`` (500); ``off_current`` 4.854 nA either way at ``ff_hot`` (10); the tune at ``tt`` within 0.2 % on every row
     - ``disable_time`` 0.0070; 0.087 us against 0.0003 us. ``enable_settling`` 18.1; 114.2 us against 0.11 us (a sample). ``enable_settling_1khz`` 186; 621 us against 0.58 us. Both power-up rows 14.8 and 15.9; 48.3 and 68.1 us against 0.04 us. ``off_current`` 0.39 pA; 4.79 nA against 0.09 pA at the corners and 0.43 pA in sample 9
     - (1) settle with the 10 samples at ``tt``, both edges: 0.11 us on ``enable_settling``, 0.0003 us on ``disable_time``; (2) powerup at the three corners, where ``en`` rises with the supply and MIN alone releases the conveyors' gates and the output: at most 0.04 us; (3) settle at the crossings ``sf_cold`` and ``ss_cold_hl`` (1.33 V, -40 C, the slow NMOS): 187.38 to 187.39 and 195.09 to 195.06 us to enable, 0.3981 to 0.3983 and 0.4295 to 0.4297 us to disable
   * - lpf_bias ``xmen``, the NMOS that grounds ``vbc`` while disabled (``nfet_01v8`` W 0.42 L 1) at L 2 um
     - ``draw:lpf_bias.xmen``; tolerated
     - ``disable_time`` 0.5178 to 0.5180 us at ``ss_cold`` (5); ``enable_settling`` 247.68 to 247.71 us at ``ff_hot`` (500); ``powerup_settling_fast`` 175.02 us either way at ``ss_cold`` (500); ``off_current`` 4.8538 to 4.8541 nA at ``ff_hot`` (10); the tune at ``tt`` within 0.6 % on every row (``tuning_linearity_corners`` 2.447 to 2.433 %)
     - ``disable_time`` 0.0070; 0.087 us against 0.0002 us. ``enable_settling`` 18.1; 114.2 us against 0.18 us (a sample). ``enable_settling_1khz`` 186; 621 us against 0.28 us. Power-up rows 14.8 and 15.9; 48.3 and 68.1 us against 0.11 us. ``off_current`` 0.39 pA; 4.79 nA against 0.30 pA at ``ff_hot`` and 0.53 pA in sample 7. ``tuning_linearity_corners`` 0.94; 0.70 % against 0.014 %
     - (1) settle with the 10 samples at ``tt``, whose disable edge MEN ends by discharging ``vbc``: 0.18 us to enable, 0.0002 us to disable; (2) powerup at the three corners: at most 0.11 us; (3) settle at ``sf_cold`` and ``ss_cold_hl``, where MEN is slowest: 187.38 to 187.19 and 195.09 to 195.12 us to enable, 0.4295 to 0.4299 us to disable, 64.1 to 64.2 pA with ``en`` low
   * - lpf_bias ``xmes``, the PMOS that opens the tuning pin while disabled (``pfet_01v8`` W 0.42 L 1) at L 2 um
     - ``draw:lpf_bias.xmes``; tolerated
     - ``enable_settling`` 247.68 to 247.73 us at ``ff_hot`` (500); ``enable_settling_1khz`` 879.0 to 877.0 us at ``tt`` (goal 500); ``disable_time`` 0.5178 us either way at ``ss_cold`` (5); ``powerup_settling_slow`` 81.71 to 81.56 us at ``ss_cold`` (500); the tune at ``tt``: ``tuning_high`` 17.584 to 17.587 kHz, the rest within 0.2 %
     - ``enable_settling`` 18.1; 114.2 us against 0.17 us (a sample). ``enable_settling_1khz`` 186; 621 us against 2.0 us. ``disable_time`` 0.0070; 0.087 us against 0.00006 us. Power-up rows 14.8 and 15.9; 48.3 and 68.1 us against 0.16 us. ``off_current`` 0.39 pA; 4.79 nA against 0.02 pA at the corners and 0.43 pA in sample 7. ``tuning_high`` 0.34; 3.90 kHz against 0.003 kHz
     - (1) settle with the 10 samples at ``tt``, whose enable edge reconnects the pin through MES: at most 0.17 us; (2) powerup at the three corners, the pin fed through MES as the supply rises: at most 0.16 us; (3) tune and settle at ``fs_cold`` and ``ss_cold_hl`` (1.33 V, -40 C, the slow PMOS), where MES conducts least: ``tuning_high`` 19.674 to 19.675 and 25.042 to 25.050 kHz, ``dc_gain`` within 0.0002 dB, 160.32 to 160.35 and 195.09 to 195.06 us to enable
   * - gm_ota ``xmdb``, the TIA's fold mirror diode (``nfet_01v8`` W 2 L 8) at W 1 um
     - ``gm_prediction``, at every corner; every row of the tune bench
     - ``gm_prediction``: the gm bench's post script stops on V_SD of M2, which never settles after the step at ibias,hi, so the row reads no value at any corner; the figures of the deck give Gm at ibias,lo of 4.80 nS against a prediction of 24.35 nS at ``tt`` (21.97 nS unchanged), +407 % (-20 to 20), +89 % at ``ss_cold`` and 0.002 nS at ``ff_hot``. The tune bench reads no value either (below); its deck holds ``dc_gain`` at -0.885 dB at the 1 kHz point of ``tt`` and -1.208 dB at ``ff_hot`` (-0.5 to 0.5; -0.272 and -0.338 unchanged)
     - caught
     - none needed

**The fold mirror's tune runs.** MDB is the diode of the folding mirror on the side of M2's drain. At half width MNB copies twice that branch's current into the conveyor gate ``o2``, so the TIA balances with the branch at half its share. M2's drain then sits 4 to 11 mV from M1's over the range and the corners (0 unchanged), the transconductor's output carries 4.9 nA at the 1 kHz point of ``tt``, an input offset of 136 mV against 1.4 mV, and its Gm at ibias,lo at ``tt`` falls to a fifth. The loop-gain analysis on a sizing with MDB at W 1 um, which renders the same netlist, gives the differential loop -26.9, -23.0 and -25.0 degrees of phase margin at ibias,hi at ``tt``, ``ss_cold`` and ``ff_hot`` (65.3, 80.2 and 58.1 unchanged), and at ``ff_hot`` and ibias,lo a loop gain below one at 0.1 Hz. In the upper part of the range the V_DS0 loop therefore runs in a limit cycle: after the gm bench's step at ibias,hi, V_SD of M2 swings between 234 and 291 mV at ``tt``, with a period of about 25 us. The tune bench takes each operating point from a 5 ms transient from zero (``optran``). The unchanged block takes 55 of them in 32 s of one core; with the fault each one above the middle of the range runs through the cycle in small steps, for 30 to 100 s. The search to 10 kHz does not converge either, since each transient ends at another phase of the cycle: at ``ss_cold`` its first four steps gave 8.88, 10.18, 7.64 and 9.88 kHz, with the gain at 10 Hz at -0.20, -0.19, +0.54 and -0.21 dB. signoff's time-out stopped the run at ``ss_cold`` at 30 minutes, still in that search. The runs at ``tt`` and ``ff_hot`` ended after 26.5 and 12.4 minutes, and the tune bench's post script voided both, because the operating point at the 10 kHz end lay 4.57 and 4.63 mV from the DC sweep's state. The draw's two tune samples of more than 20 minutes were runs of this kind. The fault is caught by ``gm_prediction`` in 13 s of a gm run at any corner, and every tune row reads no value; the time-out is not needed to catch it (runs: ``signoff sim signoff/biquad.toml gm --schematic`` and ``tune --schematic`` at the three corners, and ``boxtune loops`` on the patched sizing).

**The earlier draw's survivors on the present design.** The five ``draw:`` rows of the first draw were run again on the netlists of project commit d6bd642, each with the benches of the rows that it moved, to compare its moves with the kit's spread taken as above. Only ``gm_ota.xcc1_0`` moves rows by more than that spread; the C1 units move two rows by about one sigma of the samples, away from their limits.

.. list-table::
   :header-rows: 1

   * - fault
     - row it stands under
     - figures (unchanged, then with the fault; limit)
     - kit's spread (sigma over the samples; span over the corners) against the largest move
     - attempts
   * - gm_ota ``xcc1_0``, CC1 at W 11.75 um
     - ``draw:gm_ota.xcc1_0``; not tolerated, and caught by no row
     - ``vsd_overshoot`` 0.59, 2.52 and 0.03 % to 15.69, 11.79 and 14.54 % at ``tt``, ``ss_cold`` and ``ff_hot`` (25); ``tuning_linearity_corners`` 2.45, 2.55 and 1.84 % to 4.25, 4.45 and 5.31 % (10); ``tuning_linearity`` at most 4.62 to at most 5.78 % over the samples (10); ``powerup_settling_fast`` 175.0 to 241.1 us and ``powerup_settling_slow`` 81.7 to 147.8 us at ``ss_cold`` (500); the differential loop's phase margin at ibias,hi 65.3, 80.2 and 58.1 to 15.1, 23.1 and 12.9 degrees
     - ``vsd_overshoot`` 0.53 % (30 samples); 2.49 % against 15.1 % at a corner and 22.6 % in a sample. ``tuning_linearity`` 0.94 %; 0.70 % against 3.5 %. ``powerup_settling_fast`` 14.8; 48.3 us and ``powerup_settling_slow`` 15.9; 68.1 us against 66.0 us
     - (1) gm at the three corners and with the 10 samples at ``tt``: 15.69 % and 24.54 % in sample 4; (2) gm with 30 samples at ``tt``: 6.70 to 24.54 %, none past 25 (0.04 to 1.90 % unchanged); (3) gm at the three corners at 1.33 V: 16.63 % at ``tt``. Tune at the corners with the rows' samples, and powerup at the corners, hold every row that the unchanged block holds. The loop-gain check of ``tests/test_loops.py`` (60 degrees at ``tt``, 45 elsewhere) fails on a sizing with CC1 at half width, but it renders the cell from the sizing and sees no drawn netlist
   * - lpf_biquad ``xc1_3``, one of 24 C1 units at W 7.85 um, C1 2.1 % low
     - ``draw:lpf_biquad.xc1_3``; tolerated
     - ``tuning_high`` 17.58, 19.52 and 15.62 kHz to 17.96, 19.93 and 15.95 kHz (at least 10); ``tuning_low`` 0.577 to 0.589 kHz at ``ss_cold`` (at most 1); ``thd`` 0.424 to 0.456 % at ``ss_cold`` (1); ``tuning_linearity`` at most 4.62 to at most 4.70 % (10); ``enable_settling`` 247.7 to 251.2 us at ``ff_hot`` (500)
     - Toward a limit: ``tuning_low`` 0.040; 0.185 kHz against 0.018 kHz (a sample), ``thd`` 0.154; 0.376 % against 0.037 % (a sample), ``tuning_linearity`` 0.94 % against 0.23 % in a sample, ``enable_settling`` 18.1; 114.2 us against 3.5 us, ``enable_settling_1khz`` 186; 621 us against 25 us. Away from a limit: ``tuning_high`` 0.34; 3.90 kHz against 0.41 kHz and ``supply_current`` 0.065; 1.18 uA against 0.068 uA, about one sigma
     - (1) tune and thd at the three corners with the rows' samples; (2) tune and thd at ``fs_hot_lh`` and ``ff_hot_lh``, the crossings nearest the ``thd``, ``dc_gain`` and ``tuning_high`` limits in the crossings study: ``thd`` 0.912 to 0.908 % and 0.797 to 0.793 %, ``tuning_high`` 11.01 to 11.24 and 12.14 to 12.39 kHz; (3) settle and powerup at the three corners: at most 3.5 us to enable at 10 kHz and 2.7 us to power up
   * - lpf_biquad ``xc1_10``, the same in another unit
     - ``draw:lpf_biquad.xc1_10``; tolerated
     - as ``xc1_3``: the tune at ``tt`` gives ``tuning_high`` 17.958 against 17.955 kHz and ``tuning_linearity_corners`` 2.595 against 2.588 %, since the schematic holds no position
     - as ``xc1_3``
     - (1) to (3) as ``xc1_3``, whose netlists differ from these only in which of the 24 parallel units carries the fault
   * - gm_ota ``xmip_0``, the enable inverter's PMOS at W 0.42 um
     - ``draw:gm_ota.xmip_0``; tolerated
     - ``disable_time`` 0.5178 to 0.5192 us at ``ss_cold`` (5); every other row within 0.25 us, or 0.2 % on the tune rows, and ``off_current`` within 0.5 pA
     - ``disable_time`` 0.0070; 0.087 us against 0.0022 us (a sample). ``enable_settling`` 18.1; 114.2 us against 0.25 us. ``off_current`` 0.39 pA; 4.79 nA against 0.10 pA at the corners and 0.50 pA in a sample
     - (1) settle with the 10 samples at ``tt``, whose disable edge this inverter drives through MEOUT: at most 0.0022 us; (2) powerup at the three corners: at most 0.04 us; (3) settle at ``fs_cold`` and ``ss_cold_hl`` (1.33 V, -40 C, the slow PMOS): 0.4368 to 0.4370 and 0.4295 to 0.4309 us to disable
   * - lpf_bias ``xmip_0``, the enable inverter's PMOS at W 0.42 um
     - ``draw:lpf_bias.xmip_0``; tolerated
     - every row within 0.12 us, or 0.4 % on the tune rows: ``disable_time`` 0.5178 us either way at ``ss_cold`` (5), ``enable_settling`` 247.68 to 247.65 us at ``ff_hot`` (500)
     - ``disable_time`` 0.0070; 0.087 us against 0.0001 us. ``enable_settling`` 18.1; 114.2 us against 0.11 us. Power-up rows 14.8 and 15.9; 48.3 and 68.1 us against 0.06 us
     - (1) settle with the 10 samples at ``tt``: at most 0.11 us; (2) powerup at the three corners: at most 0.06 us; (3) settle at ``fs_cold`` and ``ss_cold_hl``: 160.32 to 160.41 and 195.09 to 195.00 us to enable, within 0.0001 us to disable. This inverter opens MES and grounds ``vbn`` after ``en`` falls, and no bench measures how fast the supply current falls then

CC1 at half width takes the differential loop from 65.3 to 15.1 degrees of phase margin at the top of ``tt``, and no row of the sign-off sees that directly: ``vsd_overshoot``, the gm bench's measure of the loop, reads it as 15.7 % against its bound of 25, and in 30 samples it reaches 24.54 % at most. The row stands, with these figures, and no bound is moved to catch it. The check that would catch it is the one the design already holds to: the phase margins of the loop-gain analysis, run on the netlists that signoff judges rather than on the sizing.
