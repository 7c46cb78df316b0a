# boxtune

boxtune sizes a single-ended Gm-C low-pass biquad on sky130 from a cut-off range, a supply and a capacitor budget. It applies the relations of the triode-region transconductor of Bruschi et al., "A Fully Integrated Single-Ended 1.5–15-Hz Low-Pass Filter With Linear Tuning Law" (IEEE JSSC, July 2007), builds a kit table from one-device ngspice runs and one-cell runs of its mirrors, renders SPICE netlists and ngspice benches from Jinja2 templates and writes Magic Tcl for the layout. The first design, `designs/wurx_lpf.toml`, is the 1 to 10 kHz baseband filter of a wake-up receiver at 1.4 V, with the envelope detector `envdet` that goes ahead of it.

## Setup and use

The project needs ngspice, Magic, netgen, the sky130A PDK under `$PDK_ROOT`, Python 3.11 and the sign-off command `signoff`, which is installed on the design machines. Only a `signoff` run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Install and run the main job, from the kit table up to and including the sign-off run:

    python3 -m pip install -e ".[test]" && make rebuilt netlist benches layout && signoff run signoff/biquad.toml && signoff run signoff/baseband.toml

Run the tests:

    python3 -m pytest -q

The datasheet of the block, "lpf_biquad datasheet" in the doc folder, is generated with its pictures from the last sign-off run, and names the signoff version and the commit of that run. The step refuses a work tree with uncommitted changes and a run whose input files have changed since, so commit and build first, then remake it with:

    signoff run signoff/biquad.toml && python3 -m boxtune.cli datasheet

Release 1 is not cut yet; "Release notes" in the doc folder says what stands in its way and gives the output of the release run.

## Steps

| command | reads | writes |
|---|---|---|
| `boxtune kit DESIGN` | the kit's ngspice models | `kit/sky130.toml` |
| `boxtune size DESIGN` | the design file and the kit table | `designs/NAME.sizing.toml`, with the envelope detector's sizes and predicted figures where the design has a `[detector]` section |
| `boxtune netlist SIZING` | the sizing | `build/netlist/*.spice` |
| `boxtune benches SIZING` | the sizing | `build/benches/*.sp` |
| `boxtune layout SIZING` | the sizing | `build/layout/*.tcl` and `.gds` |
| `boxtune loops SIZING` | the sizing | loop gain of the V_DS0 loops, `build/loops/report.md` |
| `boxtune sweep SIZING` | the sizing | DC sweep of the input common mode at the cold corners |
| `boxtune datasheet` | the sign-off's report, its values and the records in its run folders, the specification, the crossings study and the ports of lpf_biquad | `doc/datasheet.rst` and its pictures in `doc/datasheet/` |
| `boxtune offset SIZING` | the sizing | threshold mismatch of gm_ota at `tt`, one 1 mV gate source a device group at a time, weighted by each group's Pelgrom sigma, `build/offset/report.md` |
| `boxtune noise SIZING` | the sizing, the design file and the kit table | output noise of each device group of the noise bench on the schematic at `tt` and `ff_hot`, thermal and flicker apart, beside the sizing's prediction, `build/noise/report.md` |
| `python3 -m boxtune.rf_check` | the envdet netlist and the rf bench | the rf bench's conversion gain against a 1 MHz carrier and its bandwidth against amplitude-modulated transients at tt, run once outside CI (about 2.3 CPU hours) |

The kit table and the sizing are generated files, committed beside their generator, and `signoff` compares each with a rebuilt copy. `make all` runs the first five steps.

## Benches

`boxtune benches` renders the ngspice benches that `signoff/biquad.toml` runs on the extracted netlists, and the envelope detector's benches that `signoff/baseband.toml` runs on its schematic until it is drawn. A post script of boxtune reads a bench's log where a figure needs more than the deck computes.

| bench | cell | figures | post script |
|---|---|---|---|
| gm | gm_ota | Gm against the prediction, I_T, V_DS0 errors, V_SD(M1) - V_SD(M2) at both ends of the range, input-referred offset at the typical 1 kHz current, V_SD overshoot after a step | `boxtune.post.gm` |
| tune | lpf_biquad | fc at both ends of the range; fc, DC gain, supply current, offset and notch at nine points from 1 to 10 kHz; the AC response at the 1 and 10 kHz points, written out for the datasheet | `boxtune.post.tune` (linearity of the law) |
| thd | lpf_biquad | THD of a 200 mV peak-to-peak sine at 0.2 fc with fc at 1 and at 10 kHz, lowest points of vout and n1 | `boxtune.post.thd` (FFT, checked against ngspice's fourier) |
| noise | lpf_biquad | output noise from 10 Hz to 10 fc with fc at 1 and at 10 kHz | none (`boxtune noise` runs it with each generator's contribution) |
| settle | lpf_biquad | final value with en high, vout after en rises with fc at 10 and at 1 kHz, supply current with en low, vout after en falls at 10 kHz | `boxtune.post.settle settle` (time to stay within 1 %, and within 1 % of the en-high value from vss after en falls) |
| powerup | lpf_biquad | vout after the supply ramps from 0 with en high, in 20 us and in 2 ms, fc at 10 kHz | `boxtune.post.settle powerup` |
| look | lpf_biquad | fc, DC gain and offset at both ends of the range, for a quick look; no row uses it | none |
| dc | envdet | out less the filter's input common mode, and the supply current with ied, with en high and no carrier | none |
| rf | envdet | input impedance at 433.92 MHz (printed, no row), envelope bandwidth from an AC run of the path from the detector's source to out, and out for a 5 mV then a 100 mV carrier | `boxtune.post.rf` (conversion gain and overload from out averaged over whole carrier periods) |
