# ZANDER envelope amplifier

ZANDER is a SKY130 hard macro that supplies the 2.4 GHz WLAN power amplifier (PA) of a wearable chip. It is a rail-to-rail class-AB amplifier run as a unity-gain follower, so the PA supply follows the envelope that a DAC writes to its input. It drives 200 Ohm in parallel with 20 pF from 0.35 to 1.3 V, wakes within 2 us of enable, and keeps a closed-loop bandwidth above 8 MHz at every corner. The quiescent current of its output stage is trimmed to 300 uA in production by a SAR controller over a 5-bit current DAC, and the code found at 27 C and 1.8 V is held in the field.

The amplifier has two Miller-compensated stages. Complementary LVT input pairs with a tail switch feed a folded-cascode summing stage, whose outputs GP and GN drive the output devices MPO (pfet_01v8_lvt, 1560/1 um) and MNO. A floating translinear (Monticelli) pair between GP and GN sets the quiescent current from two diode stacks, whose current I_AB comes from the DAC. A constant-gm beta multiplier on res_high_po biases every block, starts itself, and gives the pulse PRE that precharges GP and GN at enable. For the trim, a replica MPR of a quarter of MPO is compared with a reference current from the tester while CAL is high.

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

`zander_core` holds the input stage and the class-AB output stage and is the drawn part of the macro (520 x 45 um). The bias, the DAC and the comparator are schematics in this release. The SAR controller is synthesisable RTL (`rtl/zander_sar.sv`) that is placed outside the macro, in the chip's digital supply domain.

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | core supply, 1.62 to 1.98 V |
| VDDO | supply | output-stage supply, the same rail as VDD on the board |
| VSS | supply | ground, the only substrate tap |
| EN | input | enable. Low parks every block, turns MPO off and pulls VOUT low |
| VIN | input | envelope from the DAC |
| VFB | input | follower sense, tied to VOUT at the load (Kelvin) |
| VOUT | output | PA supply |
| TRIM4..TRIM0 | input | DAC code, TRIM4 the MSB |
| CAL | input | high during the trim search: replica and comparator on, DAC half step removed |
| IREF | input | reference current of 75 uA (300 uA / 4) sunk by the tester during the trim |
| CMP | output | high when the replica carries more than IREF, low while CAL is low |

### SAR controller

| port | direction | function |
|---|---|---|
| clk | input | 40 MHz |
| rst_n | input | asynchronous reset, released through two flops |
| start | input | a rising edge, synchronised, starts a search |
| cmp | input | from CMP, synchronised by two flops |
| trim[4:0] | output | to TRIM4..TRIM0 |
| cal | output | to CAL, high while the search runs |
| done | output | high once the search has ended, with trim held |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD, VDDO | 1.62 | 1.8 | 1.98 | V |
| ambient temperature | -20 | 27 | 85 | C |
| VIN, VOUT | 0.35 | | 1.3 | V |
| envelope bandwidth | | | 5 | MHz |
| source at VIN | | 1 kOhm in series, 0.5 pF at the pin | | |
| PA load, active | | 200 Ohm parallel 20 pF | | |
| PA load, idle (trim, quiescent and supply current) | | 20 pF | | |
| digital inputs | | 0 or VDD through 100 Ohm, 1 ns edges | | |

The corners of sign-off are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, resistors and capacitors high) and ff_hot (1.98 V, 85 C, low). The beta multiplier makes each transconductance follow 1/R, so the loop bandwidth follows the resistor corner rather than temperature, and these three corners bound the rows. The crossings that keep the thinnest margins (fs at 85 C and 1.98 V for power-down leakage, ss with low resistors for phase margin, and the cold and resistor-high wake cases) run in a configuration of their own, listed under the electrical characteristics.

## Operation

### Enable and tracking

While EN is low, every block draws only leakage, MPO's gate is pulled to VDDO and VOUT is pulled low. When EN rises, the beta multiplier starts, and once its start-up releases, PRE holds GP and GN at levels taken from the bias while the output is kept low. When PRE ends the loop closes and VOUT slews to VIN. Wake is measured from EN rising until VOUT stays within 1 % of VIN.

