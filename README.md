# ZANDER

ZANDER is a SKY130 hard macro that supplies the 2.4 GHz WLAN power amplifier of a wearable chip. It is a rail-to-rail class-AB amplifier used as a unity-gain follower, so the PA supply follows the envelope that a DAC writes to its input. It drives 200 Ohm in parallel with 20 pF from 1.62 to 1.98 V and -20 to 85 C, wakes within 2 us of enable, and its quiescent current is trimmed in production by a SAR controller over a 5-bit current DAC.

The amplifier has two stages. A complementary LVT input pair with a tail switch feeds a folded-cascode summing stage, whose two outputs GP and GN drive the output devices MPO (1560/1 um) and MNO. A floating translinear (Monticelli) pair between GP and GN holds the quiescent current, biased by two diode stacks whose current I_AB comes from the DAC. A constant-gm beta multiplier on res_high_po biases everything, starts itself, and gives a pulse PRE at start-up that precharges GP and GN. The DAC's reference adds a current that falls with temperature to the beta multiplier's, which rises, so that a code found at 27 C holds Iq over temperature. For the trim, a replica MPR of a quarter of MPO is compared with a reference current from the tester while CAL is high.

`zander_core` (the input stage and the class-AB output stage) is drawn by one gdstk script and checked by DRC, LVS and a capacitance-only extraction. Rows 1, 2, 3, 6, 7 and the function rows run on its extracted netlist, with the drawn VDDO and VOUT metal in series. The bias, the DAC and the comparator are schematics with estimated wire loads between the blocks.

A behavioural model of the follower (`model/zander_model.py`) takes its loop gain, poles, output curve and slew limits from simulations of the extracted core at each corner, and predicts the THD of the 1 MHz sine and the tracking error of an OFDM envelope. The SAR controller has its own self-checking testbench and reset test in Icarus, and goes through the stock OpenROAD flow on sky130hd. The macro's reference manual is `doc/datasheet.md`.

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

`zander_core` holds `zander_input` and `zander_classab` and is the level that will be drawn. `zander` wires the core to the bias, the DAC and the comparator.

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

## Layout of the core

![zander_core](doc/zander_core_layout.png)

`make layout` runs `layout/zander_core.py`, which draws zander_core into `build/layout/zander_core.gds` (never committed) and writes `benches/core_metal.inc` with the resistance of the drawn VDDO and VOUT metal (0.072 and 0.118 Ohm). The core is 520 x 45 um. It is one row of finger arrays: NMOS on VSS taps, PMOS in a VDD well, and MPO with MPR in a VDDO well, with the Miller and reference capacitors on MIM above the output stage. The input pairs, the summing-stage mirrors and cascodes and the translinear stacks are common-centroid arrays with dummies at both ends. MPR's finger pairs are spread evenly among MPO's own, and MPO is cut into four segments with tap columns between them for latch-up. Each pin rises on metal3 to one metal4 track per net, and VDDO and VOUT run on straps of metal2 to metal5 over MPO. VSS is the only net that taps the substrate. The picture is made by `layout/zander_core_png.py`.

## Results

Every figure below comes from one clean-clone run of `.ci/run` (which calls `make test`, so `signoff run` on each configuration) at revision 41eea1e (29.4 minutes on 8 cores, with an empty HOME). The run at 0444b3d before it gave every figure the same. In that run zander_core is the extracted layout (capacitance only, with the drawn VDDO and VOUT metal as series resistors) and the bias, the DAC and the comparator are schematics, with the SAR RTL co-simulated in the trim and product benches. A configuration holds one netlist of a cell, so rows that the specification sets on the schematic (row 4, offset) also ran with the extracted core; startup runs the bias alone. Rows thd_model, model_agreement and ofdm come from the model, whose parameters the model bench extracts from the extracted core at the same corner, logic_bench and logic_reset from the RTL in Icarus, and the flow rows from the routed SAR. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, resistors and capacitors high) and ff_hot (1.98 V, 85 C, low). Mismatch rows use 10 fixed seeds a corner (20 for offset, 5 for iq_monotonic).

