.subckt zander_classab VDD VDDO VSS EN PRE GP GN VOUT IABP IABN CAL IREP

* output devices
* A2 of 3.3 at 6.5 mA with 0.31 V across at ss_cold; L 1 leaks 4.1 nA/um at fs_hot, 6.4 uA in all
XMPO VOUT GP VDDO VDDO sky130_fd_pr__pfet_01v8_lvt w=1560 l=1 nf=52 ad=452 as=452 pd=3150 ps=3150
* 300 uA at 1.4 uA/um, gm/ID 18.7, tables. Three times the first width, because with the PA idle
* the output pole rests on the output stage's own gm over 20 pF.
XMNO VOUT GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=216 l=0.5 nf=24 ad=62.6 as=62.6 pd=446.5 ps=446.5

* floating class-AB pair
* The nmos side carries nine tenths of the floating current at Iq. Iq then follows the nmos
* loop, whose output device sits at a fixed VDS, and MPO's drain-induced current moves it less.
* 2.6 uA at Iq, near XMSP2's density; L 1 because its VSD follows the supply
XMBP GN IABN GP VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=37.2 ps=37.2
* 28 uA at Iq, 0.8 times XMSN2's density, L 1 as XMBP
XMBN GP IABP GN VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=1 nf=8 ad=18.6 as=18.6 pd=133 ps=133

* translinear stacks fed by the DAC
* I_AB = 10 uA at MPO's density at Iq, gm/ID 15, tables; 8 % wider for MPO's higher VSD
XMSP1 P1 P1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=56 l=1 nf=4 ad=16.2 as=16.2 pd=114 ps=114
* 0.14 uA/um at L 1 keeps VSG near that of L 0.5 at 0.56 uA/um, tables; bulk on VDD like XMBP
XMSP2 IABN IABN P1 VDD sky130_fd_pr__pfet_01v8_lvt w=72 l=1 nf=4 ad=20.9 as=20.9 pd=146 ps=146
* I_AB = 10 uA at 1.0 uA/um, gm/ID 20, tables; width set for Iq = 300 uA at code 16 with the wider MNO
XMSN1 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=9.9 l=0.5 ad=2.87 as=2.87 pd=20.4 ps=20.4
* 0.54 uA/um at L 1, gm/ID 20, tables; its low VGS leaves the DAC's source on IABP 0.4 V at 1.62 V
XMSN2 IABP IABP N1 VSS sky130_fd_pr__nfet_01v8_lvt w=18.4 l=1 nf=4 ad=5.34 as=5.34 pd=39.1 ps=39.1

* miller capacitors, top plate on the gate nodes
* 1.2 pF, most of Cc sits on the side that sources the PA load; MPO and MPR add 5.4 pF at Iq
XCCP GP VOUT sky130_fd_pr__cap_mim_m3_1 w=24 l=25
* 0.96 pF; a larger CCN added idle margin but slowed the rising edge and the tracking
XCCN GN CZN sky130_fd_pr__cap_mim_m3_1 w=24 l=20

* nulling resistor on the GN side
* 8.2 kOhm at tt. Its zero holds the phase margin at 1.3 V with the PA idle. A larger value, or a
* second resistor on CCP, raised the idle margin further but cost OFDM tracking with the PA load.
XRZN CZN VOUT VSS sky130_fd_pr__res_high_po w=1 l=24
* Shorts XRZN while GN is high, in power-down and as GN falls at enable, so CCN's charge
* reaches VOUT while MNO still holds it. Without it VOUT dipped to -18.6 mV at ff_cold with the
* PA idle, against -5.0 mV with it. In operation GN sits below VOUT plus its threshold and it is off.
XMZN VOUT GN CZN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6

* precharge at enable
* pulls GP to the stack's first diode, the quiescent gate level of MPO
XMXP GP PREB P1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.6 ps=8.6
* GN is held from a follower on IABP. A switch to the stack's first diode let the summing
* stage's sink drag GN to 0.1 V, and it pulled GN to ground before the DAC was up, which kicked
* VOUT below ground through CCN.
XMXN GN PRE FG VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
* GN sits near its quiescent level while this sources the 90 uA of the sink
XMFG VDD IABP FG VSS sky130_fd_pr__nfet_01v8_lvt w=41.4 l=1 nf=9 ad=12 as=12 pd=88 ps=88
* VOUT is held at ground during PRE. GN falls from VDD as soon as the summing stage's sink
* wakes, and with the PA idle its step through CCN pushed VOUT 40 to 60 mV below ground.
* about 100 Ohm at ss_cold, so the step stays within 20 mV
XMXO VOUT PRE VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2
* minimum inverter
XMIP PREB PRE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
* minimum inverter
XMIN PREB PRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=2 ps=2

* power-down: MPO off, MNO on so VOUT is pulled low
* regular vt, off with 0.5 V across when enabled
XMDP GP EN VDDO VDDO sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
* regular vt
XMDN GN EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6

* replica for the trim
* MPO / 4, same finger and L
XMPR RD GP VDDO VDDO sky130_fd_pr__pfet_01v8_lvt w=390 l=1 nf=13 ad=113 as=113 pd=788 ps=788
* Two transmission gates in series, because an nmos alone has only 0.78 V of gate drive at
* ss_cold with its source at 0.85 V. While CAL is low the middle node is held at VDD, so the gate
* next to MPR has almost no voltage across it and MPR reaches IREP by no path. The leakage of
* the outer gate comes from VDD and never passes MPR or VDDO.
* L 0.3 leaks 100 times less than L 0.15 at ff_hot
XMRS RM CAL RD VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.3 nf=6 ad=17.4 as=17.4 pd=121 ps=121
* 11 mV at 75 uA at ss_cold; L 1 leaks 1.2 nA/um at ff_hot against 205 nA/um at L 0.35
XMRSP RM CALB RD VDD sky130_fd_pr__pfet_01v8_lvt w=480 l=1 nf=16 ad=139 as=139 pd=969 ps=969
* outer gate, as the inner one
XMRS2 IREP CAL RM VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.3 nf=6 ad=17.4 as=17.4 pd=121 ps=121
* pmos half of the outer gate
XMRSP2 IREP CALB RM VDD sky130_fd_pr__pfet_01v8_lvt w=480 l=1 nf=16 ad=139 as=139 pd=969 ps=969
* middle node to VDD while enabled with CAL low; regular vt, so a few nA reach IREP while CAL is high
XMRC1 RC ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.6 ps=4.6
* in series with XMRC1
XMRC2 RM CAL RC VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.6 ps=4.6
* drives the 9 pF of the pmos halves in about 0.1 us, L 0.35 for leakage
XMCIP CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.6 ps=8.6
* as the pmos
XMCIN CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
* minimum inverter, L 0.35 for leakage
XMEIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.6 ps=2.6
* minimum inverter
XMEIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=2 ps=2

.ends zander_classab