The follower then tracks VIN. The user ties VFB to VOUT at the load, so the drop in the VOUT metal and the package is inside the loop. The PA load is always sourced, so MNO may cut off at the crest while MPO carries the load current.

### Production trim

The DAC's code 16 gives 300 uA of output-stage quiescent current at tt. The untrimmed spread over process, supply, temperature and mismatch is covered by the DAC's range, with steps of 2.7 to 3.6 % of Iq. A trim runs at 27 C and 1.8 V with the PA idle (20 pF only):

| step | action | time |
|---|---|---|
| 1 | raise EN with VIN at the idle level, and wait for the wake | 2 us at most |
| 2 | sink 75 uA from IREF and release rst_n of the SAR | |
| 3 | pulse start | |
| 4 | the SAR raises CAL on the third clock after start (which turns on the replica and the comparator and removes the DAC's half step) and tests bit 4 down to bit 0, 32 clocks each. A bit is set, held, and cleared if the synchronised CMP is high | 160 clocks, 4.0 us at 40 MHz |
| 5 | CAL falls and done rises together, with trim held | |
| 6 | read trim and store it in the chip's trim register; remove IREF | |

Removing the half step while CAL is high makes the search round to the code whose Iq is nearest 300 uA instead of truncating. In the product sequence at tt of the sign-off run below (bench product, extracted core and RTL, which `make` also runs), the search found code 17 in 4.07 us from start to done, and Iq with CAL low was 305.1 uA. The code is held at every temperature and supply afterwards: the DAC's reference sums a current that rises with temperature (the beta multiplier's) and one that falls (a VGS over res_high_po), so Iq at the held code stays within 10 % over the whole range (rows iq_hold and iq_hold_mismatch).

### Power-down

With EN low, CAL low and VOUT pulled low, the macro draws at most 10 uA at 85 C and 1.98 V at every process corner of the kit. The fs corner gives pfet_01v8_lvt its lowest threshold, so MPO leaks most there.

## Electrical characteristics

Every row below is a figure that `signoff run` judged in the clean-clone run named in the first table. The source column says what that run simulated: the extracted core is zander_core drawn and extracted with capacitance only, with the drawn VDDO and VOUT metal in series and the bias, the DAC and the comparator as schematics. RTL means that the SAR ran in co-simulation, the model is the Python model whose parameters come from block simulations of the extracted core at the same corner, and the routed SAR is the stock OpenROAD flow's result on sky130hd. The minimum and maximum are over every corner and mismatch sample that the row ran, and the typical value is the tt run's own.

<!-- electrical characteristics: written by make datasheet -->

Generated by `make datasheet REVISION=41eea1e` (benches/datasheet.py) from the `signoff run` folders build/signoff/{zander,zander_core,zander_crossed} of revision 41eea1e, finished 2026-12-20 15:10 UTC.

| configuration | verdict | revision | finished |
|---|---|---|---|
| signoff/zander.toml | PASS | 41eea1e | 2026-12-20 15:07 UTC |
| signoff/zander_core.toml | PASS | 41eea1e | 2026-12-20 15:08 UTC |
| signoff/zander_crossed.toml | PASS | 41eea1e | 2026-12-20 15:10 UTC |

### Specification rows

