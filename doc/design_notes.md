# Design notes

Each entry is a failure met while building the first cut, with its cause and the fix that was made.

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

## Drawn core out of reach of its taps

The first drawing tapped each group of arrays only along its lower edge, and Magic's full rules found p-diffusion more than 15 um from an n-tap (LU.3) at the upper end of the 15 um fingers of the PMOS group. A tap column now stands in every gap between arrays and at both ends of each group. With MPO at 1560/1 in 52 fingers of 30 um, even taps below and above the array leave the middle of each finger at least 15.27 um from both, so MPO and MPR are drawn in four segments of about 20 um, each with its own dummies, with a tap column between segments and a tap row above the fingers. The VDDO columns of the array reach that row on metal1.

## Translinear stacks that cannot be interleaved

A common centroid needs two units of each device, and the NMOS stack (XMSN1 and XMSN2) has one finger each. The first drawing split each into two fingers of half width, but that changes the devices: a 3.5/0.5 nfet_01v8_lvt diode at 10 uA needs 602.8 mV at tt, and two of 1.75 um need 608.2 mV, which through two stack diodes would move the quiescent current by about 16 %. The stack diodes have since taken different sizes (XMSN1 3.5/0.5, XMSN2 4.6/1, XMSP1 56/1 in four fingers, XMSP2 72/1 in four), so they cannot interleave finger by finger either. A device with an even finger count is drawn as two halves on either side of its partner (XMSP1 around XMSP2), which keeps both centroids on the array's centre. XMSN1 and XMSN2 are drawn side by side between dummies, one finger pitch off centre.

## VDDO and VOUT metal

MPO's source and drain columns reach straps 6 um wide of metal2 to metal5 across the whole array. VDDO arrives on a metal5 plate from the lower edge under the whole output group, and VOUT leaves on metal5 along the strap to the right edge. The drawing script adds sheet resistance times squares and the cuts of every via level, with each strap's metals in parallel, the strap taken as fed at one end and drawn evenly by the columns, and each column's metal1 drawn evenly over the finger. This gives 0.072 Ohm on VDDO and 0.117 Ohm on VOUT against the budget of 0.5 Ohm each, and benches/core_metal.inc keeps both in series in the extracted benches.
