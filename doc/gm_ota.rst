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
     - ``nfet_01v8_lvt`` W 2 L 8; ``pfet_01v8_lvt`` W 1 L 1
   * - conveyors and 1/N copies
     - M3, M4, M5, M6
     - ``nfet_01v8`` W 3 L 6, N = 3
   * - output fold
     - M7, M8, M7K, M8K
     - ``pfet_01v8_lvt`` W 1 L 4, cascodes W 1 L 1
   * - compensation
     - CC1, CC2, CS
     - ``cap_mim_m3_1`` 27.1 um square (1.49 pF) from each conveyor gate to its drain; CS five ``nfet_01v8_lvt`` W 5 L 5 at ``s`` (1.05 pF)

The conveyors and their copies are regular-threshold devices, because the low-threshold nfet has an Early voltage of about 3.5 V at any length in weak inversion, which made the output conductance 5 to 8 % of Gm and the filter's DC gain error about 0.6 dB. The PMOS output mirror is cascoded for the same reason.

Compensation
------------

Both V_DS0 loops are compensated on their own. In the differential loop, CC1 and CC2 from each conveyor gate to its drain split the conveyor's pole from the TIA's. Above V_DS0 = n kT/q the conveyor's gain into the pair's drain conductance exceeds one and the loop crosses over at gm_in / C_c; its only further pole that scales with ibias is the folding mirror's, so ``boxtune size`` puts gm_in / C_c a factor of 2.5 below that pole at the most demanding corner and end of the range. The common-mode loop integrates at ``s`` and at the TIA output; CS at ``s`` gives its zero, at the pair's gate transconductance N Gm over C_s, 24 kHz at the 1 kHz point, which is 30 fc.

Loop gain, by Middlebrook's double injection at the conveyor gates on the schematic (run: ``boxtune loops designs/wurx_lpf.sizing.toml``):

.. list-table::
   :header-rows: 1

   * - corner
     - end
     - loop
     - crossover (kHz)
     - crossover / fc
     - phase margin (deg)
   * - tt
     - ibias,lo 3.45 nA
     - differential / common
     - 1.65 / 49.2
     - 3.6 / 107
     - 97.7 / 86.3
   * - tt
     - ibias,hi 131.8 nA
     - differential / common
     - 807 / 2021
     - 45 / 113
     - 65.9 / 86.0
   * - ss_cold
     - ibias,lo
     - differential / common
     - 2.57 / 57.4
     - 4.4 / 98
     - 97.8 / 85.5
   * - ss_cold
     - ibias,hi
     - differential / common
     - 843 / 2377
     - 40 / 112
     - 64.9 / 83.8
   * - ff_hot
     - ibias,lo
     - differential / common
     - 1.15 / 43.9
     - 2.9 / 111
     - 98.0 / 87.0
   * - ff_hot
     - ibias,hi
     - differential / common
     - 735 / 1620
     - 47 / 104
     - 68.6 / 88.4

Every point meets the plan's 45 degrees, and 60 at ``tt``. At ibias,lo the differential crossover is only 2.9 to 4.4 fc, below the plan's 10 fc: there V_DS0 is about 7 mV, the conveyor's gain is about V_DS0 / (n kT/q), near 0.2, and the Miller capacitor acts as a plain load. The transconductance then carries a pole near the crossover, which lifts the filter's cut-off 14 to 25 % above the predicted pole at the bottom of the range (``doc/crossings.rst``), and the sizing's low-end margin is widened to 1.2 for it. At the top of the range the open loop holds a right-half-plane pole and its phase rises from zero; the margin is then the phase above 180 degrees at the crossover, and the gm bench's step confirms a stable closed loop.

Input window
------------

``boxtune sweep designs/wurx_lpf.sizing.toml`` sweeps the input common mode over the sizing's 0.214 V plus and minus 100 mV with the output following the input, at the cold corners and at the two crossings that bound the window. V_DS0 moves by at most 0.41 % and the output current by at most 3.6 % of its branch current. The smallest V_SD of the tail M0 is 105 mV (``sf_cold_lh``, 10 kHz), of the TIA loads 194 mV, and the smallest V_DS of the TIA inputs, the TIA tail and the I_T cascode are 379, 169 and 190 mV.

Transconductance
----------------

The gm bench feeds the cell and ``lpf_bias`` from a PMOS mirror, holds ``out`` at the input common mode, measures Gm at 10 Hz at five tuning currents from ibias,lo to ibias,hi, and steps the input by 10 mV at both ends. Figures on the schematic (run: ``signoff sim signoff/biquad.toml gm --corner NAME --schematic``):

.. list-table::
   :header-rows: 1

   * - corner
     - Gm (nS) at ibias,lo and ibias,hi
     - prediction error (%)
     - I_T / ibias
     - V_DS0 error (mV) at lo and hi
     - V_SD overshoot (%)
   * - tt
     - 24.3, 995
     - -4.1 to +2.9
     - 0.9999 to 1.0002
     - -0.38, -0.36
     - 0 to 1.5
   * - ss_cold
     - 33.2, 1249
     - +0.7 to +6.3
     - 0.9999 to 1.0001
     - -0.32, -0.34
     - 0 to 5.6
   * - ff_hot
     - 19.0, 774
     - -6.3 to +2.2
     - 0.9991 to 1.0000
     - -0.46, -0.39
     - 0 to 0.001

The V_DS0 error is systematic: MNA works with its drain at the conveyor's gate voltage and MDA at its own, so the fold mirror passes a few percent more than the fold current. It takes 3 to 6 % from Gm at ibias,lo and 0.2 % at ibias,hi.

Mismatch
--------

Ten mismatch samples at ``tt`` (run: ``signoff sim signoff/biquad.toml gm --corner tt --schematic --samples 10``) give a V_DS0 error from -1.25 to +1.42 mV with a spread (sigma) of 0.84 mV at ibias,lo, and -1.19 to +1.24 mV, sigma 0.78 mV, at ibias,hi. Gm at ibias,lo runs from 20.3 to 30.2 nS, and I_T / ibias from 0.906 to 1.082, since the diode of ``lpf_bias`` and MNT lie in different cells. The sizing's budget of the TIA's common-mode offset is 0.705 mV for one sigma (inputs 0.455, loads 0.311, folding mirrors 0.440 mV), above the plan's aim of 0.6 mV; larger folding mirrors would lower the fold pole that sets the Miller capacitor. At 1 kHz, where V_DS0 is 13.9 mV, one sigma of offset moves Gm by about 6 %.

Layout
------

``boxtune layout`` draws the cell from the committed sizing as a block of 125.64 by 93.95 um (11,803 um2, against the project's goal of 12,000 um2). R_T is one serpentine at the bottom left with CC1 and CC2 side by side above it, where no met3 or met4 passes under the plates. Full-width device rows above hold the conveyors with the output fold and switches, the tail MP0 with MPD, the TIA inputs with the I_T copy, and the TIA loads as a two-row mirrored array. The triode pair (M1 M2 M2 M1), the TIA inputs, the fold mirrors, MP0/MPD and M3 to M6 stand in common centroid with a dummy at each end of their group. The TIA load rows end in a full dummy at one end and half of MPL at the other, so MSA, MSB and MSC all stand inside the array and share its centre; full dummies at both ends would take the cell to about 13,000 um2. Every port leaves on met3 at the right edge and is labelled there.
