lpf_biquad
==========

``lpf_biquad`` is the Gm-C low-pass biquad of the wake-up receiver's baseband. OTA1 takes ``vin`` and ``vout`` and drives ``n1``, which carries C1 to vss; OTA2 takes ``n1`` and ``vout`` and drives ``vout``, which carries C2 to vss. With equal transconductances and C1 = 2 C2 the response is Butterworth, the cut-off is Gm / (2 pi sqrt(C1 C2)), and both Gm follow the tuning current through the bias cell ``lpf_bias``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - vin
     - input
     - filter input, at the sizing's input common mode of 0.238 V; THD is met only near that level, and fails at ff_hot, 10 kHz, with vin at 0.211 V
   * - vout
     - output
     - filter output, at the DC level of ``vin``
   * - ibias
     - input
     - tuning current, sunk by the block from a source at vdd while ``en`` is high; open while ``en`` is low
   * - en
     - input
     - enable, 1.4 V logic, high to run
   * - vdd
     - supply
     - 1.40 V nominal
   * - vss
     - supply
     - ground and substrate

Bias and enable
---------------

``ibias`` flows through the PMOS switch MES into two stacked ``nfet_01v8_lvt`` diodes in ``lpf_bias``. The lower one, MND, sets ``vbn``, the gate of every NMOS copy of the tuning current in both transconductors (I_T, the PMOS bias branch whose diode sets I_0, the TIA tails and loads). The top of the stack is ``vbc``, the gate of the cascode MNTK of each I_T copy, so MNT works at the drain voltage of MND. MES is in series with the diodes' drain, so it carries the pin's current whatever its own drop and threshold, and moves no copy's ratio. The gm bench gives I_T / ibias of 0.9991 to 1.0002 on the schematic and 0.995 to 0.997 on the extracted netlist, whose R_T carries one end resistance where the schematic has eight.

.. list-table::
   :header-rows: 1

   * - en
     - ibias pin
     - vbn
     - PMOS bias (vbp, vbl)
     - conveyor gates
     - n1, vout
     - supply current
   * - high
     - into the diode stack
     - diode voltage
     - diode voltages
     - driven by the TIA
     - filter
     - about 43 ibias
   * - low
     - open (MES off); ``vbc`` to vss through MEN
     - vss (MEB)
     - vdd (MEP, MEPL)
     - vss (MEO1, MEO2)
     - vss (MEOUT), output fold open (MEF)
     - leakage

With ``en`` low MES opens the pin, so the source that drives it rises out of its compliance and carries no current, and both filter nodes start from vss when ``en`` rises. The supply current with ``en`` low (the stretch row ``off_current``) is what the settle bench draws from vdd with the block disabled and its PMOS source still on the pin: the block's leakage and the source's current into the open pin; the source's reference branch, on its own supply, is not counted.

Capacitors
----------

C1 and C2 are built from equal ``cap_mim_m3_1`` units of 15.7 um (0.502 pF at the typical corner): 24 units for C1 = 12 pF and 11 units for C2, which with the datasheet's 0.5 pF output load makes 6 pF. The 35 units stand in five lines of seven, point-symmetric about a C2 unit at the centre, so the centroids of C1 and C2 coincide, and every line ends in a dummy whose plates are both on vss. Bottom plates share a met3 sheet on vss, and the top plates reach ``n1`` and ``vout`` by met5 straps between the lines.

Layout
------

Cell sizes from the GDS that ``boxtune layout`` writes from the committed sizing (run: ``make layout`` on the commit that draws the TIA loads at L 12 um):

.. list-table::
   :header-rows: 1

   * - cell
     - width (um)
     - height (um)
     - area (um2)
   * - lpf_bias
     - 29.635
     - 9.50
     - 282
   * - gm_ota
     - 132.575
     - 89.14
     - 11,818
   * - lpf_biquad
     - 226.945
     - 179.38
     - 40,709

The two transconductors are stacked at the left in one orientation, a 6.5 um routing channel runs to their right, the capacitor array sits right of the channel and the bias cell above the array. The specification's area row allows 50,000 um2 and the project's goal for ``gm_ota`` 12,000 um2, and both hold (gm_ota, section Layout). DRC, LVS and extraction of all three cells pass in ``signoff run signoff/biquad.toml``.

Extraction adds about 20 fF per MIM unit, the overlap of met4 on met3 at every top plate, which puts C1 and C2 about 4 % high, and 61 fF from ``n1`` to ``vout`` through the fringe of the met5 straps, a feedthrough zero near 130 fc.

First look
----------

The look bench loads ``vout`` with 0.5 pF, feeds ``ibias`` from a PMOS mirror whose reference sits on its own supply, and measures the DC gain at 10 Hz and the -3 dB frequency at both ends of the datasheet's tuning range. Its operating point comes from a transient at full supply (ngspice's ``optran``), because gmin and source stepping end at ``ss_cold`` in a state with every conveyor off, which a start from ``en`` low does not reach. Figures on the extracted netlists (run: ``signoff sim signoff/biquad.toml look --corner NAME``):

.. list-table::
   :header-rows: 1

   * - corner
     - ibias (nA)
     - fc (kHz)
     - DC gain (dB)
     - output offset (mV)
     - supply current (uA)
   * - tt
     - 3.53 / 131.5
     - 0.524 / 16.88
     - -0.308 / -0.202
     - 21.5 / 8.1
     - 0.166 / 5.74
   * - ss_cold
     - 3.43 / 129.8
     - 0.635 / 18.86
     - -0.224 / -0.151
     - 11.0 / 4.2
     - 0.169 / 5.33
   * - ff_hot
     - 3.62 / 132.5
     - 0.456 / 14.86
     - -0.416 / -0.287
     - 42.4 / 14.1
     - 0.183 / 5.97

