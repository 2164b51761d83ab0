# ZANDER envelope amplifier

ZANDER is a SKY130 hard macro that supplies the 2.4 GHz WLAN power amplifier (PA) of a wearable chip. It is a rail-to-rail class-AB amplifier run as a unity-gain follower, so the PA supply follows the envelope that a DAC writes to its input. It drives 200 Ohm in parallel with 20 pF from 0.35 to 1.3 V, wakes within 2 us of enable, and keeps a closed-loop bandwidth above 8 MHz at every corner. The quiescent current of its output stage is trimmed to 300 uA in production by a SAR controller over a 5-bit current DAC, and the code found at 27 C and 1.8 V is held in the field.

The amplifier has two Miller-compensated stages. Complementary LVT input pairs with a tail switch feed a folded-cascode summing stage, whose outputs GP and GN drive the output devices MPO (pfet_01v8_lvt, 1560/1 um) and MNO (nfet_01v8_lvt, 216/0.5 um). The Miller capacitor on GP goes straight to VOUT, and the one on GN through a nulling resistor. Two slew paths, small pmos and nmos pairs of their own that see VIN minus VFB over the whole common-mode range, pull GP down (XMUO) or up (XMVF) once the error passes a dead band of about 9 mV, and a share that opens beyond about 60 mV carries the rise through the top of the range. The output's rise and fall are therefore not held to the summing stage's current. A slew boost on BR helps the fall below the pairs' handover. A floating translinear (Monticelli) pair between GP and GN sets the quiescent current from two diode stacks, whose current I_AB comes from the DAC. A constant-gm beta multiplier on res_high_po biases every block, starts itself, and gives the pulse PRE that precharges GP and GN at enable. For the trim, a replica MPR of a quarter of MPO is compared with a reference current from the tester while CAL is high.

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

The macro is drawn as four blocks, `zander_core` (the input stage and the class-AB output stage), `zander_bias`, `zander_idac` and `zander_comp`, placed and wired at the top level into 423.3 x 381.7 um. The SAR controller is synthesisable RTL (`rtl/zander_sar.sv`) that is placed outside the macro, in the chip's digital supply domain.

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
| VIN during the trim | | 0.9 | | V |
| digital inputs | | 0 or VDD through 100 Ohm, 1 ns edges | | |

The corners of sign-off are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, resistors and capacitors high) and ff_hot (1.98 V, 85 C, low). The beta multiplier makes each transconductance follow 1/R, so the loop bandwidth follows the resistor corner rather than temperature, and these three corners bound the rows. The crossings that keep the thinnest margins (fs at 85 C and 1.98 V for power-down leakage, ss with low resistors for phase margin, and the cold and resistor-high wake cases) run in a configuration of their own, listed under the electrical characteristics.

## Operation

### Enable and tracking

While EN is low, every block draws only leakage, MPO's gate is pulled to VDDO and VOUT is pulled low. When EN rises, the beta multiplier starts, and once its start-up releases, PRE precharges GP and GN towards levels taken from the bias and turns on a clamp from VOUT to VSS. The loop already runs during PRE. It sees VIN far above VFB and pulls GP down against the precharge switch, so VOUT rises toward VIN against the clamp while MPO draws a current well above Iq from VDDO. When PRE ends, VOUT settles to VIN, and where it has not settled before, it can overshoot VIN. Wake is measured from EN rising until VOUT stays within 1 % of VIN.

The follower then tracks VIN. The user ties VFB to VOUT at the load, so the drop in the VOUT metal and the package is inside the loop. The PA load is always sourced, so MNO may cut off at the crest while MPO carries the load current.

### Production trim

The DAC's code 16 gives 300 uA of output-stage quiescent current at tt. The untrimmed spread over process, supply, temperature and mismatch is covered by the DAC's range, with steps of 2.7 to 3.6 % of Iq. A trim runs at 27 C and 1.8 V with the PA idle (20 pF only). Iq is MPO's current with VOUT at 0.9 V, the PA idle and CAL low, as the trim and hold benches read it.

