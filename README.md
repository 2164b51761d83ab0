# ZANDER

ZANDER is a SKY130 hard macro that supplies the 2.4 GHz WLAN power amplifier of a wearable chip. It is a rail-to-rail class-AB amplifier used as a unity-gain follower, so the PA supply follows the envelope that a DAC writes to its input. It drives 200 Ohm in parallel with 20 pF from 1.62 to 1.98 V and -20 to 85 C, wakes within 2 us of enable, and its quiescent current is trimmed in production by a SAR controller over a 5-bit current DAC.

The amplifier has two stages. A complementary LVT input pair with a tail switch feeds a folded-cascode summing stage, whose two outputs GP and GN drive the output devices MPO (1560/1 um) and MNO (216/0.5 um). A floating translinear (Monticelli) pair between GP and GN holds the quiescent current, biased by two diode stacks whose current I_AB comes from the DAC. The Miller capacitor on GP goes straight to VOUT, and the one on GN through a nulling resistor, which holds the loop's margin with the PA idle. Two slew paths, small pairs of their own that see the input error over the whole common-mode range, pull GP down or up directly once the error passes a dead band of about 9 mV, so the output's rise and fall are not held to the summing stage's current; they add 8.4 uA of idle current and carry tens of nA into GP at rest. A slew boost on BR helps the fall below the pairs' handover. A constant-gm beta multiplier on res_high_po biases everything, starts itself, and gives a pulse PRE at start-up that precharges GP and GN. The DAC's reference adds a current that falls with temperature to the beta multiplier's, which rises, so that a code found at 27 C holds Iq over temperature. For the trim, a replica MPR of a quarter of MPO is compared with a reference current from the tester while CAL is high.

