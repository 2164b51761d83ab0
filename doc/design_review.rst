Design review
=============

The plan of ZANDER was reviewed before design work by readers who had only the specification and
the plan (R1 to R8). A second reading of the plan added S1 and S2, and a review of the first
transistor-level cut, shown by simulation, added R9 to R16, and a review of the drawn core, the
model and the trim logic added R17 to R22, and a review of the slew boost, the idle compensation
and the compact core added R23 to R25. Each finding below names its failing case, its severity,
the fix as built, and the test or run that covers it.

Figures are from the sign-off runs named in the README (``signoff run`` of each configuration),
where zander_core is the extracted layout (capacitance only, with the drawn VDDO, VOUT and VSS metal in
series) and the other blocks are schematics, unless a figure says schematic. Sweeps come from
``make sweeps`` on the schematic and are recorded in ``doc/sweeps/``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 35 20

   * - Id
     - Failing case
     - Severity
     - Fix as built, or reason for none
     - Test or run
   * - R1
     - GP cannot fall below about 0.40 V, so an MPO sized for a 0.15 V gate clips the 1.3 V
       rows at ss_cold; a short LVT MPO leaks about 27 uA at ff_hot.
     - blocker
     - MPO is pfet_01v8_lvt, W 1560 um, L 1 um (R11, R15). The drawn VDDO, VOUT and VSS metal
       is 0.071, 0.181 and 0.105 Ohm, kept in series in every bench. Power-down current is 2.1 uA at
       ff_hot and 7.3 uA at fs, 85 C, 1.98 V.
     - stb (pm_130) and track at every corner; pd at ff_hot and fs_hot; crest_gain row; DC
       transfer at ss_cold (make sweeps)
   * - R2
     - The crossover left out A2/(1 + A2), so the bandwidth at ss_cold fell below 8 MHz.
     - blocker
     - Crossover is budgeted after the A2 factor. Closed-loop bandwidth is 25.2 MHz at ss_cold
       and 31.6 MHz at tt, and stb prints the crossover at each level.
     - ac at every corner; stb prints fu at each level
   * - R3
     - Harmonics were reduced by the loop gain at 1 MHz instead of at 2 and 3 MHz, and a
       weak-inversion pair's linear range is too small for the error voltage.
     - blocker
     - Both pairs run at gm/ID of about 16 to 18 at full tail, and A2 at the crest is 3.8 at
       ss_cold (R11). Track THD is -47.4, -46.4 and -46.0 dBc at tt, ss_cold and ff_hot. The
       model takes the loop gain, its poles and A2 at 11 levels of VOUT, and GP against VOUT
       into the PA load, from the extracted core at each corner. Its THD is -48.3, -47.6 and
       -47.2 dBc, within 0.87 dB of the transistors at tt.
     - track at every corner, product at tt; thd_model at every corner and model_agreement at
       tt; THD against amplitude and frequency (make model-records)
   * - R4
     - With only the stacks trimmed, Iq goes as I_AB squared over the floating pair's current, so
       DAC steps double in Iq, and truncation adds a whole step.
     - blocker
     - I_AB is 10 uA a stack at code 16. The DAC has four segments selected by the two high bits
       through the size of its reference, with three linear bits on a fixed group of 44 units, so
       a step is 1.9 to 2.2 % of I_AB and 2.7 to 3.6 % of Iq (R12). A half-step cell is removed
       while CAL is high, so the SAR rounds. Trimmed Iq spans 290.7 to 308.5 uA over the corners
       and 30 mismatch samples.
     - trim and iq_trim_mismatch at every corner; rows iq_step and iq_monotonic; Iq against
       code (make sweeps); rounding at every code boundary in row logic_bench
   * - R5
     - A replica of MPO/30 has a ratio sigma of 5 to 7 %.
     - blocker
     - MPR is MPO/4 (W 390 um, L 1 um, same 30 um finger), 390 um2 of gate, drawn as finger
       pairs spread among MPO's own. Its drain switch is two transmission gates (R10). At tt the
       trimmed Iq of 10 mismatch samples spans 294.6 to 304.8 uA.
     - iq_trim_mismatch, 10 samples at each corner
   * - R6
     - PRE ran from EN before any bias existed, and one fixed level cannot suit both corners.
     - major
     - PRE starts when the start-up releases and lasts 0.42 us at ff_hot and 0.66 us at ss_cold
       (res_high_po and MIM). It pulls GP to the first diode of the PMOS stack and GN to a
       follower on IABP (R14).
     - wake at every corner (0.50 to 0.83 us)
   * - R7
     - The 9 mV wake window equalled the 3-sigma offset, so such a part never settles into it.
     - major
     - Offset is reported from 20 samples: -7.1 to 7.5 mV at 3 sigma at tt, against the 4.5 mV
       budget. Systematic error into the PA load is 0.8 mV or less (R9), and every mismatch sample
       wakes within 0.89 us.
     - offset; wake_mismatch, 10 samples at every corner; dcerr rows
   * - R8
     - At ss_cold the handover sat at 0.7 to 0.8 V, so pm_090 measured one pair only.
     - major
     - The tail switch is twice the pair device. Its gate sits on a diode voltage plus a tenth of
       the remaining supply, which stays near 0.9 V. The least phase margin over 0.6 to 1.0 V is
       63.6 degrees (ff_hot, schematic). gm1 moves 16.6 to 20.2 % over 0.35 to 1.3 V against the
       15 % of the fix (schematic, with the cascodes halved for R18), which stays open in the
       pending list.
     - stb prints each tail's share at 0.9 V; phase margin and gm1 sweeps (make sweeps)
   * - S1
     - Row 4 retrims at each corner, but a part trimmed once at 27 C holds its code over
       temperature.
     - blocker
     - Fixed. The DAC's reference sums a copy of the beta multiplier's current, which rises with
       temperature, and a VGS over res_high_po, which falls. The floating pair's NMOS side carries
       nine tenths of its current, so Iq follows the NMOS loop and moves less with MPO's drain
       voltage. A die trimmed at 27 C and 1.8 V holds 301.0, 304.4 and 309.0 uA at tt, ss_cold
       and ff_hot (292.7 to 316.0 uA with mismatch), and 276.0 to 322.5 uA at fs and sf hot
       and cold with mismatch (R19). The temperature share reaches 6.1 % at ss and the supply
       share 4.1 % at ff, against 3 % each, so the held code leaves the window at -20 C with
       1.98 V and at 85 C with 1.62 V, which misses row 4 with the code held. The lines are pending.
     - iq_hold and iq_hold_mismatch at every corner; iq_hold_crossed and
       iq_hold_crossed_mismatch at the crossings
   * - S2
     - Corner rows run at code 16, but slow and fast parts ship near codes 29 and 2.
     - major
     - Held for the plan. The trim bench lands on code 19 at ss_cold and 11 at ff_hot, and rows
       bw, pm_035, pm_130, pm_090, wake and function run again at those codes, with 68.1 degrees
       or more and 24.4 MHz or more.
     - rows named \*_trimmed_ss_cold and \*_trimmed_ff_hot
   * - R9
     - The summing stage's left top is in triode at ff_hot because LT sits one stack VSG under
       VDD, so the follower errs by -5.9 mV at 0.9 V into the PA load and one mismatch sample
       never wakes.
     - blocker
     - The class-AB copy of the left branch is replaced by a 12 kOhm res_high_po from LT to LB,
       and the cascodes are 72/0.5 (R18). DC error is 0.8 mV or less at every corner and level.
       The right cascode XMK2 keeps only 17 mV beyond VDSAT at 0.35 V at ff_hot, and XMS1 98 mV
       at ss_cold (schematic), which stays pending.
     - rows dcerr_035, dcerr_090, dcerr_130; wake_mismatch at every corner
   * - R10
     - With CAL low the replica switch's LVT PMOS passes 15.7 uA from MPR at ff_hot, which the
       trim figure counts.
     - major
     - Two transmission gates in series, PMOS halves at L 1, with the middle node held at VDD
       while CAL is low. MPR carries 0.02 uA with CAL low at ff_hot (schematic) and 0.18 uA at
       fs, 85 C.
     - replica bench at ff_hot (make sweeps, doc/sweeps/replica_leakage.csv)
   * - R11
     - MPO is in triode at the 1.3 V crest at ss_cold, A2 is 1.35 and THD -42.65 dBc, and a
       capacitance-only extraction drops the wire resistance.
     - major
     - MPO is 1560/1 in 52 fingers of 30 um, so it stays saturated at 6.5 mA with GP at 0.63 V.
       A2 at the crest is 3.7 at ss_cold. The layout script computes the drawn VDDO, VOUT and
       VSS metal (0.071, 0.181 and 0.105 Ohm) and every bench keeps it in series.
     - crest_gain row at ss_cold; track at every corner; DC transfer at ss_cold (make sweeps)
   * - R12
     - Iq steps 5.2 to 6.9 % a code, and at ss_cold the DAC goes backwards from code 23 to 24.
     - major
     - The fixed group is 44 units, so a step is 2.7 to 3.6 % of Iq at every corner and 3.1 to
       3.4 % at the landing code, with no backward step in 5 mismatch samples at ss_cold.
     - rows iq_step and iq_monotonic; Iq against code at every corner (make sweeps)
   * - R13
     - At ss_cold the DAC outputs leave compliance at the codes that ss_cold trims to.
     - minor
     - The outputs lost their cascodes, and each unit is a composite with a wide upper device.
       The PMOS outputs keep 0.14 V or more beyond VDSAT. The NMOS output keeps only 31 mV at
       code 19, where ss_cold now trims, and 2 mV at code 31 (schematic), because the PMOS stack
       sets the level of IABN, which stays pending.
     - iqcode prints the lowest IABN and the headroom of IABP
   * - R14
     - PRE holds GN at 0.08 to 0.17 V against a quiescent 0.6 V.
     - minor
     - GN is precharged from a follower on IABP. At the end of PRE GN is within 0.04 V of its
       level at the three corners. At the crossing sf, 1.62 V, -20 C PRE still ends with GP at
       0.94 V and GN at 6.5 mV, short of GN's 0.53 V. An earlier trace found IDAC taking the
       whole pulse to fall to the DAC reference's VSG. This stays pending; wake is 0.74 us there.
     - wake prints GP and GN at the end of PRE; wake_crossed row
   * - R15
     - Power-down current at fs, 85 C, 1.98 V is 19.3 uA, mostly MPO's leakage.
     - major
     - MPO at L 1 um leaks less per width than at L 0.5 um, and the crest drive comes from its
       width. Power-down current is 7.3 uA at fs, 85 C, 1.98 V.
     - row ipd_fs_hot of the crossed corners
   * - R16
     - At enable with the PA idle, VOUT dips to -40 to -62 mV.
     - minor
     - XMXO holds VOUT at ground while PRE is high, and CCN is 1.15 pF. The lowest VOUT after
       EN with the PA idle is -19.7 mV at ff, 1.62 V, -20 C, the worst crossing.
     - wake prints the lowest VOUT; enable_dip row of the crossed corners
   * - R17
     - On the extracted core at ss_cold the follower tracks the OFDM envelope at -26.6 dB where
       the model gives -40.0 dB. The falling output sustains only 4.4 to 5.1 V/us, and the
       model's slew limit, the steepest 2 ns secant of a step, never acts.
     - blocker
     - A falling slew boost (XMSE1 to XMSE3) pulls GP up while the pmos pair steers more than
       the bottom mirror sinks, and carries tens of nA at rest. The fall now sustains 12.5 V/us
       or more at every corner. The rise sustains 11.3, 6.9 and 15.2 V/us at tt, ss_cold and
       ff_hot, and the transistors track the segment at -33.7, -28.3 and -36.1 dB. Three
       rising boosts were tried (design notes) and none held on the extracted core, so
       slew_rise and ofdm_transistor stay open. The model takes its slew as the least rate in
       bands of VOUT and saturates its front end on the measured large-signal transfer of the
       input stage, and agrees with the transistors on the segment within 1.8 and 2.3 dB at
       ss_cold and ff_hot and 3.5 dB at tt, which stays open.
     - rows slew_rise, slew_fall, ofdm_transistor and ofdm_agreement of the model bench at every
       corner; stretch row ofdm on the model
   * - R18
     - With the PA idle the loop has 35.5 to 40.2 degrees at 1.3 V and 47.1 degrees at 0.9 V
       with CAL high.
     - major
     - MNO is three times wider (216/0.5), so the output stage keeps more gm at Iq, CCN reaches
       VOUT through a nulling branch (XRZN, with XMZN shorting it while GN is high), and the
       summing-stage cascodes XMK1 and XMK2 are halved, which lifts the pole on FR and FL. The
       least idle margin is 50.9 degrees (1.3 V at ff_hot), and 61.8 degrees at 0.9 V with CAL
       high. Margins with the PA load stay at 67 degrees or more.
     - rows pm_idle_035, pm_idle_090, pm_idle_130 and pm_idle_cal_090 (bench stb_idle) at every
       corner
   * - R19
     - The code found at 27 C and 1.8 V and held at fs, 85 C, 1.98 V gives 329.5 uA, and three of
       ten mismatch samples pass 330 uA.
     - major
     - About a tenth of the DAC reference's sink moves from the rising to the falling share
       (XMdac 0.78/1, XRct 90 kOhm). The supply and temperature shares of Iq still exceed their
       3 % budget lines, which stay open with their figures.
     - rows iq_hold_crossed and iq_hold_crossed_mismatch (10 samples) at fs and sf, at 85 C and
       1.98 V and at -20 C and 1.62 V, in the crossed configuration
   * - R20
     - With the PA idle at ff_hot the DC error is +6.0 mV at 1.3 V.
     - minor
     - Met at tt and ss_cold and at 0.35 and 0.9 V. At 1.3 V at ff_hot GP rests 0.34 V under VDD,
       too little for XMS2 and XMK2 together, so XMK2 is in triode. Wider and longer summing
       devices and a lift of PC at ff_hot (design notes) moved the error by 0.5 mV at most, and
       the row stays open.
     - rows dcerr_idle_035, dcerr_idle_090 and dcerr_idle_130 (10 samples) at every corner
   * - R21
     - Odd-finger pairs placed ABBAAB, MPR's centroid 1.3 um from MPO's, and MNO 240 um from MPO
       with about 13 Ohm of unextracted metal in its VOUT and VSS routes.
     - minor
     - The core is six rows, 178.2 x 205.0 um. XMC and XMS have four fingers each, placed
       AABBBBAA, MPR's centroid lies on MPO's, and MNO sits beside MPO. The script prints every
       route of the load current (VDDO 0.071, VOUT 0.181 and MNO's VSS return 0.105 Ohm), and
       the fixture keeps each in series.
     - LVS and core_bw in the drawn core's configuration; every row on the extracted core
   * - R22
     - The flow counts routing and antenna violations only, while its timing script also prints
       slew, capacitance and fanout violators.
     - minor
     - The timing script prints each count at both corners, and the flow's figure adds them.
     - row flow_violations
   * - R23
     - VIN stepped from 0.25 to 1.40 V at ss_cold: GP and GN were pulled down by 43 to 47 uA below
       the handover, 27.6 uA across it and 41 uA above it, so the rising output sustained 6.9 V/us
       on the extracted core and the OFDM segment was tracked at -28.3 dB.
     - blocker
     - Slew paths: two small pairs of their own (pmos on UT, 3 uA; nmos on VT, 6 uA) see the
       input error over the whole common-mode range and drive GP directly through XMUO and XMVF
       beyond a dead band of about 9 mV, with a large-error share beyond about 60 mV for the top
       band. Adaptive tails were set aside because the fold caps the output current above the
       handover. XMSE stays for the fall below the handover. The idle supply current rose by
       8.4 uA. On the extracted core the least band rates are 18.4, 13.2 and 23.6 V/us rising and
       21.8, 18.5 and 18.5 V/us falling (tt, ss_cold, ff_hot), the least rising band across the
       handover 21.1, 15.5 and 28.0 V/us, and the segment is tracked at -35.2, -31.3 and -36.2 dB.
       The PA switching rows stay open (design notes, "PA switching and the slew paths").
     - rows slew_rise, slew_fall and ofdm_transistor of the model bench at every corner, with
       ``slew_rise_handover_v_us`` and ``slew_fall_handover_v_us`` printed; rows pa_on_droop,
       pa_on_rise, pa_on_settle, pa_off_droop, pa_off_rise and pa_off_settle at 0.9 and 1.3 V
       (bench pa_switch); row idd
   * - R24
     - The model read the OFDM segment 3.5 dB better than the transistors at tt, because its front
       end came from open-loop pulses with VFB held.
     - major
     - The front end's transfer comes from closed-loop VIN ramps at 1.5, 3, 6 and 9 V/us in each
       direction, read as the error at the pin against the rate of VOUT at nine levels. The
       1.5 V/us ramps put a point inside the slew paths' dead band, and beyond the dead band the
       rising share follows its static value through a first-order lag fitted to the bench's own
       rising ramps (7.3 ns at ss_cold). On the extracted blocks the model and the transistors
       agree on the segment within 0.86, 0.87 and 0.09 dB (tt, ss_cold, ff_hot), and on the
       sine's THD at tt within 0.23 dB.
     - row ofdm_agreement at every corner; row model_agreement at tt
   * - R25
     - On the extracted core BR carried 104.1 fF of wiring against BL's 84.7 fF, INP coupled
       13.08 fF to BR against 6.36 fF from INN to BL, and FR and FL carried 84.1 and 80.1 fF.
     - minor
     - The matched nets run side by side between VSS shields, the pairs' pins and finger orders
       are mirrored, and the dummy XMSE1D loads BL beside XMSE1 on BR. BL and BR carry 96.7 and
       95.3 fF, FL and FR 92.5 and 93.3 fF and INP and INN 76.5 and 77.9 fF, and INP couples
       7.60 fF to BR against 7.39 fF from INN to BL (design notes, "Matched nets of the core").
     - ``layout/net_capacitance.py`` in ``make merged``, which stops on a pair more than 5 %
       apart; offset with mismatch and the THD rows on the extracted core
