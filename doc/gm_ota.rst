gm_ota
======

``gm_ota`` is the triode-region transconductor of the biquad. A ``pfet_01v8_lvt`` pair M1/M2 in triode, with its n-wells tied to the common source ``s``, is held at a fixed V_SD = V_DS0 by a folded three-input amplifier (TIA) and the NMOS conveyors M3/M4, so its output current (I2 - I1)/N is proportional to V_DS0 = R_T I_T. I_T and the tail current are copies of the tuning current, so Gm and the cut-off follow ibias. The tuning current itself enters the stacked diodes of the bias cell ``lpf_bias``, which feeds both transconductors of the block through ``vbn`` and ``vbc``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - inp, inn
     - input
     - non-inverting and inverting inputs, gates of M2 and M1
   * - out
     - output
     - output current (I2 - I1) / N
   * - vbc
     - input
     - gate of the I_T cascode MNTK, the top of the bias cell's diode stack
   * - vbn
     - input
     - gate of every NMOS copy of ibias
   * - en
     - input
     - enable, high to run; low pulls the PMOS bias to vdd and the conveyor gates and ``out`` to vss, and opens the output fold
   * - vdd, vss
     - supply
     - 1.40 V nominal, ground and substrate

Devices
-------

Sizes are those of the committed sizing, ``designs/wurx_lpf.sizing.toml``, which ``boxtune size`` writes from ``designs/wurx_lpf.toml`` and the kit table.

.. list-table::
   :header-rows: 1

   * - group
     - devices
     - size
   * - triode pair
     - M1, M2
     - ``pfet_01v8_lvt`` W 1 L 9, two units each
   * - R_T
     - RT
     - ``res_high_po_0p35``, nine segments of L 259.12 um, 2.329 MOhm typical
   * - tail and PMOS bias
     - MP0, MPD, MNP
     - ``pfet_01v8_lvt`` W 6 L 8 (MP0 ten units: I_0 + I_T = 10 ibias; MPD four in series); MNP ``nfet_01v8_lvt`` W 8 L 4, four in series (0.25 ibias)
   * - I_T copy
     - MNT, MNTK
     - ``nfet_01v8_lvt`` W 8 L 4, MNTK on ``vbc``
   * - TIA inputs
     - MA, MB, MC
     - ``nfet_01v8_lvt`` W 9 L 8, two units each, MC four
   * - TIA loads
     - MSA, MSB, MSC, MPL, MNL
     - ``pfet_01v8_lvt`` W 18.8 L 12, two in series, 1.25 ibias each (MSC twice); MPL W 7.52 L 12, two in series, at 0.5 ibias from MNL (``nfet_01v8_lvt`` W 8 L 4, two in series)
   * - cascode bias
     - MNC, MCD
     - ``nfet_01v8_lvt`` W 8 L 4 and ``pfet_01v8_lvt`` W 0.42 L 8, four in series each, 0.25 ibias
   * - folding mirrors and cascodes
     - MDA, MDB, MNA, MNB, MKA, MKB, MKC1, MKC2
     - ``nfet_01v8`` W 2 L 8; ``pfet_01v8_lvt`` W 6 L 8 (MKC1 and MKC2 split the third branch)
   * - conveyors and 1/N copies
     - M3, M4, M5, M6, M5K
     - ``nfet_01v8`` W 3 L 4, N = 3; M5K ``nfet_01v8_lvt`` W 3 L 1 on ``vbc``
   * - output fold
     - M7, M8, M7K, M8K, MEF
     - ``pfet_01v8_lvt`` W 6 L 4, two units each, cascodes W 4 L 1; MEF ``nfet_01v8`` W 0.42 L 1 from M8K to ``out``, gated by ``en``
   * - compensation
     - CC1, CC2, CS
     - ``cap_mim_m3_1`` 23.5 um square (1.12 pF) from each conveyor gate to its drain; CS five ``nfet_01v8_lvt`` W 5 L 5 at ``s`` (1.05 pF)

The conveyors and their copies are regular-threshold devices, because the low-threshold nfet has an Early voltage of about 3.5 V at any length in weak inversion, which made the output conductance 5 to 8 % of Gm and the filter's DC gain error about 0.6 dB. The PMOS output mirror is cascoded for the same reason. Its devices stay low-threshold, since the cascodes' gate ``vcp`` leaves no room for a regular-threshold device, and when hot they leak at V_SG = 0 into ``out``, which MEOUT holds at vss while ``en`` is low; the switch MEF opens that path (lpf_biquad, section Enable and power-up).

Compensation
------------

Both V_DS0 loops are compensated on their own. In the differential loop, CC1 and CC2 from each conveyor gate to its drain split the conveyor's pole from the TIA's. Above V_DS0 = n kT/q the conveyor's gain into the pair's drain conductance exceeds one and the loop crosses over at gm_in / C_c; its only further pole that scales with ibias is the folding mirror's, so ``boxtune size`` puts gm_in / C_c a factor of 1.65 below that pole at the most demanding corner and end of the range. The factor was 2.5 until the offset work, 1.8 until the supply work, 1.7 until the enable work and 1.6 until the pair was drawn at L 9 um for its noise (lpf_biquad, section Noise), which left 59.6 degrees at the top of ``tt`` with 1.6: the common-mode swing of the pair's drains must charge C_c through the TIA, which costs a V_SD error of f / (gm_in / 2 pi C_c) of that swing (section Offset and window), and a low crossover at the bottom of the range lifts the cut-off there and spreads the tuning law over the mismatch samples (section Supply current). With the tail ratio at 9 and the pair at L 8, factors of 1.3, 1.6, 1.7 and 1.8 gave 35.0, 61.6, 71.9 and 85.4 degrees at the top of ``tt``; with the pair at L 9, 1.6 and 1.65 give 59.6 and 65.3 degrees. The common-mode loop integrates at ``s`` and at the TIA output; CS at ``s`` gives its zero, at the pair's gate transconductance N Gm over C_s, 24 kHz at the 1 kHz point, which is 30 fc.

Loop gain, by Middlebrook's double injection at the conveyor gates on the schematic (run: ``boxtune loops designs/wurx_lpf.sizing.toml`` on the committed sizing):