Each cell gives ibias,lo / ibias,hi. Both ends reach 1 and 10 kHz at every corner; the document Crossings gives the tune, thd and settle benches at every crossing, untied. The ibias column is the pin current, which the look bench's mirror sets 1.5 % below to 5 % above the sizing's ends. The supply column comes from the transient's operating point, whose source currents still carry capacitor currents of its last time step, 2 to 12 % of the supply at ibias,lo in checks made for the tune bench (``doc/design_review.rst``). The tune bench below sets the ends at the pin and takes the supply current from a DC solution. The DC gain error is set by the output conductance of OTA1 and the common-mode sensitivity of its output current, and is largest at ``ff_hot``.

Tuning
------

The tune bench gives the figures of the tuning rows: the cut-off at both ends of the datasheet's range, and from 1 to 10 kHz the linearity of the law, the DC gain at 10 Hz, the supply current, the output offset ``vout - vin`` and the depth of the stop-band notch. It loads ``vout`` with 0.5 pF and feeds ``ibias`` from a PMOS mirror, as the look bench does. The mirror's reference is ibias,lo exp(lx ln(ibias,hi / ibias,lo)), so one voltage source ``lx`` steers the tuning current in log.

.. list-table::
   :header-rows: 1

   * - step
     - method
   * - ends of the range
     - A DC sweep of ``lx`` from -0.15 to 1.1 maps the pin current, and ``meas`` finds where it equals ibias,lo and ibias,hi of the sizing, whatever the mirror's ratio. ``fc_lo_khz`` and ``fc_hi_khz`` are taken there.
   * - 1 and 10 kHz points
     - Regula falsi with Illinois steps in log fc against ``lx``, from the two ends of the range, at most 8 steps, stopping once within 0.05 %. A target that the range does not hold leaves its nearer end in its place.
   * - band
     - Seven more points evenly spaced in ``lx``, so nine in all.
   * - each point
     - ``.ac`` from 1 Hz to 10 MHz at 100 points a decade. fc is where the gain falls 3 dB below the gain at 10 Hz; the notch is the gain at 10 Hz less the lowest gain between fc and 9 MHz.
   * - DC figures
     - One DC sweep of ``lx`` over the nine points, each solution the start of the next, gives the pin current, the supply current and the offset.
   * - linearity
     - ``boxtune.post.tune`` prints 100 (r_max - r_min) / (r_max + r_min) of r = fc / ibias over the nine points, or 100 % when the band ends are not within 0.2 % of 1 and 10 kHz.

