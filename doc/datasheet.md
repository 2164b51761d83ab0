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

Removing the half step while CAL is high makes the search round to the code whose Iq is nearest 300 uA instead of truncating. In the product sequence at tt (`make`, revision of the sign-off run below, extracted core and RTL) the search took 4.07 us from start to done. The code is held at every temperature and supply afterwards: the DAC's reference sums a current that rises with temperature (the beta multiplier's) and one that falls (a VGS over res_high_po), so Iq at the held code stays within 10 % over the whole range (rows iq_hold and iq_hold_mismatch).

### Power-down

With EN low, CAL low and VOUT pulled low, the macro draws at most 10 uA at 85 C and 1.98 V at every process corner of the kit. The fs corner gives pfet_01v8_lvt its lowest threshold, so MPO leaks most there.

## Electrical characteristics

Every row below is a figure that `signoff run` judged in the clean-clone run named in the first table. The source column says what that run simulated: the extracted core is zander_core drawn and extracted with capacitance only, with the drawn VDDO and VOUT metal in series and the bias, the DAC and the comparator as schematics. RTL means that the SAR ran in co-simulation, the model is the Python model whose parameters come from block simulations of the extracted core at the same corner, and the routed SAR is the stock OpenROAD flow's result on sky130hd. The minimum and maximum are over every corner and mismatch sample that the row ran, and the typical value is the tt run's own.

<!-- electrical characteristics: written by make datasheet -->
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