.. list-table::
   :header-rows: 1

   * - corner
     - end
     - loop
     - crossover (kHz)
     - crossover / fc
     - phase margin (deg)
   * - tt
     - ibias,lo 3.045 nA
     - differential / common
     - 2.231 / 42.81
     - 4.93 / 94.5
     - 94.8 / 86.3
   * - tt
     - ibias,hi 117.8 nA
     - differential / common
     - 714.8 / 2908
     - 40.0 / 163
     - 65.3 / 93.6
   * - ss_cold
     - ibias,lo
     - differential / common
     - 3.52 / 49.39
     - 6.06 / 85.0
     - 95.4 / 85.1
   * - ss_cold
     - ibias,hi
     - differential / common
     - 995.3 / 3343
     - 47.9 / 161
     - 80.2 / 90.0
   * - ff_hot
     - ibias,lo
     - differential / common
     - 1.536 / 37.98
     - 3.95 / 97.7
     - 94.0 / 87.2
   * - ff_hot
     - ibias,hi
     - differential / common
     - 578.4 / 2474
     - 36.9 / 158
     - 58.1 / 99.2

Every point meets the plan's 45 degrees, and 60 at ``tt``, where the top of the range holds 65.3 degrees. At ibias,lo the differential crossover is only 3.9 to 6.1 fc (2.9 to 4.4 fc with the 1.49 pF of an earlier sizing), below the plan's 10 fc: there V_DS0 is about 7 mV, the conveyor's gain is about V_DS0 / (n kT/q), near 0.2, and the Miller capacitor acts as a plain load. The transconductance then carries a pole near the crossover, which lifted the filter's cut-off 14 to 25 % above the predicted pole at the bottom of the range with the earlier sizing (``doc/crossings.rst``), and the sizing's low-end margin is widened to 1.2 for it. At the top of the range the open loop holds a right-half-plane pole and its phase rises from zero; the margin is then the phase above 180 degrees at the crossover, and the gm bench's step confirms a stable closed loop.

Input window
------------

The figures of this section and of the sections Transconductance, Mismatch and Offset and window are runs of the sizing before the supply work (tail ratio 8, Miller ratio 1.8, project commit ff48724) and were not run again; the section Supply current gives the sign-off figures of the committed design.

``boxtune sweep designs/wurx_lpf.sizing.toml`` sweeps the input common mode over the sizing's 0.242 V plus and minus 100 mV with the output following the input, at the cold corners and at the two crossings that bound the window (run on the sizing of commit ff48724). V_DS0 moves by at most 0.19 % and the output current by at most 2.6 % of its branch current. The smallest V_SD of the tail M0 is 82.5 mV (``sf_cold_lh``, 10 kHz; 105 mV at the earlier 0.214 V), of the TIA loads 104 mV (``fs_cold``, 1 kHz; 194 mV before the fold cascodes grew to W 6 L 8), and the smallest V_DS of the TIA inputs, the TIA tail and the I_T cascode are 419, 191 and 217 mV. Both smallest figures lie near 4 kT/q at the cold corners, where a device in weak inversion starts to leave saturation; the section Offset and window gives the budget that sets the common mode.

Transconductance
----------------

The gm bench feeds the cell and ``lpf_bias`` from a PMOS mirror, holds ``out`` at the input common mode, measures Gm at 10 Hz at five tuning currents from ibias,lo to ibias,hi, and steps the input by 10 mV at both ends. Figures on the schematic of the sizing of commit ff48724 (run: ``signoff sim signoff/biquad.toml gm --corner NAME --schematic``):

.. list-table::
   :header-rows: 1

   * - corner
     - Gm (nS) at ibias,lo and ibias,hi
     - prediction error (%)
     - I_T / ibias
     - V_DS0 error (mV) at lo and hi
     - V_SD overshoot (%)
     - input offset at the typical 1 kHz current (mV)
   * - tt
     - 24.5, 973
     - -1.9 to +2.1
     - 0.9999 to 1.0002
     - -0.032, -0.024
     - 0 to 2.9
     - 1.39
   * - ss_cold
     - 33.0, 1217
     - +3.4 to +7.1
     - 0.9999 to 1.0001
     - -0.028, -0.024
     - 0 to 6.7
     - 2.64
   * - ff_hot
     - 19.0, 753
     - -2.2 to +2.3
     - 0.9991 to 1.0000
     - -0.066, -0.026
     - 0 to 0.3
     - 16.8

The V_DS0 error was -0.3 to -0.5 mV before the offset work, when the split cascodes MKC1/MKC2 (W 1 L 1) matched the fold cascodes MKA/MKB. When only the split cascodes grew to W 6 L 8, their larger V_SG at ``ff_hot`` raised ``xc`` by 0.1 V over ``xa`` and ``xb``, the loads of the third branch worked at another V_SD than the other two, and at ibias,lo V_SD fell 1.45 mV short of V_SR, so Gm read 33.6 % under the prediction on the extracted block. The fold cascodes now share the split cascodes' size, which brings the V_DS0 error to 0.07 mV or less at every corner.

The systematic input offset at ``ff_hot`` is the output fold's: at 85 C the diode M7 needs only about 0.1 V of V_SG, so the cascode M7K, whose gate ``vcp`` is common with the TIA's cascodes, leaves M7 about 90 mV of V_SD against 180 mV for M8, and M8 passes 7.7 % more than M7 (0.78 nA at the 1 kHz current, with M7K at W 1 L 1). M7K and M8K at W 4 L 1 bring it from 18.6 to 16.8 mV; it was 33.5 mV before the offset work. A lower ``vcp`` for the output fold alone would remove most of it and is left open.

**The Gm relation.** Until release 1 the relation took the pair's current at the drawn tail ratio, 9 ibias, and the output copies at their drawn 1/N, and ``gm_prediction`` read 11.0, 19.4 and 11.5 % at ibias,lo at ``tt``, ``ss_cold`` and ``ff_hot`` (sign-off run of the commit that draws the pair at L 9 um). An operating-point probe of the gm bench on the schematic at the same currents split the error in two:

* The pair carried 8.30, 7.35 and 9.10 times ibias, not 9. The stack MNP over ``vbp`` carried 0.278, 0.262 and 0.290 ibias, not 0.25, because its drain sits at vdd less the V_SG of MPD where the diode MND sits at its own V_GS; and MP0 carried 33.4, 31.9 and 34.7 times MPD, not 40, because the stacked diode MPD carries 16 to 25 % more than a quarter of one unit at the same V_SG. The upper units' body effect works the other way: one-cell runs with each unit's body on its own source need 6 mV less V_SG than the drawn stack (``tt``, 1 nA), so the excess is the unit's own, a W 6 L 8 device being weaker per square than the stack of four.
* The output copies M5 and M6 carried 0.88 to 0.97 times their conveyors M3 and M4, whose drains sit at the pair's drains, 0.4 to 0.9 V above the output's level where M6 and M5 (through M5K) sit.

The kit table now holds the three mirrors that set these figures, each as a one-cell sweep of a diode and its copy from one gate, the copy's drain at eleven voltages (``[[kit.copy]]`` of the design): MND into the stack MNP, the stack MPD into one unit of MP0, and a conveyor unit into its copy. ``relations.pair_current`` reads MNP at vdd less MPD's V_SG and MP0 at the pair's source vcm + V_SG, and ``relations.copy_gain`` reads the output copy at vcm against the conveyor at vcm + V_SG - V_DS0; ``relations.operating_point`` takes both once the design's level vcm is known, so ``boxtune size`` runs twice, the first pass at the drawn ratio giving vcm to the second. ``tests/test_mirrors.py`` holds each mirror, the pair's current and the copies' gain against one-cell runs at the three corners within 2, 3 and 1 %; they agree within 0.5 %. The devices are unchanged. The sizing moves: the 1 kHz point needs more tuning current than the old relation said, so ibias,lo rises from 3.04 to 3.84 nA and the range narrows from 38.7 to 30.4; the pair's V_DS0 at the 1 kHz point, which picks its length, is 17.4 mV at L 9 um, so the design's target is 17.4 mV; and the distortion margin above the output sink's edge is 31 mV in place of 23, which keeps the level at 0.236 V (with 23 mV the new relation put it at 0.232 V, and THD at ``fs_hot_lh``, 10 kHz read 1.009 % on the schematic).

On the schematic the gm bench now reads -0.9 to -4.0 % at ``tt``, -2.5 to -4.6 % at ``ss_cold`` and -1.6 to +3.9 % at ``ff_hot`` (run: ``signoff sim signoff/biquad.toml gm --schematic`` on the commit that adds the mirrors), and the gm bench at every crossing (run: ``boxtune crossings`` with the gm bench on the schematic, same commit) reads -5.1 to +4.0 % except at the three ``fs_hot`` crossings, where ibias,lo reads +10.5 to +11.4 % (3.1 CPU minutes for the 20 runs): there the pair's current and gm agree with the relation within 1 %, the conveyor copies within 1 %, and the shortfall of 9 % lies in the output fold and the V_DS0 loop at 85 C and 4 nA, which the relation does not hold. On the extracted block of the merged design (TIA loads at L 12 um, switch MEF) the sign-off run reads -0.6 to -3.8 % at ``tt``, -2.2 to -4.5 % at ``ss_cold`` and -1.4 to +4.0 % at ``ff_hot`` (run: ``signoff run signoff/biquad.toml`` on the commit that merges the gm_ota area work), and ten mismatch samples at ``tt`` spread it from -14.2 to +8.5 %, sigma 4.8 % (run: ``signoff sim signoff/biquad.toml gm --corner tt --samples 10``, same work tree): the relation holds no mismatch, and the mirrors' own mismatch moves the pair's current.

Mismatch
--------

Ten mismatch samples at ``tt`` on the extracted cell (run: ``signoff sim signoff/biquad.toml gm --corner tt --samples 10``, sizing of commit ff48724) give a V_DS0 error from -0.76 to +1.89 mV with a spread (sigma) of 0.79 mV at ibias,lo, and -0.76 to +1.77 mV, sigma 0.73 mV, at ibias,hi. Gm at ibias,lo runs from 22.9 to 29.8 nS, and I_T / ibias from 0.923 to 1.067, since the diode of ``lpf_bias`` and MNT lie in different cells. The sizing's budget of the TIA's common-mode offset is 0.601 mV for one sigma (inputs 0.455, loads 0.310, folding mirrors 0.240 mV), at the plan's aim of 0.6 mV. At 1 kHz, where V_DS0 is 13.9 mV, one sigma of offset moves Gm by about 4 %.

Offset and window
-----------------

The filter sees the differential error V_SD(M1) - V_SD(M2) of each transconductor as an input offset of (V_ov - V_DS0) / V_DS0 times itself, and a current error at the output fold or the 1/N copies as that current over Gm. ``n1`` sits at vin + Vos1 - Vos2, so the input window of the transconductors must hold the swing of ``n1`` and the offset of two of them.

**Measure.** The gm bench prints V_SD(M1) - V_SD(M2) at both ends of the range (``vds0_diff_lo_mv``, ``vds0_diff_hi_mv``) and the input-referred offset ``offset_1khz_mv``: the DC output current with the output held at the common mode, over Gm at 10 Hz, at the typical corner's 1 kHz current. Per sample at ``tt`` on the extracted cell, before the work (the sizing of the previous release, rendered with this bench) and after it (sizing of commit ff48724); runs: ``signoff sim signoff/biquad.toml gm --corner tt --samples 10``:

.. list-table::
   :header-rows: 1

   * - sample
     - before: V_SD(M1) - V_SD(M2) at lo / hi (mV)
     - before: input offset (mV)
     - after: V_SD(M1) - V_SD(M2) at lo / hi (mV)
     - after: input offset (mV)
   * - 1
     - 1.08 / 1.03
     - 48.6
     - 0.34 / 0.26
     - -15.0
   * - 2
     - 1.44 / 1.35
     - 58.8
     - -0.83 / -0.45
     - -19.2
   * - 3
     - 4.38 / 4.19
     - 144.5
     - 0.04 / -0.16
     - -4.0
   * - 4
     - 0.08 / 0.02
     - 33.9
     - -0.98 / -1.00
     - -15.8
   * - 5
     - 7.02 / 6.33
     - 167.3
     - -0.61 / -0.51
     - 0.7
   * - 6
     - 6.39 / 5.88
     - 100.1
     - -0.33 / -0.28
     - 15.0
   * - 7
     - 1.13 / 0.89
     - -5.7
     - -3.05 / -2.69
     - -39.2
   * - 8
     - -0.75 / -0.60
     - -20.3
     - -0.67 / -0.68
     - 2.0
   * - 9
     - -0.85 / -0.81
     - 27.2
     - 1.18 / 1.22
     - 30.8
   * - 10
     - 5.50 / 5.46
     - 120.9
     - -1.67 / -1.34
     - -13.0
   * - nominal
     - 0 / 0
     - 18.7
     - 0 / 0
     - 1.4
   * - sigma
     - 2.99 / 2.80
     - 63.3
     - 1.15 / 1.03
     - 19.5