ngspice starts every operating point from its initial junction voltages and never from the previous solution. Newton does not converge from there, and gmin and source stepping end at ``ss_cold`` in the state with every conveyor off, so each ``.ac`` takes its operating point from a 5 ms transient at full supply with steps of 20 us (ngspice's ``optran``). At the three corners a 20 ms transient with 5 us steps gives fc, gain and offset within 0.3 % of it and costs five times as much. Only the DC sweep carries a solution from point to point. To check that it stays in the state of the cut-offs, the deck takes the 10 kHz point once more from its own transient, and the post script fails the run when its offset lies more than 1 mV from the sweep's. In the sign-off run below they agree within 3.4 uV in every run.

Figures on the extracted netlists (run: ``signoff run signoff/biquad.toml``, signoff 1.6c, the commit that added the tune bench):

.. list-table::
   :header-rows: 1

   * - corner
     - fc at ibias,lo / ibias,hi (kHz)
     - ibias for 1 / 10 kHz (nA)
     - linearity (%)
     - DC gain (dB)
     - supply current (uA)
     - offset (mV)
     - notch (dB)
   * - tt
     - 0.512 / 16.93
     - 7.05 / 77.1
     - 4.52
     - -0.281 to -0.210
     - 0.327 to 3.40
     - 10.0 to 18.9
     - 57.8 or more
   * - ss_cold
     - 0.637 / 19.07
     - 5.65 / 62.5
     - 5.00
     - -0.212 to -0.155
     - 0.245 to 2.60
     - 5.3 to 10.1
     - 59.5 or more
   * - ff_hot
     - 0.435 / 14.79
     - 8.14 / 89.2
     - 4.60
     - -0.364 to -0.289
     - 0.396 to 4.08
     - 16.5 to 33.0
     - 56.9 or more

Every row of the specification that the bench serves holds at the three corners. The block draws 44 to 46 times its tuning current at the 10 kHz point. The law rises about 9 % from the 10 kHz point down to the 1 kHz point, where the differential loop's crossover lies closest to fc.

With the ten mismatch samples of the sign-off at ``tt``, the differential V_DS0 offset of the design review's finding 14 shows up at the low end of the band, where it is largest against V_DS0:

.. list-table::
   :header-rows: 1

   * - sample
     - linearity (%)
     - ibias for 1 kHz (nA)
     - DC gain (dB)
     - offset (mV)
   * - 1
     - 2.18
     - 7.31
     - -0.289 to -0.229
     - 21.9 to 31.9
   * - 2
     - 8.39
     - 6.81
     - -0.401 to -0.260
     - 6.1 to 16.6
   * - 3
     - 0.90
     - 7.82
     - -0.439 to -0.228
     - 17.1 to 67.9
   * - 4
     - 2.04
     - 7.98
     - -0.543 to -0.246
     - 11.8 to 32.3
   * - 5
     - 3.23
     - 7.98
     - -0.405 to -0.240
     - 8.4 to 41.5
   * - 6
     - 4.24
     - 7.27
     - -4.231 to -0.403
     - -39.0 to -18.6
   * - 7
     - 17.19
     - 5.47
     - -0.222 to -0.183
     - 21.8 to 26.1
   * - 8
     - 30.60
     - 3.95
     - -0.200 to 0.115
     - -87.2 to 6.5
   * - 9
     - 8.13
     - 6.43
     - -0.222 to -0.202
     - -16.8 to 13.4
   * - 10
     - 28.13
     - 4.30
     - -0.222 to 0.192
     - -136.2 to -8.3

Three samples miss ``tuning_linearity``, two miss the project's DC gain bound of 0.5 dB and four its offset bound of 40 mV, each at the low end of the band. In samples 8 and 10 the cut-off is no longer a smooth function of the current below about 3 kHz, which is why the band search may take up to 8 steps. The repair of the offset is its own piece of work; until then these rows stand in ``signoff/pending`` with their figures.

The fault ``halved_triode_w`` halves W of M1 and M2 in a copy of the sizing and rebuilds the netlists and the layout. fc at ibias,hi then falls to 10.82 kHz at ``tt``, 12.29 kHz at ``ss_cold`` and 9.67 kHz at ``ff_hot``, so only ``ff_hot`` fails ``tuning_high``, by 0.33 kHz, as the design review expected.

Distortion
----------

The thd bench finds the 1 and 10 kHz points with the tune bench's search, which the same template code renders, and drives ``vin`` with a 200 mV peak-to-peak sine about the input common mode at 0.2 fc, 200 Hz and 2 kHz. The sine runs for 8 periods with a maximum time step of a 500th of the period. ``boxtune.post.thd`` takes the last two periods of ``vout``, resamples them onto the deck's own even grid and sums harmonics 2 to 10 from numpy's FFT. It also takes the two periods before them, and fails the run when the harmonics moved by more than a hundredth of the figure (at least 0.005 % of the fundamental), which would mean that the start transient has not died. On a synthetic record with 1 % of third and 0.5 % of second harmonic it gives 1.11803 %, and 1.118 % within 0.01 % when the time steps are uneven (``tests/test_post_thd.py``). A step of a 2000th of the period moved the THD by less than 0.001 % at ``ff_hot``. The deck also runs ngspice's ``fourier`` over the last period, and the post script fails the run when the two methods differ by more than 10 %; in the sign-off run below they agree within 0.002 % of the fundamental at every point. Beside each figure the bench prints the lowest points of ``vout`` and ``n1`` over the window.

Figures of the sizing before the offset work, on the extracted netlists (run: ``signoff run signoff/biquad.toml``, signoff 1.6c, the commit that added the thd bench). The committed sizing meets the row at every corner and in every sample; its figures stand in the page on gm_ota, section Offset and window:

.. list-table::
   :header-rows: 1

   * - corner
     - THD at 1 kHz (%)
     - lowest vout / n1 (mV)
     - THD at 10 kHz (%)
     - lowest vout / n1 (mV)
   * - tt
     - 0.520
     - 137.1 / 113.9
     - 0.688
     - 128.9 / 114.7
   * - ss_cold
     - 0.984
     - 126.6 / 112.8
     - 0.233
     - 122.4 / 113.8
   * - ff_hot
     - 0.438
     - 153.1 / 115.7
     - 1.389
     - 138.1 / 116.6

``ff_hot`` at 10 kHz misses the 1 % row, as the design review's finding 15 expected: the bottom of the ``n1`` swing comes within a few millivolts of the output sink's edge, and the second harmonic (1.27 %) dominates. ``ss_cold`` at 1 kHz meets it by 0.016 %.

In the ten mismatch samples at ``tt`` the offset of finding 14 moves ``n1`` and ``vout`` towards the edges of the window, and the project's row ``thd_samples`` is missed at the 1 kHz point in six samples and at the 10 kHz point in five:

.. list-table::
   :header-rows: 1

   * - sample
     - THD at 1 kHz (%)
     - lowest vout / n1 (mV)
     - THD at 10 kHz (%)
     - lowest vout / n1 (mV)
   * - 1
     - 0.530
     - 149.8 / 130.5
     - 0.804
     - 141.5 / 108.3
   * - 2
     - 0.856
     - 128.4 / 79.3
     - 1.413
     - 136.6 / 91.8
   * - 3
     - 0.674
     - 188.6 / 170.8
     - 0.632
     - 136.1 / 117.9
   * - 4
     - 2.639
     - 160.4 / 63.2
     - 1.093
     - 132.3 / 100.7
   * - 5
     - 0.819
     - 163.1 / 80.8
     - 1.147
     - 129.0 / 97.8
   * - 6
     - 22.61
     - 143.3 / 25.4
     - 4.827
     - 114.5 / 61.8
   * - 7
     - 1.175
     - 145.9 / 193.0
     - 0.500
     - 140.0 / 122.8
   * - 8
     - 7.118
     - 58.6 / 327.8
     - 0.641
     - 124.7 / 119.1
   * - 9
     - 1.275
     - 102.9 / 72.6
     - 0.697
     - 131.1 / 112.3
   * - 10
     - 35.43
     - 17.2 / 59.2
     - 1.266
     - 112.5 / 97.0

Noise
-----

The noise bench finds the 1 and 10 kHz points with the same search and runs ``.noise`` at ``vout`` against ``vin`` from 10 Hz to 10 fc, 20 points a decade, printing the integrated output noise ``out_uvrms``. The row ``output_noise`` is a stretch row of 150 uVrms, and no supply current is spent on it.

Only the devices that move the difference of the two drain currents of the pair reach the output. Every other device of ``gm_ota`` (the tail, the I_T copy and R_T, the third TIA branch, the bias copies and the cascodes in series with one branch) moves the common mode of the pair, which changes no output current at rest. The groups that count are these:

.. list-table::
   :header-rows: 1

   * - group
     - devices
     - path to the output
   * - pair
     - M1, M2
     - drain noise 4 kT I_D / V_DS0 through the conveyor and the 1/N copy
   * - TIA inputs
     - MA, MB
     - a differential V_SD, times (V_ov - V_DS0) / V_DS0 at the input
   * - TIA loads
     - MSA, MSB
     - as the inputs, over gm of MA
   * - TIA folds
     - MDA, MNA, MDB, MNB, MKC1, MKC2
     - as the inputs, over gm of MA
   * - conveyors
     - M3, M4
     - through the 1/N copy
   * - output copies
     - M5, M6, M7, M8
     - directly into the output

The figures below are each device's integrated contribution, added in quadrature over both transconductors, thermal and flicker apart (run: ``boxtune noise designs/wurx_lpf.sizing.toml`` on the schematic, on the commit that adds the noise model for L 8 and on the commit that draws the pair at L 9 um). Each cell gives thermal / flicker noise in uVrms; the last row gives the bench's total with its thermal and flicker parts.

``tt``:

.. list-table::
   :header-rows: 1

   * - group
     - 1 kHz, L 8
     - 1 kHz, L 9
     - 10 kHz, L 8
     - 10 kHz, L 9
   * - pair
     - 84.4 / 6.2
     - 78.9 / 5.8
     - 29.2 / 7.8
     - 27.9 / 7.4
   * - TIA inputs
     - 300.6 / 23.8
     - 261.6 / 20.9
     - 20.4 / 1.8
     - 16.9 / 1.5
   * - TIA loads
     - 158.8 / 12.8
     - 138.4 / 11.2
     - 12.1 / 0.8
     - 10.0 / 0.6
   * - TIA folds
     - 248.8 / 129.7
     - 217.0 / 114.0
     - 19.6 / 11.9
     - 16.3 / 9.8
   * - conveyors
     - 60.1 / 72.1
     - 59.7 / 72.1
     - 59.9 / 84.9
     - 59.9 / 85.1
   * - output copies
     - 125.3 / 129.0
     - 123.8 / 128.7
     - 119.2 / 147.7
     - 119.0 / 147.9
   * - all
     - 493.4 (451.6 / 198.5)
     - 441.8 (399.8 / 188.0)
     - 221.0 (140.0 / 171.0)
     - 220.1 (138.6 / 171.0)

``ff_hot``:

.. list-table::
   :header-rows: 1

   * - group
     - 1 kHz, L 8
     - 1 kHz, L 9
     - 10 kHz, L 8
     - 10 kHz, L 9
   * - pair
     - 114.3 / 6.3
     - 106.9 / 6.0
     - 39.0 / 8.0
     - 37.2 / 7.5
   * - TIA inputs
     - 458.0 / 35.4
     - 400.3 / 31.2
     - 36.8 / 3.1
     - 31.4 / 2.7
   * - TIA loads
     - 262.1 / 18.6
     - 229.3 / 16.3
     - 21.9 / 1.2
     - 18.7 / 1.0
   * - TIA folds
     - 401.9 / 210.6
     - 351.7 / 185.5
     - 36.1 / 20.9
     - 30.8 / 17.8
   * - conveyors
     - 76.2 / 92.5
     - 75.8 / 92.5
     - 78.1 / 106.5
     - 78.0 / 106.6
   * - output copies
     - 160.3 / 164.8
     - 158.4 / 164.3
     - 156.4 / 184.3
     - 156.1 / 184.5
   * - all
     - 752.9 (696.5 / 285.8)
     - 671.3 (615.9 / 266.9)
     - 284.8 (187.8 / 214.1)
     - 282.8 (184.9 / 213.9)

Gate leakage and substrate resistance add less than 0.3 uVrms, and the devices outside the groups, the bias cell and the bench's tuning source together less than 23 uVrms at every point.

**Why the 1 kHz point is noisier.** The transconductor sets Gm = beta1 V_DS0 / N with V_DS0 = R_T I_T, so V_DS0 follows the tuning current while V_ov stays near the tail's overdrive of about 0.18 V. A differential V_SD error moves the output current by beta1 (V_ov - V_DS0), so the TIA's noise reaches the filter input (V_ov - V_DS0) / V_DS0 times as large: 11.6 at the 1 kHz point at ``tt`` (V_DS0 15.6 mV) and 0.71 at the 10 kHz point (149 mV). The TIA's thermal density falls as 1 / ibias while the band grows as fc, so its integrated noise changes only with that factor squared. The pair's drain noise, 4 kT I_D / V_DS0 against its transconductance, falls with the same ratio. The conveyors and the output copies carry currents in proportion to Gm, and their thermal noise integrates to the same figure at both points, while their flicker noise grows a little with the wider band. The TIA therefore dominates at 1 kHz and the output copies at 10 kHz.

**Model.** ``boxtune size`` predicts the output noise at both band points of every corner and crossing (``noise_1khz_uvrms``, ``noise_10khz_uvrms`` and the table ``[noise]`` of the sizing). Each device of the table above is a current noise at its node: 4 kT gm times a coefficient of its model for thermal noise (1.28 for ``nfet_01v8``, 1.2 for ``nfet_01v8_lvt``, 0.47 for ``pfet_01v8_lvt`` in weak and moderate inversion), gm^2 K / (W L f^ef) for flicker noise, and 4 kT I_D / V_DS0 for the triode pair. gm comes from the kit table at the device's current density. The coefficients come from one-device ``.noise`` runs of the kit's models at ``tt``, 27 C, and ``tests/test_noise.py`` runs those decks again and holds each coefficient within 15 % (thermal) and 25 % (flicker). A TIA device's current is referred to the input over gm of MA times (V_ov - V_DS0) / V_DS0, a conveyor's over N Gm and an output copy's over Gm. The input noise of OTA1 reaches the output through the low-pass 1 / D(s) and that of OTA2 through s C1 / Gm / D(s), whose noise bandwidths are 1.11 fc and 2.22 fc. ``tests/test_noise.py`` holds the pair's and the TIA input's terms and both bandwidths against hand calculations, and ``tests/test_noise_deck.py`` holds the prediction against the noise bench at ``tt`` within 25 % at both points. The prediction beside the bench, in uVrms, with the committed sizing (runs: ``boxtune noise`` for the schematic and ``signoff run signoff/biquad.toml`` on the commit that draws the pair at L 9 um for the extracted block; the last column is the sign-off run of project commit 8057032, before the change):

.. list-table::
   :header-rows: 1

   * - corner
     - point
     - model
     - bench, schematic
     - bench, extracted
     - extracted, L 8
   * - tt
     - 1 kHz
     - 456.3
     - 441.8
     - 407.7
     - 454
   * - tt
     - 10 kHz
     - 224.3
     - 220.1
     - 216.7
     - not kept
   * - ss_cold
     - 1 kHz
     - 345.3
     - 263.1
     - 247.2
     - 271
   * - ss_cold
     - 10 kHz
     - 183.7
     - 163.7
     - 162.3
     - not kept
   * - ff_hot
     - 1 kHz
     - 610.8
     - 671.3
     - 612.5
     - 686
   * - ff_hot
     - 10 kHz
     - 266.9
     - 282.8
     - 276.5
     - not kept

The model holds the schematic bench within 4 % at ``tt`` and 9 % at ``ff_hot``, where it reads the TIA's fold branches 24 % low (301 against 398 uVrms). The loads' copy runs over its ratio and the fold branches carry all of that excess (0.36 ibias in place of 0.25 in MDA at the 1 kHz point at ``tt``, operating point of the noise bench with the pair at L 8); the model counts the nominal fold current. At ``ss_cold`` it reads 31 % high. There the tail carries about 7.2 times ibias in place of 9 (operating point of the noise bench at the 1 kHz point on the schematic: 41.1 nA in each device of the pair at 5.69 nA), so V_ov and the TIA's factor are lower than the sizing's; the same shortfall sets ``gm_prediction`` at 19.4 % there.

**Lowering it.** Five attempts were sized and run on the schematic at the three corners with the rows' samples, the loop analysis and the crossings nearest a limit (runs: ``signoff sim signoff/biquad.toml gm tune thd noise settle powerup --schematic`` and ``boxtune loops`` on each sizing, beside the same runs on the sizing of project commit 8057032, and ``boxtune crossings --only`` at ``sf_cold_hl``, ``fs_hot_lh``, ``sf_hot_hl`` and ``ff_hot_hl``). A is the plan's larger V_DS0, B more gate area on the output side, C less current in the TIA's fold branches, D a lower overdrive and E the committed design.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - noise at 1 kHz, tt / ff_hot (uVrms)
     - result
   * - A
     - pair L 10 (V_DS0 17.3 mV at 1 kHz), R_T 2.62 MOhm
     - 395 / 598
     - block 50,633 um2 (layout placement), loop at the top of tt 58.2 degrees, THD 1.019 % at fs_hot_lh, 10 kHz; not kept
   * - B
     - conveyors M3 to M6 and output fold M7, M8 at L 8 in place of L 4
     - 541 / 861 (10 kHz: 185 / 242)
     - loops at the top of the range 35 to 38 degrees, THD 1.36 % at sf_cold_hl, block 57,460 um2; the output fold alone at L 8 gave 497 / 782 and a cell 1.6 times as wide as tall; not kept
   * - C
     - TIA fold branches at 0.125 ibias (loads 1.125 ibias), Miller capacitor 2.13 pF from the lower fold pole
     - 522 / 778
     - THD 1.60 % at ss_cold, linearity 13.7 % in the samples, block about 50,505 um2; not kept
   * - D
     - overdrive target 0.15 V, pair L 8
     - 415 / 638 (10 kHz: 192 / 248)
     - supply 2.75 uA in place of 3.32 uA at ff_hot, but gm_prediction 21.2 % at ss_cold; not kept
   * - E
     - pair L 9 (V_DS0 15.6 mV), R_T in nine segments, Miller ratio 1.65
     - 442 / 671
     - every row met; the committed design

B and C made the noise at 1 kHz worse. A larger conveyor gate (B) or Miller capacitor (C) lowers the differential loop's crossover at the bottom of the range, which lifts the cut-off there, so the 1 kHz point needs about 10 % less tuning current, and every TIA term rises by the larger (V_ov - V_DS0) / V_DS0. D lowers every term and the supply current together, since the current that each device carries per unit Gm follows V_ov; it fails only ``gm_prediction``, whose error at ``ss_cold`` comes from the tail's shortfall above, and is worth trying again once the prediction holds it. E lowers the noise by 10 % at the 1 kHz point at every corner on the extracted block (408, 247 and 613 uVrms against 454, 271 and 686), keeps every row, and costs 1,457 um2 of block area (48,806 um2) and no supply current (3.58 uA at ``ff_hot`` at the 10 kHz point against 3.56). Its loops hold 65.3 degrees at the top of ``tt`` and 58.1 at the top of ``ff_hot``, and the crossings study on the extracted block holds every binding row (document Crossings), the nearest now the distortion row at ``fs_hot_lh``, 0.940 % at the 10 kHz point (0.822 % at ``sf_cold_hl`` before).

**Out of reach.** The stretch row stays unmet and stands in the pending list as ``stretch:output_noise``. The output copies and the conveyors alone give 202 uVrms at the 1 kHz point and 217 uVrms at the 10 kHz point at ``tt`` on the schematic, above 150 uVrms with no TIA and no pair. Their thermal part is set by the current that each copy carries per unit Gm, I_0 / (2 N Gm) = V_ov - V_DS0 / 2, and by C2, whose rise raises Gm and every copy's current with it, so the supply row pays for any gain there. Their flicker part falls only with the gate area of M3 to M6, whose capacitance on the TIA's outputs slows the loop (attempt B). A lower V_ov (attempt D) is bounded by the pair's differential range and triode margin at the 10 kHz point of the cold corners, where the sizing leaves V_ov - V_DS0 at 63 mV at ``ss_cold``.

Enable and power-up
-------------------

The settle bench finds the 1 and 10 kHz points with the tune bench's search, then at each point takes the final value of ``vout`` from an operating point with ``en`` high, holds ``en`` low for 50 us, raises it in 0.1 us and runs a transient to 1.5 ms with steps of at most 0.5 us. ``boxtune.post.settle`` prints ``settle_us``, the time after the edge after which ``vout`` stays within 1 % of the final value, measured to its last entry into that band, and 1500 when the last sample lies outside it; it prints 1500 too when the search left the point more than 0.2 % from its frequency. Under ``optran`` an operating point takes every source's value at time zero, so ``en`` keeps a high waveform for the search and the final value and is given its edge only before each transient; the transient's own operating point then starts with ``en`` low, where ``vout`` and ``n1`` are held at vss. That operating point comes from the search's 5 ms transient from 0 V with ``en`` low, so the settling figures of this section and of the datasheet are for ``en`` raised 50 us after a start from 0 V with ``en`` low. A block that is enabled after it has run, or after it has been disabled for long, starts with the common source ``s`` of each pair near vdd, since MP0 leaks into ``s`` and nothing pulls it down while ``en`` is low, and settles later; the settle bench does not run that start. After both transients the bench takes the supply current with ``en`` low at the 10 kHz point, from the second point of a DC sweep, since an operating point from the transient still carries the capacitor currents of its last step (0.12 nA from the sweep against -4.7 nA from the operating point, schematic at ``tt``). The power-up bench ramps vdd and ``en`` together from 0 to the supply's level in 20 us and in 2 ms, the tuning source on vdd as in every bench, and measures from the end of each ramp to the last entry of ``vout`` into the band around the final value with the supply at its level. ``tests/test_post_settle.py`` checks the measure against a first-order step (tau ln 100), an underdamped second-order step on a fine grid, a waveform that enters the band and leaves it again, a final value just inside and just outside the band, and damaged records.

Figures on the extracted netlists (run: ``signoff run signoff/biquad.toml`` on the work tree of the commit that adds the switch MES and the Miller ratio 1.6):

.. list-table::
   :header-rows: 1

   * - corner
     - settle at 10 kHz (us)
     - settle at 1 kHz (us)
     - power-up, 20 us / 2 ms ramp (us)
     - supply with en low (nA)
   * - tt
     - 156.2
     - 1230.6
     - 130.0 / 8.3
     - 0.120
   * - ss_cold
     - 178.6
     - 1371.7
     - 172.7 / 78.4
     - 0.064
   * - ff_hot
     - 247.0
     - 1500 (not within 1 % by the end of the run)
     - 122.8 / 16.5
     - 5.08

``enable_settling`` and ``off_current`` hold at every corner. Ten mismatch samples at ``tt`` on the extracted block (runs: ``signoff sim signoff/biquad.toml settle --corner tt --samples 10`` and the same with ``powerup``, same work tree): the 10 kHz point settles in 127.6 to 184.4 us; at the 1 kHz point no sample is within 1 % of its final value by the end of the run; the supply with ``en`` low is 0.119 to 0.121 nA; the power-up ramps settle in 136.0 to 179.1 us (20 us) and 14.4 to 65.6 us (2 ms). The block starts from ``en`` low and from both ramps at every corner and in every sample at ``tt``, each time to the operating point with ``en`` high, so the state in which gmin and source stepping end at ``ss_cold`` is reached from none of these starts.

**What sets the settling time.** After the edge ``vout`` stays near vss while the tuning current charges the gates of the copies: at ``tt`` it passes 5 % of its final value 57 us after the edge at the 10 kHz point and 447 us after it at the 1 kHz point, about ten times later at a tenth of the current. A Butterworth response with fc at 10 kHz needs 104.8 us to come within 1 % of a step (1048 us at 1 kHz, by the step response 1 - exp(-zeta w t)(cos w_d t + zeta / sqrt(1 - zeta^2) sin w_d t) with zeta = 1/sqrt(2)); the start (about 52 us, less the 5 us that the ideal response itself takes to reach 5 %) and the response add up to 157 us at 10 kHz, against 156.2 us from the bench. At the 1 kHz point the response alone, 1048 us, is twice the project's goal of 500 us. The block is not linear while its bias starts, so it can come in under that figure (893 us at ``tt`` on the schematic, run: ``signoff sim signoff/biquad.toml settle --schematic``), but not near the goal. The two paragraphs below give what holds the start back at the 1 kHz point and three attempts at the goal, none of which reached it; the goal stands in ``signoff/pending``. In the samples at 1 kHz the outputs still move toward their own offsets at the end of the run (sample 8: 0.244 V at 1.4 ms, 0.236 V at 1.5 ms, against 0.220 V from its operating point), so the offset of a sample is reached more slowly than the nominal output.

**The start at the 1 kHz point.** Every bias line starts from its off rail and is charged by a copy of the tuning current, 6.7 nA at the 1 kHz point at ``tt``. ``vbn`` takes the whole of it, ``vbp`` and ``vcp`` a quarter each, and ``vbl`` half; ``vbl`` is the gate of the TIA loads MSA, MSB and MSC and of MPL, about 3,300 um2 of gate in each transconductor. The TIA works only once its loads carry more than its inputs, and the V_DS0 loop holds ``s`` only once the TIA works; until then V_DS0 runs up to about 0.2 V at ``tt``. At ``ff_hot`` the bias lines swing least, 0.16 to 0.21 V below vdd, but ``s`` starts at vdd: with ``en`` low MP0 leaks into a node that has no path down, since the conveyors are off, and after the edge the TIA must pull ``s`` down from outside its input range. Times after the edge at the 1 kHz point, a line counted as settled within 10 mV of its value at 3 ms (runs: the deck of ``signoff sim signoff/biquad.toml settle --schematic`` with its 1 kHz transient alone, run to 3 ms with the nodes of OTA1 recorded):

.. list-table::
   :header-rows: 1

   * - node (us after the edge)
     - tt
     - ss_cold
     - ff_hot
   * - ``vbn`` at 90 % of its value
     - 134
     - 172
     - 94
   * - ``vcp`` settled
     - 422
     - 770
     - 176
   * - ``vbp`` settled
     - 423
     - 740
     - 250
   * - conveyor gate ``o1`` at half its value
     - 398
     - 752
     - 227
   * - ``vout`` above 5 % of its value
     - 435
     - 797
     - 52
   * - ``vbl`` settled
     - 943
     - 1,628
     - 547
   * - ``s`` settled
     - 1,219
     - 1,993
     - 1,726

The output leaves vss when the tail MP0 and the conveyors come on, which waits for ``vbp`` and ``vcp``. At ``ff_hot`` ``vout`` rises from the start, lifted by the leakage of M8 and M8K, 1.5 to 2.6 nA into C2 in the first 300 us, not by the filter. Two more facts bound what a start from a held level can give. The final value of ``vout`` at the 1 kHz point lies 1.4 mV above ``vin`` at ``tt``, 2.35 mV at ``ss_cold`` and 17.2 mV at ``ff_hot`` (the block's offset at that point), against a band of 2.37 to 2.53 mV. A start at ``vin`` is therefore inside the band at ``tt``, on its edge at ``ss_cold``, and at ``ff_hot`` leaves the filter 85 % of a 17 mV step to cover, 387 us of the 1 kHz Butterworth response, so the transconductors must be biased within about 110 us of the edge there. With every bias line set to its operating value by ideal switches for the first 2 us after the edge, ``n1`` and ``vout`` held at ``vin`` while ``en`` is low and ``s`` held at vss, the settling time is 230, 259 and 64 us at ``tt``, ``ss_cold`` and ``ff_hot`` (same runs): the goal needs the bias at its operating point within microseconds, at a tuning current of 6 to 8 nA and with no static current while ``en`` is low.

**Attempts at the goal.** Three trials were run on the schematic at the three corners, each with the settle and power-up benches (runs: ``signoff sim signoff/biquad.toml settle powerup --schematic -j 2`` with the trial's netlists in place of the rendered ones). None is committed.

.. list-table::
   :header-rows: 1

   * - attempt
     - settle at 1 kHz (us), tt / ss_cold / ff_hot
     - settle at 10 kHz (us)
     - disable (us)
     - supply with en low (nA)
   * - 1: ``n1`` and ``vout`` held at ``vin`` while ``en`` is low by two ``nfet_01v8`` W 0.42 L 1 switches in ``lpf_biquad``, gated by an inverter of ``en`` there; MEOUT removed
     - 546.5 / 954.8 / 1500
     - 80.5 / 118.2 / 198.5
     - 18 (never) at every corner
     - 0.119 / 0.066 / 4.83
   * - 2: attempt 1 with ``s`` of each transconductor held at vss while ``en`` is low (``nfet_01v8`` W 0.42 L 1)
     - 555.2 / 961.6 / 693.7
     - 81.4 / 118.8 / 115.1
     - 18 (never) at every corner
     - 0.123 / 0.069 / 12.16
   * - 3: MEOUT kept; a pulse ``x`` after the edge, precharged while ``en`` is low and discharged by a W 2 L 8 copy of ibias into a 4 x 4 um MOS capacitor; during it ``n1`` and ``vout`` held at ``vin`` through switches in series gated by ``en`` and ``x``, ``s`` pulled to vss, and ``vbp``, ``vcp`` and ``vbl`` pulled by 1, 1 and 2 further W 8 L 4 copies of ibias; ``vbn`` lifted at the edge by an 11 x 11 um MOS capacitor on ``en``
     - 524.9 / 413.9 / 339.5
     - 97.2 / 63.2 / 55.4
     - 0.478 / 0.518 / 0.432
     - 0.145 / 0.077 / 5.70

Attempt 1 starts both nodes in the band, but they float once ``en`` rises, and the bias start of the table above still takes 0.5 to 2 ms. At ``ff_hot`` the leakage of the output stages lifts both nodes for a millisecond (``vout`` reaches 0.47 V), and while ``en`` is low it flows into ``vin`` through the held nodes, 3.0 nA there against 0.018 nA at ``tt``. The attempt also changes what ``disable_time`` measures: ``vout`` no longer falls to vss, so the row reads 18 us, and it cannot hold without another definition of the disabled state. Attempt 2 removes the start of ``s`` at vdd, which brings ``ff_hot`` to 694 us, but it gives the leakage of MP0 (3.7 nA in each transconductor at ``ff_hot``) a path, and the supply with ``en`` low reads 12.2 nA against the 10 nA of ``off_current``. Attempt 3 keeps every other row of the two benches, with power-up settling of 118 to 173 us (20 us ramp) and 6.9 to 79.5 us (2 ms ramp), and misses the goal at ``tt`` by 25 us. It needs 26 devices, about 400 um2 of gate, and a new port on ``lpf_bias`` and ``gm_ota``, and its figures hang on the pulse's length against each line's swing, which differs threefold over the corners: pulling ``s`` down during a second, shorter pulse gave 420, 341 and 926 us (runs: the 1 kHz deck above), because the boosted ``vbp`` then holds the tail at five times its current at ``ff_hot`` long after the lines arrive. A line that overshoots or falls short of its operating point returns with its own time constant C n U_T / I, about 60 us for ``vbl`` at ``tt`` (about 6 pF from its slew in the table's run, 3.4 nA), so no fixed boost serves the three corners at once.

**Disable.** Last, the settle bench starts once more from the en-high operating point at the 10 kHz point, lowers ``en`` at 2 us in 0.1 us and runs to 20 us in steps of 2 ns. ``disable_us`` is the time from the edge to the last entry of ``vout`` into the band of 1 % of its en-high value around vss, and the record's length after the edge when it never enters or when the search did not reach the point. The project's stretch row ``disable_time`` bounds it at 5 us, 1 % of the enable row's 500 us, and a goal gates it; it was added for the enable inverters, which every other bench sees only in a static state (section Random fault draw of the design review). On the extracted block (run: ``signoff run signoff/biquad.toml`` on the work tree of the commit that adds the row) it is 0.518, 0.556 and 0.473 us at ``tt``, ``ss_cold`` and ``ff_hot``. A second simulation of MEOUT alone (``nfet_01v8`` W 0.42 L 1, its gate stepped to 1.4 V in 0.1 us, discharging C2's 5.53 pF and the 0.5 pF load from 0.2453 V, ``tt``) takes 0.486 us against 0.484 us for the block on the schematic (run: ``signoff sim signoff/biquad.toml settle --schematic``): the fall is MEOUT's, and the inverter that drives its gate adds no visible delay.

**Off current.** With ``en`` low the PMOS switch MES, gated by the inverted ``en``, opens the pin, and MEN holds the diodes' top ``vbc`` at vss; the source that feeds the pin rises out of its compliance and carries no current (review finding 19). The figure counts what the settle bench draws from vdd with the block disabled: the block's leakage and the source's current into the open pin, not the source's reference branch, which sits on its own supply. It is taken at the 10 kHz point from the second point of a DC sweep. Before the switch, MEN pulled the pin itself to vss, and the figure counted the tuning current, 60 to 88 nA. The first trial of the switch kept the Miller ratio 1.7, and its new draws put one sample at 10.34 % on ``tuning_linearity``; the ratio is now 1.6 (gm_ota, sections Compensation and Supply current).

The output fold of each transconductor leaked as well, and put the hot ``fs`` crossings over the row: 14.7 nA at ``fs_hot``, ``fs_hot_hl`` and ``fs_hot_lh`` on the extracted block, against 0.12 nA at ``tt``. A DC sweep of the settle deck with ``en`` low at ``fs_hot_lh``, device currents saved, on the schematic, read 14.33 nA in all: 4.93 nA of each transconductor flowed from vdd through M8 and its cascode M8K into ``out``, which MEOUT holds at vss, and the TIA loads MSA, MSB and MSC leaked 0.54 nA per branch, 2.17 nA per transconductor, into the folding mirrors and MEO1 and MEO2. With ``en`` low the fold's gate ``f`` already sits at vdd and ``vcp`` 2.5 mV below it, so both low-threshold devices leak at V_SG = 0 when hot; pulling ``f``, then ``vcp``, to vdd while disabled left 14.3 and 14.2 nA. Two mends were tried:

1. A regular-threshold cascode, ``pfet_01v8`` W 4 L 1, for M7K and M8K. Its |V_T| is 1.13, 1.01, 0.91 and 0.88 V at ``ss_cold``, ``tt``, ``ff_hot`` and ``fs_hot_lh``, where ``vcp`` lies only 0.27 to 0.87 V below vdd at the two band points, so the fold carried no current at any of these corners and ``f`` fell to vss (operating points of the settle deck with ``en`` high on the schematic).
2. The committed design: the switch MEF, ``nfet_01v8`` W 0.42 L 1 as the other enable switches, between M8K and ``out``, gated by ``en``. With ``en`` high it carries the output branch with at most 6 mV across it (``fs_hot_lh``, 10 kHz point), at the cascode's drain, where M8K keeps at least 0.71 V at ``ss_cold``, ``tt``, ``ff_hot`` and ``fs_hot_lh``; with ``en`` low the node between them rises to vdd and the fold carries about 2 pA. The diode side needs no switch, since M5 is off with ``en`` low and ``f`` rises to vdd.

With MEF the same sweep reads 4.47 nA, of which the TIA loads are 4.34 nA. The crossings study on the schematic (run: ``boxtune crossings designs/wurx_lpf.sizing.toml --only fs_hot fs_hot_hl fs_hot_lh``) gives 4.465, 4.463 and 4.469 nA at ``fs_hot``, ``fs_hot_hl`` and ``fs_hot_lh``, and the same study on the extracted block of the sign-off run below (``--netlist build/signoff/biquad/netlists/lpf_biquad.spice``) 4.705, 4.702 and 4.708 nA there (14.673, 14.670 and 14.676 before), 1.969 to 1.983 nA at the ``ff_hot`` corner and crossings (5.05 to 5.08 before), 0.384 to 0.389 nA at the ``sf_hot`` crossings and 0.075 nA or less at every cold one; every binding row holds at all 20. The sign-off run (``signoff run signoff/biquad.toml`` on the commit that adds MEF) reads 0.105, 0.062 and 1.983 nA at ``tt``, ``ss_cold`` and ``ff_hot`` on the extracted block (0.120, 0.064 and 5.08 before). Against the run of the commit that draws the pair at L 9 um, the cut-off, gain, THD, supply current, noise and ``gm_prediction`` move by 0.16 % or less at the corners, the notch by 0.2 dB, and the law at the corners from 2.13 to 2.15 % at worst. MEF changes the extracted netlist and with it every sample's draw: over the ten samples the law is 2.19 to 4.04 % (1.98 to 9.17 before), the output offset -9.4 to +22.9 mV (-36.2 to +12.6) and THD 0.55 % at worst (0.60). The node between M8K and MEF, charged to vdd while ``en`` is low, and the edge of ``en`` coupled through MEF lift ``vout`` by about 2.6 mV when ``en`` rises (``tt``, extracted), and at the 1 kHz point the common source ``s`` of both pairs steps up by about 150 mV some 1 ms after the edge, in both designs, which kicks ``vout`` by 3.5 mV in place of 1.2 mV at ``tt``; ``enable_settling_1khz`` there moves from 903 to 1221 us, a goal that was missed before at ``ff_hot`` and stays so. The cell keeps its size, since MEF stands in the row of the other enable switches. With the TIA loads at L 12 um in place of 20 (gm_ota, section Layout) the loads leak more with ``en`` low: the sign-off run of the commit that merges the gm_ota area work reads 0.107, 0.062 and 2.69 nA at ``tt``, ``ss_cold`` and ``ff_hot``, and the crossings study on its extracted block (document Crossings) 6.24, 6.24 and 6.25 nA at ``fs_hot``, ``fs_hot_hl`` and ``fs_hot_lh``, 2.67 to 2.69 nA at the ``ff_hot`` corner and crossings, 0.39 to 0.40 nA at the ``sf_hot`` crossings and 0.074 nA or less at every cold one, all within the 10 nA stretch row.

**Fault.** ``tests/faults/stuck_conveyors.patch`` ties the gates of MEO1 and MEO2 to vdd, so the conveyors' gates stay at vss after ``en`` rises. The patched block passes no signal, so at both band points the search keeps the end of its AC sweep, 10 MHz, as the cut-off, the post script reads the points as not reached, and ``enable_settling`` reads 1500 us at every corner: the fault is caught in every sign-off run. ``tests/test_settle_deck.py`` runs the settle deck on a stand-in that passes no signal; the tune deck on the same stand-in stops at a DC sweep of zero width, a listed miss there.