| step | action | time |
|---|---|---|
| 1 | raise EN with VIN at 0.9 V, and wait for the wake | 2 us at most |
| 2 | sink 75 uA from IREF and release rst_n of the SAR | |
| 3 | pulse start | |
| 4 | the SAR raises CAL on the third clock after start (which turns on the replica and the comparator and removes the DAC's half step) and tests bit 4 down to bit 0, 32 clocks each. A bit is set, held, and cleared if the synchronised CMP is high | 160 clocks, 4.0 us at 40 MHz |
| 5 | CAL falls and done rises together, with trim held | |
| 6 | read trim and store it in the chip's trim register; remove IREF | |

Removing the half step while CAL is high centres the comparator's decisions on 300 uA, so the search rounds instead of truncating. Where the comparator has not recovered from an earlier bit's overdrive within the 32 clocks of a bit, as at ss, 27 C and 1.8 V, the search ends one code below the code whose Iq is nearest 300 uA. The level of VIN during the search moves the code, because MPR's drain sits at the comparator's reference while MPO's drain follows VOUT (design notes, "Product sequence lands one code higher than the trim bench"). The product bench runs the search and reads Iq with VIN at 0.825 V, the offset of its sine. In its sequence at tt of the sign-off run below (bench product, every block extracted and the RTL, which `make` also runs), the search found code 17 in 4.07 us from start to done, and Iq with CAL low was 299.7 uA.

The code is held at every temperature and supply afterwards: the DAC's reference sums a current that rises with temperature (the beta multiplier's) and one that falls (a VGS over res_high_po), so Iq at the held code stays within 10 % at the locked corners and at the crossings of fs and sf with heat and the high supply or cold and the low supply (rows iq_hold, iq_hold_mismatch and the crossed rows). The held Iq moves up to 4.1 % over the supply and up to 6.1 % over temperature, and where cold comes with the high supply, or heat with the low supply, the two add and Iq leaves the window. Row 4 is therefore met with a trim at each corner (rows iq_trim and iq_trim_mismatch) and missed with the production code held: 334.7 uA at ss_cold's process and passives at -20 C and 1.98 V, 267.4 uA at ss with typical passives at 85 C and 1.62 V, and 319.9 to 337.4 uA and 263.2 to 298.4 uA over the fixed-seed mismatch at those two crossings (bench hold at revision 6c7bbc3, every block extracted, in the design notes under "Held code outside the window at cold and high supply").

### Power-down

With EN low, CAL low and VOUT pulled low, the macro draws at most 10 uA at 85 C and 1.98 V at every process corner of the kit. The fs corner gives pfet_01v8_lvt its lowest threshold, so MPO leaks most there.

## Electrical characteristics

Every row below is a figure that `signoff run` judged in the clean-clone run named in the first table. The source column says what that run simulated: the extracted blocks are the core, the bias, the DAC and the comparator, each drawn and extracted with capacitance only, wired by the macro's top-level schematic with the drawn VDD, VDDO, VOUT and VSS metal in series; an extracted block alone (core, bias, DAC or comparator) is that block with the others as schematics, and the extracted macro is the whole drawn macro extracted. RTL means that the SAR ran in co-simulation, the model is the Python model whose parameters come from block simulations of the extracted blocks at the same corner, and the routed SAR is the stock OpenROAD flow's result on sky130hd. The minimum and maximum are over every corner and mismatch sample that the row ran, and the typical value is the tt run's own.

<!-- electrical characteristics: written by make datasheet -->

Generated by `make datasheet` (benches/datasheet.py) from the `signoff run` folders build/signoff/{zander,zander_core,zander_bias,zander_idac,zander_comp,zander_macro,zander_crossed} of revision 67bea24, finished 2026-12-21 18:36 UTC.

| configuration | verdict | revision | finished |
|---|---|---|---|
| signoff/zander.toml | OPEN | 67bea24 | 2026-12-21 18:31 UTC |
| signoff/zander_core.toml | PASS | 67bea24 | 2026-12-21 18:31 UTC |
| signoff/zander_bias.toml | PASS | 67bea24 | 2026-12-21 18:31 UTC |
| signoff/zander_idac.toml | PASS | 67bea24 | 2026-12-21 18:34 UTC |
| signoff/zander_comp.toml | PASS | 67bea24 | 2026-12-21 18:31 UTC |
| signoff/zander_macro.toml | PASS | 67bea24 | 2026-12-21 18:36 UTC |
| signoff/zander_crossed.toml | PASS | 67bea24 | 2026-12-21 18:33 UTC |

### Specification rows

