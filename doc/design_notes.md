# Design notes

Each entry is a failure met while building, with its cause and the fix that was made.

## Regular PMOS does not fit the supply

The gm/ID sweep of pfet_01v8 at L = 1 um shows |VGS| of 1.18 V at gm/ID 10 at tt and about 1.3 V at ss_cold. A mirror, a cascode and the class-AB stack cannot be stacked under 1.62 V with that device. Every PMOS in the signal path and in the mirrors is pfet_01v8_lvt (0.63 V at gm/ID 10, L = 1 um). Regular-threshold PMOS is kept only for the power-down pull-ups, where its lower leakage matters and it is driven with the full supply.

## Quiescent current 47 % high on the first sizing

With stacks of 12 um (PMOS) and 2.4 um (NMOS) for I_AB = 10 uA, the follower settled at Iq = 442 uA instead of 300 uA. MPO sits at 0.9 V of source-drain voltage while the stack diodes sit at their own VSG, and the short LVT PMOS has a gm/gds of only about 24, so drain-induced barrier lowering adds current to MPO. The stacks and the floating pair were widened by 1.5 (18 um and 3.5 um, MBP 27 um, MBN 5.2 um), which gives 313 uA at code 16.

## Class-AB pole on GN

With 3.5 pF on GP and 1.5 pF on GN, the signal that the PMOS pair injects at GN reaches GP only through MBN, and the pole gm(MBN)/C(GN) fell near 20 MHz. Most of the Miller capacitance was moved to GP (3 pF against 1 pF on GN), which also raised the crossover to about 14 MHz at tt. Phase margin at 0.35 V stayed near 77 degrees.

## Handover above 0.9 V

With the tail switch the same size as one pair device, the NMOS pair carried only 27 % of the tail at 0.9 V. At the handover the switch carries half the tail, twice the current of one pair device, so its VSG was about 25 mV higher and the handover moved up by that much. The switch was doubled to 300 um, which gives 42 % at tt.

## THD read from the FFT was 28 dB too pessimistic

The first track bench took ngspice's FFT of four periods, but the 2001 linearised points were padded to 2048, so the bins missed the harmonics and leakage gave -17 dBc. The bench now sums the Fourier integrals at exactly 1 to 9 MHz over 2000 points, which gives -45.7 dBc for the same waveform.

## Noise measure rejected

`meas noise` is refused by ngspice 45 (measure is limited to tran, dc, sp and ac). The noise bench runs `.noise` at the single frequency of 1 MHz and prints that spectral density.

## Replica switch starved at ss_cold

The first trim runs at ss_cold landed every mismatch sample on code 31, and one sample ended at 391 uA. The replica's drain switch was a single nfet_01v8_lvt with CAL on its gate and its source near 0.85 V. At 1.62 V and -20 C that leaves about 0.1 V of overdrive after body effect, and in that sample the switch dropped 0.46 V, which pushed MPR towards triode so that it carried MPO/5.2 instead of MPO/4. The switch is now a transmission gate (nmos 60 um, pmos 120 um), which drops 12.5 mV in the same sample, and that sample trims to 298 uA.

## Trim range short at both ends

With the switch mended, slow-cold samples still ran to code 31 and one fast-hot sample to code 0. The untrimmed Iq at code 16 spans about 0.6 to 1.75 times 300 uA over the corners, and mismatch adds about 10 % either way. The fixed group of the DAC was first reduced from 24 to 16 units, so I_AB spanned 0.51 to 1.46 I_U instead of 0.60 to 1.37 I_U, but one slow-cold sample still stopped at code 31 with 235 uA. A linear DAC cannot widen further without steps of 7 % and more at the low codes where ff_hot lands. The DAC now has four segments: the two high bits switch parts of the reference array (40, 30, 22.5 or 17 units), which scales the unit current by about 1.3 a segment, and the three low bits add linear steps to a fixed group of 22 units. I_AB spans 0.56 to 1.74 I_U in steps of 3.4 to 4.4 %, and each segment starts 1 to 2 % above the end of the one below, so the DAC stays monotonic. The trimmed Iq now spans 288 to 327 uA over the three corners and 30 mismatch samples.

## Handover followed the supply

A reference of half the supply put the handover at 0.81 V at ss_cold and 0.99 V at ff_hot, so the NMOS pair carried 80 % and 14 % of the tail at 0.9 V. The reference is now a diode voltage plus about a tenth of the remaining supply, from a resistor string of 180 kOhm in total, whose diode spread cancels most of the supply's. The NMOS pair carries 46 to 48 % of the tail at 0.9 V at all three corners. THD at ss_cold moved from -43.9 to -42.7 dBc, because the PMOS pair now works up to 0.9 V at 1.62 V.

## Wider MPO tried and withdrawn

MPO at 480 um (stacks and MBP widened to keep 300 uA at code 16) raised the crossover at 1.3 V at ss_cold from 6.5 to 7.3 MHz and the THD there from -42.7 to -44.4 dBc. It also raised power-down current at ff_hot to 7.7 uA, past the 6 uA leakage line of the budget, and one slow-cold mismatch sample then ran out of trim range at 237 uA. The change was reverted. The crossover at 1.3 V at ss_cold stays below the plan's 8 MHz.

## Bias wake too slow

The first beta multiplier took 0.53 to 0.58 us to settle after EN. The 1.5 pF of PC load charged through the PC resistor, and the loop's positive feedback stretched that mode to about 170 ns. The wide device went from K = 4 to K = 16 and the PB branch to 1.5 I_U, which shortened the mode to about 95 ns for 5 uA more. The kick released late and overshot PB, so the sense node got eight NB copies instead of four. A weak kick settled fast at tt but took 451 ns at ff with 1.62 V, so the kick is strong on purpose and overshoots by about the same amount every time, settling in 303 to 391 ns over seven supply and corner combinations.

## Bias leakage and PRE width at ff_hot

Power-down current of the bias was 139 nA at ff_hot, from two logic inverters whose pfet_01v8 at L 0.15 leak about 45 nA/um at 85 C. They are now L 0.35, which gives 7 nA. PRE lasted only 0.29 us at ff_hot because the timer inverter trips near 0.37 VDD, so the timer capacitor went from 1.8 to 2.6 pF (0.42 us at ff_hot, 0.66 us at ss_cold).

## DAC groups written with nf

A DAC group written as one device of k unit widths with nf = k carried about 9 % less than k separate units, because the model's width terms see the total width. Each group is now the unit device with m = k and mult = k, which copies the unit exactly and scales its single mismatch draw to the group's sigma.

## DAC cascode bias from resistors

Cascode gates set by resistor-fed diodes left the unit drains between 0.06 and 0.44 V from the rail over the corners, because both the supply and the resistor moved the diode current. The units left saturation at ss_cold and the gain was 2 % off at ff_hot. Both cascode biases are now diodes fed from copies of IDAC at the unit density, which keeps every unit drain about 0.2 V from its rail. Off groups leaked 0.11 uA into IABP through their cascodes at ff_hot until the cascode unit became W 1 L 2 (0.05 uA).

## Comparator reference from a divider

A plain divider would have put the comparator's trip, and so MPR's drain, anywhere from 0.81 to 0.99 V, about 4 % of replica error through MPR's output conductance. The reference is a diode voltage plus a tenth of the remaining supply (0.874 to 0.905 V over the corners), the same string that later set the handover reference of the input stage.

## Output stage short of gain at the crest

At the 1.3 V crest at ss_cold the first MPO (400/0.5) carried 6.5 mA with 0.302 V across against a VDSAT of 0.414 V, so A2 was 1.35 and track THD -42.65 dBc. The same device leaked 18.9 uA at fs, 85 C and 1.98 V. A sweep of one pfet_01v8_lvt at 0.307 V source-drain (6.5 mA, with 1 Ohm in VDDO and in VOUT) gives the width that reaches A2 of 3 at ss_cold, and a second sweep gives the off-state leakage at fs_hot:

| L (um) | W for A2 of 3 (um) | leakage at fs_hot (nA/um) | MPO leakage (uA) |
|---|---|---|---|
| 0.5 | 853 | 45.6 | 39 |
| 0.75 | 1113 | 9.5 | 10.6 |
| 0.9 | 1364 | 5.5 | 7.5 |
| 1 | 1527 | 4.1 | 6.3 |

No width at L 0.5 meets both, so MPO is now 1560/1 and MPR 390/1 (MPO/4, same finger). A DC sweep of the follower at ss_cold into the PA load gives dVOUT/dGP of 3.38 at 1.3 V and 3.12 at 1.31 V, and the crest bench gives 3.39 with GP at 0.621 V in the final design. MBN is still in triode there (22 mV across against a VDSAT of 82 mV), but GP now stops 0.13 V above the 0.495 V where MBN held it in the first cut, so MBN no longer limits the drive. The first stack diode moved to L 1 at MPO's density. On the schematic A2 at the crest at ss_cold is 3.39 with GP at 0.623 V, power-down current at fs_hot is 7.63 uA and at ff_hot 2.26 uA, and Iq at code 16 at tt is 305.7 uA. THD at ss_cold improved only to -44.77 dBc, because MPO and MPR now put 5.4 pF of gate on GP at Iq (tt) and the crossover at 1.3 V stayed at 6.7 MHz.

## Miller capacitor reduced after MPO grew

With MPO's gate carrying part of the compensation, the 3 pF on GP was reduced in three steps. Track THD at ss_cold went from -44.77 to -45.67 dBc at 2 pF and -46.13 dBc at 1.5 pF, with the lowest phase margin 70 degrees at ff_hot. At 1.5 pF the other corners stayed short (-43.96 dBc at tt, -45.13 dBc at ff_hot), and the tracking error showed why: the crossover differs between the PMOS-pair region (13.0 MHz at tt), the handover (17.4 MHz) and the NMOS-pair region (15.4 MHz), and the delay difference of about 2 ns gives a 3 mV error that changes sign with the slope. The PMOS pair went from 150/0.5 to 225/0.35 (same gate area, deeper in weak inversion, tail switch 450/0.35), which raised the crossover at 0.35 V and gave -47.02, -46.12 and -45.54 dBc at tt, ss_cold and ff_hot. The capacitor is now 1.2 pF. With the final output stage and CCN at 1.15 pF, track THD is -47.66, -46.04 and -46.31 dBc at tt, ss_cold and ff_hot with the 1 Ohm wire estimates, and -47.67, -46.49 and -46.31 dBc with 0.5 Ohm in VDDO and VOUT (a private copy of zander_core). The lowest phase margin is 66.3 degrees (ff_hot).

## Left cascode of the summing stage in triode

The left branch of the summing stage ran through a copy of the class-AB pair whose stack put LT one PMOS diode under VDD, 0.31 V at ff_hot. The left cascode then had 85 mV across against a VDSAT of 242 mV, the left branch carried 38.8 uA against 41.5 uA, and the follower had a DC error of -4.68, -5.70 and -8.44 mV at 0.35, 0.9 and 1.3 V into the PA load at ff_hot. No level taken from a PMOS diode fits, because LT must stay 0.45 V under VDD at ff_hot and 0.2 V above the mirror gate LB at ss_cold, while PMOS VSG spreads by more than 0.25 V between those corners. The copy and its two stacks (eight devices) were replaced by a 12 kOhm res_high_po from LT to LB, which carries the branch current and holds LT about 0.3 V above LB at every corner. The cascodes went from 36 to 144 um at L 0.5 so that the current sources above them gain VSD, the mirror from 12 to 48 um and its cascodes from 6 to 8 um. The DC error into the PA load is now -0.25, -0.41 and -0.66 mV at ss_cold, 0.00, -0.05 and -0.09 mV at tt and 0.21, 0.18 and 0.37 mV at ff_hot (dcerr bench, with the final output stage), and with 10 mismatch samples the wake error at the end of the run is 2.9 mV at most at tt, 3.8 mV at ss_cold and 2.3 mV at ff_hot (wake 0.60 to 0.65, 0.73 to 0.81 and 0.48 to 0.51 us).

Every summing-stage device keeps 100 mV beyond VDSAT at every corner and level except the right cascode at 0.35 V and ff_hot, which keeps 18 mV. There GP sits only 0.507 V under VDD (MPO at 1.75 mA), and the VDSATs of the current source and the cascode add to 0.354 V, so both cannot keep 100 mV. The current source's VDSAT of 0.237 V is set by the density of the PB reference in the bias. Giving the sources a gate diode of their own at a sixth of that density (216/1 fed by three NB units) lowered their VDSAT to 0.121 V, and with the cascodes at 84/1 and the tail-compensation mirror at 144/0.5 every device kept at least 99 mV at every corner and level. The cascodes at L 1 and the wider mirror lowered the crossover at 1.3 V and ss_cold from 10.5 to 9.6 MHz, and track THD there fell from -46.06 to -43.06 dBc, while supply current rose by 42 uA. That attempt was withdrawn.

## Replica switch leaked with CAL low

With CAL low the replica switch, a transmission gate with an LVT PMOS of 120/0.35, passed 15.7 uA from MPR to IREP at ff_hot, which the trim reads in I(VDDO). An LVT PMOS at L 0.35 leaks 205 nA/um at ff_hot with its gate at its source, against 15 nA/um at L 0.5 and 1.2 nA/um at L 1. The switch is now two transmission gates in series, and while CAL is low and EN high the node between them is held at VDD, so the gate next to MPR has almost no voltage across it. With the original gates and a 1 um clamp MPR still carried 1.99 uA at ff_hot, because the outer gate's leakage pulled the middle node below VDD. A 20 um clamp brought that to 0.43 uA while 17 uA flowed from VDD into IREP. With the PMOS halves at 480/1 and the NMOS halves at L 0.3 MPR carries 0.018 uA at ff_hot (0.175 uA at fs_hot), and with the final output stage the trim lands at 303.8, 299.1 and 294.0 uA at ff_hot, tt and ss_cold (287.6 to 313.7 uA over 30 mismatch samples). The replica bench prints MPR's current beside MPO's own and I(VDDO).

## GN dragged down during PRE and VOUT kicked below ground

PRE switched GN to the NMOS stack's first diode. That node carries only I_AB, so with the PA load the summing stage's sink (up to 90 uA while the loop is saturated) held GN at 0.05 to 0.09 V through PRE. PRE also starts about 40 ns after EN, before the DAC is up, so the switch pulled GN from VDD to ground at once, and with the PA idle its step through CCN pushed VOUT to -46 mV at tt and -42 mV at ff_hot. GN is now switched to the source of a follower on IABP (nine units of the second NMOS stack diode), which sources the sink current at about the stack level, and an NMOS of 20/0.15 holds VOUT at ground while PRE is high. With the final floating pair and CCN (below), GN at the end of PRE is at 0.591, 0.639 and 0.565 V at tt, ss_cold and ff_hot against settled levels of 0.606, 0.629 and 0.586 V, the lowest VOUT after EN is -9.5, -9.4 and -8.5 mV with the PA active and -11.2, -12.7 and -9.8 mV with the PA idle, and wake is 0.627, 0.763 and 0.494 us. GN still falls from VDD about 10 ns before PRE rises, which sets the remaining dip. With 10 mismatch samples the lowest idle VOUT was -15.8, -18.5 and -12.9 mV at tt, ss_cold and ff_hot, so ss_cold kept only 1.5 mV of the 20 mV allowance. The dip grows as GN falls faster: with CCN at 0.7 pF it reached -25.2 mV at ss_cold, and at 1.3 pF it was -10.3 mV but track THD at ss_cold fell to -45.92 dBc. CCN is now 1.15 pF, which gives -12.7 mV at ss_cold (-14.3 mV over 10 mismatch samples) and keeps track THD at -46.04 dBc.

## Iq against supply

With the code held at 16 at tt and 27 C, Iq moved from 261.8 to 317.3 uA over 1.62 to 1.98 V (-10.0 % and +9.0 % about 291.0 uA) after MPO went to L 1. Operating points showed that MPO's own drain-induced current was only part of it. The floating pair's VDS (GP - GN) follows the supply as well, and at L 0.5 MBP's VSG fell with it. Three changes were tried:

| change | Iq at 1.62, 1.8, 1.98 V (uA) | spread about 1.8 V |
|---|---|---|
| MPO at L 1 | 261.8, 291.0, 317.3 | -10.0 %, +9.0 % |
| floating pair and second stack diodes at L 1 | 263.4, 283.8, 301.4 | -7.2 %, +6.2 % |
| MBN and its stack diode at L 2 | 262.2, 281.1, 298.1 | -6.7 %, +6.1 % (withdrawn) |
| NMOS side carrying four fifths of the floating current | 280.5, 298.6, 310.9 | -6.1 %, +4.1 % |
| NMOS side carrying nine tenths, second NMOS stack diode at a quarter of its density | 286.6, 299.0, 309.7 | -4.2 %, +3.6 % |

