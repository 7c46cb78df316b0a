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
     - enable, high to run; low pulls the PMOS bias to vdd and the conveyor gates and ``out`` to vss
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
     - ``pfet_01v8_lvt`` W 1 L 8, two units each
   * - R_T
     - RT
     - ``res_high_po_0p35``, eight segments of L 232.12 um, 1.855 MOhm typical
   * - tail and PMOS bias
     - MP0, MPD, MNP
     - ``pfet_01v8_lvt`` W 6 L 8 (MP0 nine units: I_0 + I_T = 9 ibias)
   * - I_T copy
     - MNT, MNTK
     - ``nfet_01v8_lvt`` W 8 L 4, MNTK on ``vbc``
   * - TIA inputs
     - MA, MB, MC
     - ``nfet_01v8_lvt`` W 9 L 8, two units each, MC four
   * - TIA loads
     - MSA, MSB, MSC, MPL
     - ``pfet_01v8_lvt`` W 18.8 L 20, two in series, 1.25 ibias each (MSC twice)
   * - folding mirrors and cascodes
     - MDA, MDB, MNA, MNB, MKA, MKB, MKC1, MKC2
     - ``nfet_01v8`` W 2 L 8; ``pfet_01v8_lvt`` W 6 L 8 (MKC1 and MKC2 split the third branch)
   * - conveyors and 1/N copies
     - M3, M4, M5, M6, M5K
     - ``nfet_01v8`` W 3 L 4, N = 3; M5K ``nfet_01v8_lvt`` W 3 L 1 on ``vbc``
   * - output fold
     - M7, M8, M7K, M8K
     - ``pfet_01v8_lvt`` W 6 L 4, two units each, cascodes W 4 L 1
   * - compensation
     - CC1, CC2, CS
     - ``cap_mim_m3_1`` 24.5 um square (1.22 pF) from each conveyor gate to its drain; CS five ``nfet_01v8_lvt`` W 5 L 5 at ``s`` (1.05 pF)

The conveyors and their copies are regular-threshold devices, because the low-threshold nfet has an Early voltage of about 3.5 V at any length in weak inversion, which made the output conductance 5 to 8 % of Gm and the filter's DC gain error about 0.6 dB. The PMOS output mirror is cascoded for the same reason.

Compensation
------------

Both V_DS0 loops are compensated on their own. In the differential loop, CC1 and CC2 from each conveyor gate to its drain split the conveyor's pole from the TIA's. Above V_DS0 = n kT/q the conveyor's gain into the pair's drain conductance exceeds one and the loop crosses over at gm_in / C_c; its only further pole that scales with ibias is the folding mirror's, so ``boxtune size`` puts gm_in / C_c a factor of 1.8 below that pole at the most demanding corner and end of the range. The factor was 2.5 until the offset work: the common-mode swing of the pair's drains must charge C_c through the TIA, which costs a V_SD error of f / (gm_in / 2 pi C_c) of that swing, and the factor now stands where the top of the range at ``tt`` keeps 60 degrees (section Offset and window). The common-mode loop integrates at ``s`` and at the TIA output; CS at ``s`` gives its zero, at the pair's gate transconductance N Gm over C_s, 24 kHz at the 1 kHz point, which is 30 fc.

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
     - ibias,lo 3.448 nA
     - differential / common
     - 2.085 / 54.07
     - 4.54 / 118
     - 94.8 / 87.6
   * - tt
     - ibias,hi 131.8 nA
     - differential / common
     - 672 / 2878
     - 37.5 / 160
     - 60.0 / 94.3
   * - ss_cold
     - ibias,lo
     - differential / common
     - 3.225 / 63.79
     - 5.48 / 108
     - 95.5 / 87.3
   * - ss_cold
     - ibias,hi
     - differential / common
     - 813.9 / 3264
     - 38.4 / 154
     - 69.2 / 89.6
   * - ff_hot
     - ibias,lo
     - differential / common
     - 1.458 / 47.9
     - 3.69 / 121
     - 94.0 / 88.1
   * - ff_hot
     - ibias,hi
     - differential / common
     - 564 / 2359
     - 36.1 / 151
     - 54.6 / 100.1

Every point meets the plan's 45 degrees, and 60 at ``tt``, where the top of the range holds 60.0 degrees and leaves no room for a smaller C_c. At ibias,lo the differential crossover is only 3.7 to 5.5 fc (2.9 to 4.4 fc with the 1.49 pF of the earlier sizing), below the plan's 10 fc: there V_DS0 is about 7 mV, the conveyor's gain is about V_DS0 / (n kT/q), near 0.2, and the Miller capacitor acts as a plain load. The transconductance then carries a pole near the crossover, which lifted the filter's cut-off 14 to 25 % above the predicted pole at the bottom of the range with the earlier sizing (``doc/crossings.rst``), and the sizing's low-end margin is widened to 1.2 for it. At the top of the range the open loop holds a right-half-plane pole and its phase rises from zero; the margin is then the phase above 180 degrees at the crossover, and the gm bench's step confirms a stable closed loop.

