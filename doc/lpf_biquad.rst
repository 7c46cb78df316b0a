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
     - filter input, at the sizing's input common mode of 0.214 V
   * - vout
     - output
     - filter output, at the DC level of ``vin``
   * - ibias
     - input
     - tuning current, sunk by the block from a source at vdd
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

``ibias`` flows into two stacked ``nfet_01v8_lvt`` diodes in ``lpf_bias``. The lower one, MND, sets ``vbn``, the gate of every NMOS copy of the tuning current in both transconductors (I_T, the PMOS bias branch whose diode sets I_0, the TIA tails and loads). The pin itself, at the top of the stack, is ``vbc``, the gate of the cascode MNTK of each I_T copy, so MNT works at the drain voltage of MND. The gm bench gives I_T / ibias of 0.9991 to 1.0002 on the schematic and 0.995 to 0.997 on the extracted netlist, whose R_T carries one end resistance where the schematic has eight.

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
     - to vss through MEN
     - vss (MEB)
     - vdd (MEP, MEPL)
     - vss (MEO1, MEO2)
     - vss (MEOUT)
     - leakage

With ``en`` low the pin keeps a DC path to vss, so the source that drives it stays in its compliance, and both filter nodes start from vss when ``en`` rises.

Capacitors
----------

C1 and C2 are built from equal ``cap_mim_m3_1`` units of 15.7 um (0.502 pF at the typical corner): 24 units for C1 = 12 pF and 11 units for C2, which with the datasheet's 0.5 pF output load makes 6 pF. The 35 units stand in five lines of seven, point-symmetric about a C2 unit at the centre, so the centroids of C1 and C2 coincide, and every line ends in a dummy whose plates are both on vss. Bottom plates share a met3 sheet on vss, and the top plates reach ``n1`` and ``vout`` by met5 straps between the lines.

Layout
------

.. list-table::
   :header-rows: 1

   * - cell
     - width (um)
     - height (um)
     - area (um2)
   * - lpf_bias
     - 27.78
     - 9.50
     - 264
   * - gm_ota
     - 125.64
     - 93.95
     - 11,803
   * - lpf_biquad
     - 220.01
     - 188.66
     - 41,508

The two transconductors are stacked at the left in one orientation, a 6.5 um routing channel runs to their right, the capacitor array sits right of the channel and the bias cell above the array. The specification's area row allows 50,000 um2 and the project's goal for ``gm_ota`` 12,000 um2. DRC, LVS and extraction of all three cells pass in ``signoff run signoff/biquad.toml``.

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

Each cell gives ibias,lo / ibias,hi. Both ends reach 1 and 10 kHz at every corner; ``doc/crossings.rst`` gives the same bench at every crossing, untied. The supply current at ibias,hi is above the 5 uA of the specification, which judges it only from 1 to 10 kHz, where the tuning current is at most about 90 nA; the tune bench that measures it there is not built yet. The DC gain error is set by the output conductance of OTA1 and the common-mode sensitivity of its output current, and is largest at ``ff_hot``.