In the fourth step MBP is 36/1 and MBN 13.6/1, so Iq follows the NMOS loop, whose output device sits at a fixed VDS, and MPO's drain voltage counts for about a fifth. The rest was I_AB itself, which moved -2.6 % and +1.1 % on the NMOS stack over the same range, because the DAC's source on IABP had only 0.34 V at 1.62 V. In the last step the second NMOS stack diode is 18.4/1, which lowers IABP from 1.28 to 1.21 V, MBP is 18/1 and MBN 64/1. I_AB now moves -1.6 % and +1.0 % on the NMOS stack and -1.2 % and +1.0 % on the PMOS stack, which alone moves Iq by about -3 % and +2 %, and the output stage adds about 1.5 % at each end. The 3 % budget is not met.

## Drawn core out of reach of its taps

The first drawing tapped each group of arrays only along its lower edge, and Magic's full rules found p-diffusion more than 15 um from an n-tap (LU.3) at the upper end of the 15 um fingers of the PMOS group. A tap column now stands in every gap between arrays and at both ends of each group. With MPO at 1560/1 in 52 fingers of 30 um, even taps below and above the array leave the middle of each finger at least 15.27 um from both, so MPO and MPR are drawn in four segments of about 20 um, each with its own dummies, with a tap column between segments and a tap row above the fingers. The VDDO columns of the array reach that row on metal1.

## Translinear stacks that cannot be interleaved

A common centroid needs two units of each device, and the NMOS stack first had one finger per device (XMSN1 and XMSN2, 3.5/0.5). The first drawing split each into two fingers of half width, but that changes the devices: a 3.5/0.5 nfet_01v8_lvt diode at 10 uA needs 602.8 mV at tt, and two of 1.75 um need 608.2 mV, which through two stack diodes would move the quiescent current by about 16 %. Fingers are therefore never split. The stack diodes have since taken different sizes (XMSN1 3.5/0.5 in one finger, XMSN2 18.4/1 in four, XMSP1 56/1 in four, XMSP2 72/1 in four), so they cannot interleave finger by finger either. The device with an even finger count is drawn as two halves on either side of its partner (XMSN2 around XMSN1, XMSP1 around XMSP2), which keeps both centroids on the array's centre.

## VDDO and VOUT metal

MPO's source and drain columns reach straps 6 um wide of metal2 to metal5 across the whole array. VDDO arrives on a metal5 plate from the lower edge under the whole output group, and VOUT leaves on metal5 along the strap to the right edge. The drawing script adds sheet resistance times squares and the cuts of every via level (the kit's Magic extraction values), with each strap's metals in parallel, the strap taken as fed at one end and drawn evenly by the columns, and each column's metal1 drawn evenly over the finger. This gives 0.072 Ohm on VDDO and 0.118 Ohm on VOUT against the budget of 0.5 Ohm each, and benches/core_metal.inc keeps both in series in the extracted benches.

## Iq followed the beta multiplier over temperature

A die trimmed at 27 C and 1.8 V held 209.8 uA at ss_cold and 418.3 uA at ff_hot. The DAC's reference was a copy of the beta multiplier's current, which rises about 0.2 %/K (8.9, 10.0 and 11.0 uA at -20, 27 and 85 C at tt), and Iq at a fixed code went from 249 to 350 uA over the same range at tt. The sink on IDAC is now the sum of two shares. One is a copy of NB, which rises with temperature. The other is the VGS of an nfet_01v8 of 40/1 in weak inversion, fed with half of I_U from PB and held across a res_high_po by a follower whose drain is IDAC. That share falls about 0.17 %/K at every process corner. Both shares go as 1/R, so the trim still covers the resistor corner.

The ratio of the two shares is set for a flat Iq at a fixed code, not for a flat I_AB, because the output stage adds a temperature dependence of its own. It had to be set three times, because the output stage changed under it. Each row gives Iq at code 16 at -20 C and at 85 C over its value at 27 C, at 1.8 V unless a supply is named.

| attempt | rising share, falling share | output stage | tt | ss | ff |
|---|---|---|---|---|---|
| 1 | 0.35 I_U, VGS over 90 kOhm | first cut | 1.009, 1.013 | 0.989, 1.004 at 1.62 V | 1.007, 1.073 at 1.98 V |
| 2 | 0.48 I_U, VGS over 108 kOhm | floating pair at L 1, NMOS side carrying four fifths | 1.024, 0.985 | 1.030, 0.969 | 1.013, 1.029 |
| 3 | 0.49 I_U, VGS over 104 kOhm | second NMOS stack diode 18.4/1, composite DAC units | 1.012, 0.997 | 1.019, 0.982 | 0.999, 1.032 |

In the first attempt the 7.3 % at ff_hot was mostly the replica switch, which leaked 13.9 uA from MPR at 85 C (MPO itself moved 4.5 %). With the output stage of the second attempt the same shares gave 1.074 and 0.931 at tt, because Iq now falls with temperature at a fixed I_AB, so the rising share went from a third to about half of the sink. A falling share from the VBE of a substrate pnp (pnp_05v5_W3p40L3p40) was also simulated, because the VGS share is about 20 % larger against the rising share at ss than at ff. It fell 0.24 %/K at every corner, but ff still rose 3 % more than ss at 85 C, so that spread comes from the output stage and the rising share, and the pnp was not kept.

With the third setting the worst ratios over 1.62 to 1.98 V are 1.024 (ss, 1.98 V, -20 C) and 1.034 (ff, 1.62 V, 85 C), so the 3 % share of temperature is met at tt and ss and missed by 0.4 % at ff. Iq at code 16 moves -3.6 % and +3.5 % from 1.62 to 1.98 V at 27 C. Iq at code 16 at tt is 300.1 uA. The bias now draws 30.4 uA (25.3 uA before) and the DAC 24.6 uA (31.0 uA before), of which 10 uA is I_AB into the NMOS stack.

## Held code above 330 uA at fs, 85 C, 1.98 V

With the third setting of the shares, the code found at 27 C and 1.8 V and held at fs, 85 C and 1.98 V gave 329.5 uA, and three of the ten fixed-seed mismatch samples passed 330 uA (up to 332.8 uA). The crossings were never held before, because the hold bench ran only at the three locked corners. At fs the same die gave 290.0 uA at -20 C and 1.62 V, and at sf 308.8 and 288.3 uA. The NMOS sense device of the falling share sits at a lower VGS where the NMOS is fast, so there the falling share is the smaller part of the sink and Iq rises most with temperature. The rising share is now 0.39 I_U (XMdac 0.78/1, was 0.98/1) and the falling share's resistor 90 kOhm (was 104 kOhm), which moves about a tenth of the sink from the rising to the falling share.

| setting | fs, 85 C, 1.98 V | sf, 85 C, 1.98 V | fs, -20 C, 1.62 V | sf, -20 C, 1.62 V | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| 3: 0.49 I_U, 104 kOhm | 329.5 | 308.8 | 290.0 | 288.3 | 300.5 | 290.0 | 316.3 |
| 4: 0.41 I_U, 89 kOhm | 316.0 | 295.4 | 296.7 | 294.1 | 297.6 | 297.8 | 310.4 |
| 5: 0.39 I_U, 90 kOhm | 319.6 | 293.1 | 304.2 | 294.4 | 295.9 | 306.0 | 307.3 |

Each figure is Iq in uA with the code found at 27 C and 1.8 V held at the named temperature and supply, from `signoff sim` of the hold bench with the drawn core extracted and the other blocks as schematics. Setting 4 found code 15 at tt, so setting 5 takes a little from the rising share to bring code 16 back to the middle at tt. With setting 5 and the ten mismatch samples at each of the four crossings the held Iq is 285.7 to 324.1 uA.

The price is the temperature share at tt and ss. At 1.8 V the held Iq at -20 and 85 C over its value at 27 C is 1.046 and 0.959 at tt, 1.053 and 0.946 at ss_cold's process and resistors, and 1.034 and 0.998 at ff_hot's, against 1.012 and 0.997, 1.019 and 0.982, and 0.999 and 1.032 with setting 3. The spread between the process corners (about 5 % at 85 C) is larger than the 3 % share of the held-trim budget, so no ratio of the two shares meets it at every corner, and the ratio is set for the held-code rows, which carry the specification's window. The supply share is unchanged by the reference: from 1.62 to 1.98 V at 27 C the held Iq moves -3.5 and +3.3 % at tt, -3.4 and +3.2 % at ss_cold's process and -3.6 and +3.5 % at ff_hot's.

## Iq steps of 5 to 7 % and a DAC running backwards

Iq goes as I_AB to the power 1.5 to 1.8, because the floating pair's current is not scaled, so the first DAC's steps of 3.4 to 4.4 % in I_AB gave 5.2 to 6.9 % in Iq. At ss_cold the codes above 24 also lost current, because the cascoded outputs left saturation (below). The steps are now about half as large. The fixed group went from 22 to 44 units, and the segment references are 62.5, 52.75, 44.5 and 37.5 units, so a step is 1.9 to 2.2 % of I_AB and codes 0 and 31 give 0.71 and 1.37 I_U. Quarter units are four units in series with a cascode of their own. The segment sizes that follow from the unit counts gave joins of 1.3 to 2.6 % in Iq against 3 to 3.7 % within a segment, so the sizes were set from the iqcode bench instead. A fixed group of 49 units gave steps of 2.44 to 3.22 % with the output stage of the third attempt above, but one fast-hot mismatch sample trimmed to code 1, so the range was widened again. Iq now steps 2.69 to 3.61 % at every code and corner and never backwards, and the range is 179 to 470 uA at tt, 158 to 412 uA at ss_cold and 222 to 568 uA at ff_hot.

## DAC outputs out of compliance at ss_cold

At ss_cold the PMOS stack left IABN only 0.17 to 0.24 V above ground at the codes where ss_cold trims, and the NMOS stack left IABP 0.2 to 0.26 V below VDD, which a unit with a cascode cannot use. The outputs lost their cascodes, and each switched group has a series switch (W 1, L 0.5, its gate driven to the rail) whose drop is a few millivolts. The nmos unit went from W 0.5 L 4 to W 1 L 2, which lowers its VDSAT at ss_cold from 0.123 to 0.065 V at the same gate area.

Without a cascode the mirror ratio followed the stack voltages, and so the supply. From 1.62 to 1.8 V at tt the PMOS outputs rose 2.3 % and the NMOS outputs 3.0 %, and Iq at code 16 moved -6.0 % and +5.4 % over 1.62 to 1.98 V. Cascode gates driven by followers on IABP and IABN were tried, so that the reference units would sit at the outputs' VDS. The NMOS side latched at ff, 1.62 V, with IABN at 0.04 V and 3.4 mA in the output stage, and the PMOS reference could not reach the outputs' VSD at 1.98 V, so that was withdrawn. Every unit is now a composite: the unit with a device of 16 times its W/L and the same gate above it, which holds the unit's drain near 2 UT. Iq then moved -4.2 % and +4.0 % over the supply range with the same output stage.

The PMOS outputs keep 0.17 V beyond VDSAT at ss_cold at every code. The NMOS outputs do not: at ss_cold IABN is 0.158 V at code 20, where ss_cold trims, and 0.131 V at code 31, and the composite's upper device keeps 33 mV and 6 mV beyond its VDSAT there. A single unit would keep about 90 mV at code 20. Meeting 100 mV at every code needs IABN at ss_cold about 0.1 V higher, from the PMOS stack.

## Crossed corners

The locked corners pair slow devices with low supply, cold and high resistors, and fast devices with the opposite. Each block's shortest bench (ac, stb, wake, pd, idd, startup) was run once, outside CI, at eight crossings: ss at 85 C and 1.98 V, ff at -20 C and 1.62 V, sf and fs at both of those, and ss and ff with resistors and capacitors opposite to the process. On the first cut the only failure was power-down at fs, 85 C, 1.98 V (19.3 uA, R15), and the thinnest margin was the follower's final error in the wake bench at fs_hot, 8.3 mV of the 9 mV window (R9).