| row | parameter | conditions | min | typ | max | limit | unit | source | status |
|---|---|---|---|---|---|---|---|---|---|
| bw | row 1: closed-loop -3 dB bandwidth, follower, VOUT 0.9 V, 200 Ohm \|\| 20 pF, DAC-like source | tt, ss_cold, ff_hot | 25.83 | 33.3 | 40.18 | at least 8 | MHz | extracted core | met |
| pm_035 | row 2: loop phase margin with VOUT at 0.35 V, 200 Ohm \|\| 20 pF | tt, ss_cold, ff_hot | 73.83 | 74.78 | 76.09 | at least 50 | deg | extracted core | met |
| pm_130 | row 2: loop phase margin with VOUT at 1.3 V, 200 Ohm \|\| 20 pF | tt, ss_cold, ff_hot | 61.95 | 66.5 | 74.85 | at least 50 | deg | extracted core | met |
| wake | row 3: from EN rising to VOUT staying within 1 % of a 0.9 V input | tt, ss_cold, ff_hot | 0.5024 | 0.6415 | 0.8369 | at most 2 | us | extracted core | met |
| iq_trim | row 4: output-stage quiescent current after the SAR trim, 300 uA +- 10 % | tt, ss_cold, ff_hot | 296.8 | 300.5 | 300.5 | 270 to 330 | uA | extracted core, RTL | met |
| iq_trim_mismatch | row 4 with the fixed-seed mismatch at every corner | tt (10 samples), ss_cold (10 samples), ff_hot (10 samples) | 287.6 |  | 305.2 | 270 to 330 | uA | extracted core, RTL | met |
| thd_model | row 5: THD of a 1 MHz sine from 0.35 to 1.3 V | tt, ss_cold, ff_hot | -47.37 | -47.37 | -47.05 | at most -40 | dBc | model | met |
| idd | row 6: supply current without load current, trim comparator off, VOUT 0.9 V | tt | 0.5378 | 0.5378 | 0.5378 | at most 0.9 | mA | extracted core | met |
| ipd | row 7: power-down supply current with the output pulled low | ff_hot | 2.135 |  | 2.135 | at most 10 | uA | extracted core | met |
| offset | offset before trim, reported (no trim touches it); bound is 1 % of 0.9 V; fixed-seed mismatch | tt, 3sigma of 20 samples | -5.428 |  | 5.966 | -9 to 9 | mV | extracted core | met (stretch) |
| model_agreement | model THD against transistor THD of the same sine at the same corner | tt | 0.0382 | 0.0382 | 0.0382 | at most 3 | dB | model | met |
| noise | stretch: output noise at 1 MHz, estimated from .noise | tt, ss_cold, ff_hot | 18.94 | 18.94 | 19.3 | at most 50 | nV/rtHz | extracted core | met (stretch) |
| ofdm | stretch: rms error against the OFDM envelope band-limited to 5 MHz, delay removed, over its rms | tt, ss_cold, ff_hot | -40.01 | -38.95 | -38.95 | at most -30 | dB | model | met (stretch) |
| function | main function at every corner: from sleep, EN, then a 1 MHz sine 0.35-1.3 V into 200 Ohm \|\| 20 pF | tt, ss_cold, ff_hot | -47.34 | -47.34 | -45.92 | at most -40 | dBc | extracted core | met |
| function_tt | main function at typical: EN, SAR trim, comparator off, then the 1 MHz sine | tt | -47.35 | -47.35 | -47.35 | at most -40 | dBc | extracted core, RTL | met |
| pm_090 | stability where the input pairs hand over: loop phase margin with VOUT at 0.9 V | tt, ss_cold, ff_hot | 61.42 | 63.4 | 66.53 | at least 50 | deg | extracted core | met |
| startup | start-up of the self-biased beta multiplier: its current after a slow supply ramp with EN high, over its value after a normal enable | tt, ss_cold, ff_hot | 1 | 1 | 1 | 0.95 to 1.05 |  | schematic | met |
| logic_bench | self-checking SAR bench around a model of DAC, replica and comparator; failed checks | tt | 0 | 0 | 0 | at most 0 |  | RTL | met |
| logic_reset | Icarus reset test: outputs unknown after reset | tt | 0 | 0 | 0 | at most 0 |  | RTL | met |
| flow_violations | stock OpenROAD flow, sky130hd: routing and antenna violations of the SAR controller | tt | 0 | 0 | 0 | at most 0 |  | routed SAR | met |
| flow_setup | worst setup slack of the routed SAR controller over the slow and fast corners, 5 % derate | tt | 17.22 | 17.22 | 17.22 | at least 0 | ns | routed SAR | met |
| flow_hold | worst hold slack of the routed SAR controller over the slow and fast corners, 5 % derate | tt | 0.1009 | 0.1009 | 0.1009 | at least 0 | ns | routed SAR | met |

### Rows of the project