| row | limit | tt | ss_cold | ff_hot | source | status |
|---|---|---|---|---|---|---|
| bw, closed-loop bandwidth at 0.9 V (MHz) | at least 8 | 33.3 | 25.8 | 40.2 | extracted core | met |
| core_bw, the same in signoff/zander_core.toml (MHz) | at least 8 | 33.3 | 25.8 | 40.2 | extracted core | met |
| pm_035, phase margin at 0.35 V (deg) | at least 50 | 74.8 | 73.8 | 76.1 | extracted core | met |
| pm_130, phase margin at 1.3 V (deg) | at least 50 | 66.5 | 74.9 | 62.0 | extracted core | met |
| pm_090, phase margin at 0.9 V (deg) | at least 50 | 63.4 | 66.5 | 61.4 | extracted core | met |
| wake, EN to within 9 mV of 0.9 V (us) | at most 2 | 0.64 | 0.84 | 0.50 | extracted core | met |
| iq_trim, Iq after the SAR trim (uA) | 270 to 330 | 300.5 | 298.9 | 296.8 | extracted core, RTL | met |
| iq_trim_mismatch (uA) | 270 to 330 | 294.6 to 304.8 | 293.3 to 304.3 | 287.6 to 305.2 | extracted core | met |
| thd_model, THD on the model (dBc) | at most -40 | -47.4 | -47.1 | -47.1 | model (extracted core) | met |
| idd, supply current, PA idle, CAL low (mA) | at most 0.9 | 0.538 | | | extracted core | met |
| ipd, power-down current (uA) | at most 10 | | | 2.14 | extracted core | met |
| function, track THD of the 1 MHz sine (dBc) | at most -40 | -47.3 | -46.3 | -45.9 | extracted core | met |
| function_tt, product sequence THD (dBc) | at most -40 | -47.3 | | | extracted core, RTL | met |
| startup, bias after a slow ramp over normal enable | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | schematic (bias) | met |
| offset, 3 sigma of 20 samples (mV), reported | -9 to 9 | -5.4 to 6.0 | | | extracted core | met (stretch) |
| noise at 1 MHz (nV/rtHz), stretch | at most 50 | 18.9 | 19.0 | 19.3 | extracted core | met (stretch) |
| model_agreement, model against transistor THD (dB) | at most 3 | 0.04 | | | model (extracted core) | met |
| ofdm, tracking error on the model (dB), stretch | at most -30 | -39.0 | -40.0 | -39.3 | model (extracted core) | met (stretch) |
| logic_bench, failed checks of the SAR testbench | 0 | 0 | | | RTL | met |
| logic_reset, outputs unknown after reset | 0 | 0 | | | RTL | met |
| flow_violations, routing and antenna | 0 | 0 | | | routed SAR | met |
| flow_setup, worst setup slack over ss and ff (ns) | at least 0 | 17.22 | | | routed SAR | met |
| flow_hold, worst hold slack over ss and ff (ns) | at least 0 | 0.101 | | | routed SAR | met |

The project adds rows of its own in the same run.

| row | limit | tt | ss_cold | ff_hot | source | status |
|---|---|---|---|---|---|---|
| iq_hold, Iq with the code found at 27 C and 1.8 V held at the corner (uA) | 270 to 330 | 300.5 | 290.0 | 316.3 | extracted core | met |
| iq_hold_mismatch (uA) | 270 to 330 | 294.6 to 304.8 | 284.4 to 300.1 | 309.0 to 324.6 | extracted core | met |
| iq_step, larger Iq step beside the landing code (%) | at most 4 | 3.34 | 3.06 | 3.37 | extracted core | met |
| iq_monotonic, backward Iq steps over 32 codes, 5 samples | 0 | | 0 | extracted core | | met |
| crest_gain, dVOUT/dGP at the 1.3 V crest | at least 3 | | 3.77 | extracted core | | met |
| wake_mismatch (us) | at most 2 | 0.62 to 0.67 | 0.79 to 0.91 | 0.49 to 0.52 | extracted core | met |
| dcerr_035, dcerr_090, dcerr_130, DC error into the PA load (mV) | -2 to 2 | -0.11 to -0.01 | -0.67 to -0.26 | 0.15 to 0.34 | extracted core | met |

Rows bw, pm_035, pm_130, pm_090, wake and function run again at the code that the trim finds at each extreme corner (20 at ss_cold, 9 at ff_hot) and are met there: 25.6 and 40.7 MHz, at least 59.7 degrees, 0.84 and 0.50 us, -46.3 and -45.8 dBc.