On the current design, with zander_core extracted, every crossing meets its row. The thinnest are the phase margin at 0.9 V at ss with low resistors (60.1 degrees, where low resistors raise every gm at slow, cold devices), the enable dip at ff, 1.62 V, -20 C (-19.7 mV against the review's -20 mV), power-down at fs, 85 C, 1.98 V (7.3 uA) and the slowest wake at ff with high resistors (0.84 us). These stand as rows in signoff/zander_crossed.toml, which CI runs whole. At sf, 1.62 V, -20 C the wake bench reads GP at VDD and GN at 0 V when PRE ends, so PRE leaves both output devices off there. The amplifier still wakes in 0.72 us, and the case is listed as open.

## Probe names on the extracted core

The extracted core is flat, and a net inside a child takes the name of its path with an underscore (xinput/sd becomes xinput_sd). The stb bench read the tail node as v(xdut.xcore.xinput.sd), which ngspice did not find on the extracted core, so its operating point failed. The tail probes now use the flat names, which exist only on the extracted core. Benches that must read devices (the replica bench) run in the sweeps on the schematic.

## SAR testbench

The testbench (`rtl/zander_sar_tb.sv`) runs the SAR at 40 MHz against a model of the DAC, the replica and the comparator. The model takes I_AB from the DAC's unit counts (44 fixed units and bits 2 to 0 over a reference of 62.5, 52.75, 44.5 or 37.5 units set by bits 4 and 3, with the half unit removed while CAL is high) and makes Iq go as I_AB to a power of 1.1, 1.5 or 1.8. Iq against code of the current schematic (make sweeps) gives powers of 1.1 to 1.5 over the codes and corners, and the first DAC gave up to 1.8. The comparator's output goes high when Iq with the code under test exceeds 300 uA (the replica against IREF, both scaled by N). It follows each change of code or CAL after a delay between 3 ns and 748 ns, never within 0.5 ns of a clock edge. Every third search uses 748 ns, because the decision reads the second synchroniser stage, so the comparator must be settled (SETTLE - 2) clocks after the code changes.

| case | what is checked |
|---|---|
| sweep | untrimmed Iq at code 16 from 150 to 650 uA in 1 uA steps, for each power, which reaches past code 31 and code 0 so that the code saturates at both ends |
| boundaries | each of the 31 points where a code's Iq with CAL high equals 300 uA, and 0.01 % either side, for each power |
| every search | cal rises on the third clock after start, each bit is held exactly 32 clocks with the bits below it clear, each decision matches the model, cal falls and done rises together after bit 0, and the code is the expected one |
| rounding | the code's Iq with CAL low is the nearest to 300 uA of all 32 codes, within 1.5 uA |
| held result | trim, cal and done stay put for 8 clocks after done while CMP toggles |
| restart | a new start pulse after done, with a different part and with the same part again |
| start during a search | a second start pulse in the bit 2 phase begins the search again from 10000 |
| start through reset | start held high across the release of reset begins a search |
| reset | reset asserted between clock edges in each bit phase and after done gives trim 10000, cal 0 and done 0 at once, holds them while start and CMP move, and a later start finds the right code |
| coverage | every code from 0 to 31 is reached |

The rounding tolerance follows from the DAC. The half unit is exactly half a step within a segment, but the steps across the three segment joins are larger, so there the decision point sits up to 1.2 uA (0.4 %) from the midpoint between the two codes' Iq. A SAR that truncated instead of rounding would miss by up to half a step, about 5 uA.

The reset test (`rtl/zander_sar_reset_tb.sv`) drives the inputs unknown or toggling with the clock running, asserts reset with the clock stopped, runs the clock under reset with unknown inputs, then releases reset between clock edges with known inputs, and counts the output bits that were X or Z at any sample.

`sh benches/logic.sh` (bench logic) compiles both from source. In `signoff sim signoff/zander.toml logic --corner tt` at revision 3ed3001 the testbench passed all 122,057 checks (failures = 0) and the reset test gave unknown_outputs = 0, in about 6 s. The bench found no fault in the SAR.

## Planted logic fault

The slip first considered for the planted fault was the decision reading the first synchroniser stage instead of the second. The testbench passed with it, and it must, because the two stages hold the same level one clock apart and a first stage read only matters through metastability, which RTL simulation does not show. Such a design sees a later sample of CMP, so a late comparator cannot expose it either. The planted fault is instead a settle counter that reloads with SETTLE - 2, which holds each bit 31 clocks. With it, on a patched copy of that revision, the same command reports 17,849 failed checks. Every bit phase is one clock short, and 582 searches land on the wrong code because the comparator settles at 748 ns, after the first stage has sampled it (for example code 31 instead of 30 for an untrimmed Iq of 216 uA at the power 1.1).

## OpenROAD flow of the SAR

`flow/run.sh` (bench flow, `make flow`) takes `zander_sar` through the stock OpenROAD flow on sky130hd into `build/flow/` on 2 cores, with the slow corner on ss at 1.60 V and -40 C and the fast corner on ff at 1.95 V and -40 C. Both are outside the macro's 1.62 to 1.98 V and -20 to 85 C, except that the fast library stops 30 mV short of 1.98 V, which the early 5 % derate covers. On the routed SAR, ss at 100 C gave 17.54 ns of setup slack against 17.22 ns at -40 C, and ff at 100 C gave 0.114 ns of hold slack against 0.101 ns at -40 C, so the cold files are the worst of each pair. The constraints set a 25 ns clock, a 5 % derate early and late, and a fifth of the period at every port, because start, cmp and rst_n are asynchronous and each meets a synchroniser. The flow repairs hold with a margin of 0.1 ns. The slack is then taken by `flow/sta.tcl` on the final database and the flow's own extraction, with each Liberty corner loaded alone and the same constraints, and `flow/report.py` reads the violations from the detailed route's DRC and antenna reports, cross-checked against the route log.

| figure | value |
|---|---|
| cells after synthesis | 82 (25 flip-flops), 947 um2 |
| standard cells after routing | 161, 1419 um2 (47 % of the core), with 44 taps, 4 clock buffers and 35 port and repair buffers |
| die | 3386 um2 |
| routing and antenna violations | 0 |
| worst setup slack, slow | 17.222 ns |
| worst hold slack, fast | 0.101 ns (0.182 ns at slow) |
| run time | 121 s for the flow, 2 minutes 4 s for the bench |

These figures come from `signoff sim signoff/zander.toml flow --corner tt` on the routed SAR at revision aca3c11, whose flow files are unchanged since, and an earlier run gave the same slacks in 149 s. KLayout's DRC of the flow's GDS (the flow's own `drc` target, run once by hand) found no violation. After the clock tree, 41 endpoints missed the hold margin at the fast corner and the flow inserted 21 hold buffers. The detailed router started with 15 violations and cleared them in four more passes.

## Curves ran every row of a bench

The first `signoff sim` of the wake bench for its curve also ran the ten mismatch samples of row wake_mismatch and the runs at codes 20 and 9 of the trimmed rows, several at once, which took about five cores for three minutes. `make plots` now runs each curve's bench alone at one corner with `--samples 0`, `-j 1` and `--at code=16`, which folds the trimmed rows into the one run at code 16, and keeps three such runs going at a time.

## Behavioural model

The model (`model/zander_model.py`) solves the follower in time with a fixed step of 50 ps. The source's 1 kOhm and 0.5 pF feed a front end of gain A0/A2 with the loop's first pole, whose output is the control node GP. The front end's effective error follows the large-signal transfer measured at each level and levels off where VOUT reaches its sustained rate, so that a large error moves VOUT at the front end's own slew and no faster. Beyond the slew paths' dead band, the rising share of the transfer follows its static value through a first-order lag (see the section on the lag of the rising slew paths). The output stage's static transfer from GP to VOUT into 200 Ohm gives the output's target, and VOUT moves towards it through the second pole, with its rate clamped to the sustained rate of the band of VOUT that it is in, rising or falling. The loop gain of the model at each level is then A0 / ((1 + s/w1)(1 + s/w2)). THD is summed over the same 2000 points as the transistor benches, and the OFDM error is taken over a periodic record of 16 symbols after the best fractional delay, against the envelope's rms about its mean.

The model bench (`benches/model.py`) extracts every parameter at its own corner from one deck on the extracted core. A slow ramp of VIN over 0.30 to 1.35 V gives GP against VOUT in steps of 10 mV, steps of VIN from 1.40 to 0.25 V and back give the band rates, an AC analysis at 11 levels gives the loop gain and A2, and closed-loop ramps of VIN give the front end's large-signal transfer (see the section on the front end from closed-loop ramps). The slew figures are defined in the section on sustained slew below. The inverse loop gain is fitted by c0 + c1 s + c2 s^2, whose roots are the two poles, so the fit holds the in-band gain that sets the harmonics. It reproduces the extracted crossover within 2.1 % at tt (14.1 to 18.7 MHz against 14.2 to 19.0 MHz).

| corner | model THD (dBc) | transistor THD, same sine (dBc) | thd_error_db | OFDM error (dB) | slew rise, fall (V/us) |
|---|---|---|---|---|---|
| tt | -47.37 | -47.34 | 0.04 | -38.95 | 11.7, 12.2 |
| ss_cold | -47.06 | | | -40.01 | 8.35, 8.52 |
| ff_hot | -47.05 | | | -39.26 | 16.2, 16.9 |

These figures come from `signoff sim signoff/zander.toml model --corner C` at revision 6eee211, with zander_core extracted from the drawn layout and the other blocks as schematics. The transistor THD is the bench's own transient at tt. Row function of the sign-off run under Results in the README gives -46.3 and -45.9 dBc at ss_cold and ff_hot, so the model reads 0.8 and 1.2 dB low there. With the slew clamp removed the OFDM error at tt is unchanged (-38.95 dB), because the envelope's steepest slope (8.9 V/us) stays below the 11.7 V/us of the output. At ss_cold the slew rates are below that slope. The bench takes 2 min 20 s of one core at tt and about 1 min 15 s at the other corners.

`make model-params` runs the model bench at tt and keeps its parameters in `doc/model/params_tt.json`, and `make model-records` writes the model's longer records from them to `doc/model/`: THD against amplitude (-60.9 dBc at 0.05 V to -47.3 dBc at 0.475 V about 0.825 V), THD against frequency at full swing (-67.2 dBc at 0.1 MHz, -41.7 dBc at 2 MHz and -17.4 dBc at 5 MHz, where the sine's 14.9 V/us exceeds the slew rates) and the OFDM error over four records of 128 symbols (-36.8 to -38.1 dB). These come from the parameters of the tt run at revision 3f2c3c4, with the slew in bands and the measured front end.

The planted fault fault_circuit_model gives the nmos pair's tail mirror the size of the tail compensation mirror. Above the handover the crossover then falls from about 20 to 6.5 MHz at ff_hot, and the model's THD is -26.8, -23.6 and -29.3 dBc at tt, ss_cold and ff_hot, within 1.8 dB of the transistors at tt.

## Model extraction too slow on a DC sweep

The first model deck took the output stage's transfer from a DC sweep of VIN. Every point of the sweep fell back to gmin stepping, and 23 points took 67 s. The transfer now comes from a ramp of 0.525 V/us in the transient that also holds the steps, where VOUT lags by 6 mV and CL draws 10 uA against the 1.75 mA or more of the load, so the whole deck takes 48 s at tt.

## Loop gain by voltage injection alone

The Middlebrook probe of the stability bench needs two AC analyses, each with an operating point of about 2.7 s on the extracted core. The model deck injects only the voltage at VFB, whose gate input has far higher impedance than VOUT. At 0.35, 0.9 and 1.3 V at tt the voltage-injection loop gain differs from the double injection by at most 0.16 % in magnitude and 0.11 degrees up to 15 MHz, and by 1.2 % and 0.22 degrees at 42 MHz.

## Product sequence lands one code higher than the trim bench

With the product sequence in `make`, the SAR found code 17 at tt, with 305.1 uA after the trim, where the trim bench finds code 16 and 300.5 uA. The product bench holds VIN at the sine's offset of 0.825 V during the search and the trim bench at 0.9 V, so the two searches see MPO at different drain voltages. Both land within the 10 % of row 4. These figures are from the product and trim benches of the sign-off run at revision 0444b3d, both with the extracted core and the RTL, and `signoff sim signoff/zander.toml product --corner tt` gave the same.

## Compact core layout

The core is drawn as six rows stacked over one another, 178.2 x 205.0 um (36,524 um2, 1.15 to 1). The output stage is the lowest row: XMDP and MPO with MPR in the VDDO well, and MNO 4 um to the right of MPO's footprint on its own VSS taps. VDDO enters on a metal5 plate at the lower edge, and VOUT and VSS leave at the right edge on metal4 and metal5 (VOUT) and metal3 and metal4 (VSS). The Miller capacitors CCP and CCN and the reference capacitor CR sit on MIM over MPO's upper fingers, with CCP and CCN on the drain strap's metal3. The rows above hold, from the bottom, the class-AB pair with the translinear stacks and the precharge switches, the input pairs with their tails and the tail compensation, the summing-stage cascodes and mirrors with the falling slew boost, the reference string and the level-shift resistor, the slew paths, and the replica's switches. Every row has its own tap rails and a band of metal4 tracks over its fingers, reached by metal3 risers from the pins. A net that appears in more than one row, and every port, has a metal3 spine at the left edge that joins its tracks. The other ports are labelled on their spines at the upper edge, and NB, which no device of the core uses, gets a stub there.

A device is added by one line in `floorplan()` of `layout/zander_core.py`, and its tracks and spines follow from its nets. The rows end short of the widest: the class-AB row has 57.5 um free at its right end, the input row 30.7 um, the summing row 33.5 um, the slew row 50.7 um and the replica row 66.0 um (the output row sets the width). MPO's columns have 37 um free to the right of CR for further MIM.

| matched devices | placement | centroid offset (um) |
|---|---|---|
| XMC1, XMC2 (now 4 fingers each) | d AABBBBAA d | 0.000 |
| XMS1, XMS2 (now 4 fingers each) | d AABBBBAA d | 0.000 |
| XMB1, XMB2 | d AABBBBAAAABBBBAA d | 0.000 |
| MPR among MPO, 5 segments | OOOROO, OOROOOO, ROO r OOR, OOOOROO, OOROOO | 0.000 |
| XMP1, XMP2 (15 fingers each) | d ABBA ... AB d | 0.043 |

Every other pair and stack is common-centroid with zero offset. MPO's and MPR's finger pairs are placed as a mirror image about the array's centre, and MPR's odd finger stands alone on the middle island. XMP1 and XMP2 keep 15 fingers, an odd count that no row order can centre.

| route of the load current | resistance (Ohm) |
|---|---|
| VDDO, pin to MPO's sources | 0.0713 |
| VOUT, MPO's drains to the pin | 0.1579 |
| VOUT, MNO's drains to the pin | 0.2205 |
| VSS, MNO's sources to the pin | 0.1794 |
| GP, pin to MPO's farthest finger (metal1, then a third of the poly finger) | 542.4 |

The script computes these from the drawn metal and vias and writes them to `benches/core_metal.inc`. The benches hold VDDO, VOUT (the longer of its two routes, 0.2205 Ohm) and the VSS return in series with the macro through `benches/fixture.inc`, the only deck that instantiates it. Of the GP route, 60 Ohm is metal1 and 482 Ohm the poly finger.

`signoff run signoff/zander_core.toml` at revision 6e216d0 ends SIGNOFF PASS: no DRC error in KLayout or Magic, LVS matched, and the planted layout fault caught by LVS (MPO drawn W=1920 against 1560, MPR W=30 against 390). Row core_bw on the extracted core is 33.43, 25.89 and 40.25 MHz at tt, ss_cold and ff_hot. `signoff sim signoff/zander.toml stb --corner ss_cold` on the same extracted core gives phase margins of 74.1, 75.7 and 67.2 degrees at 0.35, 1.3 and 0.9 V, and at least 66.1 degrees at the trim codes 20 and 9.

## MIM plates shorted to their neighbours

The first draw of the new floorplan passed the capacitor's corners to the MIM function as its width and length, so the plates grew over one another and LVS found GP, GN, VOUT, VREF and VSS on one net. The call now passes the width and length from the cell.

## MIM spacing to other metal3

KLayout (capm.2b_a, 1.2 um) and Magic (capm.11, 1.34 um) both flagged the top plate's via3 0.45 um above the bottom plate, and CR's capm 1.0 um above MPO's drain strap. The via3 now sits 1.6 um above the capacitor's edge, and CR starts 1.5 um above the drain strap.

## Wide metal spacing at MNO

MNO's source and drain straps are 4.2 um wide on metal3 and metal4, and metal over 3 um wide needs 0.4 um of space (m3.3cd, m4.5ab), where 0.3 um was drawn. The drain strap now starts 0.4 um above the source strap.

## Layout depended on the hash seed

The spines were ordered by the iteration of a set of net names, so each run drew a slightly different layout and core_bw moved in its fourth digit. The spines are now in sorted net order, and three runs with different hash seeds give the same GDS.

## Sustained slew and the OFDM segment

The model's slew is the output's sustained rate in bands of VOUT. VIN steps through the DAC source from 1.40 to 0.25 V and from 0.25 to 1.40 V with the PA active load, and VOUT between 0.35 and 1.3 V is cut into ten equal bands of 95 mV. The rate of a band is its width over the time that VOUT takes to cross it, and figures `model.slew_rise_v_us` and `model.slew_fall_v_us` are the least band rate of each direction (rows slew_rise and slew_fall, 12 V/us or more). The model clamps dVOUT/dt to the band rate at the present VOUT, interpolated between band centres and held beyond the end bands.

Until the closed-loop ramps described further down replaced them, the front end's large-signal transfer came from the same deck with the loop held open. CBRK held the feedback at its operating point and VZ injected an error of 10 mV of each sign, then 30, 60, 100 and 300 mV of each sign, with the loop closed again through SBRK for 60 ns before each large pulse so that every pulse starts from VOUT at its level. With the loop open VOUT moves at a rate proportional to the front end's output current, so each rate over the slope of rate against the 10 mV error is the effective error of the model's front end, and the 300 mV value is Itail/gm1 in that direction. The slope itself gives a gain-bandwidth product 10 % below to 2 % above the loop-gain fit's crossover at the same level, low mostly because the second pole has not quite settled 5 ns after the edge. Small and large pulses share that, so their ratio holds. The transfer was taken at 0.45, 0.75, 0.9, 1.05 and 1.2 V.

The OFDM segment is the 8 us of the seed 1 record with the largest rms slope (it starts at 3.7 us), after 2 us of the record as lead-in. The bench writes it as a PWL include and runs the transistors on it with EN high from the start, code 16 and the PA active load (`benches/model_ofdm.sp`, steps of 2.5 ns). The model runs the same source from its DC state. Both are scored on the segment with the whole record delayed and then cut, against the segment's rms about its mean, and `model.ofdm_agreement_db` is the difference (row ofdm_agreement, 3 dB or less). Row ofdm_transistor holds the transistors at -30 dB or better.

| corner | slew rise (V/us) | slew fall (V/us) | ofdm_transistor_db | ofdm_segment_model_db | ofdm_agreement_db | ofdm_err_db, whole record (model) | thd_dbc (model) |
|---|---|---|---|---|---|---|---|
| tt | 10.49 | 5.64 | -34.81 | -36.39 | 1.57 | -37.01 | -47.31 |
| ss_cold | 6.93 | 4.36 | -25.08 | -26.45 | 1.37 | -27.76 | -47.45 |
| ff_hot | 14.57 | 7.74 | -36.92 | -38.76 | 1.83 | -39.19 | -47.03 |

The slew rows miss at every corner and ofdm_transistor misses at ss_cold. The model's THD agrees with the transistors within 0.02 dB at tt (-47.31 against -47.34 dBc). The band rates from 0.35 V (first) to 1.3 V (last), in V/us:

| corner | direction | band rates |
|---|---|---|
| tt | rise | 10.77, 11.01, 11.19, 11.26, 10.86, 11.25, 10.49, 11.02, 11.85, 11.69 |
| tt | fall | 5.64, 5.91, 6.19, 6.69, 8.18, 11.14, 12.21, 12.29, 11.36, 8.23 |
| ss_cold | rise | 8.18, 8.25, 8.29, 8.26, 7.87, 8.05, 7.49, 7.93, 7.95, 6.93 |
| ss_cold | fall | 4.36, 4.51, 4.65, 4.83, 5.37, 7.42, 8.46, 8.51, 8.16, 6.68 |
| ff_hot | rise | 14.57, 15.20, 15.60, 15.75, 15.28, 15.87, 15.33, 15.04, 16.46, 16.98 |
| ff_hot | fall | 7.74, 8.26, 8.91, 10.05, 12.48, 15.77, 17.10, 16.75, 14.67, 12.14 |

The front end saturates at 53 to 61 mV falling and 117 to 130 mV rising at 0.45 V (ss_cold and tt), and at 97 to 136 mV falling at 1.05 and 1.2 V. The falling limit below the handover matches the sustained fall rate there (at ss_cold 2 pi x 13.2 MHz x 52.7 mV gives 4.38 V/us against 4.36 V/us in the lowest band), so the summing stage's current sets both. These figures come from `signoff sim signoff/zander.toml model --corner C` on zander_core extracted from the drawn layout, with the bias, DAC and comparator as schematics, at revision 5201ef8 (tt through `make model-params`). The bench took 1 min 48 s of CPU at ss_cold, 1 min 41 s at ff_hot and 1 min 58 s at tt with the sine, of which the OFDM transient is about 28 s.

### Front end at the wrong level

The first open-loop pulses ran at 0.30 V for every level, because VIN's PWL, not its DC value, sets the source in a transient. The PWL's values now pass through `swing()`, which holds VIN at the level when `ramp` is 0.

### OFDM transient three times too slow

With the segment as a PWL source, ngspice put a breakpoint at each of the 4000 points and cut its step after each, so the run took 92 s of CPU at ss_cold. A behavioural source with a `pwl()` function of time has no breakpoints, and the run takes 28 s at steps of 2.5 ns. The transistors' error moved from -25.09 to -25.08 dB and VOUT by 0.76 mV at most.

### Hard clip of the front end

With the front end clipped at its 300 mV values alone, the model read -38.09 dB on the segment at tt against -34.81 dB on the transistors, 3.28 dB apart. The transistors' error was largest on the steepest rises (9.6 mV rms against 3.3 mV on the model), where the front end already compresses at 100 mV (88 mV effective against a 130 mV limit). The model now takes the measured transfer at every pulse amplitude, which brings tt to 1.57 dB. A tanh of the same limits was tried first and read -32.1 dB, because the falling limit is a hard current limit of the summing stage rather than a pair's tanh.

### Recovery before each pulse

The first pulse schedule ramped the injected error over the whole 60 ns recovery, so VOUT had already moved by about the error when the loop opened. The schedule now rests at zero while SBRK is closed, and a test checks this on the written schedule.

### Front-end pulses too costly

At steps of 0.25 ns the pulses at six levels took about 17700 time points, and the bench 2 min 53 s of CPU at ss_cold. Steps of 1 ns at five levels brought it to 1 min 48 s, with the same figures within 0.01 dB.

## Slew boost, idle stability and idle DC error

The idle stability bench (`benches/stb_idle.sp`) reuses the Middlebrook probe of `benches/loop_gain.inc`, which now takes an optional list of figure names and of CAL states beside its levels. ngspice indexes a list variable only through a vector, as in `$figure_names[$&position]`, and a vector made with `let` is lost once an analysis opens a new plot, so the index is kept as a variable and copied into a vector where it is used. The idle DC error bench (`benches/dcerr_idle.sp`) reuses `benches/dc_error.inc` with a figure prefix.

Row stb cannot run with `--schematic`. Its tail-share replicas read `xdut.xcore.xinput_tp` and `xinput_sd`, the flat names of the extracted core. On the schematic these become new floating nodes and every operating point fails on a singular matrix. The loaded margins below came from a copy of the deck with the hierarchical names.

### Falling edge

Below the handover a falling output had only the 30 uA of XMS2 to lift GP, because XMD2 cuts off once the pmos pair steers more than the bottom mirror sinks. The excess current then lifts BR towards TP. XMSE1 senses that rise, and its current, mirrored 1:2 by XMSE2 and XMSE3, pulls GP up while the error lasts. At rest it carries about 20 nA at ff_hot and the DC error did not move. A 1:4 mirror gave no better tracking and slowed the last band into 0.35 V at ff_hot, and 1:1 left 9.2 V/us at ss_cold.

The rising edge has no boost. A sense device sharing the pmos tail, with a sink between its resting and its steered share, was tried. Its drain rose only to about 0.46 V at ss_cold, because the drain-induced barrier lowering of the short device ate most of the 1.8 to 1 difference between the two shares, and the output device never turned on. At a length of 1 um the sense device carried 0.1 to 0.4 uA instead of about 10 uA.

### Margin with the PA idle

With the PA idle the second pole rests on the output stage's own gm over 20 pF, and the margin is least at 1.3 V, where the nmos pair drives GP directly. A nulling resistor in series with CCN (XRZN) gave the most margin for its size. Every step that raised the idle margin also worsened OFDM tracking with the PA load, because the loop zero adds an error that a delay does not remove and the loaded margin rose to 80 to 90 degrees. The candidates on the schematic at ff_hot (margin at 1.3 V idle) and their tracking at tt and ss_cold were:

| compensation | pm_idle_130 at ff_hot (deg) | tracking tt, ss_cold (dB) |
|---|---|---|
| first cut, no resistor | 39.7 | -35.7, -30.8 |
| 4.3 kOhm on CCP, 8.2 kOhm on CCN, CCN 1.6 pF | 51.8 | -30.2, -25.6 |
| 8.2 kOhm on CCN | 46.7 | -33.8, -29.5 |
| 8.2 kOhm on CCN, MNO three times as wide | 52.5 | -33.5, -29.4 |
| as above with CCN 0.96 pF (chosen) | 51.0 | -34.4, -30.4 |

MNO was widened to 216 um to raise the output stage's gm at Iq from gm/ID 14 to 18.7. XMSN1 was widened with it to 9.9 um, which sets Iq back to 299.6 uA at code 16 at tt (278 uA at 7 um, 310 uA at 6.3 um).

XRZN deepened the dip at enable with the PA idle. GN falls from VDD before PRE clamps VOUT, and through the resistor CCN's charge reached VOUT after MNO had turned off (-36 mV at ff_cold with the first cut's CCN). XMZN, gated by GN, shorts the resistor while GN is high. With it the lowest VOUT is -4.6 mV at ff_cold and -11.9 mV at sf_cold (`signoff sim signoff/zander_crossed.toml wake --schematic`), and -18.6 mV at ff_cold without it.