Input window
------------

``boxtune sweep designs/wurx_lpf.sizing.toml`` sweeps the input common mode over the sizing's 0.242 V plus and minus 100 mV with the output following the input, at the cold corners and at the two crossings that bound the window (run on the committed sizing). V_DS0 moves by at most 0.19 % and the output current by at most 2.6 % of its branch current. The smallest V_SD of the tail M0 is 82.5 mV (``sf_cold_lh``, 10 kHz; 105 mV at the earlier 0.214 V), of the TIA loads 104 mV (``fs_cold``, 1 kHz; 194 mV before the fold cascodes grew to W 6 L 8), and the smallest V_DS of the TIA inputs, the TIA tail and the I_T cascode are 419, 191 and 217 mV. Both smallest figures lie near 4 kT/q at the cold corners, where a device in weak inversion starts to leave saturation; the section Offset and window gives the budget that sets the common mode.

Transconductance
----------------

The gm bench feeds the cell and ``lpf_bias`` from a PMOS mirror, holds ``out`` at the input common mode, measures Gm at 10 Hz at five tuning currents from ibias,lo to ibias,hi, and steps the input by 10 mV at both ends. Figures on the schematic of the committed sizing (run: ``signoff sim signoff/biquad.toml gm --corner NAME --schematic``):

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

Mismatch
--------

Ten mismatch samples at ``tt`` on the extracted cell (run: ``signoff sim signoff/biquad.toml gm --corner tt --samples 10``, committed sizing) give a V_DS0 error from -0.76 to +1.89 mV with a spread (sigma) of 0.79 mV at ibias,lo, and -0.76 to +1.77 mV, sigma 0.73 mV, at ibias,hi. Gm at ibias,lo runs from 22.9 to 29.8 nS, and I_T / ibias from 0.923 to 1.067, since the diode of ``lpf_bias`` and MNT lie in different cells. The sizing's budget of the TIA's common-mode offset is 0.601 mV for one sigma (inputs 0.455, loads 0.310, folding mirrors 0.240 mV), at the plan's aim of 0.6 mV. At 1 kHz, where V_DS0 is 13.9 mV, one sigma of offset moves Gm by about 4 %.

Offset and window
-----------------

The filter sees the differential error V_SD(M1) - V_SD(M2) of each transconductor as an input offset of (V_ov - V_DS0) / V_DS0 times itself, and a current error at the output fold or the 1/N copies as that current over Gm. ``n1`` sits at vin + Vos1 - Vos2, so the input window of the transconductors must hold the swing of ``n1`` and the offset of two of them.

**Measure.** The gm bench prints V_SD(M1) - V_SD(M2) at both ends of the range (``vds0_diff_lo_mv``, ``vds0_diff_hi_mv``) and the input-referred offset ``offset_1khz_mv``: the DC output current with the output held at the common mode, over Gm at 10 Hz, at the typical corner's 1 kHz current. Per sample at ``tt`` on the extracted cell, before the work (the sizing of the previous release, rendered with this bench) and after it (committed sizing); runs: ``signoff sim signoff/biquad.toml gm --corner tt --samples 10``:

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

The window does not hold the budget. Room on each side, in mV, by the committed sizing (negative is short):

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

THD on the extracted block, run: ``signoff run signoff/biquad.toml``, committed sizing; before, from the run that added the thd bench:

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

Layout
------

``boxtune layout`` draws the cell from the committed sizing as a block of 142.24 by 96.905 um (13,784 um2, over the project's goal of 12,000 um2; section Offset and window). R_T is one serpentine at the bottom left with CC1 and CC2 side by side above it, where no met3 or met4 passes under the plates. Full-width device rows above hold the conveyors with the output fold and switches, the tail MP0 with MPD, the TIA inputs with the I_T copy, and the TIA loads as a two-row mirrored array. The triode pair (M1 M2 M2 M1), the TIA inputs, the fold mirrors, MP0/MPD and M3 to M6 stand in common centroid with a dummy at each end of their group. The TIA load rows end in a full dummy at one end and half of MPL at the other, so MSA, MSB and MSC all stand inside the array and share its centre; full dummies at both ends would take the cell to about 13,000 um2. Every port leaves on met3 at the right edge and is labelled there.