The systematic offset of 18.7 mV came from M5, whose drain sat at the fold's diode, about 1.0 V, while M6's sits at the output; the cascode M5K on ``vbc`` now holds M5's drain near the output's level.

**Contributors.** ``boxtune offset designs/wurx_lpf.sizing.toml`` moves the gates of one device group at a time by 1 mV through a 0 V source in series, on the schematic at ``tt``, and weights each sensitivity by the group's Pelgrom sigma, A_VT / sqrt(W L units stack), with A_VT from the kit's ``sw_mm_vth0`` (5.456 mV um for ``nfet_01v8_lvt``, 10.89 for ``pfet_01v8_lvt``, 3.356 for ``nfet_01v8``, 5.856 for ``pfet_01v8``). ``boxtune size`` computes the same terms from its relations (``[mismatch.tt_1khz]`` of the sizing). At the 1 kHz current of ``tt``, one side of each pair of groups:

.. list-table::
   :header-rows: 1

   * - devices
     - size (um)
     - sigma V_T (mV)
     - input offset, sensitivity run (mV)
     - input offset, sizing (mV)
     - V_SD(M1) - V_SD(M2), sensitivity run (mV)
   * - output fold M7, M8
     - ``pfet_01v8_lvt`` W 6 L 4 x2
     - 1.57
     - 6.43, 6.13
     - 6.22
     - 0
   * - TIA inputs MA, MB
     - ``nfet_01v8_lvt`` W 9 L 8 x2
     - 0.455
     - 5.75, 5.69
     - 5.90
     - 0.452
   * - split cascodes MKC1, MKC2
     - ``pfet_01v8_lvt`` W 6 L 8
     - 1.57
     - 4.87, 5.06
     - 3.66
     - 0.378
   * - 1/N copies M5, M6
     - ``nfet_01v8`` W 3 L 4
     - 0.969
     - 4.63, 4.50
     - 4.38
     - 0
   * - TIA loads MSA, MSB
     - ``pfet_01v8_lvt`` W 18.8 L 20, two in series
     - 0.397
     - 3.98, 3.93
     - 4.03
     - 0.311
   * - fold mirrors MDA, MNA, MDB, MNB
     - ``nfet_01v8`` W 2 L 8
     - 0.839
     - 2.98 to 3.10
     - 2.20
     - 0.23
   * - triode pair M1, M2
     - ``pfet_01v8_lvt`` W 1 L 8 x2
     - 2.72
     - 2.40, 2.72
     - 2.72
     - 0.001
   * - conveyors M3, M4
     - ``nfet_01v8`` W 3 L 4 x3
     - 0.559
     - 2.53, 2.59
     - 2.53
     - 0.001
   * - all other groups
     - cascodes, bias, switches
     - 
     - 0.61 or less each
     - not modelled
     - 0.02 or less
   * - total, one transconductor
     - 
     - 
     - 18.21
     - 17.07
     - 1.05 (sizing 0.94)

Before the work the same sensitivity run gave 66 mV for one sigma at ``tt``, 7.5 nA, and 4.0 mV of V_SD(M1) - V_SD(M2): the split cascodes (then W 1 L 1), which share their source ``xc`` and divide its current like a differential pair, gave about 40 mV each, the output fold (W 1 L 4) about 20 mV each, and the TIA inputs 6.4 mV each. The sizing's model is 6 % under the sensitivity run in total; its fold and split terms are 25 to 30 % low because it takes the loads' current as 1.25 ibias, where the operating point of the schematic at ``tt``, 7.5 nA, gave about 1.41 ibias in the load MSA. The offset run takes Gm from its 1 mV input step, 56.8 nS, where the gm bench reads 53.4 nS at 10 Hz; that 6 % difference is not explained yet. The test ``test_mismatch_contributors_by_hand`` checks the relation against a hand calculation at one point, and the gm bench's samples give 19.5 mV for the spread of the input offset against the 18.2 mV of the sensitivity run.

**Budget.** ``boxtune size`` asks at every corner and crossing, at the 1 and 10 kHz points, that the window hold the swing of ``n1`` (half of 200 mV peak-to-peak times the common-mode gain) and 3 sqrt(2) sigma of one transconductor's input offset on each side of the input common mode. The upper edge is the relations' own (pair in triode, TIA inputs, tail). The lower edge is the output sink's V_DS,sat plus ``sink_thd_margin_mv``, which the thd bench sets: at ``ff_hot``, 10 kHz, with the input common mode moved by -10, 0 and +10 mV on the schematic, THD reads 1.14, 0.875 and 0.677 % with the bottom of ``n1`` 17.3, 27.0 and 36.6 mV above the sink's edge, so 1 % lies 22.5 mV above it and the margin is 23 mV. The input common mode is the centre of the room that the worst lower and upper edges leave, 0.242 V (0.231 V with a 1 mV margin, 0.214 V before the work).

The window does not hold the budget. Room on each side, in mV, by the sizing of commit ff48724 (negative is short):