### Idle DC error

With the PA idle at ff_hot, GP sits at 1.636 V at 1.3 V out, 0.344 V under VDD, because MPO's LVT devices reach 300 uA at a small VSG when hot. XMK2 is then in triode with 38 mV across it, FR rises 96 mV above FL, and XMS2 and XMC2 deliver 1.6 and 1.7 uA less than their left twins. The pair absorbs the difference and the output errs by +5.8 mV. Doubling the length of XMC1, XMC2 and XMCD gave +5.3 mV against +6.0 mV. Doubling that of XMS1 and XMS2 as well gave +4.2 mV but moved Iq at tt to 320 uA, because PB's reference is 1 um long and the floating pair's current changed. XMK1 and XMK2 at 36, 72, 288 and 432 um all gave more error than at 144 um. With the ten fixed-seed samples at ff_hot the error at 1.3 V spans -1.5 to 10.4 mV and two samples exceed 9 mV, so row dcerr_idle_130 is missed there. The fix belongs to the cascode gate PC, which would have to sit about 0.15 V closer to VDD at ff_hot only.

### Figures

All figures are from the schematic at code 16 with `signoff sim ... --schematic`, unless a code is named. Slew and OFDM come from scratch decks run the same way.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pm_idle_035, 090, 130 (deg) | 73.9, 66.8, 53.3 | 75.3, 68.7, 57.8 | 73.1, 66.0, 51.0 |
| pm_idle_cal_090 (deg) | 66.5 | 68.5 | 65.6 |
| pm_035, 090, 130 with the PA load (deg) | 84.5, 75.0, 75.6 | 83.7, 77.3, 82.9 | 85.2, 73.2, 70.5 |
| sustained slew, fall and rise (V/us) | 18.8, 11.6 | 17.6, 7.6 | 13.5, 16.0 |
| OFDM tracking, 7.7 us after a 2 us lead-in (dB) | -34.4 | -30.4 | -36.5 |
| idle DC error at 0.35, 0.9, 1.3 V (mV) | | | +2.4, +3.2, +5.8 |
| idle DC error at 1.3 V, 10 samples (mV) | -6.4 to 6.0 | -7.4 to 5.6 | -1.5 to 10.4 |

The sustained slew is the least average rate over ten 95 mV bands of VOUT between 0.35 and 1.3 V, for steps of VIN from 1.40 to 0.25 V and back through the source, with the PA load. The OFDM stretch is taken from the model's record (seed 1) around its steepest fall (8.9 V/us) and ends where the envelope returns to its starting level and slope, so that the periodic delay of the model's tracking measure sees no jump. Without that, the wrap from the stretch's end to its start dominated the error (-27.2 dB against -30.3 dB with an interpolated delay on the same run).

## Cascode bias and the idle DC error at ff_hot

With the PA idle at ff_hot, GP rests 0.34 V under VDD at 1.3 V out, and that span must hold both XMS2 (VDSAT 0.237 V) and XMK2 (VDSAT about 0.10 V once saturated). No setting of PC fits both. Today XMK2 takes 37 mV and sits in triode, so FR rests 98 mV above FL and the follower errs by +6.10 mV. Moving PC towards VDD saturates XMK2 only by pushing XMS1, XMS2, XMC1 and XMC2 towards their own VDSAT, where the same difference between FL and FR costs more current. The error therefore reaches a floor of about 5.6 mV, and every lift of PC also lowers the idle phase margin at 1.3 V, because XMK2 leaving triode raises the summing stage's output resistance and the loop gain near crossover (the idle crossover at 1.3 V rose from 23.06 to 23.30 MHz with the 8 um lift below). The bias was left unchanged. A fix needs more headroom under GP at ff_hot (a lower VDSAT for XMS1 and XMS2, or more VSG on MPO at Iq), or less drain sensitivity in XMS and XMC, and the idle compensation has to be checked again once XMK2 stays saturated.

The lift was tried as an LVT pmos (XMpc_lift, L 1 um) across XRpc with its gate on NB. PB minus NB is 0.67 V at ff_hot, 0.36 V at tt and 0.04 V at ss_cold, so the device conducts only at ff_hot and PC did not move by as much as 1 mV at tt or ss_cold. The idle errors and margins below are from the nominal operating point at ff_hot, and the phase margin from `signoff sim signoff/zander.toml stb_idle --corner ff_hot --schematic`, all at revision 5fec530.

| XMpc_lift width (um) | PC at ff_hot (V) | idle error at 0.35, 0.9, 1.3 V (mV) | pm_idle_130 at ff_hot (deg) |
|---|---|---|---|
| none | 1.263 | 2.54, 3.36, 6.10 | 50.19 |
| 2 | 1.290 | 2.44, 3.16, 5.80 | 50.04 |
| 4 | 1.308 | 2.39, 3.06, 5.67 | 49.90 |
| 8 | 1.333 | 2.37, 2.97, 5.59 | 49.66 |
| 16 | 1.363 | 2.40, 2.96, 5.74 | 49.31 |
| 64 | 1.405 | 2.60, 3.18, 6.51 | 48.91 |
| 400 | 1.423 | 2.72, 3.35, 7.07 | |

With the ten fixed-seed samples at ff_hot, row dcerr_idle_130 spans -1.19 to 10.64 mV without the lift, 0.21 to 11.06 mV at 4 um and 0.13 to 10.84 mV at 8 um, two samples over 9 mV each time. Note that a device added to the bias moves every sample of the core, because the mismatch draws follow the order of the devices in the netlist. Samples 4 and 7 read 7.40 and 10.64 mV without the lift and 10.84 and 3.53 mV with it, so single samples can't be compared across such a change. At 8 um the rows dcerr, wake, wake_mismatch, startup, bw and idd were still met, and the loaded margins were 84.2, 74.9 and 75.5 degrees at tt, 84.2, 77.7 and 83.0 degrees at ss_cold and 82.9, 70.9 and 69.4 degrees at ff_hot (0.35, 0.9 and 1.3 V).

### Summing-stage margins with the PA load

VDS and the amount beyond VDSAT, from the device probes of a scratch deck with the PA load (`--schematic`, code 16). The bias as committed gives:

| corner | device | 0.35 V (mV) | 0.9 V (mV) | 1.3 V (mV) |
|---|---|---|---|---|
| ff_hot | XMK1 | 469, 367 | 480, 378 | 526, 426 |
| ff_hot | XMK2 | 131, 13 | 260, 151 | 331, 225 |
| ff_hot | XMS1 | 395, 158 | 394, 157 | 399, 161 |
| ff_hot | XMS2 | 370, 133 | 383, 146 | 389, 152 |
| ss_cold | XMK1 | 350, 293 | 379, 323 | 422, 368 |
| ss_cold | XMK2 | 542, 488 | 648, 595 | 711, 660 |
| ss_cold | XMS1 | 260, 127 | 264, 130 | 270, 136 |
| ss_cold | XMS2 | 269, 136 | 276, 142 | 282, 149 |

XMK2 keeps only 13 mV beyond VDSAT at 0.35 V at ff_hot, where GP rests 0.50 V under VDD. XMS2 and XMK2 need 0.355 V of that span to saturate, so 100 mV beyond VDSAT for both would need 0.555 V and can't be reached with these devices. With XMpc_lift at 8 um the margins at 0.35 V at ff_hot were 69 mV for XMK2 and 72 mV for XMS2, the most even split, and ss_cold did not move. That lift is not kept because of the idle phase margin above.

## Rising slew boost

During a rising step at ss_cold the front end is saturated and GP is pulled down by the tail current alone: XMD2 sinks about 70 uA below the handover and 42 uA above it against the 24 uA of XMK2, and GN stays within 40 mV of its resting level. GP has to move 0.2 V over the band from 0.35 to 1.3 V while MPO's gate and the Miller capacitors load it, so the sustained rise rate sat at 7.6 V/us. No node of the summing stage cuts off on a rising error below the handover (XMP1 turns off but BR is held by XMD2), and above it FR drops only 0.2 V before XMK2 cuts off.

The boost at the end of the input cell (XMSR1 to XMSR10) therefore copies the two pair devices that turn off on a rising error: XMSR1 shares the pmos tail with the gate on INP, and XMSR2 shares the nmos tail with the gate on INN. Their currents are summed in SUM, which together hold at rest at every level, and fall to zero only while the input is well above VFB. Because each copy draws its share from the tail before the split, the main pair stays balanced and the DC error does not move (dcerr at tt: -0.09, -0.09 and -0.13 mV). XMSR6 compares the sum, scaled by eight, with a PB-derived 1.4 uA, and when the sum is lost FIRE rises and XMSR8 pulls GP down directly. XMSR9 opens the boost in power-down, where FIRE has no defined level.

### Attempts

| variant | rise tt, ss_cold, ff_hot (V/us) | fall ff_hot (V/us) | tracking ss_cold (dB) |
|---|---|---|---|
| no boost | , 7.56, 15.98 | 13.52 | -29.93 |
| mirror 8:1, short devices on SUM, no bleed | first band at ss_cold 9.42 | | |
| copies twice as wide, mirror 8:1, bleed | , 18.98, 27.40 | 11.56 | -29.48 |
| chosen: copies 30 um and 2 um, mirror 8:1, bleed | 21.34, 16.07, 24.54 | 12.36 | -29.90 |

The first runs with a 1:1 mirror and with 1 um devices on SUM are left out of the table, because their boost devices shared an instance name with the reference diode XMRD and the netlist was not the one intended. They suggested that a threshold near 30 mV of error fires the boost on every steep rise of the OFDM envelope, which the 8:1 mirror avoids (FIRE above 0.4 V for 0.35 % of the segment at ss_cold with the chosen sizes). Without the bleed, SUM discharged only through its own diode once the copies turned off, and in weak inversion that left the boost off for the first 20 ns of a step. XMSR10 pulls a fraction of a uA from SUM to avoid this.

### Open points

The figures below come from `signoff sim signoff/zander.toml model --corner C --schematic` and from `stb_idle` and `dcerr` with `--schematic`. The rising slew now meets 14 V/us at all three corners. Two figures got worse. The fall at ff_hot dropped from 13.52 to 12.36 V/us, because XMSR1 conducts hardest on a falling error and takes its share of the tail from XMP1, which weakens the falling boost. The margin at 1.3 V with the PA idle at ff_hot dropped from 51.0 to 48.4 degrees, below the 50 degree limit, and its cause has not been traced yet. Tracking at ss_cold is unchanged at -29.9 dB, so the boost does not by itself reach -32 dB there.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| slew_rise (V/us) | 21.33 | 16.07 | 24.54 |
| slew_fall (V/us) | 16.89 | 17.15 | 12.36 |
| ofdm_transistor (dB) | -34.63 | -29.90 | -36.52 |
| ofdm_agreement (dB) | 2.39 | 1.69 | 1.54 |
| pm_idle_035, 090, 130 (deg) | | | 72.4, 65.5, 48.4 |

## Rising boost withdrawn on the extracted core

On the extracted core the rising boost gave little of what it gave on the schematic. At ss_cold the least rising band went from 6.9 to 8.7 V/us (16.1 on the schematic), tt stayed at 11.4 V/us, and tracking at ss_cold stayed at -28.3 dB. The band rates show the boost firing late: at ss_cold the bands from 0.35 to 0.65 V rose at 8.7 to 9.8 V/us and the bands above 0.75 V at 17 to 26 V/us, so the first 0.3 V of a rise passes before FIRE reaches the threshold of XMSR8 through the capacitance of its wiring. A pull-up on FIRE four times stronger (XMSR7 4.8/1) lifted the least band only to 9.1 V/us, and tracking at ss_cold fell to -26.4 dB, because the boost then fired on the envelope's own steps. The boost also took 1.1 degrees of the idle margin at 1.3 V at ff_hot. Its ten devices were removed. These are the second and third recorded attempts at the rising slew, after the sense device on the pmos tail of the first, and row slew_rise stays open at tt and ss_cold.

## Idle margin at 1.3 V and the summing-stage cascodes