Every block is drawn by a short gdstk script on one shared module of drawing functions, and `layout/zander.py` places the four drawn blocks and wires them into the macro, 423.3 x 381.7 um, with a LEF abstract written by Magic. Each block and the assembled macro pass DRC in KLayout and Magic and LVS in netgen, and are extracted with their capacitance. Every row of `signoff/zander.toml` runs with the core, the bias, the DAC and the comparator extracted (Magic's netlists with their equal parallel transistors merged into one instance each, `layout/merge_extracted.py`) and the macro's top-level wiring as its schematic, with the drawn VDD, VDDO, VOUT and VSS metal of the supply and load currents in series, and row macro_function runs on the whole extracted macro.

A behavioural model of the follower (`model/zander_model.py`) takes its loop gain, poles, output curve, the input stage's large-signal transfer from closed-loop VIN ramps and the output's sustained slew rates in bands of VOUT from simulations of the extracted blocks at each corner, and predicts the THD of the 1 MHz sine and the tracking error of an OFDM envelope. The model bench also runs a fixed 8 us segment of that envelope on the transistors and scores both with the same error. The SAR controller has its own self-checking testbench and reset test in Icarus, and goes through the stock OpenROAD flow on sky130hd. The macro's reference manual is `doc/datasheet.md`.

## Block diagram

```
            EN                                  VIN      VFB
             |                                   |        |
      +------v------+  NB PB NC PC   +-----------v--------v--+   GP, GN   +-----------------+
      | zander_bias |--------------->| zander_input          |----------->| zander_classab  |---> VOUT
      | beta mult., |      PRE       | lvt pairs, tail       |            | MPO, MNO, MBP,  |
      | start-up    |-------------------------------------------------------> MBN, stacks,   |
      +------+------+                | switch, folded cascode|            | Cc, replica MPR |
             | IDAC                  +-----------------------+            +--^----^------+--+
      +------v------+            IABP, IABN                                  |    |      | IREP
      | zander_idac |------------------------------------------------------+----+      |
      | 5-bit I_AB  |                                                            +-----v-------+
      +------^------+                                                  IREF ---->| zander_comp |---> CMP
             | TRIM4..0, CAL                                                      +-------------+
             +---------------------- zander_sar (RTL, 40 MHz, off the macro) <--- CMP, start
```

`zander_core` holds `zander_input` and `zander_classab` and is drawn as one cell. `zander` wires the core to the bias, the DAC and the comparator.

## Ports of zander

| port | direction | function |
|---|---|---|
| VDD | supply | core supply, 1.62 to 1.98 V |
| VDDO | supply | output-stage supply, the same rail as VDD on the board |
| VSS | supply | ground |
| EN | input | enable; low parks every block, turns MPO off and pulls VOUT low |
| VIN | input | envelope from the DAC |
| VFB | input | follower sense, tied to VOUT at the load |
| VOUT | output | PA supply |
| TRIM4..TRIM0 | input | DAC code, TRIM4 the MSB; code 16 gives 300 uA at tt |
| CAL | input | high during the trim search: replica on, comparator on, DAC half-step removed |
| IREF | input | reference current of 300 uA / 4 sunk by the tester |
| CMP | output | high when the replica carries more than IREF; low while CAL is low |

## Layout

![zander](doc/zander_layout.png)

`make layout` runs the script of each block (`layout/zander_core.py`, `zander_bias.py`, `zander_idac.py`, `zander_comp.py`), then `layout/zander.py`, which assembles the macro into `build/layout/zander.gds`, and Magic, which writes its LEF abstract `build/layout/zander.lef` (none of them is committed). The scripts share `layout/draw.py`, which holds the drawing of finger arrays with their taps, contacts and vias, the common-centroid orders, res_high_po segments, MIM capacitors, rows of device groups and the metal4 tracks over each row. Every block brings each port up on a metal3 spine to its upper edge and labels it there. VSS is the only net that taps the substrate. The pictures are made by `make layout-png` (`layout/render.py`, with the Python that has KLayout's module).

The macro is 423.3 x 381.7 um (1.11 to 1). The DAC and the core form the lower row, the core at the right, so that VDDO enters at the lower edge and VOUT and VSS leave at the right edge. The comparator and the bias are turned over above a channel that holds one metal4 track for each net between blocks or to a pin, into which every block's ports drop on metal3 stubs. VDD and VSS run at the channel's edges, 2 um of metal4 under 6 um of metal5. A metal3 strap at the right edge takes VSS down from the channel to the core's VSS exit, and the signal pins and VDD leave the channel at the left edge.

| block | lower left corner (um) | size (um) | placement |
|---|---|---|---|
| zander_idac | 1.0, 0.0 | 234.1 x 257.8 | lower row |
| zander_core | 241.1, 0.0 | 178.2 x 205.0 | lower row |
| zander_comp | 37.8, 281.2 | 58.3 x 53.5 | upper row, turned over |
| zander_bias | 102.1, 281.2 | 135.5 x 100.5 | upper row, turned over |

| pin | edge | layer | position (um) |
|---|---|---|---|
| VDD | left | metal4 | y 278.70 |
| EN | left | metal4 | y 261.90 |
| CAL | left | metal4 | y 262.70 |
| TRIM4 to TRIM0 | left | metal4 | y 263.50 to 266.70, 0.8 um apart |
| IREF | left | metal4 | y 267.50 |
| CMP | left | metal4 | y 268.30 |
| VIN | left | metal4 | y 269.10 |
| VFB | left | metal4 | y 269.90 |
| VDDO | lower | metal5 | x 331.24 (the core's plate, 115.9 um wide) |
| VOUT | right | metal5 | y 12.54 |
| VSS | right | metal3 | y 5.13 |

Each script computes the resistance of the metal that carries the supply and load currents, and `benches/fixture.inc` keeps it in series with the macro's pins (`benches/core_metal.inc` and `benches/macro_metal.inc`, both written by the scripts), because the extraction holds capacitance only.

| route | resistance (Ohm) |
|---|---|
| VDD, pin to the core's port along the channel | 2.121 |
| VDDO, pin to MPO's sources | 0.071 |
| VOUT, MPO's drains to the core's edge (the longer of its two routes) | 0.181 |
| VOUT, the core's edge to the pin | 0.007 |
| VSS, MNO's sources to the core's edge | 0.105 |
| VSS, the core's edge to the pin | 0.045 |

The other routes of the channel carry tens of uA at most. `layout/zander.py` prints each one's resistance and its capacitance to the substrate: 25 to 31 Ohm and 26 to 30 fF for the longest (EN, CAL, VIN, VFB, IABP, IABN and IREP, 204 to 258 um), and 16 to 17 Ohm and 20 fF for the bias lines NB, NC, PB, PC and PRE. Their capacitance is in the extraction of the whole macro, which row macro_function simulates, but not in `signoff/zander.toml`, where the leaves are extracted and the top level is the schematic.

### Blocks

The core is 178.2 x 205.0 um (1.15 to 1) in six rows stacked over one another. The output row is at the bottom: MPO with MPR's finger pairs among its own in a VDDO well, MNO beside it on its own VSS taps, and the Miller and reference capacitors on MIM over MPO. The class-AB pair with the stacks and the precharge switches, the input pairs, the summing-stage cascodes, mirrors and resistors, the slew paths, and the replica switches follow upwards. The input pairs, the summing-stage mirrors and cascodes and the translinear stacks are common-centroid arrays with dummies at both ends (XMC, XMS and XMB are placed in finger pairs, AABBBBAA), and MPR's centroid lies on MPO's. The matched nets BR and BL, FR and FL, and INP and INN run side by side between VSS shields, so that the two nets of each pair carry the same wiring capacitance within about 2 % (design notes, section "Matched nets of the core").

The DAC's 138 PMOS unit sources of every group, reference and outputs alike, form one 5 x 29 lattice with dummies, and its NMOS units one 3 x 21 lattice, with every group's centroid on the lattice's centre. The bias draws XMwide's 16 units with XMnref and XMsense as one NMOS array (d WWWW SS WWWW SS N SS WWWW SS WWWW d), the PB mirror's 6/1 units (XMpref, XMpmirror, XMct_feed) and their cascodes as matched PMOS arrays, and the loop resistors in one row with a dummy at each end. The comparator's pair and mirror are ABBA with dummies, its bias copies TD 77 DT, and its resistor string equal segments with end dummies.

![zander_core](doc/zander_core_layout.png)

## Results

Every figure below comes from one clean-clone run of `.ci/run` (which calls `make test`, so `signoff run` on each configuration) at revision 67bea24, with `../shared` beside the clone and an empty HOME. It took 12.0 minutes on 8 cores and 54.9 minutes of CPU time (user 3239 s, sys 54 s), so a 2-core machine needs about 30 of its 120 minutes. Every figure equals that of the run at 18f170e, which took 37.8 minutes and 197 CPU-minutes with no change to the circuits or the benches since; the single ngspice runs are about three times faster on this machine (iqcode at tt 42 s against 125 s), for a reason not traced. In `signoff/zander.toml` the core, the bias, the DAC and the comparator are their extracted layouts (capacitance only, Magic's netlists with each group of equal parallel transistors as one instance) and the macro's top level is its schematic, with the drawn VDD, VDDO, VOUT and VSS metal as series resistors and the SAR RTL co-simulated in the trim and product benches. A configuration holds one netlist of a cell, so rows that the specification sets on the schematic (row 4, offset) also ran on the extracted blocks. Rows thd_model, model_agreement and ofdm come from the model, whose parameters the model bench extracts from the extracted blocks at the same corner, and the same bench measures the slew and OFDM rows on the transistors. logic_bench and logic_reset come from the RTL in Icarus, and the flow rows from the routed SAR. Rows of the drawn blocks' own configurations come from the block extracted (Magic's netlist as it is) with the rest as schematics, and macro_function from the whole macro extracted. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, resistors and capacitors high) and ff_hot (1.98 V, 85 C, low). Mismatch rows use 10 fixed seeds a corner (20 for offset, 5 for iq_monotonic).

| row | limit | tt | ss_cold | ff_hot | source | status |
|---|---|---|---|---|---|---|
| bw, closed-loop bandwidth at 0.9 V (MHz) | at least 8 | 33.2 | 26.0 | 39.9 | extracted blocks | met |
| core_bw, the same in signoff/zander_core.toml (MHz) | at least 8 | 31.7 | 25.4 | 37.8 | extracted core | met |
| pm_035, phase margin at 0.35 V (deg) | at least 50 | 83.5 | 83.3 | 83.5 | extracted blocks | met |
| pm_130, phase margin at 1.3 V (deg) | at least 50 | 75.4 | 82.9 | 69.3 | extracted blocks | met |
| pm_090, phase margin at 0.9 V (deg) | at least 50 | 73.3 | 76.4 | 70.0 | extracted blocks | met |
| wake, EN to within 9 mV of 0.9 V (us) | at most 2 | 0.73 | 0.92 | 0.56 | extracted blocks | met |
| iq_trim, Iq after the SAR trim at the corner (uA) | 270 to 330 | 296.1 | 296.1 | 297.8 | extracted blocks, RTL | met with a trim at each corner, missed with the production code held (below) |
| iq_trim_mismatch (uA) | 270 to 330 | 290.4 to 302.6 | 294.5 to 306.8 | 292.0 to 306.4 | extracted blocks, RTL | met with a trim at each corner |
| idac_iq_trim, iq_trim in signoff/zander_idac.toml (uA) | 270 to 330 | 305.3 | 296.4 | 303.9 | extracted DAC, RTL | met |
| comp_iq_trim, iq_trim in signoff/zander_comp.toml (uA) | 270 to 330 | 294.4 | 296.4 | 303.9 | extracted comparator, RTL | met |
| thd_model, THD on the model (dBc) | at most -40 | -45.7 | -43.7 | -45.4 | model (extracted blocks) | met |
| idd, supply current, PA idle, CAL low (mA) | at most 0.9 | 0.544 | | | extracted blocks | met |
| ipd, power-down current (uA) | at most 10 | | | 2.28 | extracted blocks | met |
| function, track THD of the 1 MHz sine (dBc) | at most -40 | -45.5 | -43.5 | -45.5 | extracted blocks | met |
| macro_function, the same in signoff/zander_macro.toml (dBc) | at most -40 | -45.5 | -43.5 | -45.5 | extracted macro | met |
| function_tt, product sequence THD (dBc) | at most -40 | -45.5 | | | extracted blocks, RTL | met |
| startup, bias after a slow ramp over normal enable | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | extracted bias | met |
| bias_startup, the same in signoff/zander_bias.toml | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | extracted bias | met |
| offset, 3 sigma of 20 samples (mV), reported | -9 to 9 | -5.3 to 8.4 | | | extracted blocks | met (stretch) |
| noise at 1 MHz (nV/rtHz), stretch | at most 50 | 18.8 | 18.8 | 19.1 | extracted blocks | met (stretch) |
| model_agreement, model against transistor THD (dB) | at most 3 | 0.23 | | | model (extracted blocks) | met |
| ofdm, tracking error on the model (dB), stretch | at most -30 | -34.9 | -33.0 | -36.7 | model (extracted blocks) | met (stretch) |
| logic_bench, failed checks of the SAR testbench | 0 | 0 | | | RTL | met |
| logic_reset, outputs unknown after reset | 0 | 0 | | | RTL | met |
| flow_violations, routing, antenna, slew, capacitance and fanout | 0 | 0 | | | routed SAR | met |
| flow_setup, worst setup slack over ss and ff (ns) | at least 0 | 17.22 | | | routed SAR | met |
| flow_hold, worst hold slack over ss and ff (ns) | at least 0 | 0.101 | | | routed SAR | met |

Rows iq_trim and iq_trim_mismatch trim at each corner's own temperature and supply. A part is trimmed once, at 27 C and 1.8 V, and holds its code in the field. With that code held, row 4 is missed where cold meets the high supply or heat the low supply, against 270 to 330 uA: 334.7 uA at ss_cold's process and passives at -20 C and 1.98 V, 267.4 uA at ss with typical passives at 85 C and 1.62 V, and 319.9 to 337.4 uA and 263.2 to 298.4 uA over the fixed-seed mismatch at the two crossings. These figures are not of the run above. They come from the hold bench run by `signoff sim` at those conditions at revision 6c7bbc3, every block extracted (design notes, "Held code outside the window at cold and high supply"). Rows iq_hold and iq_hold_crossed hold only the crossings where supply and temperature pull against each other. The miss stands in `signoff/pending`, and its cause in the datasheet's production trim section.

The project adds rows of its own in the same run.

| row | limit | tt | ss_cold | ff_hot | source | status |
|---|---|---|---|---|---|---|
| slew_rise, least rising rate over ten bands of VOUT (V/us) | at least 12 | 18.4 | 13.2 | 23.6 | extracted blocks | met |
| slew_fall, least falling rate over ten bands of VOUT (V/us) | at least 12 | 21.8 | 18.5 | 18.5 | extracted blocks | met |
| ofdm_transistor, transistors on the 8 us OFDM segment (dB) | at most -30 | -35.2 | -31.3 | -36.2 | extracted blocks | met |
| ofdm_agreement, model against transistors on that segment (dB) | at most 3 | 0.86 | 0.87 | 0.09 | model (extracted blocks) | met |
| pm_idle_035, pm_idle_090, phase margin with the PA idle (deg) | at least 50 | 68.0, 60.5 | 70.1, 63.4 | 66.9, 58.8 | extracted blocks | met |
| pm_idle_130, the same at 1.3 V (deg) | at least 50 | 51.7 | 56.9 | 48.5 | extracted blocks | missed, pending |
| pm_idle_cal_090, the same at 0.9 V with CAL high (deg) | at least 50 | 60.2 | 63.4 | 58.3 | extracted blocks | met |
| dcerr_idle_035, dcerr_idle_090, with the PA idle, 10 samples (mV) | -9 to 9 | -3.0 to 4.7 | -3.7 to 4.6 | -0.2 to 7.2 | extracted blocks | met |
| dcerr_idle_130, the same at 1.3 V (mV) | -9 to 9 | -3.1 to 8.6 | -3.8 to 8.2 | 2.4 to 13.1 | extracted blocks | missed, pending |
| iq_hold, Iq with the code found at 27 C and 1.8 V held at the corner (uA) | 270 to 330 | 296.1 | 306.4 | 308.1 | extracted blocks | met |
| iq_hold_mismatch (uA) | 270 to 330 | 293.0 to 302.6 | 294.5 to 310.6 | 297.8 to 318.2 | extracted blocks | met |
| iq_step, larger Iq step beside the landing code (%) | at most 4 | 3.82 | 3.60 | 3.58 | extracted blocks | met |
| iq_monotonic, backward Iq steps over 32 codes, 5 samples | 0 | | 0 | | extracted blocks | met |
| crest_gain, dVOUT/dGP at the 1.3 V crest | at least 3 | | 3.69 | | extracted blocks | met |
| wake_mismatch (us) | at most 2 | 0.70 to 0.76 | 0.90 to 1.02 | 0.55 to 0.57 | extracted blocks | met |
| dcerr_035, dcerr_090, dcerr_130, DC error into the PA load (mV) | -2 to 2 | -0.13 to -0.10 | -0.73 to -0.34 | -0.79 to 0.08 | extracted blocks | met |
| pa_on_droop_090, pa_on_droop_130, VOUT below its level as the PA's 200 Ohm ramps on (mV) | at most 40 | 53.1, 87.6 | 55.9, 87.2 | 46.3, 81.1 | extracted blocks | missed, pending |
| pa_off_rise_090, pa_off_rise_130, VOUT above its level as it ramps off (mV) | at most 40 | 35.0, 54.4 | 35.7, 55.7 | 32.3, 50.1 | extracted blocks | 090 met, 130 missed, pending |
| pa_on_rise, pa_off_droop, the opposite excursions at both levels (mV) | at most 40 | 0.5 to 2.1 | 0.4 to 1.5 | 3.9 to 6.3 | extracted blocks | met |
| pa_on_settle, pa_off_settle, from the ramp's start to within 9 mV (us) | at most 0.5 | 0.21 to 0.22 | 0.21 to 0.22 | 0.20 to 0.21 | extracted blocks | met |

Rows bw, pm_035, pm_130, pm_090, wake and function run again at the code that the trim finds at each extreme corner (19 at ss_cold, 11 at ff_hot) and are met there: 25.3 and 41.3 MHz, at least 67.3 degrees, 0.92 and 0.56 us, -43.5 and -45.5 dBc.

`signoff/zander_core.toml`, `signoff/zander_bias.toml`, `signoff/zander_idac.toml`, `signoff/zander_comp.toml` and `signoff/zander_macro.toml` end SIGNOFF PASS: zero DRC errors in KLayout and in Magic, LVS matched and each locked row met on the extracted block, the macro's LEF true of its layout, and the planted layout faults caught by LVS (the output array's replica pairs drained onto VOUT in the core, and every unit of the DAC's series strings drawn as the string's first device). `signoff/zander_crossed.toml`, now with every block extracted, ends SIGNOFF PASS at the crossings that keep the thinnest margins: power-down at fs, 85 C, 1.98 V is 7.54 uA (at most 10), phase margin at 0.9 V at ss with low resistors 70.1 degrees, wake 0.75, 0.74 and 0.90 us at ff cold, sf cold and ff with high resistors, the lowest VOUT after enable with the PA idle -19.8 and -16.1 mV at ff cold and sf cold (the design review's bound is -20 mV; -3.0 and -13.0 mV with the bias, the DAC and the comparator as schematics), and the held code at fs and sf, at 85 C and 1.98 V and at -20 C and 1.62 V, 290.5 to 315.7 uA (281.9 to 323.0 uA over ten mismatch samples at each). `signoff/zander.toml` ends SIGNOFF OPEN: its three planted faults are caught (the start-up kick left out of the bias's cell and drawing, by row wake; the NMOS pair's tail mirror given the size of the tail compensation mirror below it, by row thd_model; the SAR's settle counter reloaded one short, by row logic_bench), and the five rows of the project's own that it misses (pm_idle_130, dcerr_idle_130, pa_on_droop_090, pa_on_droop_130 and pa_off_rise_130) stand in `signoff/pending`. Row dcerr_idle_130 reads 13.15 mV at ff_hot (mismatch sample 8), where the error is about +6.3 mV before mismatch.

The pending list also holds the review's budget lines that are still missed, each with its figure, and CI prints it. The design notes (`doc/design_notes.md`) keep each failure met while building, and the review table (`doc/design_review.rst`) keeps each finding with the test or run that covers it.

## Building and testing

The project needs these tools on the machine:

- `signoff`, the sign-off command of this workplace. It is the project's sign-off: it runs every bench at every corner, checks DRC and LVS of every drawn block and of the macro, extracts them, checks the macro's LEF, and judges each figure against the locked limits in `signoff/*.limits.toml`, unchanged copies that each configuration includes. Only its last line SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that fails stands in `signoff/pending`.
- ngspice 45 with XSPICE and d_cosim, and the SKY130 kit under `$PDK_ROOT`.
- Magic, Netgen and KLayout, which `signoff` runs for DRC, LVS and extraction. `make layout` also runs Magic to write the macro's LEF, and `make merged` takes each leaf's extraction from `signoff extract`.
- Icarus Verilog (`iverilog`, with the `ivlng` co-simulation library of ngspice).
- OpenROAD-flow-scripts under `$FLOW_HOME`, with OpenROAD, Yosys and KLayout, for the SAR's flow.
- Python 3 with numpy, pytest and gdstk, and matplotlib for `make plots`.

From a fresh clone:

```
make          # runs the product sequence at tt and prints the wake time, the trim code, Iq after the trim and the THD
make layout   # draws every block and the macro into build/layout/, with the macro's LEF
make merged   # each leaf's Magic extraction with its equal parallel transistors merged, into build/merged/
make layout-png  # the layout pictures of the README, doc/zander_layout.png and doc/zander_core_layout.png
make test     # runs the tests, then signoff run on every configuration in signoff/, and prints signoff/pending
make sweeps   # the review's sweeps on the schematic, written to doc/sweeps/
make logic    # the SAR testbench and reset test in Icarus
make flow     # the SAR through the OpenROAD flow on sky130hd into build/flow/, with its slack at both corners
make plots    # the datasheet's curves, from signoff sim runs of the benches, written to doc/plots/
make model-params   # the model bench at tt, whose parameters are kept in doc/model/params_tt.json
make model-records  # THD against amplitude and frequency and long OFDM records on the model, into doc/model/
make datasheet  # the electrical characteristics of doc/datasheet.md, from the signoff run folders in build/signoff/
```

`make datasheet` checks that the run folders' inputs equal the files of the checkout's revision, and fails otherwise. For folders of another revision, name it (`make datasheet REVISION=d554af7`). Every curve of `make plots` names its command, revision and netlist under the picture.

`make gmid` regenerates the gm/ID tables in `doc/gmid/` from `benches/gmid.sp`; the sizing comments in the cells cite them. `signoff sim signoff/zander.toml BENCH --corner CORNER` runs one bench at one corner while designing.

| configuration | kind | what it holds |
|---|---|---|
| `signoff/zander.toml` | models | every row of the specification and the project's own rows, with the four blocks extracted, the model, logic and flow benches, and the planted faults in circuits and logic |
| `signoff/zander_core.toml` | analog | DRC, LVS and extraction of zander_core, row core_bw, and the planted layout fault of the output array |
| `signoff/zander_bias.toml` | analog | DRC, LVS and extraction of zander_bias, row bias_startup |
| `signoff/zander_idac.toml` | analog | DRC, LVS and extraction of zander_idac, row idac_iq_trim, and the planted layout fault of the DAC's series strings |
| `signoff/zander_comp.toml` | analog | DRC, LVS and extraction of zander_comp, row comp_iq_trim |
| `signoff/zander_macro.toml` | analog | DRC, LVS, extraction and LEF of the whole macro zander, row macro_function |
| `signoff/zander_crossed.toml` | models | the crossings of process, supply, temperature and passives that keep a thin margin, and the held trim code at fs and sf, hot and high supply and cold and low supply, with mismatch; the four blocks extracted |

`make sweeps` reads `benches/sweeps.toml`, which runs the schematic at the locked corners: phase margin over 0.6 to 1.0 V, gm1 over 0.35 to 1.3 V, Iq against code with 5 mismatch samples at ss_cold, the output stage's DC transfer at ss_cold, and the replica's leakage with CAL low at ff_hot. Each CSV in `doc/sweeps/` names the revision that made it and summarises each run in its comment lines, misses too.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file: the five leaf blocks, `zander_core` and `zander` |
| `benches/` | ngspice decks, one a bench, with their shared fixtures, the gm/ID sweep, the sweeps' runner and the generators of the curves and the datasheet table |
| `layout/` | the shared drawing module, one gdstk script a block, the macro's assembly, its LEF script for Magic, the pictures' generator and the merger of parallel transistors in the extracted leaves |
| `rtl/` | `zander_sar.sv`, its d_cosim wrapper, its testbench and its reset test |
| `flow/` | the OpenROAD flow configuration, constraints and timing script of the SAR, and the reader of its reports |
| `model/` | the behavioural model of the follower and the generator of its long records |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | design notes, the review table, the gm/ID tables, the sweeps, the layout pictures, the curves (`plots/`) and the electrical characteristics |
| `tests/` | pytest tests of the measurements, the sweeps' runner, the gm/ID tabulator, the SAR co-simulation, the flow's report reader, the spectrum of the curves, the datasheet table, the resistance and capacitance of the drawn metal and the merger of extracted transistors; `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