| row | parameter | conditions | min | typ | max | limit | unit | source | status |
|---|---|---|---|---|---|---|---|---|---|
| iq_hold | Iq with the code found at 27 C and 1.8 V held at the corner's own temperature and supply | tt, ss_cold, ff_hot | 290 | 300.5 | 316.3 | 270 to 330 | uA | extracted core | met |
| iq_hold_mismatch | iq_hold with the fixed-seed mismatch at every corner | tt (10 samples), ss_cold (10 samples), ff_hot (10 samples) | 284.4 |  | 324.6 | 270 to 330 | uA | extracted core | met |
| iq_step | the larger Iq step beside the code nearest 300 uA, so that rounding keeps Iq within 2 % | tt, ss_cold, ff_hot | 3.055 | 3.344 | 3.374 | at most 4 | % | extracted core | met |
| iq_monotonic | codes where Iq falls as the code rises, with the fixed-seed mismatch where the steps are nearest to crossing | ss_cold (5 samples) | 0 |  | 0 | at most 0 |  | extracted core | met |
| crest_gain | output stage gain dVOUT/dGP with VOUT at 1.3 V into 200 Ohm \|\| 20 pF, from a DC sweep | ss_cold | 3.771 |  | 3.771 | at least 3 |  | extracted core | met |
| wake_mismatch | row wake with the fixed-seed mismatch at every corner, because offset eats into the 9 mV window | tt (10 samples), ss_cold (10 samples), ff_hot (10 samples) | 0.4905 |  | 0.9085 | at most 2 | us | extracted core | met |
| bw_trimmed_ss_cold | row bw at the trimmed code 20 of ss_cold | ss_cold code 20 | 25.59 |  | 25.59 | at least 8 | MHz | extracted core | met |
| pm_035_trimmed_ss_cold | row pm_035 at the trimmed code 20 of ss_cold | ss_cold code 20 | 74.87 |  | 74.87 | at least 50 | deg | extracted core | met |
| pm_130_trimmed_ss_cold | row pm_130 at the trimmed code 20 of ss_cold | ss_cold code 20 | 74.95 |  | 74.95 | at least 50 | deg | extracted core | met |
| pm_090_trimmed_ss_cold | row pm_090 at the trimmed code 20 of ss_cold | ss_cold code 20 | 67.06 |  | 67.06 | at least 50 | deg | extracted core | met |
| wake_trimmed_ss_cold | row wake at the trimmed code 20 of ss_cold | ss_cold code 20 | 0.8358 |  | 0.8358 | at most 2 | us | extracted core | met |
| function_trimmed_ss_cold | row function at the trimmed code 20 of ss_cold | ss_cold code 20 | -46.27 |  | -46.27 | at most -40 | dBc | extracted core | met |
| bw_trimmed_ff_hot | row bw at the trimmed code 9 of ff_hot | ff_hot code 9 | 40.71 |  | 40.71 | at least 8 | MHz | extracted core | met |
| pm_035_trimmed_ff_hot | row pm_035 at the trimmed code 9 of ff_hot | ff_hot code 9 | 74.07 |  | 74.07 | at least 50 | deg | extracted core | met |
| pm_130_trimmed_ff_hot | row pm_130 at the trimmed code 9 of ff_hot | ff_hot code 9 | 61.41 |  | 61.41 | at least 50 | deg | extracted core | met |
| pm_090_trimmed_ff_hot | row pm_090 at the trimmed code 9 of ff_hot | ff_hot code 9 | 59.68 |  | 59.68 | at least 50 | deg | extracted core | met |
| wake_trimmed_ff_hot | row wake at the trimmed code 9 of ff_hot | ff_hot code 9 | 0.5019 |  | 0.5019 | at most 2 | us | extracted core | met |
| function_trimmed_ff_hot | row function at the trimmed code 9 of ff_hot | ff_hot code 9 | -45.82 |  | -45.82 | at most -40 | dBc | extracted core | met |
| dcerr_035 | VOUT minus the ideal input at 0.35 V into 200 Ohm \|\| 20 pF, operating point | tt, ss_cold, ff_hot | -0.2587 | -0.008153 | 0.153 | -2 to 2 | mV | extracted core | met |
| dcerr_090 | VOUT minus the ideal input at 0.9 V into 200 Ohm \|\| 20 pF, operating point | tt, ss_cold, ff_hot | -0.436 | -0.05916 | 0.168 | -2 to 2 | mV | extracted core | met |
| dcerr_130 | VOUT minus the ideal input at 1.3 V into 200 Ohm \|\| 20 pF, operating point | tt, ss_cold, ff_hot | -0.6734 | -0.1109 | 0.3442 | -2 to 2 | mV | extracted core | met |