With the falling boost, the nulling branch and the wider MNO, the extracted core held 47.9, 53.3 and 45.2 degrees at 1.3 V with the PA idle at tt, ss_cold and ff_hot (48.7, 53.5 and 46.3 degrees without the rising boost). Three changes were simulated on the extracted core at tt and ff_hot. XRZN at 13.7 kOhm (l 40) lowered the margin to 46.6 and 45.2 degrees, because the crossover rose with it (22.5 against 21.0 MHz at tt). CCP at 1.54 pF (l 32) raised it to 52.5 and 49.3 degrees, but tracking at ss_cold fell from -28.6 to -25.9 dB, since the rising slew is set by the current that pulls GP down against CCP. Halving XMK1 and XMK2 to 72/0.5 raised it to 53.7, 58.7 and 50.9 degrees at tt, ss_cold and ff_hot. At 1.3 V the nmos pair feeds the summing stage through FR and FL, the sources of these cascodes, and in weak inversion their gm does not fall with their width while the capacitance on FR and FL does, so that pole moved up. Margins with the PA load stay at 67.0 degrees or more, and tracking is unchanged (-28.3 dB at ss_cold). These figures come from `signoff sim signoff/zander.toml` runs of stb_idle, stb and model on the extracted core at revision f9f7ceb and its trials.

## Model reads the tracking 3.5 dB better than the transistors at tt

On the circuit as built the model gives -37.2 dB on the OFDM segment at tt where the transistors give -33.7 dB, while it agrees within 1.8 and 2.3 dB at ss_cold and ff_hot. The difference between the two outputs follows the envelope's slope. Over the samples where the envelope rises at 3 to 6 V/us the transistors sit 2.7 mV lower than the model on average, and 7.4 mV lower above 6 V/us, while on falls of the same rates they sit 1.3 and 2.1 mV higher. The part that is proportional to the slope is a delay and is removed, so what remains is the rising edge's extra lag. The transistors' rise during the envelope is therefore limited well below the sustained 11.3 V/us of a full step, and the model's front end gives the rising edge more current at moderate errors than the transistors do. Row ofdm_agreement stayed open at tt after the three fronts the model had then had (a hard clip at Itail/gm1, a tanh, and the measured transfer). The fourth, from closed-loop ramps, is described in the next section. These figures come from the model bench's run folder at tt (revision f9f7ceb, extracted core), with the model run again on its parameters and compared sample by sample.

## Front end from closed-loop ramps

The model's front end now takes its large-signal transfer from the closed loop. After the steps of the band rates, the model bench's transient ramps VIN through the source from 1.35 to 0.15 V and back at 1.5, 3, 6 and 9 V/us, with a hold of 120 ns after each ramp (the 1.5 V/us ramps came with the slew paths, see the next section). VFB follows VOUT throughout, so TP and the tail switch move as they do while the output tracks, which the held-VFB pulses could not show. Run on such ramps (between 0.25 and 1.40 V) with a scratch deck at tt, the model with the pulses' transfer needed 80 to 90 mV of error at 9 V/us rising where the transistors needed 92 to 103 mV, and 49 to 59 mV against 51 to 63 mV at 6 V/us.