| row | parameter | conditions | min | typ | max | limit | unit | source | status |
|---|---|---|---|---|---|---|---|---|---|
| bw | row 1: closed-loop -3 dB bandwidth, follower, VOUT 0.9 V, 200 Ohm \|\| 20 pF, DAC-like source | tt, ss_cold, ff_hot | 26.03 | 33.18 | 39.93 | at least 8 | MHz | extracted blocks | met |
| pm_035 | row 2: loop phase margin with VOUT at 0.35 V, 200 Ohm \|\| 20 pF | tt, ss_cold, ff_hot | 83.27 | 83.53 | 83.53 | at least 50 | deg | extracted blocks | met |
| pm_130 | row 2: loop phase margin with VOUT at 1.3 V, 200 Ohm \|\| 20 pF | tt, ss_cold, ff_hot | 69.33 | 75.36 | 82.87 | at least 50 | deg | extracted blocks | met |
| wake | row 3: from EN rising to VOUT staying within 1 % of a 0.9 V input | tt, ss_cold, ff_hot | 0.5645 | 0.7313 | 0.9229 | at most 2 | us | extracted blocks | met |
| iq_trim | row 4: output-stage quiescent current after the SAR trim, 300 uA +- 10 % | tt, ss_cold, ff_hot | 296.1 | 296.1 | 297.8 | 270 to 330 | uA | extracted blocks, RTL | met |
| iq_trim_mismatch | row 4 with the fixed-seed mismatch at every corner | tt (10 samples), ss_cold (10 samples), ff_hot (10 samples) | 290.4 |  | 306.8 | 270 to 330 | uA | extracted blocks, RTL | met |
| thd_model | row 5: THD of a 1 MHz sine from 0.35 to 1.3 V | tt, ss_cold, ff_hot | -45.69 | -45.69 | -43.74 | at most -40 | dBc | model | met |
| idd | row 6: supply current without load current, trim comparator off, VOUT 0.9 V | tt | 0.5444 | 0.5444 | 0.5444 | at most 0.9 | mA | extracted blocks | met |
| ipd | row 7: power-down supply current with the output pulled low | ff_hot | 2.278 |  | 2.278 | at most 10 | uA | extracted blocks | met |
| offset | offset before trim, reported (no trim touches it); bound is 1 % of 0.9 V; fixed-seed mismatch | tt, 3sigma of 20 samples | -5.262 |  | 8.422 | -9 to 9 | mV | extracted blocks | met (stretch) |
| model_agreement | model THD against transistor THD of the same sine at the same corner | tt | 0.2267 | 0.2267 | 0.2267 | at most 3 | dB | model | met |
| noise | stretch: output noise at 1 MHz, estimated from .noise | tt, ss_cold, ff_hot | 18.78 | 18.79 | 19.07 | at most 50 | nV/rtHz | extracted blocks | met (stretch) |
| ofdm | stretch: rms error against the OFDM envelope band-limited to 5 MHz, delay removed, over its rms | tt, ss_cold, ff_hot | -36.74 | -34.88 | -32.97 | at most -30 | dB | model | met (stretch) |
| function | main function at every corner: from sleep, EN, then a 1 MHz sine 0.35-1.3 V into 200 Ohm \|\| 20 pF | tt, ss_cold, ff_hot | -45.54 | -45.47 | -43.45 | at most -40 | dBc | extracted blocks | met |
| function_tt | main function at typical: EN, SAR trim, comparator off, then the 1 MHz sine | tt | -45.48 | -45.48 | -45.48 | at most -40 | dBc | extracted blocks, RTL | met |
| pm_090 | stability where the input pairs hand over: loop phase margin with VOUT at 0.9 V | tt, ss_cold, ff_hot | 69.95 | 73.28 | 76.38 | at least 50 | deg | extracted blocks | met |
| startup | start-up of the self-biased beta multiplier: its current after a slow supply ramp with EN high, over its value after a normal enable | tt, ss_cold, ff_hot | 1 | 1 | 1 | 0.95 to 1.05 |  | extracted bias | met |
| logic_bench | self-checking SAR bench around a model of DAC, replica and comparator; failed checks | tt | 0 | 0 | 0 | at most 0 |  | RTL | met |
| logic_reset | Icarus reset test: outputs unknown after reset | tt | 0 | 0 | 0 | at most 0 |  | RTL | met |
| flow_violations | stock OpenROAD flow, sky130hd: routing and antenna violations of the SAR controller | tt | 0 | 0 | 0 | at most 0 |  | routed SAR | met |
| flow_setup | worst setup slack of the routed SAR controller over the slow and fast corners, 5 % derate | tt | 17.22 | 17.22 | 17.22 | at least 0 | ns | routed SAR | met |
| flow_hold | worst hold slack of the routed SAR controller over the slow and fast corners, 5 % derate | tt | 0.1009 | 0.1009 | 0.1009 | at least 0 | ns | routed SAR | met |