.. list-table::
   :header-rows: 1

   * - corner or crossing
     - 1 kHz: window (V), lower / upper room
     - 10 kHz: window (V), lower / upper room
   * - tt
     - 0.106 to 0.657, -35.4 / 243.2
     - 0.113 to 0.568, -14.0 / 183.7
   * - ss_cold
     - 0.089 to 0.450, -4.6 / 49.8
     - 0.097 to 0.382, 8.9 / 3.7
   * - ff_hot
     - 0.121 to 0.833, -66.6 / 403.8
     - 0.129 to 0.735, -36.0 / 343.3
   * - ff_hot_lowv
     - 0.121 to 0.693, -66.6 / 263.8
     - 0.129 to 0.595, -36.0 / 203.3
   * - sf_cold
     - 0.088 to 0.395, -11.9 / -12.9
     - 0.096 to 0.339, 9.7 / -38.9
   * - sf_hot
     - 0.121 to 0.535, -48.9 / 123.4
     - 0.128 to 0.438, -27.6 / 54.7
   * - fs_cold
     - 0.089 to 0.634, -19.2 / 220.2
     - 0.097 to 0.561, -0.4 / 173.7
   * - fs_hot
     - 0.122 to 0.754, -54.3 / 337.4
     - 0.130 to 0.630, -36.2 / 239.9
   * - ss_cold_hl
     - 0.088 to 0.452, -13.5 / 43.0
     - 0.096 to 0.398, 9.2 / 19.4
   * - ss_cold_lh
     - 0.089 to 0.410, -19.8 / -4.8
     - 0.098 to 0.348, 2.3 / -35.6
   * - ff_hot_hl
     - 0.121 to 0.758, -47.9 / 347.4
     - 0.128 to 0.655, -28.0 / 270.4
   * - ff_hot_lh
     - 0.122 to 0.689, -55.6 / 271.2
     - 0.130 to 0.566, -36.2 / 175.9
   * - sf_cold_hl
     - 0.088 to 0.411, -10.2 / 5.1
     - 0.095 to 0.360, 12.3 / -16.9
   * - sf_cold_lh
     - 0.089 to 0.372, -15.7 / -38.5
     - 0.097 to 0.314, 6.2 / -66.3
   * - sf_hot_hl
     - 0.121 to 0.560, -46.2 / 150.5
     - 0.127 to 0.471, -24.0 / 90.5
   * - sf_hot_lh
     - 0.122 to 0.501, -53.7 / 84.7
     - 0.130 to 0.394, -32.4 / 7.0
   * - fs_cold_hl
     - 0.089 to 0.656, -16.4 / 244.4
     - 0.096 to 0.589, 3.1 / 204.2
   * - fs_cold_lh
     - 0.090 to 0.605, -24.4 / 186.4
     - 0.099 to 0.526, -5.2 / 135.2
   * - fs_hot_hl
     - 0.121 to 0.787, -51.1 / 373.5
     - 0.134 to 0.674, -32.5 / 286.4
   * - fs_hot_lh
     - 0.122 to 0.710, -60.2 / 288.0
     - 0.131 to 0.576, -40.8 / 182.4

The window's lower edge here includes the 23 mV margin. The hot corners and crossings miss at the bottom (worst ``ff_hot``, 1 kHz, -66.6 mV), the cold crossings with ``sf`` devices at the top (worst ``sf_cold_lh``, 10 kHz, -66.3 mV). Even the narrowest window, 0.097 to 0.314 V at ``sf_cold_lh``, 10 kHz, against the 343 mV that the swing and six sigma of two transconductors need, would need one sigma of offset under 2.3 mV. The sizing records four attempts in ``[transconductor.window_budget]`` of the design, and ``boxtune size`` prints the miss and writes ``window_met = false`` with the worst room:

1. Built, then replaced by 4: split cascodes W 6 L 8 (were W 1 L 1), fold mirrors regular-Vt, output fold W 6 L 4 x2 (was W 1 L 4), M5K, conveyors W 6 L 6, Miller ratio 2.5 (1.69 pF). Sigma 16.05 mV at ``tt``, 1 kHz; worst room -50.7 mV with a 1 mV margin. On the schematic THD at the 1 kHz point rose to 1.01 % at ``tt`` and 1.51 % at ``ss_cold``, the noise at the 1 kHz point to 711 uVrms at ``tt``, and Gm at ibias,lo at ``ff_hot`` fell 33 % under the prediction.
2. Sized only, from attempt 1 with W 20 L 8 split cascodes: overdrive target 0.14 V. The top at ``sf_cold_lh`` rises 40 mV, but the TIA inputs' bound at ``fs_hot_hl``, 10 kHz rises to 194 mV; worst room -43 mV.
3. Sized only, from the same sizes: overdrive target 0.15 V, TIA inputs four units, fold mirrors W 4, tail MP0 W 12: worst room -34.7 mV (``ff_hot``, 1 kHz) and -35.0 mV (``sf_cold_lh``, 10 kHz). The optimum over area gave 7.3 mV for one sigma at ``tt`` with 4,000 um2 more in each transconductor, still short at both edges.
4. Built, the committed design: attempt 1 with conveyors W 3 L 4, Miller ratio 1.8 (1.22 pF), fold cascodes W 6 L 8 like the split cascodes, M5K low-Vt, output cascodes W 4 L 1 and the measured 23 mV margin. Sigma 17.07 mV; worst room -66.6 mV, since the margin is now measured.

**Distortion.** Attempt 1 showed why the 1 kHz point distorts: a probe of the ``ss_cold`` thd deck found V_SD of both pairs moving in common by 1.23 mV at the signal frequency, 90 degrees ahead of the input, about 13 % of V_DS0. The drains follow the input's common-mode swing of about 94 mV, and that swing must charge CC1 and CC2 through the TIA, which leaves a V_SD error of f / (gm_in / 2 pi C_c) of the swing. The product of that error and the pair's differential input gives second harmonic. Halving C_c in the same deck halved the V_SD ripple and took THD from 1.53 to 0.51 %; removing CS changed nothing. C_c is bounded by the differential loop's margin at ibias,hi, whose margin there depends strongly on the conveyor's gate capacitance and little on the folding mirror's area; conveyors of W 3 L 4 in place of W 6 L 6 let the Miller ratio fall from 2.5 to 1.8 with 60 degrees at ``tt``. With the conveyors at W 3 L 4, ratios of 1.6, 1.8 and 2.0 gave 58.5, 71.0 and 80.6 degrees at the top of ``tt``, and with W 2 L 4 ratio 1.6 gave 62 degrees but a larger offset (17.75 mV) and 1.02 % at ``ff_hot`` on the schematic.

THD on the extracted block, run: ``signoff run signoff/biquad.toml``, sizing of commit ff48724; before, from the run that added the thd bench:

.. list-table::
   :header-rows: 1

   * - corner
     - before: 1 kHz / 10 kHz (%)
     - after: 1 kHz / 10 kHz (%)
     - after: lowest vout / n1 at 1 kHz, 10 kHz (mV)
   * - tt
     - 0.520 / 0.688
     - 0.429 / 0.306
     - 147.3 / 141.0, 148.6 / 141.8
   * - ss_cold
     - 0.984 / 0.233
     - 0.731 / 0.105
     - 147.3 / 140.8, 148.0 / 141.5
   * - ff_hot
     - 0.438 / 1.389
     - 0.257 / 0.646
     - 162.9 / 142.3, 152.5 / 142.3

**Samples of the block.** Ten mismatch samples at ``tt`` on the extracted block, same run, against the pending list before the work: the linearity of the tuning law 2.27 to 8.66 % (before up to 30.6 %, three over 10 %); the 10 Hz gain at every tuning point -0.389 dB at worst (before -4.23 dB); the output offset -28.3 to +35.9 mV (before -136 mV); THD 0.19 to 0.71 % (before up to 35.4 %, eight samples over 1 %). All four rows now hold.

**Cost.** Supply current at the 10 kHz point on the extracted block: 3.49 uA at ``tt``, 2.66 uA at ``ss_cold``, 4.18 uA at ``ff_hot`` (3.41 and 4.10 uA before). Output noise at the 1 kHz point: 566 uVrms at ``tt``, 354 at ``ss_cold``, 830 at ``ff_hot`` (603, 380 and 903 before), since the smaller C_c also widens the differential loop. The cell grew from 11,803 to 13,784 um2 and misses the project's 12,000 um2 goal, which stands in the pending list; the block is 46,098 um2 against its 50,000 um2 row. The loops keep their margins (60.0 degrees at the top of ``tt``, no room left there), and ``gm_prediction`` holds within -1.9 to +7.3 % at the three corners on the extracted cell.

Supply current
--------------

The specification's row is 5 uA at every tuning point, tuning current included, and the plan budgets 4.75 uA at the crossing that needs the most tuning current for 10 kHz (review finding 17). Before this work the tune deck at ``fs_hot_lh`` (``fs``, 85 C, 1.33 V, resistors low and capacitors high) on the schematic drew 5.38 uA with fc at 10 kHz, 44 times its 121.6 nA.

**Where the current goes.** Each branch from vdd at ``fs_hot_lh``, fc at 10 kHz, from an operating point of the tune bench's circuit on the schematic (device currents printed by ngspice), in times ibias. Before: the sizing of the previous release at 121.95 nA; after: the committed sizing at 108.32 nA:

.. list-table::
   :header-rows: 1

   * - branch
     - what it carries
     - before (x ibias)
     - after (x ibias)
   * - MP0
     - the pair's tail and I_T, (tail ratio + 1) copies of MNP
     - 9.90
     - 11.17
   * - MSA, MSB, MSC
     - TIA loads, 1.25 ibias each (MSC twice) and the drain error of MNL
     - 5.44
     - 5.61
   * - M7, M8
     - output fold, 1/N of each half of the pair's current
     - 2.87
     - 3.27
   * - MPL
     - the loads' diode
     - 1.36
     - 0.56
   * - MPD
     - MP0's diode
     - 1.09
     - 0.29
   * - MCD
     - the diode of ``vcp``, the gate of every PMOS cascode
     - 1.05
     - 0.28
   * - one transconductor
     - 
     - 21.71
     - 21.18
   * - block
     - two transconductors and the tuning current
     - 44.4
     - 43.2

The copies of ibias that hold no cascode (MNP, MNL, MNC) run about 9 % over their ratio at 85 C, because their drains sit near vdd less a PMOS V_SG where their diode MND sits at its own V_GS; MP0 follows MNP's error. The bias cell ``lpf_bias`` draws no current of its own from vdd.

**Changes.**