For each ramp and each level from 0.4 to 1.2 V in steps of 0.1 V, the crossing of VOUT through the 100 mV band about the level gives a rate (the band's width over the time taken) and an error at the pin (its mean over that time). A crossing counts only if it begins at least 30 ns after its ramp and ends before the ramp does, its ramp is slower than the sustained rate of the band at that level, and VOUT kept up with the ramp within 10 %. Each rate that counts is turned into the effective error that holds the model's own VOUT at that rate on a steady ramp, from the model's equations (`ramp_effective_error`), so on a steady ramp the model needs the error that the transistors needed. Beyond the largest error that counts, the transfer goes on along its last slope until it reaches the sustained rate of that level, and holds there, so the front end's own limit meets the slew clamp. The transfer is sampled every 5 mV from -0.5 to 0.5 V and the model holds it beyond. The open-loop pulses, the hold switch and the five transients at fixed levels are gone from the deck, and the bench writes VIN of the one transient into the run folder. The ramps and the pairs that each crossing gave are kept in the parameter file.

The bench also prints the least rising and falling band rate across the pairs' handover (`model.slew_rise_handover_v_us`, `model.slew_fall_handover_v_us`), from the bands that overlap 0.8 to 1.0 V (0.73 to 0.825, 0.825 to 0.92 and 0.92 to 1.015 V).

| corner | ofdm_transistor_db | ofdm_segment_model_db | ofdm_agreement_db | agreement with the pulses (dB) | slew rise, fall (V/us) | across the handover, rise, fall (V/us) | thd_dbc (model) |
|---|---|---|---|---|---|---|---|
| tt | -34.10 | -34.95 | 0.85 | 3.25 | 11.62, 18.23 | 11.62, 34.68 | -47.69 |
| ss_cold | -28.86 | -30.65 | 1.79 | 1.57 | 7.01, 16.50 | 8.42, 22.57 | -45.37 |
| ff_hot | -36.16 | -36.53 | 0.37 | 2.31 | 15.65, 12.96 | 16.24, 42.52 | -45.63 |

Row ofdm_agreement is met at all three corners. At tt the transistors' THD on the same sine is -47.48 dBc, so thd_error_db went from 0.59 to 0.21 dB. At ss_cold and ff_hot the model's THD moved from -48.01 and -47.16 dBc with the pulses to -45.37 and -45.63 dBc, nearer the -46.5 and -46.0 dBc of row function in the clean-clone run at 70e1c5d. Rows slew_rise at tt and ss_cold and ofdm_transistor at ss_cold stay missed, since nothing in the circuit changed. The band rates from 0.35 V (first) to 1.3 V (last), in V/us:

| corner | direction | band rates |
|---|---|---|
| tt | rise | 11.79, 11.92, 12.03, 12.06, 11.62, 12.06, 11.77, 12.21, 12.50, 11.92 |
| tt | fall | 18.23, 26.47, 30.50, 33.11, 34.68, 35.61, 36.40, 36.74, 36.74, 35.52 |
| ss_cold | rise | 9.02, 8.94, 8.91, 8.86, 8.44, 8.63, 8.42, 8.57, 8.32, 7.01 |
| ss_cold | fall | 16.50, 18.52, 19.99, 21.46, 22.61, 22.74, 22.57, 22.56, 21.82, 18.70 |
| ff_hot | rise | 15.65, 16.27, 16.62, 16.73, 16.24, 16.99, 17.01, 16.88, 17.66, 17.38 |
| ff_hot | fall | 12.96, 23.63, 33.26, 39.59, 42.52, 43.98, 44.86, 45.53, 45.80, 44.20 |

These figures come from `signoff sim signoff/zander.toml model --corner C` at revision 9d844e3 on the blocks extracted under `build/merged`, and the column with the pulses from the same command with the bench of 9abe40c. The drawn core does not yet hold XMSE1D, the dummy gate that 9abe40c added to the input cell, so the sign-off tool refuses that extraction against the present cell. These runs therefore used a copy of the tree in which `cells/zander_input.spice` is that of 756684f, and they should be repeated once the core is drawn again.

Without the five pulse transients and their operating points, the deck of the blocks took 45.9 s of CPU at tt against 67.6 s before, each run alone. The whole bench, run back to back with the earlier one while the machine carried a load of about four, took 190 s against 234 s of CPU at tt (with the sine) and 164 s against 204 s at ss_cold. Both counts include the sign-off tool's own check of the extraction, about 16 s, and under such a load CPU time reads high: the deck of the blocks took 61.1 s beside another simulation against 45.9 s alone.

### Ramps from the crest at ss_cold

The first ramps ran between 0.15 and 1.45 V. At ss_cold MPO is close to triode at 1.45 V, and the falling ramps lagged by up to 88 mV at 3 V/us and 330 mV at 9 V/us over their first 100 ns, against about 30 mV at 3 V/us once they tracked. Those crossings made the falling transfer weak at 0.85 to 1.1 V. The ramps now start from 1.35 V, inside the range where the loop is linear at every corner.

### Saturated ramps read as compression

At ss_cold the output sustains only 7 to 9 V/us rising, so on the 9 V/us ramp the error grew along the whole ramp (141 mV at 0.4 V to 185 mV at 1.0 V) while VOUT rose at about 8.3 V/us. Joined to the 6 V/us pair at about 75 mV, these made the model's front end too weak between 80 and 180 mV of error, and the model read -24.9 dB against -28.9 dB on the segment, most of the difference on the steepest rises (28.8 against 17.5 mV rms). A crossing now counts only where its ramp is slower than the sustained rate and VOUT kept up, and the transfer runs on along its last slope to the sustained rate. The model then reads -30.65 dB.

### Falling boost in bursts

At ss_cold the falling boost fires in bursts on the 6 and 9 V/us ramps, so VOUT crossed some bands at up to 22 V/us and stalled in others at 4.5 V/us. Pairs such as 20 mV at 10.6 V/us beside 29.5 mV at 2.9 V/us at 0.75 V made the transfer fold back on itself. Because of the 10 % tolerance on the kept-up rate, these crossings are left out. Over tolerances from 5 to 20 % the agreement at ss_cold stays between 1.37 and 1.80 dB, and at tt and ff_hot between 0.36 and 1.09 dB.

### Fast pairs missing near the ends of the ramps

With a settling time of 45 ns or more, the levels near the ends of the ramps lost their 9 V/us crossings and some their 6 V/us ones as well. While the transfer still held at the value of its fastest crossing, the model then read 9 to 16 dB worse than the transistors at tt. Running the transfer on to the sustained rate beyond its last pair removes that failure. At tt the level of 1.2 V keeps only its 3 V/us crossing falling and its 3 and 6 V/us crossings rising, and still reaches its sustained rates.

## Model reads the OFDM segment 3 dB better with the slew paths

With the slew paths in the input cell (revision 26984da, schematic), the model read -35.94 dB on the OFDM segment at ss_cold where the transistors read -32.92 dB, 3.02 dB apart. The two outputs were compared sample by sample on the segment, each against the envelope delayed by its own best delay, and sorted by the envelope's slope and level. Falls agreed within about 0.6 mV at every slope. Rises did not. On rises of 1 to 3 V/us the transistors sat 2.5 mV behind the envelope on average while the model sat on it, and on the steepest rises (above 6 V/us, 83 samples) the transistors ran 8.7 mV ahead against 1.9 mV for the model. These two groups held 39 % of the transistors' error energy, and the model's error on the same samples held an eighth as much. The steep rises from troughs near 0.4 V all showed the same shape: the transistors lagged the model by up to 12 mV between 0.45 and 0.6 V, and near 0.6 to 0.7 V VOUT surged and overshot by up to 34 mV.

Inverting the transistors' VOUT through the model's own loop equations gives the effective error that their front end delivered. While the error grew from rest to about 45 mV it was about 0.9 times the error, where the model's transfer gave 1.1 to 1.3 times. The transfer came from ramps at 3, 6 and 9 V/us, whose slowest already needed 19 to 32 mV of error at ss_cold, beyond the slew paths' dead band of about 9 mV. Between zero and that error the transfer was a straight line, so the model's front end carried the slew paths' current from the first millivolt of error, and the dead band, which holds back the transistors at the start of each rise and lets the paths fire later, was missing.

The model bench now ramps VIN at 1.5 V/us as well, before the 3 V/us ramps. These ramps need 12.2 to 16.0 mV of error rising and 11.4 to 15.0 mV falling at ss_cold (10.8 to 14.1 and 10.1 to 13.6 mV at tt, 9.1 to 12.7 and 8.2 to 11.8 mV at ff_hot), so the transfer has a point inside or at the edge of the dead band at every level. At ss_cold and 0.5 to 1.0 V the rising transfer at 10 mV of error is now 9.2 to 10.5 mV of effective error, against 11.9 to 14.3 mV before, and it steepens beyond. On the segment at ss_cold the model now sits 2.1 mV behind the envelope on rises of 1 to 3 V/us (transistors 2.5 mV) and 6.8 mV ahead on the steepest rises (transistors 8.7 mV). The rms difference between the two outputs' errors fell from 2.81 to 2.15 mV at ss_cold and from 1.16 to 0.99 mV at ff_hot, and stayed at 1.7 mV at tt.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ofdm_transistor_db | -35.77 | -32.92 | -37.14 |
| ofdm_segment_model_db, before and after | -36.36, -35.63 | -35.94, -33.85 | -38.41, -37.79 |
| ofdm_agreement_db, before and after | 0.59, 0.14 | 3.02, 0.93 | 1.27, 0.65 |
| ofdm_err_db (model, whole record), before and after | -37.09, -36.20 | -36.68, -34.40 | -39.16, -38.41 |
| thd_dbc (model), before and after | -48.31, -47.52 | -45.22, -44.52 | -48.23, -46.78 |
| thd_transistor_dbc | -46.20 | | |
| thd_error_db, before and after | 2.11, 1.33 | | |

These figures come from `signoff sim signoff/zander.toml model --corner C --schematic --samples 0`, before at revision 26984da and after at 934972e. The extracted core with the slew paths is not drawn yet, so these rows are to be taken again on it. The transistors' figures did not move, since the deck's OFDM run is unchanged.

The slow ramps add few time points. The blocks deck took 45.4 s of CPU at ss_cold and 45.8 s at tt with the 1.5 V/us ramps, against 46.6 and 47.3 s without them, and 31.7 s against 32.8 s at ff_hot (ngspice alone, rerun in each run folder, the two of a corner one after the other, with a load average of 5 to 6 on the machine). The whole bench took 75 s of CPU at ss_cold, 87 s at ff_hot and 101 s at tt with the sine, against 77, 68 and 90 s before, as `time` read each `signoff sim` run, and these totals move by as much between runs of the same deck.

### Lag of the slew paths' share tried

The part of the transfer above the unit line was passed through a first-order lag on the rising side, with time constants for turning on and off. Run on rising ramps from rest at 0.38 V in a scratch deck at ss_cold, it fitted the transistors worse at every setting (rms difference of VOUT 4.53 mV with no lag, 4.77 to 7.92 mV with 10 to 40 ns on and 10 to 200 ns off). On the segment a slow turn-off brought the figure to 0.48 dB, but the outputs then differed by 4.11 mV rms against 2.99 mV, so the agreement came from errors in other places, and the lag was not kept.

### Wake of the nmos slew pair tried

Probes of the schematic at ss_cold show why the transistors surge near 0.6 V. The nmos slew pair's tail node VT stays below 10 mV up to about 0.47 V of input and reaches 60 mV near 0.6 V. Its diodes carry only the pair's own current, so after a trough they lag the tail, and in the rises from 0.4 V the large-error compare node VW8 fell to within 0.1 V of its on level at 35 to 55 mV of error, short of the 60 mV at which it opens on a steady ramp. This was modelled as a logistic share a of the tail against the input and a diode current m that follows it as dm/dt = m (a - m) / tau, firing the rising path in proportion to a - m, with four parameters fitted by coordinate descent to three rising ramps from rest added to the deck. At ss_cold it brought the segment to 0.52 dB against 0.93 dB without it, but the fit reduced the mismatch on its own ramps only from 4.69 to 4.49 mV, it found no wake at tt and ff_hot, and the rms difference between the outputs' errors on the segment rose from 2.15 to 2.23 mV. It added 1.5 us of transient and about 6 s of fitting, and was withdrawn. Much of the surge is already in the transfer at 0.6 V, whose rising 3 V/us crossing (18.9 mV, against 23 to 29 mV at the neighbouring levels) contains part of it.

## Lag of the rising slew paths on the extracted core

With the slew paths drawn (the core of 18223c3, XMUO 1.5/0.15, XMVF 4/0.15 and XMVO8 2.1/1), the model read the OFDM segment at ss_cold 3.54 dB better than the extracted transistors (-34.86 against -31.33 dB), where it had agreed within 0.93 dB on the schematic with the paths' earlier sizes. The two outputs were compared sample by sample on the bench's own run at ss_cold. The steepest rises (above 6 V/us, 82 samples) held 39 % of the transistors' error energy at 18.1 mV rms, against 4.9 mV for the model. Every steep rise from a trough near 0.35 to 0.5 V had one shape: the transistors fell 13 to 23 mV behind the envelope until VOUT reached about 0.65 V and then surged 16 to 35 mV ahead of it near 0.8 to 0.9 V, while the model stayed within about 11 mV.

The transistors' VOUT was inverted through the model's own loop equations to give the effective error that their front end delivered. While the error grew, this was 10 to 20 % below the static transfer at the same error and level. Once the error had peaked, it stayed above the transfer for 20 to 30 ns (in the rise at 8.0 us of the run, 115 mV against 77 mV of static transfer 10 ns after the peak). The large-signal share of the front end thus follows the error about 8 ns late. The extraction adds 14 to 18 fF of wiring to each of the paths' compare nodes, which slows their turn-on and turn-off.

The model now passes the rising slew paths' share through a first-order lag. Beyond the dead band b, the part of the transfer above its value at b follows its static value with the time constant tau_rise, and it decays with the same time constant once the error falls back inside the band. Both come from the model bench's own transient at the corner. b is the least error of the 1.5 V/us rising crossings over the levels, where the paths have barely opened. For tau_rise, the model runs each rising ramp of the bench from its DC state 100 ns before the ramp to 100 ns after it, for lags from 0 to 24 ns in steps of 2 ns. The lag whose VOUT differs least from the transistors' in rms (over the samples where the transistors' VOUT lies in the envelope's range of 0.35 to 1.3 V) is refined by a parabola through its neighbours. The bench prints both (`model.dead_band_mv`, `model.rise_lag_ns`) and keeps the rms of every lag tried in the parameter file. The falling side stays static, since the falls steeper than 6 V/us hold 6 % of the transistors' error energy at ss_cold.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| dead band (mV) | 11.56 | 14.69 | 9.75 |
| tau_rise (ns) | 5.03 | 7.29 | 3.74 |
| rms difference on the rising ramps at no lag and at the grid's best lag (mV) | 3.56, 2.57 at 6 ns | 6.49, 4.97 at 8 ns | 2.08, 1.45 at 4 ns |
| ofdm_transistor_db | -35.19 | -31.33 | -36.22 |
| ofdm_segment_model_db, before and after | -35.92, -34.33 | -34.86, -32.20 | -37.24, -36.13 |
| ofdm_agreement_db, before and after | 0.73, 0.86 | 3.54, 0.87 | 1.03, 0.09 |
| rms difference between the outputs' errors on the segment, before and after (mV) | 1.91, 1.93 | 3.67, 3.37 | 1.20, 0.98 |
| ofdm_err_db (model, whole record), before and after | -36.31, -34.88 | -35.24, -32.97 | -37.81, -36.74 |
| thd_dbc (model), before and after | -46.26, -45.69 | -44.50, -43.74 | -45.79, -45.36 |
| thd_transistor_dbc | -45.47 | | |
| thd_error_db, before and after | 0.80, 0.23 | | |

Rows ofdm_agreement, model_agreement, thd_model and ofdm are met at every corner where they apply. On the steepest rises at ss_cold the model now lags and surges as the transistors do, at 12.9 mV rms against their 18.1 mV. The figures after come from `signoff sim signoff/zander.toml model --corner C` at revision b7ed96b on the blocks extracted under `build/merged` (the extraction of 18223c3). The figures before come from the same runs with tau_rise set to zero, which gives the model of 18223c3 exactly, and they reproduce that revision's own run at ss_cold.

The segment's figure is steep in the lag. At ss_cold with the dead band at 10 mV and the lag set by hand, the agreement was 2.62, 1.50, 0.20, 1.12 and 2.40 dB at 4, 6, 8, 10 and 12 ns, so the fit must place the lag within about 1 ns. The fit and the share's step in the time loop add about 5.4 s and 3 to 5 s of CPU to each run of the bench. As `time` read each `signoff sim` run, with the machine under load from other simulations, the bench took 219 s of CPU at tt with the sine, 149 s at ss_cold and 141 s at ff_hot at b7ed96b, against 154 s at ss_cold at 18223c3.

### Lag of the share above the small-signal slope

This and the next trial ran the model in a scratch script on the parameters of the model bench's run at ss_cold at 18223c3 (extracted blocks). The first attempt lagged the part of the transfer above its slope at 5 mV of error, as had been tried on the schematic. With 5 to 30 ns on and off, on both sides or on the rising side alone, the agreement at ss_cold stayed between 3.31 and 4.73 dB, and a transport delay of 4 to 12 ns of the same part gave 3.16 to 3.63 dB. Below 0.65 V the transfer lies close to that line even at 50 to 100 mV, where the main pair's compression and the paths' current cancel, so that part holds little of the paths' current. Measured from the dead band's edge, the share holds all of it.

### Transport delay in place of the lag

A transport delay of the share beyond a 10 mV dead band, on the rising side, gave 0.40 dB at 8 ns but 4.72 dB at 12 ns at ss_cold, and it left the outputs' errors 4.07 mV rms apart on the segment. The first-order lag gave 0.20 dB at 8 ns with 3.64 mV, and it was kept.

## Held code outside the window at cold and high supply

The wider MNO and its stack diode XMSN1 made Iq fall faster with temperature at a fixed I_AB, so with the DAC reference's setting 5 the held Iq at -20 and 85 C over 27 C at 1.8 V became 1.067 and 0.939 at tt, 1.071 and 0.926 at ss and 1.058 and 0.982 at ff (1.046 and 0.959, 1.053 and 0.946, 1.034 and 0.998 before). The supply share is -3.9 to +4.0 % from 1.62 to 1.98 V. The rows hold the die only where temperature and supply pull the same way as the locked corners and crossings pair them (-20 C with 1.62 V, 85 C with 1.98 V), and there it stays within 289.7 to 318.1 uA. Where they pull together the held code leaves the window: 335.4, 332.3 and 336.4 uA at -20 C and 1.98 V at tt, ss and ff, and 266.6 uA at ss, 85 C and 1.62 V. Less of the falling share would bring the cold and high-supply die back, but it raises fs at 85 C and 1.98 V (318.1 uA) by about as much, and fs and ss already differ by about 8 % in their rise from 27 to 85 C. The remedy is a smaller supply share, which comes from MPO's drain voltage and the DAC's uncascoded outputs, and stays open with the two budget lines. These figures come from `signoff sim signoff/zander.toml hold` with `--at temp=... --at vdd=...` at revision f9f7ceb, drawn core extracted.

The same runs at revision 6c7bbc3, with every block extracted and the slew paths in the core, give a supply share of -3.9 and +3.9 % at tt, -3.8 and +3.7 % at ss and -4.1 and +4.0 % at ff, and held Iq at -20 and 85 C over 27 C of 1.057 and 0.951 at tt, 1.060 and 0.939 at ss and 1.047 and 0.995 at ff. With the code found at 27 C and 1.8 V held at -20 C and 1.98 V, Iq is 326.9, 334.7 and 327.9 uA at tt, ss_cold and ff_hot (passives as the corner names them), 328.6 uA at sf, 326.5 uA at fs and 327.0 uA at ff with typical passives, and 319.9 to 337.4 uA over ten mismatch samples at each (28 of 60 above 330 uA). Held at 85 C and 1.62 V it is 271.7, 274.7 and 286.1 uA at tt, ss_cold and ff_hot, 272.2 uA at sf, 292.7 uA at fs and 267.4 uA at ss with typical passives, and 263.2 to 298.4 uA with mismatch (16 of 60 below 270 uA). Row 4 with the production code held is therefore missed at both crossings. These figures come from `signoff sim signoff/zander.toml hold --corner tt,ss_cold,ff_hot` and `signoff sim signoff/zander_crossed.toml hold --corner sf_cold,fs_cold,ff_cold` (and `sf_hot,fs_hot,ss_hot`) with `--samples 10 --at temp=... --at vdd=...`.

## Drawn bias, DAC, comparator and macro

Each leaf is drawn by its own script on the drawing functions of `layout/draw.py`, which the core's script used to hold. Every port rises on a metal3 spine to the leaf's upper edge and is labelled there, so that `layout/zander.py` reaches it from a channel of metal4 tracks. The failures met while drawing are below, with their fixes.

### Comparator floorplan too long

The first two-row floorplan of the comparator was 83 x 37 um (2.25 to 1), because the track bands and the resistor string sat beside the devices. Three rows bring it to 58.3 x 53.5 um (1.09 to 1). The pair, the mirror and the bias copies XMT, XMD and XM7 are now two fingers each (ABBA, and TD 77 DT for the copies), with the same total width, so the cell gained nf=2 on those seven devices. The schematic trim at tt is 300.5 uA at code 16 before and after.

### Resistor lengths and heads in the bias

The loop resistors were first cut into equal segments, each shortened by the contact resistance that its extra head adds. LVS compares the drawn length and refused the shorter totals. Equal segments at the drawn length do not work either, since only a 6 : 7 : 16 split of XRdegeneration, XRpc and XRnc keeps every length within 1 %, and each head adds about 390 Ohm at w = 0.69 um, which would put XRdegeneration 31 % high. Every resistor is drawn at its schematic length in one or two segments, and the three sit in one row with a dummy at each end. With this the extracted bias current is within 1.6 % of the schematic at every corner (10.51, 8.11 and 13.98 uA at tt, ss_cold and ff_hot against 10.56, 8.24 and 13.96 uA).

### Resistor pins and MIM tabs in the bias

A resistor of one segment has both pins at one x, and their metal3 risers met. Its upper pin now takes a metal2 jog to the gap beside the segment. A via3 1.6 um from a MIM broke capm.2b_a in KLayout and capm.11 in Magic next to the bias's capacitors, and it now sits 1.9 um away. The shared resistor drawing skipped every terminal whose net name held an underscore (such as ct_gate), because it took those for the joints between its own segments, and it now keeps a set of its joints instead.

### DAC lattice

The DAC's 138 PMOS unit sources (3/3) of every group, reference and outputs alike, form one 5 x 29 lattice with dummies, and its NMOS units (1/2) one 3 x 21 lattice. Even groups sit in pairs placed point-symmetrically about the centre, odd groups of three or more (37, 9 and 7 units) take a triangle of slots whose centroid is the centre, and MP1 and MN1 take the centre slot, so every group's centroid offset is zero in x and y. The 16/1 and 8/1 tops sit in their units' slots. A 3 x 7 lattice could not hold the cascodes of the three groups on gate_ra, gate_rb and gate_rd with their singles, so the cascodes on gate_rb and gate_rd form one row of 23, where the two singles sit 2.98 um either side of the centre.

### DAC checks and area

Where a track fell level with its pin, the riser was the via's 0.4 x 0.4 um pad alone, under metal3's least area (m3.6 in KLayout, met3.6 in Magic), and such risers now get a 0.4 x 0.7 um patch. The tops' 16 um fingers reached more than 15 um from the tap rail (LU.3 in Magic), so those arrays take a tap row above their fingers. The first cut was 264.8 x 282.9 um. Grouping the logic by function cut the spines at the left edge from 54 to 45, and the block is now 234.1 x 257.8 um, 2.1 times the core's area, because every row carries one metal4 track for each of its nets.

### Macro channel

The first assembly placed the comparator's ports in the same columns as the core's, and the channel's stubs of different nets overlapped. The upper row now starts to the right of the first lower block's ports, and the script stops on any two stubs of different nets closer than 0.7 um. The stubs to the 2 um supply tracks were first drawn only to the track's centre, which left the outer via3 pads alone on metal3 under the least area, and they now span the track.

### Extracted resistors against the schematic

Magic extracts res_high_po of 0.69 and 0.35 um width as the kit's fixed-width devices (res_high_po_0p69 and res_high_po_0p35), while the cells use the generic res_high_po. In ngspice at 27 C the fixed-width models give about 5 % more at 0.69 um and 14 % more at 0.35 um for the same length, and each extra segment adds a head of 390 or 690 Ohm. Every row runs on the extracted netlists, so the figures carry this. In the comparator the string's XR1 is nine segments, which lowers XR2's share from 0.116 to 0.100, and its reference on the extracted block is 0.869, 0.863 and 0.877 V at tt, ss_cold and ff_hot against 0.892, 0.880 and 0.906 V on the schematic. At tt the code-16 decision lies within about 3 mV of the trip, so the extracted comparator lands one code lower (294.2 uA at code 15, against 300.5 uA at code 16). The same holds for the core's level-shift resistor XRR1, drawn in 12 segments against one in its cell. The remedy is a cell whose resistors are written as the drawn segments, which has not been done.

### Trim runs slowed by the extracted DAC

With every block extracted the DAC holds 605 devices and 1556 capacitors against 110 instances in its cell, and one trim run at tt takes 214 s of CPU. Most of that goes to the clock: the SAR's 40 MHz clock comes from an analog pulse source through a bridge, and its four corners a period are breakpoints of the analog solver, although the clock reaches the logic alone. With the clock stopped the run took 54 s. A digital oscillator (d_osc) in its place gave the same Iq within 0.001 uA and the same code in 59 s, but in one of the 33 trim runs of a whole sign-off run (ss_cold, sample 8) the analog solver rejected a time step after the co-simulated RTL had been advanced to a clock edge at 4.475 us, and Icarus reported a time reversal, which voids the run. The same deck ran clean when it was repeated, so the fault depends on the order in which the solver and the co-simulation meet. A sine clock through the bridge (86 s) was not tried over a whole run. The pulse source stays, because it has run without a time reversal in every sign-off run so far, and the trim runs take about 100 CPU minutes of a whole run.

### Operating points on the extracted blocks

One operating point of the macro with every block extracted (1132 devices and 2447 capacitors) takes 1300 to 2200 Newton iterations and about 20 s of CPU, against about 5 s with the bias, the DAC and the comparator as schematics, and the benches that step through codes with operating points (hold, iqcode) took 5 to 16 minutes a run. The default solver spent most of its time on the larger matrix, and KLU, set for every bench in `benches/fixture.inc`, halves the operating point and the loop-gain runs with the same figures to five digits (phase margin 83.3528 and 83.3527 degrees at 0.35 V at tt). The noise bench keeps the default solver, because KLU breaks `.noise`. The hold bench read the corner's temperature and supply from an operating point of its own, and now reads them from the deck (`$temp` and the VDD source) before it sets 27 C and 1.8 V. A DC sweep over the codes, and a staircase of codes in one transient, were tried for the iqcode bench and rejected: a DC step from one code to the next took as long as a fresh operating point, and Iq had not settled within 200 ns a code (259.7 against 295.9 uA at code 16).

`signoff/zander_crossed.toml` kept the bias, the DAC and the comparator as schematics with the core extracted, as before they were drawn, because its 44 runs of the hold bench with every block extracted would have taken more CPU time than the whole of CI is given. Every row of `signoff/zander.toml` runs with all four blocks extracted, and since the merged netlists below the crossings do too.

### CPU time of a whole run

The clean-clone run at c562e18 took 445 CPU-minutes, of which the simulations of `signoff/zander.toml` took about 360: trim 125, wake 58, hold 52, iqcode 51 and dcerr_idle 22 (CPU-minutes, read from each run folder's times). Each step below was tried at tt on the decks of that run, and kept only where the figures stayed within the solver's tolerance.

- Operating points. The first Newton pass fails at every operating point of the extracted macro, and so does the dynamic gmin stepping that follows, about a thousand iterations later; true gmin stepping then finds the point (2174 iterations at tt). Source stepping straight away (`.option noopiter gminsteps=-1`) found the same point at tt in 646 iterations (Iq within 0.01 uA, DC error within 6 uV, phase margin within 0.001 degrees), and an operating point by a transient (ngspice's `optran`) took 1047 to 1070 iterations and over 2 us had not settled (1.02 mA from VDDO). Over a whole sign-off run, though, source stepping failed in 66 runs (23 of the wake runs and 24 of the trim runs, which start with EN low, and 19 others), where ngspice fell back to its transient operating point, which the sign-off notes may leave a node unsettled. There it gave wrong points: Iq of 146 uA at code 7 and 291 uA at code 24 at ss_cold with mismatch sample 4 (about 200 and 370 uA on either side), and one hold run found no point at all. The benches keep ngspice's default order (gmin stepping, then source stepping), which the merged netlists below make four times cheaper.
- DC sweeps. A sweep that starts each point from the last one would make the iqcode bench one operating point and small steps. Every point of such a sweep failed its Newton pass and fell back to a fresh operating point, even a null step of 1 mV on CAL, also with every block as its schematic. The bias cell alone shows it: its beta multiplier with the PMOS cascodes fails every point under the HSPICE compatibility that the sign-off runs ngspice in (`ngbehavior=hsa`), converges at every point without it, and converges with it once the PMOS cascodes are shorted. An iteration limit of 1000 in place of 50 gives the same count of iterations, so the point fails on something other than the limit. The sweep with the bits ramped in eighths of a code took as long as the operating points, and the iqcode bench keeps one operating point a code.
- Trim. The SAR's clock is now a triangle (`benches/sar.inc`): two breakpoints a period instead of four, 1988 time points instead of 7566 and 94 s instead of 212 s at tt, with the same code and Iq within 0.01 uA; a sine took 98 s. A maximum step of 10 ns in place of 5 ns lost clock edges, because the bridge sees the clock only at the solver's time points, and the SAR never finished; at 5 ns there is a time point in each 6.25 ns half of a ramp.
- Wake. EN now rises 0.1 us into the run instead of 1 us, since the run starts from the powered-down operating point, and the run with the PA idle ends 1 us after EN: 1912 time points instead of 3062 at the same 2 ns step, with the same figures. A 10 ns step halved the run again but moved the lowest VOUT after EN from -5.0 to -3.8 mV at tt, because that dip is read from the time points, so the step stays 2 ns.
- DC error. The three levels are set with `alter` on VIN, without the `reset` that `alterparam` needs (13.4 s against 15.5 s a run).

A clean-clone run at 9cd3abf, with all of the above but source stepping, took 25.5 minutes on 8 cores and 142 CPU-minutes, against 67.7 minutes and 445 CPU-minutes at c562e18. The simulations of `signoff/zander.toml` took 85 CPU-minutes (trim 21, iqcode 16, hold 15, wake 12, dcerr_idle 5) and those of `signoff/zander_crossed.toml` 24, now with every block extracted (its hold runs 22). Every figure of signoff/zander.toml without mismatch is within 3 parts in 100,000 of its value at c562e18; the mismatch rows differ because the merged netlists draw one sample for each group, and dcerr_idle_130 at ff_hot went from 8.30 to 11.45 mV at sample 10 (pending). A second run at 70e1c5d, after a change to the merger's reading that leaves its output the same, gave the same figures in 24.5 minutes and 130 CPU-minutes (the simulations of `signoff/zander.toml` 78, of `signoff/zander_crossed.toml` 17). The remaining cost is the operating point: with gmin stepping each takes about 2000 Newton iterations on the merged netlists too, and hold, iqcode and dcerr_idle are operating points one after another.

With the slew paths the clean-clone run at 85361c1 took 35.1 minutes on 8 cores and 193 CPU-minutes (user 11420 s, sys 139 s), and the run at 18f170e 37.8 minutes and 197 CPU-minutes with the same figures. The core's extraction holds 30 more devices and five more nodes that rest against a rail, and an operating point of the macro takes about 30 % longer: iqcode at tt ran 125 s of ngspice against 97 s. Every operating point still falls from dynamic to true gmin stepping, as in the hold runs at the crossings. `.option rshunt=1e12` in the fixture gave the same held Iq (296.07 uA at fs_cold), and the hold runs with and without it took 61 and 70 s on a loaded machine, so it was not kept.

The clean-clone runs at 6c7bbc3 and 67bea24, whose circuits and benches are those of 18f170e, took 11.2 and 12.0 minutes on 8 cores and 52 and 55 CPU-minutes with the same figures. Each ngspice run was about three times faster than before (iqcode at tt 42 s against 125 s, a hold operating point about 8 s), for a reason that was not traced, so the CI time is met on this machine.

### Enable dip at the crossings with every block extracted

With the bias, the DAC and the comparator extracted as well as the core, the lowest VOUT after EN with the PA idle is -19.1 mV at ff_cold and -16.6 mV at sf_cold, against -3.0 and -13.0 mV with those three as schematics, and wake at the crossings is 0.77, 0.83 and 0.94 us against 0.64, 0.70 and 0.83 us (ff_cold, sf_cold and ff_hot_rc_high). Row enable_dip (at least -20 mV) is met with 0.9 mV to spare at ff_cold. At ff_cold the lowest point comes 37 ns after EN against 27 ns, PRE lasts 0.68 us against 0.55 us, and GN ends PRE 77 mV above its settled level against 10 mV below it; at sf_cold GP is at 1.61 V and GN at 6 mV when PRE ends (R14 in the pending list). Which of the three extracted blocks deepens the dip has not been traced yet.

With the slew paths and the core redrawn for them the dip is -19.79 mV at ff_cold and -16.14 mV at sf_cold (`signoff sim signoff/zander_crossed.toml wake stb pd`, revision a129856), so the row keeps 0.2 mV to spare. In that run GN falls from 1.63 to 0.12 V in the 10 ns before PRE rises, and GP has moved 72 mV from its precharged level at the lowest point, so the dip is still GN's step through CCN rather than a pull of the slew paths on GP.
- Merged netlists. Magic writes every finger and unit as its own transistor, 1067 in the four leaves, of which 119 have all four terminals on one net. `layout/merge_extracted.py` writes each leaf's extraction with every group of equal parallel transistors (same model, W, L, gate, body, and the same two diffusion nets with the same areas and perimeters) as one instance of m = N and mult = N, and leaves out the transistors that conduct nothing: 246 instances. mult is what the kit's models divide the threshold mismatch by (as 1/sqrt(W L mult)), so that one instance has the spread of N independent units; over 40 seeds at 0.8 V on the gate, a 2/1 nfet alone gave 11.74 uA with a standard deviation of 0.324 uA, and one instance of m = 4 and mult = 4 gave 11.72 uA a unit with 0.164 uA, half of it, as four independent units would. By source stepping, the operating point at tt took 1.5 s with the merged leaves against 5.9 s with Magic's (same Iq to 0.3 nA). With tolerances tightened to reltol 1e-6 the core's bandwidth is 32.1685 MHz on Magic's netlist and 32.1713 MHz on the merged one; at the default tolerances the same two gave 32.317 and 32.167 MHz, and the figure moves as much when only the order of the elements changes, because the operating point is found only within reltol (1e-3), so about 0.5 % on a bandwidth is the solver's and not the netlist's. An average of the junction areas over a group was tried first and dropped for the exact match, so that every junction keeps the geometry that Magic gave it. `make merged` runs `signoff extract` on each leaf's own configuration, which keeps simulating Magic's netlist as it is, and merges the result into `build/merged/`; `signoff/zander.toml` and `signoff/zander_crossed.toml` simulate those files (`extracted`), and the sign-off's pex check compares them with Magic's capacitance. The crossings now run with every block extracted, as `signoff/zander.toml` does.

## PA switched at burst start

The PA's own bias turns its load on and off at the start and end of a burst while VOUT holds its level, and the loop must answer with GP and GN alone (ZANDER architecture, Budgets). `benches/pa_switch.sp` holds EN high from the start at code 16, with VIN at DC through the DAC source and 20 pF alone on VOUT. A behavioural current source then draws v(VOUT) times a conductance that ramps linearly from zero to 1/200 Ohm over 200 ns from 0.1 us, holds it for 0.8 us and ramps it back to zero over 200 ns, after which VOUT holds for another 0.8 us with 20 pF alone. The deck runs at 0.9 V and again at 1.3 V (VIN altered, a second transient, steps of 2 ns).

`benches/pa_edges.inc` judges each edge against the level that VOUT holds over the last 0.1 us of the hold that follows it, which is the loaded level after switch-on and the idle level after switch-off. VIN is not used as the level because rows dcerr and dcerr_idle already hold the DC error with and without the load, and counting it here again would let the idle error (+6.5 mV at 1.3 V at ff_hot in this bench) use up most of the 9 mV window. The droop is the level minus the lowest VOUT from the start of the ramp to the end of the hold, the rise is the highest VOUT minus the level, and the settling time runs from the start of the ramp until VOUT stays within 9 mV of the level. If VOUT moves by more than 1 mV within the level's window, the deck stops with an error and prints no figure. An edge after which VOUT never leaves the 9 mV band reads 0 us. The rise at switch-on and the droop at switch-off are only the step between the two levels plus a small overshoot, often under 1 mV, and the configuration lists them as printed because signoff otherwise takes such values for a missing unit prefix.

| row | figure | limit |
|---|---|---|
| pa_on_droop_090, pa_on_droop_130 | VOUT below its loaded level after switch-on | 40 mV |
| pa_on_rise_090, pa_on_rise_130 | VOUT above its loaded level after switch-on | 40 mV |
| pa_off_droop_090, pa_off_droop_130 | VOUT below its idle level after switch-off | 40 mV |
| pa_off_rise_090, pa_off_rise_130 | VOUT above its idle level after switch-off | 40 mV |
| pa_on_settle_090, pa_on_settle_130, pa_off_settle_090, pa_off_settle_130 | from the start of the ramp to within 9 mV for good | 0.5 us |

### Figures

The figures below come from `signoff sim signoff/zander.toml pa_switch --corner C` (ss_cold and ff_hot with `--out` to folders of their own) with every block extracted, at revision 57b3273 with one exception. That revision's input stage holds XMSE1D, a dummy gate on BL, which the drawn core does not hold yet, so every bench on the extracted blocks stops there with "build/merged/zander_core.spice is not an extraction of this cell" (15 nfet_01v8 in the layout, 16 in the schematic). The extracted runs were therefore made in a copy of the revision under build/ with `cells/zander_input.spice` as at 756684f, which the merged netlists match. The same revision as it stands was run on the schematic (`--schematic`).

| corner | level | droop at on (mV) | rise at on (mV) | settle at on (us) | droop at off (mV) | rise at off (mV) | settle at off (us) |
|---|---|---|---|---|---|---|---|
| tt | 0.9 V | 53.13 | 0.54 | 0.205 | 0.54 | 37.43 | 0.221 |
| tt | 1.3 V | 87.96 | 1.01 | 0.207 | 1.61 | 61.52 | 0.220 |
| ss_cold | 0.9 V | 55.87 | 0.41 | 0.206 | 0.41 | 38.68 | 0.225 |
| ss_cold | 1.3 V | 87.41 | 0.74 | 0.212 | 0.74 | 62.57 | 0.229 |
| ff_hot | 0.9 V | 46.33 | 3.83 | 0.204 | 3.83 | 34.44 | 0.217 |
| ff_hot | 1.3 V | 81.57 | 6.22 | 0.206 | 6.22 | 58.29 | 0.216 |

On the schematic at 57b3273, with XMSE1D:

| corner | level | droop at on (mV) | rise at on (mV) | settle at on (us) | droop at off (mV) | rise at off (mV) | settle at off (us) |
|---|---|---|---|---|---|---|---|
| tt | 0.9 V | 49.00 | 0.52 | 0.205 | 0.65 | 34.94 | 0.220 |
| tt | 1.3 V | 80.33 | 1.00 | 0.207 | 2.49 | 58.01 | 0.220 |
| ss_cold | 0.9 V | 50.74 | 0.39 | 0.205 | 0.39 | 35.84 | 0.222 |
| ss_cold | 1.3 V | 78.67 | 0.73 | 0.212 | 1.11 | 58.49 | 0.225 |
| ff_hot | 0.9 V | 43.32 | 3.58 | 0.204 | 3.58 | 32.33 | 0.217 |
| ff_hot | 1.3 V | 75.24 | 6.05 | 0.206 | 6.05 | 55.23 | 0.217 |

Rows pa_on_droop_090, pa_on_droop_130 and pa_off_rise_130 are missed at every corner, and the other nine are met. The settling time is about the ramp itself, because VOUT stays more than 9 mV from its level for the whole 200 ns and is back within 4 to 29 ns of the ramp's end. The curves at the three corners are drawn by `make plots` from runs of the same copy at f1bd31d, whose deck is unchanged.

![VOUT while the PA switches](plots/pa_switch.png)

One run of the deck with every block extracted takes 19.1 s of CPU at tt, 16.1 s at ss_cold and 15.6 s at ff_hot (ngspice alone, rerun on each run folder's deck), for two operating points and two transients of 1.7 us.

### Droop set by the gate drive

At tt and 0.9 V, VOUT falls 53 mV within 21 ns of the start of the ramp, when the load has reached only a tenth of its conductance, and then runs 15 to 26 mV low for the rest of the ramp while GP falls from 1.296 to 1.014 V (a scratch deck of the same bench with GP, GN and I(VDDO) saved, 1 ns steps, extracted, in the same copy). The error is what the input stage needs to pull GP down at the rate that the ramp asks of MPO, so the droop is held by the same gate drive as the slew rows. At switch-off the rise grows through the whole ramp and peaks 0.6 ns after its end at every corner and level. At 1.3 V the load draws 6.5 mA instead of 4.5 mA, and both figures are 1.6 to 1.8 times those at 0.9 V. The front end whose current grows with the error (ZANDER architecture, Budgets, large-signal tracking) is the remedy for both, and the bench is to be rerun on it.

### Time step

With a maximum step of 10 ns the transient lost the first dip entirely (about 20 mV of droop at tt instead of 53 mV), because the truncation error control let the step grow across it. Steps of 0.5, 1, 2 and 3 ns gave droops within 0.24 mV of each other, and the bench keeps 2 ns, the same as the wake bench. The holds were cut from 1.5 to 0.8 us and the level's window from 0.2 to 0.1 us, which took `signoff sim` at tt from 65.5 to 47.7 s of user time (its own extraction check included) with the same figures to four digits.

## Matched nets of the core

Each matched pair of the core's nets (BR and BL, FR and FL, INP and INN) is drawn so that its two nets see the same wiring. The spines of a pair stand side by side at the left edge, and in every row that holds both nets their metal4 tracks lie side by side and span the same length, from the outer of the two spines to the farther of the two nets' last pins. A VSS shield runs on both sides of every such track (metal4) and spine (metal3), tied to every VSS track that it crosses, so the two nets of a pair are mirror images about the shield between them. The pairs are listed in `PAIRS` of `layout/zander_core.py`, and the `Tracks` of `layout/draw.py` draw the shields for every net listed there. No other block passes pairs, and the bias, DAC and comparator GDS were compared shape by shape before and after the change to `layout/draw.py` and are unchanged.

Inside the arrays the pins of each matched pair are listed as a mirror image and placed about the centre of the diffusion, so that the risers of the two sides cross the same columns. The finger orders give both devices the same columns:

- XMC, XMS and XMB are placed in finger pairs, AABBBBAA (XMB twice over), with the shared source at both ends, so that each drain has as many columns as the other, each between two fingers. ABBAABBA gave both end columns to FL (and to BL in XMB).
- XMK and XMD keep A BB AA B, but each island turns its source towards the other device's islands, so that FL faces FR across every gap of XMK and BL faces BR in XMD, while LT and LB take the ends.
- XMN keeps ABBA, because two fingers a device are too few for AABBBBAA, and FR keeps its two end columns next to the VSS dummies.
- XMP stacks the dummies' VDD strap under BR, TP and BL, so that neither drain lies next to the gate rows. XMS stacks VDD, FR and FL, the other way up from XMC's VDD, FL and FR, so that FL and FR each lie beside VDD once.

XMSE1, with its gate on BR, and the dummy XMSE1D on BL stand side by side at the start of the summing row's nmos group, with XMSE2 and XMSE3 beside XMK1 and XMK2 above them. BR and BL then reach no farther than XMD1 and XMD2, where BR used to run to XMSE1 at the far end of the input row.

The wiring capacitance below is the sum of every capacitor on the net in Magic's C-only extraction, read by `python3 layout/net_capacitance.py build/extracted/zander_core.spice` after `signoff extract signoff/zander_core.toml`. Before is revision 756684f, the layout that the review read, whose schematic has no XMSE1D. After is revision 81a62a4 (`make merged`, which runs the reader and stops on a pair more than 5 % apart). The coupling row is printed and not judged.

| nets | before (fF) | difference | after (fF) | difference |
|---|---|---|---|---|
| FL, FR | 80.15, 84.09 | 4.9 % | 92.54, 93.27 | 0.8 % |
| BL, BR | 84.66, 104.06 | 22.9 % | 96.68, 95.26 | 1.5 % |
| INP, INN | 68.22, 74.05 | 8.5 % | 76.49, 77.93 | 1.9 % |
| INP to BR, INN to BL | 13.08, 6.36 | 105.7 % | 7.60, 7.39 | 2.8 % |

The coupling within each pair fell, FR to FL from 17.16 to 14.16 fF, BR to BL from 11.33 to 5.90 fF and INP to INN from 27.51 to 6.23 fF, and most of each net's wiring now goes to the shields, which adds 9 to 12 fF to FR, FL and BL. What is left over comes from parts that are not mirrored: the second gate row of each input pair, where INN lies nearer the tap rail (6.43 fF to VDD against INP's 3.78 fF), XMN's end columns on FR, GN beside BR against LB beside BL in XMD, and SX beside XMSE1's gate.

`signoff run signoff/zander_core.toml` at revision 81a62a4 ends SIGNOFF PASS: DRC clean in KLayout and Magic, LVS matched, the planted layout fault caught by LVS, and core_bw on the extracted core 31.79, 25.47 and 37.67 MHz at tt, ss_cold and ff_hot. `signoff sim signoff/zander_core.toml ac` at 756684f gave 32.16, 25.79 and 38.10 MHz. `signoff run signoff/zander_macro.toml` after `make layout merged` at 81a62a4 ends SIGNOFF PASS with macro_function at -47.47, -46.49 and -45.95 dBc, the macro now 423.3 x 381.7 um. The shields widen the core by seven spines (5.6 um) and raise it by 7.7 um, to 178.2 x 174.4 um.

A device on a matched net should come with its mirror partner, as a matched array through `pair()` in `floorplan()` or as two singles side by side like XMSE1 and XMSE1D. A lone device still leaves both tracks of the pair equal in length, because each spans its partner's pins, but its gate and riser load only its own net. A new pair of nets that must match is added to `PAIRS`. When the rows are full the core grows to the right, and the macro's assembly follows the core's size.

### With the slew paths

The slew paths' pairs also take INP and INN, so the two nets now have tracks and shields in the slew row as well. At revision 524bd33 (`make merged`, which prints the reader's table) the pairs read as follows, extracted from the drawn core.

| nets | 81a62a4 (fF) | difference | 524bd33 (fF) | difference |
|---|---|---|---|---|
| FL, FR | 92.54, 93.27 | 0.8 % | 92.54, 93.27 | 0.8 % |
| BL, BR | 96.68, 95.26 | 1.5 % | 96.68, 95.26 | 1.5 % |
| INP, INN | 76.49, 77.93 | 1.9 % | 109.35, 111.57 | 2.0 % |
| INP to BR, INN to BL | 7.60, 7.39 | 2.8 % | 7.60, 7.39 | 2.8 % |

INP and INN each gain about 33 fF, the slew row's shielded tracks and the gate rows of the two pairs. Their copies are interdigitated about each array's centre, so both nets see the same columns, and INN's gate row again lies nearer the tap rail. FL, FR, BL and BR do not change, because the slew row stands above the summing row, where their spines already end.

`signoff run signoff/zander_core.toml` at 524bd33 ends SIGNOFF PASS (DRC clean in KLayout and Magic, LVS matched with 91 devices, the planted layout fault caught by LVS), with core_bw on the extracted core at 31.65, 25.35 and 38.13 MHz at tt, ss_cold and ff_hot. `signoff run signoff/zander_macro.toml` after `make layout merged` at 524bd33 ends SIGNOFF PASS with the macro still 423.3 x 381.7 um, since the core at 205.0 um stays below the DAC's 257.8 um.

### Dummy straps left floating

With their pins listed by hand, XMP and XMN lost the pins of their dummies' rails, so those straps floated. LVS still matched, since each dummy had all its terminals on that one floating net, but the extraction held two unnamed nets coupled to BR, BL and INP. The pin lists now hold the rail.

### FL and FR apart after the first reorder

AABBBBAA on XMC and XMS alone moved FL and FR from 2.7 % to 7.6 % apart, FR the larger. The end columns that ABBAABBA had given FL no longer offset the two end columns of FR in XMN, and XMK's islands put FR's columns at their edges, facing LT, with 8.3 fF more coupling to LT and GP than FL had. Turning the islands of XMK and XMD source to source brought the pair to 0.2 %.

### Pairs side by side without a shield between them

With a shield only between pairs, the two tracks of a pair coupled 30.2 fF (FR to FL) and 18.2 fF (BR to BL), which a differential signal sees twice. With the pairs nested instead (BR, FR, INP, INN, FL, BL), INP coupled 15.8 fF onto FR and INN onto FL. A shield on both sides of every net gives the figures above.

## Slew paths in the core's layout

The 30 devices of the slew paths fill a row of their own between the summing row and the replica row, 99.2 um of arrays in three groups. The nmos pair and its tail come first, then one well holds the pmos mirrors, XMVW to XMVO8, the pmos pair with its tail and XMVE with XMVF, and the last group holds XMUZO with XMUZ, the nmos mirrors and XMUD with XMUO. Every device is drawn as the cell gives it, one finger each, and XMVQ8's single 8 um finger sets the row's diffusion height.

| array | order (d dummy) | matched by |
|---|---|---|
| pmos pair on UT | d XMUA XMUB, XMUC XMUA2 d | INP and INN centroids 0.000 um apart |
| nmos pair on VT | d XMVA XMVB, XMVA8, XMVD XMVC d | INP and INN centroids 0.000 um apart |
| nmos mirrors | d XMUM, XMUN XMUNB, XMUM2 d | each side the mirror image of the other |
| pmos mirrors | d XMVQ, XMVP, XMVQ8, XMVPC, XMVQC d | each side the mirror image of the other, XMVQ8 at the centre |
| XMVW and XMVO, XMVW8 and XMVO8 | d XMVW8, XMVO8, XMVW XMVO d | each pair beside each other, XMVW and XMVO on one source |
| XMUZO and XMUZ | d XMUZO XMUZ d | one source |
| XMUD and XMUO, XMVE and XMVF | side by side, no dummies | |

XMVF and XMUO stand under the row's GP track, which runs from GP's spine to XMUO at the row's end. The two paths cross, since the pmos pair's UZ feeds VX on the nmos side through XMUZ and the nmos side's VW and VW8 feed UY through XMVO and XMVO8. In one row one of these links has to span the others, and the order above gives that span to VX, which runs from the nmos pair over the whole pmos group to XMUZO. The arrays of the slew row draw their straps and gate bars only from a net's first contact to its last (`short` of `Array` in `layout/draw.py`), and UY, UZ, VW, VW8 and VX take the lowest tracks of the row's band, two to a track where they don't overlap, with an empty track between (`FAST` in `layout/zander_core.py`). No other row or block uses either option, and the GDS of the bias, the DAC and the comparator is unchanged shape by shape.

The wiring capacitance of the fast nodes is printed by `layout/net_capacitance.py` with the pairs (the sum of every capacitor on the net in the C-only extraction of the drawn core, `make merged` at 524bd33).

| node | wiring (fF) |
|---|---|
| UY | 17.59 |
| UZ | 13.78 |
| VW | 16.70 |
| VW8 | 15.69 |
| VX | 17.93 |

The extracted macro reads 1.7 to 1.9 dB more distortion than its schematic. `signoff sim signoff/zander_macro.toml track --corner C --schematic` at 524bd33 gives -45.58 dBc at tt and -43.42 dBc at ss_cold, against -43.84 and -41.52 dBc on the extracted macro (-45.07 dBc at ff_hot). A scratch copy of the input cell with the five totals above as capacitors to VSS gives -44.64 and -42.14 dBc on the schematic, so the fast nodes account for about 1 to 1.3 dB of it. Row macro_function (at most -40 dBc) is met. At 81a62a4, before the slew paths, it read -47.47, -46.49 and -45.95 dBc.

### Fast nodes at 30 to 38 fF in the first draw

A first draw, not committed, put the slew row between the input row and the summing row, in one pmos and one nmos group, with the handover pairs XMVW and XMVO and XMVW8 and XMVO8 as two arrays, and straps over each array's whole footprint. UY read 36.5 fF, UZ 29.6, VW 34.6, VW8 38.0 and VX 36.9. VW and VW8 ran 60 to 71 um from the handover pairs at one end to the nmos pair and the pmos mirrors at the other. The spines of FL, FR, BL and BR crossed the new row and grew by 6.5 fF each. Moving the row above the summing row brought those four back to their values. Placing the arrays that share the fast nodes next to each other, merging the handover pairs into one array, and drawing the short straps gave 20 to 26 fF. Most of the rest came from risers that climbed across the band beside one another, and from tracks side by side (VW to VW8 about 10 fF). With the fast nodes lowest in the band every node was under 20 fF (19.2 fF at most), and packing them with an empty track between gave the figures above for 0.8 um more height.
## Slew paths

The front end's current was the limit on every large-signal figure. During a rising step at ss_cold the summing stage pulled GP and GN down by 43 to 47 uA below the handover, 27.6 uA across it and 41 uA above it, against about 4.8 pF of load for each V/us of VOUT. Adaptive tails were weighed first and set aside, because the fold caps the output current whatever the tail carries. Above the handover a rising error cuts XMK2 off, and the pull-down on GP is then the left branch's current through XMD2 (about 45 uA), so a larger nmos tail only pulls FR further down. Below the handover a larger pmos tail does reach GN through XMD2, but it must also pass the bottom mirror, and the handover itself (SD charging from 0.16 to 0.77 V) would still need a keep-alive current. A tail that grows with the error also moves the loop's gain and its compensation.

The slew paths instead drive GP directly, from two small pairs of their own that see VIN minus VFB over the whole common-mode range. The pmos pair (XMUA to XMUC on UT, 3 uA from PB) works while the lower input is below about 0.95 V, and the nmos pair (XMVA to XMVD on VT, 6 uA from NB) while the higher input is above about 0.6 V. Each pair's devices come in copies, one feeding a diode and one a compare node, and every compare node is sunk or sourced at 1.4 times the opposite copy. A node therefore stays off within about 9 mV of balance at ss_cold and passes only the excess. The rising excesses meet in UY, whose diode XMUD drives XMUO to pull GP down, and the falling excesses meet in VX, whose diode XMVE drives XMVF to pull GP up. XMVQ8 sources eight times the INN copy into a third compare node VW8, so that path opens only beyond about 60 mV of error at ss_cold, above the errors of the OFDM envelope, and carries the rise through the top band, where MPO works in triode and its gate-drain capacitance loads GP. The falling boost XMSE stays, because without it the lowest falling band at ss_cold dropped from 20.9 to 7.9 V/us, while the OFDM segment did not move (-33.64 dB either way). No keep-alive current was added to XMSD, since the slew paths carry the rise across the handover (19.0 and 17.9 V/us in the two bands around 0.9 V at ss_cold on the schematic).

The paths add 8.7 uA to the idle supply current at tt on the schematic (0.5427 to 0.5514 mA, row idd), 3 uA in the pmos pair and 6 uA in the nmos pair. With every block extracted row idd reads 0.5444 mA at tt, 8.4 uA above the 0.536 mA before the paths. At rest GP sees at most 0.20 uA from XMVF (ff_hot, 1.3 V) and 0.01 uA from XMUO, and the DC error with the PA load moved by 0.32 mV at most (ff_hot, 1.3 V, -0.09 at 0.35 V) and by 0.02 mV at tt and ss_cold.

### Choosing the dead band and the gains

All variants below ran on the schematic from scratch copies of the model bench's decks: steps of VIN from 1.40 to 0.25 V and back through the source with the PA load, read as the model bench reads its bands, and the OFDM segment of row ofdm_transistor at ss_cold, read as that row reads it. THD is the track bench's 1 MHz sine and the PA droop comes from the PA switching deck at ss_cold. The dead band was 1.25 in every variant of the first table.

| variant | rise tt, ss_cold, ff_hot (V/us) | fall tt, ss_cold, ff_hot (V/us) | OFDM ss_cold (dB) | rise overshoot ff_hot (mV) |
|---|---|---|---|---|
| no slew path | 12.0, 7.5, 16.4 | 19.1, 17.6, 13.9 | -30.30 | 0.0 |
| rising path only, XMUO 7/0.15 | 33.7, 24.3, 44.7 | 19.1, 17.5, 13.9 | | 67.2 |
| rising path only, XMUO 3.5/0.15 | 23.0, 13.8, 29.9 | 19.1, 17.5, 13.9 | -28.85 | 16.8 |
| both directions, pair devices L 0.5 | 18.1, 10.4, 23.3 | 24.4, 20.8, 21.3 | -35.08 | 3.7 |
| as above, nmos path into UY at 1:2 | 20.4, 13.2, 25.2 | 24.4, 20.8, 21.3 | -31.13 | 11.6 |
| pair devices L 1 | 18.6, 10.9, 24.4 | 25.4, 20.8, 22.8 | -34.53 | 5.4 |
| L 1, dead band 1.5 | 18.6, 10.9, 24.3 | 25.3, 20.8, 22.8 | -33.69 | 4.4 |
| L 1, nmos path at 1:2 with a dead band of 2 | 21.8, 14.0, 27.0 | 25.4, 20.8, 22.8 | -31.75 | 14.7 |
| L 1, large-error path at 8, 1:2, nmos tail 6 uA (chosen, then dead band 1.4) | 23.9, 16.3, 29.0 | 25.2, 20.9, 23.3 | -33.64 | 30.0 |
| as above, large-error path at 4 | 23.9, 16.3, 29.1 | 25.2, 20.9, 23.3 | -32.90 | 29.0 |

The rising path alone made the rises faster than the falls, and the OFDM segment, which removes one delay for the whole record, then got worse than with no path at all. With both directions the segment reached -35 dB. Every step that made a path open inside the envelope's own errors (5 to 60 mV at ss_cold) cost tracking, because the steep rises then ran ahead of the loop's small-signal delay: at a 1:2 share of the nmos path into UY the steepest rises led the delayed envelope by 15 to 21 mV against 7 to 9 mV. The large-error path at a ratio of eight gives the top band its current at a cost of 0.9 dB on the segment.

The dead band trades the OFDM segment against the sine's distortion, because the 1 MHz sine's errors (15 to 20 mV at its steepest) open the paths a little. The model has no dead band, and at 1.25 the transistors' THD at tt fell 2.7 dB short of the model's, near the 3 dB of row model_agreement. The dead band was set at 1.4.

| dead band | OFDM ss_cold (dB) | THD tt, ss_cold (dBc) | PA droop at 0.9 and 1.3 V, ss_cold (mV) |
|---|---|---|---|
| no slew path | -30.30 | -47.98, -46.94 | 50.7, 78.7 |
| 1.25 | -33.64 | -45.58, -43.42 | 48.9, 68.7 |
| 1.4 (chosen) | -32.85 | -46.20, -44.02 | 50.6, 76.3 |
| 1.5 | -32.52 | -46.86, -44.23 | 50.8, 78.2 |
| 2 | -31.33 | -48.07, -46.19 | 50.9, 78.8 |

### Compare nodes half on at the top of the range

With the pair devices at L 0.5, the nmos pair's compare nodes rested half on at 1.3 V at ss_cold: VW sat at 1.12 V where it should rise to VDD. The compare device on VW had twice the drain voltage of its twin on the diode, and its drain-induced current made up the 25 % of the dead band. XMUO then carried 0.15 to 0.54 uA at rest, which moved the output by up to 0.5 mV at 1.3 V, and with a stronger nmos path the OFDM segment lost 4 dB. At L 1 the nodes rest at the rail.

### On the extracted core

The drawn paths (section "Slew paths in the core's layout") carry 14 to 18 fF of wiring on each of UY, UZ, VW, VW8 and VX. With the sizes chosen on the schematic the extracted core tracked the segment at -29.93 dB at ss_cold, 3 dB worse than the schematic, and the same five capacitances added to the schematic as lumped capacitors cost 1.8 dB on their own. Slower nodes let the paths run on after the error has shrunk, so the steep rises overshot. Weaker outputs gave the delay less to overshoot with. XMUO went from 2.5 to 1.5 um, XMVF from 6 to 4 um, and the large-error share from 1:2 to 1:5 to hold the top band. On the schematic with the lumped capacitances:

| XMUO, XMVF (um), large-error share | OFDM ss_cold (dB) | least rising band ss_cold (V/us) | rise overshoot ff_hot (mV) |
|---|---|---|---|
| 2.5, 6, 1:2 | -31.07 | 14.31 | |
| 2, 5, 1:2 | -32.22 | 13.51 | |
| 3, 7, 1:2 | -30.10 | 14.94 | |
| 2, 5, 1:3 | -31.91 | 13.61 | 34.5 |
| 1.5, 4, 1:3 | -33.17 | 12.61 | 21.4 |
| 1.5, 4, 1:2 | -33.50 | 11.86 | 15.2 |
| 1.5, 4, 1:5 | -32.81 | 12.54 | 34.4 |
| 2.5, 6, 1:2 with half the capacitance | -31.92 | 16.29 | |

A clamp that held each compare node near its threshold at rest (an nmos from NC, a pmos from PC) gained 0.4 dB and let 2.3 uA through XMUO at rest at ff_hot, and was dropped. With every block extracted (`signoff sim signoff/zander.toml model`, revision a129856):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| slew_rise (V/us) | 18.39 | 13.22 | 23.56 |
| slew_rise_handover (V/us) | 21.10 | 15.46 | 28.04 |
| slew_fall (V/us) | 21.76 | 18.54 | 18.50 |
| ofdm_transistor (dB) | -35.19 | -31.33 | -36.22 |

The other rows of signoff/zander.toml were run on the same netlists (`signoff sim signoff/zander.toml wake track pa_switch dcerr stb stb_idle offset noise ac idd pd`) and are met as before, except pm_idle_130 at ff_hot (48.5 degrees, as before the paths) and the PA switching rows below. The THD of the sine falls to -43.45 dBc at ss_cold (-46.5 before the paths) and -45.45 dBc at ff_hot.

### PA switching and the slew paths

When the PA's conductance ramps on, VOUT falls fastest in the first 20 ns. MPO then still rests near 300 uA, and with its low gm GP must slew at several V/us across MPO's gate capacitance for MPO to follow the load's current. The front end needs 50 to 60 mV of error for that current, which is the droop. The slew paths open within that time but not fast enough to hold 40 mV, and the error that opens them also shapes the OFDM tracking. Three attempts with the paths, each on the schematic at ss_cold:

| attempt | droop at 0.9 and 1.3 V (mV) | OFDM ss_cold (dB) |
|---|---|---|
| no slew path | 50.7, 78.7 | -30.30 |
| slew paths in both directions, dead band 1.25 | 47.7, 64.5 | -34.53 |
| both cross shares at 1:2 | 43.3, 57.0 | -30.82 |
| a large-error path at four times, about 40 mV | 48.7, 67.6 | -32.90 |
| dead band 2 | 50.9, 78.8 | -31.33 |

No share held 40 mV, and the stronger ones cost the segment 3 to 4 dB. The rise at switch-off at 1.3 V follows the same cause. With every block extracted the rows read 53.1, 55.9 and 46.3 mV at 0.9 V and 87.6, 87.2 and 81.1 mV at 1.3 V (tt, ss_cold, ff_hot) at switch-on, and 54.4, 55.7 and 50.1 mV at 1.3 V at switch-off, and they stay open. A faster idle loop, or a smaller gate on MPO, would move them, and both reach into rows that are met today.