### Rows of the project

| row | parameter | conditions | min | typ | max | limit | unit | source | status |
|---|---|---|---|---|---|---|---|---|---|
| iq_hold | Iq with the code found at 27 C and 1.8 V held at the corner's own temperature and supply | tt, ss_cold, ff_hot | 296.1 | 296.1 | 308.1 | 270 to 330 | uA | extracted blocks | met |
| iq_hold_mismatch | iq_hold with the fixed-seed mismatch at every corner | tt (10 samples), ss_cold (10 samples), ff_hot (10 samples) | 293 |  | 318.2 | 270 to 330 | uA | extracted blocks | met |
| iq_step | the larger Iq step beside the code nearest 300 uA, so that rounding keeps Iq within 2 % where the comparator has recovered from the earlier bits' overdrive within each bit's 32 clocks | tt, ss_cold, ff_hot | 3.586 | 3.823 | 3.823 | at most 4 | % | extracted blocks | met |
| iq_monotonic | codes where Iq falls as the code rises, with the fixed-seed mismatch where the steps are nearest to crossing | ss_cold (5 samples) | 0 |  | 0 | at most 0 |  | extracted blocks | met |
| crest_gain | output stage gain dVOUT/dGP with VOUT at 1.3 V into 200 Ohm \|\| 20 pF, from a DC sweep | ss_cold | 3.691 |  | 3.691 | at least 3 |  | extracted blocks | met |
| wake_mismatch | row wake with the fixed-seed mismatch at every corner, because offset eats into the 9 mV window | tt (10 samples), ss_cold (10 samples), ff_hot (10 samples) | 0.5532 |  | 1.019 | at most 2 | us | extracted blocks | met |
| bw_trimmed_ss_cold | row bw at the trimmed code 19 of ss_cold | ss_cold code 19 | 25.29 |  | 25.29 | at least 8 | MHz | extracted blocks | met |
| pm_035_trimmed_ss_cold | row pm_035 at the trimmed code 19 of ss_cold | ss_cold code 19 | 84.87 |  | 84.87 | at least 50 | deg | extracted blocks | met |
| pm_130_trimmed_ss_cold | row pm_130 at the trimmed code 19 of ss_cold | ss_cold code 19 | 83.11 |  | 83.11 | at least 50 | deg | extracted blocks | met |
| pm_090_trimmed_ss_cold | row pm_090 at the trimmed code 19 of ss_cold | ss_cold code 19 | 77.58 |  | 77.58 | at least 50 | deg | extracted blocks | met |
| wake_trimmed_ss_cold | row wake at the trimmed code 19 of ss_cold | ss_cold code 19 | 0.9224 |  | 0.9224 | at most 2 | us | extracted blocks | met |
| function_trimmed_ss_cold | row function at the trimmed code 19 of ss_cold | ss_cold code 19 | -43.45 |  | -43.45 | at most -40 | dBc | extracted blocks | met |
| bw_trimmed_ff_hot | row bw at the trimmed code 11 of ff_hot | ff_hot code 11 | 41.26 |  | 41.26 | at least 8 | MHz | extracted blocks | met |
| pm_035_trimmed_ff_hot | row pm_035 at the trimmed code 11 of ff_hot | ff_hot code 11 | 80.61 |  | 80.61 | at least 50 | deg | extracted blocks | met |
| pm_130_trimmed_ff_hot | row pm_130 at the trimmed code 11 of ff_hot | ff_hot code 11 | 68.1 |  | 68.1 | at least 50 | deg | extracted blocks | met |
| pm_090_trimmed_ff_hot | row pm_090 at the trimmed code 11 of ff_hot | ff_hot code 11 | 67.34 |  | 67.34 | at least 50 | deg | extracted blocks | met |
| wake_trimmed_ff_hot | row wake at the trimmed code 11 of ff_hot | ff_hot code 11 | 0.564 |  | 0.564 | at most 2 | us | extracted blocks | met |
| function_trimmed_ff_hot | row function at the trimmed code 11 of ff_hot | ff_hot code 11 | -45.45 |  | -45.45 | at most -40 | dBc | extracted blocks | met |
| dcerr_035 | VOUT minus the ideal input at 0.35 V into 200 Ohm \|\| 20 pF, operating point | tt, ss_cold, ff_hot | -0.7892 | -0.1109 | -0.1109 | -2 to 2 | mV | extracted blocks | met |
| dcerr_090 | VOUT minus the ideal input at 0.9 V into 200 Ohm \|\| 20 pF, operating point | tt, ss_cold, ff_hot | -0.4918 | -0.1042 | -0.1042 | -2 to 2 | mV | extracted blocks | met |
| dcerr_130 | VOUT minus the ideal input at 1.3 V into 200 Ohm \|\| 20 pF, operating point | tt, ss_cold, ff_hot | -0.7257 | -0.129 | 0.07618 | -2 to 2 | mV | extracted blocks | met |
| slew_rise | least rate of ten 95 mV bands of VOUT from 0.35 to 1.3 V, VIN stepped from 0.25 to 1.40 V through the DAC source, PA active load | tt, ss_cold, ff_hot | 13.22 | 18.39 | 23.55 | at least 12 | V/us | extracted blocks | met |
| slew_fall | least rate of ten 95 mV bands of VOUT from 1.3 to 0.35 V, VIN stepped from 1.40 to 0.25 V through the DAC source, PA active load | tt, ss_cold, ff_hot | 18.5 | 21.76 | 21.76 | at least 12 | V/us | extracted blocks | met |
| ofdm_transistor | rms error against 8 us of the model's OFDM envelope (seed 1, its steepest stretch, after 2 us of lead-in), best delay removed, over the segment's rms about its mean, EN high, code 16, PA active load | tt, ss_cold, ff_hot | -36.22 | -35.19 | -31.32 | at most -30 | dB | extracted blocks | met |
| ofdm_agreement | model against transistors on the OFDM segment of row ofdm_transistor; transistors on every block extracted, model with parameters from the same corner | tt, ss_cold, ff_hot | 0.0895 | 0.8613 | 0.8732 | at most 3 | dB | model | met |
| pm_idle_035 | loop phase margin at 0.35 V with the PA idle (20 pF alone) | tt, ss_cold, ff_hot | 66.85 | 68.04 | 70.09 | at least 50 | deg | extracted blocks | met |
| pm_idle_090 | loop phase margin at 0.9 V with the PA idle (20 pF alone) | tt, ss_cold, ff_hot | 58.75 | 60.53 | 63.39 | at least 50 | deg | extracted blocks | met |
| pm_idle_130 | loop phase margin at 1.3 V with the PA idle (20 pF alone) | tt, ss_cold, ff_hot | 48.5 | 51.69 | 56.89 | at least 50 | deg | extracted blocks | missed |
| pm_idle_cal_090 | loop phase margin at 0.9 V with the PA idle, CAL high and IREF sinking 300 uA / 4, as during the trim | tt, ss_cold, ff_hot | 58.25 | 60.16 | 63.36 | at least 50 | deg | extracted blocks | met |
| dcerr_idle_035 | VOUT minus the ideal input at 0.35 V with the PA idle (20 pF alone), fixed-seed mismatch, operating point | tt (10 samples), ss_cold (10 samples), ff_hot (10 samples) | -3.602 |  | 4.716 | -9 to 9 | mV | extracted blocks | met |
| dcerr_idle_090 | VOUT minus the ideal input at 0.9 V with the PA idle (20 pF alone), fixed-seed mismatch, operating point | tt (10 samples), ss_cold (10 samples), ff_hot (10 samples) | -3.744 |  | 7.216 | -9 to 9 | mV | extracted blocks | met |
| dcerr_idle_130 | VOUT minus the ideal input at 1.3 V with the PA idle (20 pF alone), fixed-seed mismatch, operating point | tt (10 samples), ss_cold (10 samples), ff_hot (10 samples) | -3.797 |  | 13.15 | -9 to 9 | mV | extracted blocks | missed |
| pa_on_droop_090 | how far VOUT falls below its settled loaded level as the PA's 200 Ohm ramps on over 200 ns with VOUT at 0.9 V (20 pF throughout, EN high, code 16) | tt, ss_cold, ff_hot | 46.26 | 53.11 | 55.9 | at most 40 | mV | extracted blocks | missed |
| pa_on_rise_090 | how far VOUT rises above its settled loaded level as the PA's 200 Ohm ramps on over 200 ns with VOUT at 0.9 V (20 pF throughout, EN high, code 16) | tt, ss_cold, ff_hot | 0.4081 | 0.545 | 3.882 | at most 40 | mV | extracted blocks | met |
| pa_on_settle_090 | from the start of the ramp until VOUT stays within 9 mV of its settled loaded level, the PA's 200 Ohm ramps on over 200 ns with VOUT at 0.9 V | tt, ss_cold, ff_hot | 0.2041 | 0.2048 | 0.2052 | at most 0.5 | us | extracted blocks | met |
| pa_off_droop_090 | how far VOUT falls below its settled idle level as the PA's 200 Ohm ramps off over 200 ns with VOUT at 0.9 V (20 pF throughout, EN high, code 16) | tt, ss_cold, ff_hot | 0.4491 | 0.6115 | 3.881 | at most 40 | mV | extracted blocks | met |
| pa_off_rise_090 | how far VOUT rises above its settled idle level as the PA's 200 Ohm ramps off over 200 ns with VOUT at 0.9 V (20 pF throughout, EN high, code 16) | tt, ss_cold, ff_hot | 32.28 | 35.04 | 35.67 | at most 40 | mV | extracted blocks | met |
| pa_off_settle_090 | from the start of the ramp until VOUT stays within 9 mV of its settled idle level, the PA's 200 Ohm ramps off over 200 ns with VOUT at 0.9 V | tt, ss_cold, ff_hot | 0.2133 | 0.2177 | 0.2212 | at most 0.5 | us | extracted blocks | met |
| pa_on_droop_130 | how far VOUT falls below its settled loaded level as the PA's 200 Ohm ramps on over 200 ns with VOUT at 1.3 V (20 pF throughout, EN high, code 16) | tt, ss_cold, ff_hot | 81.08 | 87.61 | 87.61 | at most 40 | mV | extracted blocks | missed |
| pa_on_rise_130 | how far VOUT rises above its settled loaded level as the PA's 200 Ohm ramps on over 200 ns with VOUT at 1.3 V (20 pF throughout, EN high, code 16) | tt, ss_cold, ff_hot | 1.009 | 1.009 | 6.274 | at most 40 | mV | extracted blocks | met |
| pa_on_settle_130 | from the start of the ramp until VOUT stays within 9 mV of its settled loaded level, the PA's 200 Ohm ramps on over 200 ns with VOUT at 1.3 V | tt, ss_cold, ff_hot | 0.2055 | 0.206 | 0.2076 | at most 0.5 | us | extracted blocks | met |
| pa_off_droop_130 | how far VOUT falls below its settled idle level as the PA's 200 Ohm ramps off over 200 ns with VOUT at 1.3 V (20 pF throughout, EN high, code 16) | tt, ss_cold, ff_hot | 1.254 | 2.067 | 6.274 | at most 40 | mV | extracted blocks | met |
| pa_off_rise_130 | how far VOUT rises above its settled idle level as the PA's 200 Ohm ramps off over 200 ns with VOUT at 1.3 V (20 pF throughout, EN high, code 16) | tt, ss_cold, ff_hot | 50.06 | 54.37 | 55.68 | at most 40 | mV | extracted blocks | missed |
| pa_off_settle_130 | from the start of the ramp until VOUT stays within 9 mV of its settled idle level, the PA's 200 Ohm ramps off over 200 ns with VOUT at 1.3 V | tt, ss_cold, ff_hot | 0.2122 | 0.2141 | 0.2162 | at most 0.5 | us | extracted blocks | met |

