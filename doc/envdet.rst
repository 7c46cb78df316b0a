envdet
======

``envdet`` is the envelope detector of the wake-up receiver's baseband. It converts the 433.92 MHz on-off keyed
carrier at ``rf`` into an envelope at ``out``, which sits at the filter's input common mode and feeds ``vin`` of
``lpf_biquad``. It is sized by ``boxtune size`` from the ``[detector]`` section of ``designs/wurx_lpf.toml`` and
rendered from ``boxtune/templates/envdet.spice.j2``. It is not drawn yet, so ``signoff/baseband.toml`` judges it on
the schematic.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - rf
     - input
     - carrier from the matching network, coupled to the detector's gate through C_C (1.5 pF)
   * - out
     - output
     - envelope, at 0.238 V with no carrier, rising with the carrier's power and stopped 40 mV above that level
   * - ied
     - input
     - bias current (40 nA), sunk by the block from a source at vdd while ``en`` is high, open while it is low
   * - en
     - input
     - enable, 1.4 V logic, high to run
   * - vdd, vss
     - supply
     - 1.40 V, as the filter

Design
------

The detector MD is a ``pfet_01v8_lvt`` follower (W 16 um, L 2 um) in its own well on its source, fed 40 nA by a
copy of ``ied``. Its gate is coupled to ``rf`` and held at vr through a pseudo-resistor of two ``pfet_01v8`` at
V_GS = 0. A carrier of peak amplitude A lowers the source by n U_T ln I0(A / n U_T), about A^2 / (4 n U_T). The
source carries C_S (0.8 pF) to vss, because without it the source follows the carrier through MD's gate
capacitance (65 fF, mostly to its bulk) and the shift falls by more than half. The replica MR is the same device
on the same current with no carrier. Its gate has its own coupling-sized capacitor and pseudo-resistor to vr, so
that both gates see vr through the same low-pass and vr reaches neither source at the envelope's frequencies.

A1 takes the difference of the two sources through C_in (1.31 pF each) and has C_f (20 fF) in feedback, so its gain
is about 62. Each input has a pseudo-resistor to its DC reference (out and vr). The amplifier is a folded cascode
with a ``pfet_01v8_lvt`` input pair on a 80 nA tail, ``nfet_01v8`` fold sinks and a long ``pfet_01v8_lvt`` top mirror.
Its output y drives out through an ``nfet_01v8_lvt`` follower whose drain is the clip rail vc. Out can never rise
above vc, which is how the envelope is clipped, since any element that loads out softly near the clip would also
lower A1's loop gain at the envelope's normal levels.

vr and vc come from ``ied`` and the copy that biases the PMOS mirrors. Both enter the reference resistors at vc
(high-po, 2 x 286 um to vr and 4 x 853 um to vss), and the follower takes its sink current (10 nA) back out. vr is
therefore 70 nA on RR and is set by the sizing at the filter's input common mode at the typical corner. The clip
lies 70 nA times RC above it. Each switch whose well would otherwise sit on vss has its well on the node that it
connects to (vr or out), because the junction's leakage to vss pulled A1's inputs and the detector's gate down by
up to 150 mV through the 10^12 ohm pseudo-resistors.

While ``en`` is low, and for a delay after it rises, S1 and S1R hold both gates at vr, and S2, S3 and SY close A1
on itself with the hold capacitor CYH on y. That capacitor keeps the unity-gain loop through the follower stable,
since the follower's pole lies below that loop's crossover. 
Relations
---------

The relations live in ``boxtune/detector.py`` and the sizing in ``boxtune/detector_sizing.py``.

- The detector's conversion gain is a quarter of the curvature of ln I_D against V_GS at MD's density,
  (gm/I_D)(1 + d ln(gm/I_D) / d ln I_D) / 4, from the kit table's gm/I_D in saturation. It is scaled by the square
  of the carrier's share at the gate (C_C against MD's gate capacitance) and at the source (C_S against the same).
  The exact form n U_T ln I0(A / n U_T) is also given.
- A1's gain is C_in / C_f less its loop's error, with the open-loop gain from the input pair's gm, the top mirror's
  output conductance and the follower's gain at its 40 mV drain voltage. C_in is chosen for a conversion gain of
  210 V/V^2 at ff_hot, where the follower's gain is lowest.
- The envelope bandwidth is that of two poles, the detector's source (gm of MD on C_in plus C_S) and A1's loop.
- The current budget is the sum of every branch from vdd, 310 nA.
- The clip is 70 nA on RC, the level 70 nA on RR less the filter's input common mode, with the resistors at each
  corner's sheet resistance.
- vr, and vr plus the clip and the filter's 6.7 % overshoot, are checked against the filter's input window at every
  corner and crossing at both band points. The nearest is sf_cold_hl at 10 kHz, 43.6 mV below the window's top.

``boxtune size`` refuses a design whose predicted figure misses a row at a corner and names the row and the worst
corner.

Figures on the schematic
------------------------