### Drawn core

| row | parameter | conditions | min | typ | max | limit | unit | source | status |
|---|---|---|---|---|---|---|---|---|---|
| core_bw | row 1 on the drawn core: closed-loop -3 dB bandwidth of the follower at 0.9 V into 200 Ohm \|\| 20 pF, with zander_core extracted (C only) and the other blocks schematic | tt, ss_cold, ff_hot | 25.83 | 33.3 | 40.18 | at least 8 | MHz | extracted core | met |

### Crossings of process, supply and temperature

| row | parameter | conditions | min | typ | max | limit | unit | source | status |
|---|---|---|---|---|---|---|---|---|---|
| ipd_fs_hot | power-down current at fs, 85 C, 1.98 V with the output pulled low | fs_hot | 7.257 |  | 7.257 | at most 10 | uA | extracted core | met |
| pm_090_ss_cold_rc_low | loop phase margin with VOUT at 0.9 V into 200 Ohm \|\| 20 pF | ss_cold_rc_low | 60.13 |  | 60.13 | at least 50 | deg | extracted core | met |
| wake_crossed | row wake at the crossings | ff_cold, sf_cold, ff_hot_rc_high | 0.6495 |  | 0.8423 | at most 2 | us | extracted core | met |
| enable_dip | lowest VOUT after EN with the PA idle, the design review's bound for the dip through the GN Miller capacitor | ff_cold, sf_cold | -19.68 |  | -16.6 | at least -20 | mV | extracted core | met |

<!-- end of the electrical characteristics -->

## Behavioural model

The model (`model/zander_model.py`) solves the follower in time with the loop gain, the poles, the output stage's static curve into the PA load and the slew limits that the model bench extracts at each corner from the extracted core. It gives the THD of the 1 MHz sine (row 5) and the tracking error of an 802.11g-style OFDM envelope (52 subcarriers at 312.5 kHz spacing, band-limited to 5 MHz, mapped to 0.35 to 1.3 V), taken against the envelope's rms about its mean after the delay is removed. At tt it is compared with the transistors on the same sine (model_agreement). Records too long for sign-off, THD against amplitude and frequency and long OFDM records, are written by `make model-records` into `doc/model/` from the parameters of a tt run (`make model-params`).

## Typical characteristics

Each curve names the command, the revision and the netlist of its own run under the picture (`make plots`).

![Closed-loop response at the three corners](plots/closed_loop.png)

![Loop gain with VOUT at 0.9 V](plots/loop_gain_090.png)

![Loop gain with VOUT at 0.35 V](plots/loop_gain_035.png)

![Loop gain with VOUT at 1.3 V](plots/loop_gain_130.png)

![Wake at tt](plots/wake.png)

![1 MHz sine into the PA load at tt](plots/sine.png)

![Harmonics of that sine](plots/spectrum.png)

![Quiescent current against trim code](plots/iq_code.png)

![Quiescent current over temperature at the held code](plots/iq_temperature.png)

## Layout

![Layout of zander_core](zander_core_layout.png)

zander_core is one row of finger arrays, 520.2 x 44.6 um. The input pairs, the summing-stage mirrors and cascodes and the translinear stacks are common-centroid arrays with dummies at both ends, and MPR's finger pairs are spread evenly among MPO's. The Miller capacitors are MIM above the output stage, and VDDO and VOUT run on straps of metal2 to metal5 over MPO. Every pin is labelled on metal in the top cell.

## Known limitations

The review budget lines that are still missed, each with its figure, are listed in `signoff/pending` and in the review table (`doc/design_review.rst`). None of them fails a row of this datasheet.