### Drawn core

| row | parameter | conditions | min | typ | max | limit | unit | source | status |
|---|---|---|---|---|---|---|---|---|---|
| core_bw | row 1 on the drawn core: closed-loop -3 dB bandwidth of the follower at 0.9 V into 200 Ohm \|\| 20 pF, with zander_core extracted (C only) and the other blocks schematic | tt, ss_cold, ff_hot | 25.37 | 31.67 | 37.83 | at least 8 | MHz | extracted core | met |

### Drawn bias

| row | parameter | conditions | min | typ | max | limit | unit | source | status |
|---|---|---|---|---|---|---|---|---|---|
| bias_startup | start-up of the drawn beta multiplier: bias current after a slow supply ramp over that after a normal enable, with zander_bias extracted (C only) | tt, ss_cold, ff_hot | 1 | 1 | 1 | 0.95 to 1.05 |  | extracted bias | met |

### Drawn DAC

| row | parameter | conditions | min | typ | max | limit | unit | source | status |
|---|---|---|---|---|---|---|---|---|---|
| idac_iq_trim | row 4 with the drawn DAC: output-stage quiescent current after the SAR trim, with zander_idac extracted (C only), the trim logic in the run and the other blocks as in the bench | tt, ss_cold, ff_hot | 296.4 | 305.3 | 305.3 | 270 to 330 | uA | extracted DAC, RTL | met |

