.subckt zander_bias VDD VSS EN NB PB NC PC IDAC PRE

* enable inverter
* minimum logic
XMen_p en_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum logic
XMen_n en_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pb branch
* This branch carries 1.5 I_U on purpose. The PB and PC loads hang on its diode, and at I_U the
* wake took more than 0.5 us at ss_cold.
* PB reference, 15 uA in 3 x 6/1, the 0.83 uA/um of a 12/1 at I_U, gm/ID 10, tables
XMpref pb_drain PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=3
* PC reference, 3 x 6/0.5 at the density of the 12/0.5 consumer cascode, gm/ID 12, tables
XMpcas PB PC pb_drain VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=3
* 11 kOhm, its drop leaves the PB device 0.24 V at tt and tracks VSDsat through I_U
XRpc PB PC VSS sky130_fd_pr__res_high_po w=0.69 l=22
* cascode of the wide device, gm/ID 21, tables
XMwide_cas PC NC wide_drain VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
* K = 16 units in weak inversion (gm/ID 20, tables), a low loop gain for a fast wake
XMwide wide_drain NB degeneration VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
* 9.3 kOhm at tt sets I_U = 10 uA
XRdegeneration degeneration VSS VSS sky130_fd_pr__res_high_po w=0.69 l=18.7

* nb branch
* PB copy, I_U, gm/ID 10, tables
XMpmirror mirror_drain PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* PC copy, the consumer cascode, gm/ID 12, tables
XMpmirror_cas NC PC mirror_drain VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 24 kOhm, lifts NC so that the NB device keeps 0.22 V at tt
XRnc NC NB VSS sky130_fd_pr__res_high_po w=0.69 l=50
* NC reference, the consumer cascode, gm/ID 13, tables
XMnref_cas NB NC nb_drain VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NB reference, I_U at 5 uA/um, gm/ID 10, tables
XMnref nb_drain NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dac reference sink
* The beta multiplier's current rises with temperature, which made Iq rise 19 % from 27 to 85 C.
* The sink adds a current VGS/R that falls with temperature, and the two shares are chosen for a
* flat Iq at a fixed code rather than a flat sink current. Both shares go as 1/R.
* The falling share is set a little above flat at tt, because a fast pmos makes Iq rise with
* temperature and the held code at fs, 85 C and 1.98 V is the highest of every crossing.
* NB copy, 0.39 I_U, the rising share
XMdac dac_drain NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.78 l=1 nf=1 ad=0.2262 as=0.2262 pd=2.14 ps=2.14
* NC copy, holds the sink at the reference's drain voltage
XMdac_cas IDAC NC dac_drain VSS sky130_fd_pr__nfet_01v8 w=0.78 l=0.5 nf=1 ad=0.2262 as=0.2262 pd=2.14 ps=2.14

* falling share
* PB copy, I_U / 2 for the sense device
XMct_feed ct_feed PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* PC copy
XMct_feed_cas ct_drain PC ct_feed VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* weak inversion at 0.12 uA/um, gm/ID 22, so its VGS falls about 0.65 mV/K
XMct_sense ct_drain ct_gate VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
* follower that holds the sense VGS across the resistor and sinks its current from IDAC
XMct_follow IDAC ct_drain ct_gate VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 90 kOhm at tt, about 0.58 I_U through it
XRct ct_gate VSS VSS sky130_fd_pr__res_high_po w=0.35 l=90
* dominant pole of the sense loop
XCct ct_drain VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* power-down clamps
* small, only discharges the NB load
XMnb_off NB en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* small, only discharges the NC load
XMnc_off NC en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* small, holds the falling share off
XMct_off ct_drain en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* regular pmos, off leakage into PB stays below 1 nA
XMpb_off PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* regular pmos, off leakage into PC stays below 1 nA
XMpc_off PC EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* start-up
* eight NB copies trip the keeper while the loop current is still a few percent of I_U
XMsense sense NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
* weak keeper, 1.7 to 4 uA over the corners
XMkeep sense ready VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* arms the start-up while EN is low, minimum size
XMarm sense EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The sense node follows VDD through this capacitor when the supply ramps with EN already high,
* so the kick is armed at power-up as well.
* 75 fF, several times the rest of the sense node
XCarm sense VDD sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* L 0.35 keeps its off leakage to a few nA at ff_hot
XMready_p ready sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum logic
XMready_n ready sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The kick is strong on purpose. A weaker one settles faster at tt but leaves PC lagging at other
* supplies, while this one always overshoots by a similar amount and settles within 0.4 us.
* kick of 35 to 57 uA
XMkick_en PB EN kick VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* in series with the enable device, same size
XMkick kick sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pre one-shot
* 400 kOhm with 2.6 pF gives 0.42 us at ff_hot and 0.66 us at ss_cold
XRtimer ready timer VSS sky130_fd_pr__res_high_po w=0.35 l=400
* 2.6 pF, see the timer resistor
XCtimer timer VSS sky130_fd_pr__cap_mim_m3_1 w=36 l=36
* empties the timer within 50 ns of EN falling
XMtimer_reset timer sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 1 limits the crowbar current while the timer ramps through the threshold
XMtimer_p timer_b timer VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 1, as the pmos
XMtimer_n timer_b timer VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nand of ready and timer_b, twice minimum for the stacked nmos
XMnand_pa pre_b ready VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* twice minimum
XMnand_pb pre_b timer_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* twice minimum, stacked
XMnand_na pre_b ready nand_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* twice minimum, stacked
XMnand_nb nand_stack timer_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drives 100 fF in 3 ns, L 0.35 keeps its off leakage to a few nA at ff_hot
XMpre_p PRE pre_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives 100 fF in 2 ns
XMpre_n PRE pre_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