`signoff/zander_core.toml` ends SIGNOFF PASS: zero DRC errors in KLayout and in Magic, LVS matched (netgen: circuits match uniquely), core_bw met, and the planted layout fault caught by LVS. `signoff/zander_crossed.toml` ends SIGNOFF PASS at the crossings that keep the thinnest margins: power-down at fs, 85 C, 1.98 V is 7.26 uA (at most 10), phase margin at 0.9 V at ss with low resistors 60.1 degrees, wake 0.65, 0.72 and 0.84 us at ff cold, sf cold and ff with high resistors, and the lowest VOUT after enable with the PA idle -19.7 and -16.6 mV at ff cold and sf cold (the design review's bound is -20 mV). `signoff/zander.toml` ends SIGNOFF PASS with its three planted faults caught: the start-up kick left out (row wake), the NMOS pair's tail mirror given the size of the tail compensation mirror below it (row thd_model, -23.6 dBc at ss_cold on the model), and the SAR's settle counter reloaded one short (row logic_bench, 17,849 failed checks).

Every part of the specification is built. The review's budget lines that are still missed are listed in `signoff/pending`, which CI prints, each with its figure. The design notes (`doc/design_notes.md`) keep each failure met while building, and the review table (`doc/design_review.rst`) keeps each finding with the test or run that covers it.

## Building and testing

The project needs these tools on the machine:

- `signoff`, the sign-off command of this workplace. It is the project's sign-off: it runs every bench at every corner, checks DRC and LVS of the drawn core and extracts it, and judges each figure against the locked limits in `signoff/zander.limits.toml` and `signoff/zander_core.limits.toml`. Only its last line SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that fails stands in `signoff/pending`.
- ngspice 45 with XSPICE and d_cosim, and the SKY130 kit under `$PDK_ROOT`.
- Magic, Netgen and KLayout, which `signoff` runs for DRC, LVS and extraction.
- Icarus Verilog (`iverilog`, with the `ivlng` co-simulation library of ngspice).
- OpenROAD-flow-scripts under `$FLOW_HOME`, with OpenROAD, Yosys and KLayout, for the SAR's flow.
- Python 3 with numpy, pytest and gdstk, and matplotlib for `make plots`.

From a fresh clone:

```
make          # runs the product sequence at tt and prints the wake time, the trim code, Iq after the trim and the THD
make layout   # draws zander_core into build/layout/zander_core.gds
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
| `signoff/zander.toml` | models | every row of the specification and the project's own rows, with zander_core extracted, the model, logic and flow benches, and the planted faults in circuits and logic |
| `signoff/zander_core.toml` | analog | DRC, LVS and extraction of zander_core, row core_bw, and the planted layout fault |
| `signoff/zander_crossed.toml` | models | the crossings of process, supply, temperature and passives that keep a thin margin |

`make sweeps` reads `benches/sweeps.toml`, which runs the schematic at the locked corners: phase margin over 0.6 to 1.0 V, gm1 over 0.35 to 1.3 V, Iq against code with 5 mismatch samples at ss_cold, the output stage's DC transfer at ss_cold, and the replica's leakage with CAL low at ff_hot. Each CSV in `doc/sweeps/` names the revision that made it and summarises each run in its comment lines, misses too.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file: the five leaf blocks, `zander_core` and `zander` |
| `benches/` | ngspice decks, one a bench, with their shared fixtures, the gm/ID sweep, the sweeps' runner and the generators of the curves and the datasheet table |
| `layout/` | the gdstk script of zander_core and its picture's generator |
| `rtl/` | `zander_sar.sv`, its d_cosim wrapper, its testbench and its reset test |
| `flow/` | the OpenROAD flow configuration, constraints and timing script of the SAR, and the reader of its reports |
| `model/` | the behavioural model of the follower and the generator of its long records |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | design notes, the review table, the gm/ID tables, the sweeps, the layout picture, the curves (`plots/`) and the electrical characteristics |
| `tests/` | pytest tests of the measurements, the sweeps' runner, the gm/ID tabulator, the SAR co-simulation, the flow's report reader, the spectrum of the curves and the datasheet table; `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