### Drawn comparator

| row | parameter | conditions | min | typ | max | limit | unit | source | status |
|---|---|---|---|---|---|---|---|---|---|
| comp_iq_trim | row 4 with the drawn comparator: output-stage quiescent current after the SAR trim, with zander_comp extracted (C only), the trim logic in the run and the other blocks as in the bench | tt, ss_cold, ff_hot | 294.4 | 294.4 | 303.9 | 270 to 330 | uA | extracted comparator, RTL | met |

### Drawn macro

| row | parameter | conditions | min | typ | max | limit | unit | source | status |
|---|---|---|---|---|---|---|---|---|---|
| macro_function | function row on the whole drawn macro: from sleep, EN rises, then THD of the 1 MHz sine from 0.35 to 1.3 V into the PA active load, with the macro zander extracted (C only) from its top-level layout | tt, ss_cold, ff_hot | -45.54 | -45.47 | -43.45 | at most -40 | dBc | extracted macro | met |

### Crossings of process, supply and temperature

| row | parameter | conditions | min | typ | max | limit | unit | source | status |
|---|---|---|---|---|---|---|---|---|---|
| ipd_fs_hot | power-down current at fs, 85 C, 1.98 V with the output pulled low | fs_hot | 7.536 |  | 7.536 | at most 10 | uA | extracted blocks | met |
| pm_090_ss_cold_rc_low | loop phase margin with VOUT at 0.9 V into 200 Ohm \|\| 20 pF | ss_cold_rc_low | 70.13 |  | 70.13 | at least 50 | deg | extracted blocks | met |
| wake_crossed | row wake at the crossings | ff_cold, sf_cold, ff_hot_rc_high | 0.7354 |  | 0.8964 | at most 2 | us | extracted blocks | met |
| enable_dip | lowest VOUT after EN with the PA idle, the design review's bound for the dip through the GN Miller capacitor | ff_cold, sf_cold | -19.79 |  | -16.14 | at least -20 | mV | extracted blocks | met |
| iq_hold_crossed | Iq with the code found at 27 C and 1.8 V held at the crossing's own temperature and supply | fs_hot, sf_hot, fs_cold, sf_cold | 290.5 |  | 315.7 | 270 to 330 | uA | extracted blocks | met |
| iq_hold_crossed_mismatch | iq_hold_crossed with the fixed-seed mismatch | fs_hot (10 samples), sf_hot (10 samples), fs_cold (10 samples), sf_cold (10 samples) | 281.9 |  | 323 | 270 to 330 | uA | extracted blocks | met |