* The three bias branches are fractions of ibias in the design, ``[transconductor.bias_branches]``: ``vbp`` 0.25 (MNP and MPD, four units in series each), ``vcp`` 0.25 (MNC and MCD, four units in series) and ``vbl`` 0.5 (MNL two units in series, MPL W 7.52 um against the loads' W 18.8 um, so the loads keep 1.25 ibias each). ``sizing.scaled`` draws a copy narrower only where both widths lie in the models' widest width bin (7 um and up), and otherwise as a stack of the unit.
* The tail ratio is 9 in place of 8. The sizing holds the overdrive at the top of the band, so R_T grows by 9/8 and ibias for a given Gm falls by 8/9, and every copy that does not feed the pair shrinks with it: the tuning range is now 3.07 to 117.2 nA (3.45 to 131.8 nA before).
* The Miller ratio is 1.7 in place of 1.8 (CC 1.15 pF, 1.22 before), since the TIA now runs at 8/9 of its former current per kHz; section Compensation gives the loops.

**Relation.** ``boxtune size`` computes the supply current at both band points of every corner and crossing (``sizing.supply_current``, ``idd_1khz_ua`` and ``idd_10khz_ua`` of each corner in the sizing, and ``[supply]`` with the worst point and its branches) and refuses a design above ``[supply] budget_ua`` unless three attempts are recorded. Each copy carries its ratio and, where no cascode holds it, a drain error 1 + (g_ds / I_D)(V_DS - V_GS) from the kit table, with V_DS at vdd less the V_SG of the PMOS diode above it. At ``fs_hot_lh``, 10 kHz the relation gives 44.2 times ibias against 43.2 from the circuit: MP0 11.42 (11.17), loads 5.61 (5.61), M7 and M8 3.47 (3.27), MPL 0.56, MPD 0.29 and MCD 0.27. At its own predicted 106.5 nA it gives 4.711 uA, under the 4.75 uA budget. The test ``test_supply_relation_against_the_tune_bench`` runs the tune deck at ``fs_hot_lh`` on the schematic and holds both the relation at the bench's own current and the sizing's figure within 5 % of the bench; ``test_supply_current_by_hand`` checks the relation against a hand calculation.

**Hot crossings.** Supply current with fc at 10 kHz, tune deck with untied passives (run: the tune deck of ``build/benches/tune.sp`` at each crossing through ``crossings.deck``, committed sizing); the extracted column uses the sign-off's extracted ``lpf_biquad``:

.. list-table::
   :header-rows: 1

   * - corner or crossing
     - schematic: uA at nA
     - extracted: uA at nA
     - before, schematic (uA)
   * - fs_hot_lh
     - 4.663 at 107.6 (the test case)
     - 4.923 at 113.5
     - 5.38
   * - ff_hot_lh
     - 4.215 at 97.8
     - 4.455 at 103.3
     - 4.90
   * - sf_hot_lh
     - 3.747 at 89.9
     - 3.960 at 95.1
     - 4.33
   * - fs_hot
     - 3.738 at 86.6
     - 3.979 at 92.0
     - 
   * - ff_hot
     - 3.315 at 76.8
     - 3.561 at 82.3 (the sign-off's figure)
     - 
   * - ff_hot_lowv
     - 3.297 at 77.1
     - 
     - 3.85
   * - fs_hot_hl
     - 3.028 at 70.5
     - 
     - 3.55
   * - sf_hot
     - 2.964 at 71.6
     - 
     - 
   * - ff_hot_hl
     - 2.721 at 63.9
     - 
     - 3.20
   * - sf_hot_hl
     - 2.383 at 57.9
     - 
     - 

Every hot crossing holds the 5 uA row on both netlists. The extracted block needs 5 to 7 % more tuning current for 10 kHz, for the wiring's capacitance at the filter nodes, which the relation does not count; at ``fs_hot_lh`` it draws 4.923 uA, within the row by 1.5 % but over the plan's 4.75 uA budget, which the sizing meets only on its own capacitors.

**Attempts.** Each run at ``fs_hot_lh``, 10 kHz, the tune deck on the schematic:

1. The bias branches at a fraction of ibias by narrower devices (MPD W 3 under MP0's W 6 units, MNP W 4, MNL W 5, MPL W 9.4), tail ratio 8: the narrower devices lie in other width bins of the models, MP0 ran at 7.0 times ibias in place of 9, and the top of the range reached only 9.43 kHz at ibias,hi.
2. The branches as stacks of the unit (``vbp`` 0.5, ``vcp`` 0.25, ``vbl`` 0.5), tail ratio 8: 4.954 uA at 120.7 nA; with a cascode on MNP, 4.884 uA at 123.0 nA, since a smaller tail needs more ibias at the top of the band.
3. Tail ratio 9 with ``vbp`` 1 (MNP and MPD one unit each): 4.820 uA at 107.9 nA (relation 4.893 uA, over the budget), with ``gm_prediction`` at ss_cold 7.1 % on the schematic. But ten mismatch samples (run: ``signoff sim signoff/biquad.toml tune --corner tt --samples 40``, extracted) put 6 of 40 samples over the 10 % linearity row with the Miller ratio 1.7, and 5 of 40 with 1.6, with the nominal law at 5.3 to 5.8 %.
4. The committed design, ``vbp`` 0.25: 4.663 uA at 107.6 nA. The stacked diode MPD carries its ratio only within the body effect of its upper units, so at low currents MP0 runs under its ratio (15.7 times MPD in place of 18 at ``ss_cold``, ibias,lo, with ``vbp`` 0.5). That lowers Gm at the bottom of the band, where the differential loop lifts the cut-off, and flattens the law (2.9 % nominal at ``tt``); it also moves Gm away from the sizing's prediction, which takes the tail at its ratio: ``gm_prediction`` reaches 19.7 % at ``ss_cold``, ibias,lo, on the extracted cell, against its 20 % limit (7.1 % before).

**Scores over 40 mismatch samples** at ``tt`` on the extracted block, the tune bench (run: ``signoff sim signoff/biquad.toml tune --corner tt --samples 40``; samples 1 to 10 are the sign-off's). A score, not a gate:

.. list-table::
   :header-rows: 1

   * - design
     - linearity, worst (%), samples over 10 %
     - output offset, range (mV), samples outside 40 mV
   * - previous release (tail ratio 8, Miller ratio 1.8)
     - 9.88, 0
     - -66.7 to +35.9, 4
   * - attempt 4 with the Miller ratio 1.8
     - 14.16, 3
     - -30.3 to +32.2, 0
   * - attempt 4 with the Miller ratio 1.6
     - 5.88, 0
     - -43.4 to +33.9, 1
   * - attempt 4 with ``vbp`` 0.5 and the Miller ratio 1.7
     - 9.46, 0
     - -32.6 to +48.8, 2
   * - attempt 4 with the Miller ratio 1.7, before the switch MES
     - 9.44, 0
     - -25.0 to +37.2, 0
   * - with MES in ``lpf_bias`` and the Miller ratio 1.7
     - 10.34, 1 (spread 2.07)
     - -17.2 to +29.4, 0
   * - committed: with MES and the Miller ratio 1.6
     - 6.08, 0 (spread 1.12)
     - -23.2 to +36.7, 0

The offset's spread at the 1 kHz point is 13 to 18 mV over 40 samples in every design, so about one sample in 40 lies past 40 mV. The design with the Miller ratio 1.7 was taken first, for its score before the switch: none of 40 over either row, and 11.9 degrees of margin at the top of ``tt``. The switch MES of the enable work (lpf_biquad, section Enable and power-up) sits in series with the diodes and moves no copy, but it changes the order of the extracted block and with it every sample's draw; with the same ratio one sample of 40 then lay at 10.34 % on the linearity row, and the spread (sigma, printed by signoff) of the law over the 40 samples was 2.07 %. With the ratio 1.6 that spread is 1.12 %, the worst sample 6.08 %, and the output offset keeps its spread (sigma 10.5 against 10.2 mV), so the committed ratio is 1.6. Its cost is the loops' margin at the top of ``tt``, 61.6 degrees against the plan's 60 (section Compensation).

**Sign-off figures** of the design with the pair at L 8 on the extracted block (run: ``signoff run signoff/biquad.toml``, signoff as installed, the commit that adds the switch MES and the Miller ratio 1.6): supply current at the 10 kHz point 2.95 uA at ``tt``, 2.26 uA at ``ss_cold``, 3.56 uA at ``ff_hot``; THD at 1 / 10 kHz 0.308 / 0.284 % at ``tt``, 0.468 / 0.103 % at ``ss_cold``, 0.198 / 0.618 % at ``ff_hot``; linearity 2.06 to 2.71 % at the corners and 1.57 to 5.08 % over the ten samples; the 10 Hz gain -0.336 dB at worst over the samples; output offset -23.2 to +36.7 mV; THD 0.53 % at worst over the samples; ``gm_prediction`` -2.2 to +19.8 %; output noise at the 1 kHz point 454, 271 and 686 uVrms. The cell is 14,284 um2 and the block 47,349 um2. With the Miller ratio 1.7 and before the switch (the commit that adds the supply work) the same run gave THD 0.352 / 0.281 % at ``tt``, 0.515 / 0.100 % at ``ss_cold`` and 0.220 / 0.615 % at ``ff_hot``, linearity 2.33 to 2.92 % at the corners and 1.91 to 9.42 % over the samples, ``gm_prediction`` up to 19.7 % and noise 458, 274 and 694 uVrms.

With the pair at L 9, R_T in nine segments and the Miller ratio 1.65 (lpf_biquad, section Noise), the same run on the commit that makes that change gave: supply current at the 10 kHz point 2.97, 2.29 and 3.58 uA; THD at worst 0.356, 0.385 and 0.745 % at ``tt``, ``ss_cold`` and ``ff_hot``; linearity 1.77 to 2.59 % at the corners and 1.98 to 9.17 % over the ten samples; output offset -36.2 to +12.6 mV; THD 0.60 % at worst over the samples; ``gm_prediction`` up to 19.4 %; output noise at the 1 kHz point 408, 247 and 613 uVrms. The cell is 14,714 um2 and the block 48,806 um2. The worst sample of the law lies far from the others: over 40 samples on the extracted block the law spreads by 1.28 % (sigma), the worst sample is 9.17 % and the next 5.12 % (run: ``signoff sim signoff/biquad.toml tune --corner tt --samples 40``). On the schematic, whose draws do not change with the layout, 40 samples give 1.73 to 5.26 % (sigma 1.0) against 1.49 to 7.54 % (sigma 1.37) for the pair at L 8 (the same run with ``--schematic`` on both sizings).

Layout
------

``boxtune layout`` draws the cell from the committed sizing as a block of 132.575 by 89.14 um (11,818 um2, within the project's goal of 12,000 um2; 145.115 by 101.395 um, 14,714 um2, with the loads at L 20 and every group in one row, 145.645 by 98.075 um with the pair at L 8 and R_T in eight segments, 142.24 by 96.905 um before the supply work). The project's test holds the cell within 1.5 times as wide as high, so that the block stacks the two transconductors beside a capacitor array of its height, and a single row of MP0 and MPD alone is 141.6 um long, which would leave the cell no more than 94 um high.

R_T is one serpentine at the bottom left with CC1 and CC2 side by side above it, where no met3 or met4 passes under the plates; the band above keeps 0.85 um from the snake's poly, so that the n tap of a p row clears the resistor implant (rpm.3, rpm.6 and nsd.5a). Beside it stand, from the bottom, the NMOS copies, the fold mirrors, the conveyors with their copies, CS and the triode pair. The next band holds MP0 and MPD as a two-row array beside the I_T copy with MNC and the NMOS switches. The top band holds the TIA loads as a two-row array and beside it the TIA inputs as a two-row array, the output fold with the PMOS switches, the fold and split cascodes, and MCD. The triode pair (M1 M2 M2 M1), the fold mirrors and M3 to M6 stand in common centroid in one row with a dummy at each end of their group. The arrays of MP0 with MPD and of the TIA inputs mirror their two rows and end each row in a dummy at both sides, so that every device of the group has its centroid at the array's centre in both directions. The TIA load rows end in a full dummy at one end and half of MPL at the other, so MSA, MSB and MSC all stand inside the array and share its centre. MPL, W 7.52 um, stands on the rail of the W 18.8 um loads, so its gates lie 5.64 um below their centre; a gradient there moves all three loads together, and the test of the array's centroid in both directions stands as a listed miss. Every port leaves on met3 at the right edge and is labelled there.

Of the 14,714 um2 of the cell with the loads at L 20, the TIA loads took 3,429 um2 of device rows (gate area 3,008 um2) and MPL beside them 856 um2, the dummies 1,559 um2, the TIA inputs 730 um2, the NMOS copies 736 um2, MP0 and MPD 910 um2 and R_T 1,905 um2, under which CC1 and CC2 need no area of their own; the rows and R_T summed to about 12,050 um2, so no floorplan of those sizes reached the goal. The loads at L 12 in place of L 20, still W 18.8 um so that MPL keeps its width bin, shorten the load array from 125.0 to 77.0 um, which leaves room beside it for the TIA inputs. Their gate area falls by 40 %, which the sizing's offset budget counts as 0.415 in place of 0.311 mV of the TIA's common-mode offset (0.661 mV in all) and 16.77 in place of 16.15 mV for one sigma of the input offset of one transconductor at ``tt``, 1 kHz. On the schematic (the sign-off benches with ``--schematic`` and the rows' samples) the change moved the output noise at the 1 kHz point from 441.8, 263.1 and 671.3 to 442.5, 263.3 and 672.3 uVrms at ``tt``, ``ss_cold`` and ``ff_hot``, ``gm_prediction`` from 19.14 to 19.17 %, and the loops' margin at the top of ``tt`` from 65.3 to 64.4 degrees. A tail MP0 of W 4.5 L 6 units, which fits one row, was tried first: it lifts I_0 at the same ibias by about 4 % against MPD, and with it the factor (V_ov - V_DS0) / V_DS0 on the TIA's noise, so the output noise at the 1 kHz point rose by 7.7 to 8.0 % at every corner (20 % with W 3 L 4 units at ``tt``), and MP0 keeps its W 6 L 8 units. On the extracted block (run: ``signoff run signoff/biquad.toml`` on the commit that draws the loads at L 12 um) every row holds: THD at worst 0.699 % at ``ff_hot`` (0.745 % before), ``gm_prediction`` up to 19.40 % (19.38 %), supply current at the 10 kHz point 3.58 uA at ``ff_hot``, the tuning law 1.82 to 4.33 % over the ten samples (up to 9.17 %), the output offset -30.1 to +35.8 mV over the samples (-36.2 to +12.6 mV, a new draw of the extracted netlist's order), output noise at the 1 kHz point 408.4, 247.5 and 613.7 uVrms (407.7, 247.2 and 612.5), and the block 40,709 um2.