From ``signoff run signoff/baseband.toml`` on commit 0cd74a4, beside the sizing's
prediction.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - predicted (tt, ss_cold, ff_hot)
   * - conversion_gain (V/V^2)
     - at least 150
     - 253.0
     - 351.9
     - 218.0
     - 233.9, 262.8, 210.4
   * - envelope_bandwidth (kHz)
     - at least 30
     - 47.1
     - 38.8
     - 46.0
     - 40.8, 44.5, 37.9
   * - overload (mV)
     - at most 50
     - 42.3
     - 41.0
     - 39.4
     - 40.0, 42.8, 36.5
   * - output_level (mV)
     - within 25
     - 5.8
     - -3.2
     - -11.9
     - 0.0, 16.6, -21.0
   * - detector_current (uA)
     - at most 0.5
     - 0.322
     - 0.277
     - 0.382
     - 0.310 at every corner

In the 10 mismatch samples at tt the level lies from -1.6 to 11.6 mV. The input impedance at 433.92 MHz is
14.8, 19.7 and 17.1 ohm in series with 60.6, 57.0 and 58.8 fF at tt, ss_cold and ff_hot. The level's prediction
takes the resistors' corners but not the copies' errors, which partly cancel them at ss_cold and ff_hot.

Second simulations
------------------

``python3 -m boxtune.rf_check`` compared the rf bench's figures at tt once with other runs of the same schematic
(commit 0cd74a4's netlist, 8,442 s of CPU in all). The 433.92 MHz transient has a numerical weakness. The
detector's gate, which only C_C and the pseudo-resistor hold, drifts down by 0.59 uV/us at the bench's step of a
sixteenth of a period, and the drift grows as the step is made finer (3.5 uV/us at 1/64, 13 uV/us at 1/256).
Tighter tolerances, gear integration and bypass=0 did not remove it. A1 carries the drift to out, so about 15 % of
the bench's conversion gain is drift. At a 1 MHz carrier the drift falls with the step and the gain converges.

.. list-table::
   :header-rows: 1

   * - figure at tt
     - rf bench
     - second simulation
   * - conversion_gain (V/V^2)
     - 253 (433.92 MHz, period/16)
     - 235.2 at 1 MHz with period/256 (260.7 with period/16, 246.2 with period/64); 227.9 by the follower's law
       at the gate-source swing of that run times A1's gain of 60.6 from the AC run
   * - envelope_bandwidth (kHz)
     - 47.07 (AC run of the path from the detector's source)
     - 42.2 from out and 43.4 from the detector's gate-source part, with a 5 mV carrier modulated 20 % at 2, 30, 45
       and 60 kHz

The detector's own response in the modulated runs lies within 3 % of the AC run, and the shortfall comes from A1,
whose gain from the source to out falls from 57.8 to 53.7 between 2 and 60 kHz in the transient while the AC run
gives 60.6 and 61.2. The drift lifts out by 10 to 19 mV in those runs, about half of the 40 mV that the follower has
below vc, which may explain it. The conversion gain of the bench therefore reads about 8 % above the 1 MHz figure,
and the bandwidth 11 % above the modulated one.

Noise at the detector's source
------------------------------

The sizing's relations at ff_hot, referred to MD's source. Densities are white. The rms values are taken
through the filter's noise bandwidth (1.11 fc), and those of the gate pseudo-resistors above 10 Hz.

.. list-table::
   :header-rows: 1

   * - source
     - density (nV/rtHz)
     - 1 kHz point (uVrms)
     - 10 kHz point (uVrms)
   * - MD, MR and their two bias copies
     - 302.9
     - 10.1
     - 31.9
   * - A1, input-referred and carried to the source
     - 422.1
     - 14.1
     - 44.5
   * - gate pseudo-resistors on C_C, both gates
     -
     - 6.7
     - 6.7
   * - filter's output noise over A1's gain
     -
     - 9.2
     - 4.3

A1's share is above the 250 nV/rtHz of the plan's budget. The relation counts the fold sinks and the top mirror as
full shot noise. Together these give a sensitivity of about 6.2 mV at the 1 kHz point and 10.1 mV at the 10 kHz
point at ff_hot by A_min = sqrt(6.18 sigma / G), against 5 and 8 mV, so the chain's rows will need less noise in
A1 and in the detector.

Enable
------

The release delays charge MIM capacitors with a quarter of ``ied`` up to an inverter's threshold. They are sized for
60 us (the gates) and 160 us (A1), so that vr and the detector's sources have settled when each hold ends. A
transient of the schematic from every node at zero, with ``en`` rising at 1 us and no carrier, lets A1 go at 121,
175 and 107 us at tt, ss_cold and ff_hot. Out then stays 3.9 mV below its en-high level at tt and 7.5 mV below it
at ff_hot, and at ss_cold it stops at the clip, 40 mV above. Any error
left between A1's inputs when it is let go reaches out multiplied by C_in / C_f (62), so 0.04 mV there moves out by the
whole 1 % band. Which error is left at ss_cold has not been traced yet. With delays of 27 and 80 us, out stopped at the clip at
tt and ff_hot and at vss at ss_cold. These runs were made with a probe deck of boxtune's own (the dc bench's load
and ``en`` rising), not by a bench of the specification. ``chain_settling`` judges the start once the chain bench
exists, and the release must be mended before then.