<!-- end of the electrical characteristics -->

## Behavioural model

The model (`model/zander_model.py`) solves the follower in time with the loop gain, the poles, the output stage's static curve into the PA load, the input stage's large-signal transfer, read from closed-loop VIN ramps at 1.5, 3, 6 and 9 V/us as the error at the pin against the rate of VOUT, with the slew paths and the tail switch taking part as they do in operation (beyond the paths' dead band the rising share follows its static value through a first-order lag fitted to the bench's own rising ramps), and the output's sustained slew rates in ten bands of VOUT, all of which the model bench extracts at each corner from the extracted blocks. It gives the THD of the 1 MHz sine (row 5) and the tracking error of an 802.11g-style OFDM envelope (52 subcarriers at 312.5 kHz spacing, band-limited to 5 MHz, mapped to 0.35 to 1.3 V), taken against the envelope's rms about its mean after the delay is removed. At tt it is compared with the transistors on the same sine (model_agreement). At every corner the bench also drives the transistors with the envelope's steepest 8 us (seed 1, after 2 us of lead-in) and scores them and the model with the same error (rows ofdm_transistor and ofdm_agreement), so the datasheet's tracking figure gives the transistors' value beside the model's. Records too long for sign-off, THD against amplitude and frequency and long OFDM records, are written by `make model-records` into `doc/model/` from the parameters of a tt run (`make model-params`).

## Typical characteristics

Each curve names the command, the revision and the netlist of its own run under the picture (`make plots`).

![Closed-loop response at the three corners](plots/closed_loop.png)

![Loop gain with VOUT at 0.9 V](plots/loop_gain_090.png)

![Loop gain with VOUT at 0.35 V](plots/loop_gain_035.png)

![Loop gain with VOUT at 1.3 V](plots/loop_gain_130.png)

![Wake at tt](plots/wake.png)

![Full-swing steps of VIN at the three corners, transistors beside the model](plots/step_response.png)

![The PA's load switched on and off over 200 ns at 0.9 and 1.3 V](plots/pa_switch.png)

![1 MHz sine into the PA load at tt](plots/sine.png)

![Harmonics of that sine](plots/spectrum.png)

![Quiescent current against trim code](plots/iq_code.png)

![Quiescent current over temperature at the held code](plots/iq_temperature.png)

## Layout

![Layout of zander](zander_layout.png)

The macro is 423.3 x 381.7 um. The DAC (234.1 x 257.8 um) and the core (178.2 x 205.0 um) form the lower row, and the comparator (58.3 x 53.5 um) and the bias (135.5 x 100.5 um) are turned over above a channel of metal4 tracks that joins the blocks' ports. VDD and VSS run along the channel on metal4 under metal5. Every block is drawn with the matching it needs: the input pairs, the summing-stage mirrors and cascodes and the translinear stacks of the core as common-centroid arrays with dummies, MPR's fingers among MPO's with a common centroid, the DAC's unit sources as common-centroid lattices with dummies, the bias's mirrors and loop resistors as matched arrays, and the comparator's pair, mirror and bias copies as common-centroid arrays. VSS is the only net that taps the substrate. The abstract for placement is `build/layout/zander.lef`, written by Magic from the drawn GDS, with every pin below on its own metal and the rest of the cell an obstruction.

| pin | edge | layer | position (um from the lower left corner) |
|---|---|---|---|
| VDD | left | metal4 | y 278.70 |
| EN | left | metal4 | y 261.90 |
| CAL | left | metal4 | y 262.70 |
| TRIM4 to TRIM0 | left | metal4 | y 263.50 to 266.70, 0.8 um apart |
| IREF | left | metal4 | y 267.50 |
| CMP | left | metal4 | y 268.30 |
| VIN | left | metal4 | y 269.10 |
| VFB | left | metal4 | y 269.90 |
| VDDO | lower | metal5 | x 266.69 to 382.59 |
| VOUT | right | metal5 | y 12.54 |
| VSS | right | metal3 | y 5.13 |

The drawn resistance of the supply and load routes is kept in series in every bench, because the extraction holds capacitance only: VDD 2.12 Ohm from its pin to the core, VDDO 0.071 Ohm, VOUT 0.181 Ohm inside the core and 0.007 Ohm to the pin, and VSS 0.105 Ohm inside the core and 0.045 Ohm to the pin.

## Known limitations

These figures miss row 4 or rows of the project's own, and stand in `signoff/pending` with the review's budget lines that are still missed (`doc/design_review.rst`). The held code's figures come from the hold bench at revision 6c7bbc3 and the others from the sign-off run above, both with every block extracted.

| item | figure | bound |
|---|---|---|
| droop of VOUT as the PA's 200 Ohm ramps on over 200 ns, 0.9 and 1.3 V | 46.3 to 55.9 mV and 81.1 to 87.6 mV | at most 40 mV |
| rise of VOUT as the PA's 200 Ohm ramps off over 200 ns, 1.3 V | 50.1 to 55.7 mV | at most 40 mV |
| DC error with the PA idle at 1.3 V at ff_hot, 10 mismatch samples | up to 13.1 mV | -9 to 9 mV |
| phase margin with the PA idle at 1.3 V at ff_hot | 48.5 degrees | at least 50 degrees |
| row 4 with the production code held, at -20 C and 1.98 V and at 85 C and 1.62 V, over process, passives and the fixed-seed mismatch | 319.9 to 337.4 uA, and 263.2 to 298.4 uA | 270 to 330 uA |

The PA switching figures are set in the first 20 ns of the ramp, while MPO still rests at its quiescent current, and the slew paths do not hold them. The transistors track the OFDM segment at -31.3 dB at ss_cold, 1.3 dB inside its row, against -35.2 and -36.2 dB at tt and ff_hot.

The extraction writes every res_high_po of 0.69 and 0.35 um width as the kit's fixed-width device, which gives 5 and 14 % more than the generic device of the cells at the same length, and every segment of a drawn resistor adds the resistance of its heads. Every figure above and in the electrical characteristics is simulated on the extracted blocks and carries this. In the comparator it moves the trip point of MPR's drain from 0.892 to 0.869 V at tt, so the trim at tt lands one code lower on the extracted comparator than on its schematic.
