.subckt zander_input VDD VSS EN INP INN NB PB NC PC GP GN

* pmos pair and its tail
* 60 uA, six PB units
XMTP TP PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=72 l=1 nf=6 ad=20.9 as=20.9 pd=151 ps=151
* 0.13 uA/um at full tail, gm/ID 18, tables; deep enough in weak inversion that gm1 rises little at the handover
XMP1 BR INP TP VDD sky130_fd_pr__pfet_01v8_lvt w=225 l=0.35 nf=15 ad=65.3 as=65.3 pd=459 ps=459
* matched to XMP1
XMP2 BL INN TP VDD sky130_fd_pr__pfet_01v8_lvt w=225 l=0.35 nf=15 ad=65.3 as=65.3 pd=459 ps=459

* tail switch
* twice the pair device: at the handover it carries half the tail at the pair density, so the handover sits at VREF
XMSW SD VREF TP VDD sky130_fd_pr__pfet_01v8_lvt w=450 l=0.35 nf=30 ad=130.5 as=130.5 pd=917 ps=917
* takes the whole 60 uA at gm/ID 10, tables
XMSD SD SD VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2

* handover reference near 0.9 V at every corner
* The string sets VREF to a diode voltage plus about a tenth of the rest of the supply, so the
* diode's corner spread cancels most of the supply's.
* 166 kOhm, 5 uA at tt
XRR1 VDD VREF VSS sky130_fd_pr__res_high_po w=0.35 l=162
* 14 kOhm, sets the handover at 0.9 V; the ratio to XRR1 keeps the spread over the corners small
XRR2 VREF VRD VSS sky130_fd_pr__res_high_po w=0.35 l=12
* 5 uA at gm/ID 9.5, tables
XMRD VRD VRD VRE VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* enable switch, a few mV at 5 uA
XMRE VRE EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.8 pF holds VREF against the kick of the switch gate as TP follows the input
XCR VREF VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* nmos pair and its tail
* mirrors the switch current 1:1
XMTN TN SD VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
* 1.9 uA/um at full tail, gm/ID 18 like the pmos pair, tables
XMN1 FR INP TN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
* matched to XMN1
XMN2 FL INN TN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2

* tail compensation into the folding nodes
* a quarter of the nmos tail, 15 uA at most
XMCN CD SD VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.6 ps=6.6
* 15 uA at gm/ID 10, tables
XMCD CD CD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=1 nf=2 ad=5.22 as=5.22 pd=37.2 ps=37.2
* returns half the nmos tail to each side, so the branch current holds over the common mode
XMC1 FL CD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=4 ad=10.4 as=10.4 pd=74.3 ps=74.3
* matched to XMC1
XMC2 FR CD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=4 ad=10.4 as=10.4 pd=74.3 ps=74.3

* summing stage, top
* 30 uA branch current, three PB units
XMS1 FL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=4 ad=10.4 as=10.4 pd=74.3 ps=74.3
* matched to XMS1
XMS2 FR PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=4 ad=10.4 as=10.4 pd=74.3 ps=74.3
* Cascode at half the density of the PC reference, so the sources above keep their margin. At
* twice this width the pole on FR and FL, where the nmos pair feeds the summing stage, cost 4 to 5
* degrees of margin at 1.3 V with the PA idle.
XMK1 LT PC FL VDD sky130_fd_pr__pfet_01v8_lvt w=72 l=0.5 nf=6 ad=20.9 as=20.9 pd=147.5 ps=147.5
* matched to XMK1
XMK2 GP PC FR VDD sky130_fd_pr__pfet_01v8_lvt w=72 l=0.5 nf=6 ad=20.9 as=20.9 pd=147.5 ps=147.5

* level shift of the left branch
* Holds LT about 0.3 V above LB at every corner. A copy of the class-AB pair put LT one pmos
* diode under VDD, which left the left cascode in triode at ff_hot.
* 12 kOhm
XRFL LT LB VSS sky130_fd_pr__res_high_po w=0.69 l=24

* summing stage, bottom
* cascode, four NC units at the current of three
XMD1 LB NC BL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
* matched to XMD1
XMD2 GN NC BR VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
* 30 to 65 uA with the pmos pair current, gm/ID 16 to 18, tables
XMB1 BL LB VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8 ad=13.9 as=13.9 pd=101 ps=101
* mirrors the left branch
XMB2 BR LB VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8 ad=13.9 as=13.9 pd=101 ps=101

* slew boost on a falling output
* BR rises towards TP only when the pmos pair steers more than the bottom mirror sinks, which
* happens while the input is well below VFB. XMSE1 then turns on and its current, mirrored
* 1:2, pulls GP up past the summing stage. At rest BR sits 0.2 to 0.32 V above VSS and the
* boost carries about 20 nA at ff_hot.
XMSE1 SX BR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* regular vt keeps the rest leakage into GP to tens of nA
XMSE2 SX SX VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice XMSE2; at 1:4 the fall into 0.35 V recovered more slowly at ff_hot
XMSE3 GP SX VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gate load on BL matching XMSE1's on BR, so the fold stays balanced
XMSE1D VSS BL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* slew paths: two small pairs that see the input error over the whole common-mode range and
* drive GP directly only while the error is large
* Each pair's devices come in copies, so that every comparison has a device that feeds a diode
* and one that feeds a compare node. A compare node is sunk or sourced at 1.4 times the opposite
* side's copy, so it stays off within about 9 mV of balance at ss_cold (13 mV at ff_hot) and
* conducts only the excess. At rest GP sees 0.2 uA at most (ff_hot). L 1 on the pair devices: at L
* 0.5 their drain-induced current held the compare nodes of the nmos pair half on at 1.3 V at ss_cold.

* pmos pair, alive while the lower input is below about 0.95 V
* 3 uA, the sum of four copies
XMUT UT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1 ad=1.04 as=1.04 pd=7.78 ps=7.78
* copy to the diode, INP side
XMUA UA INP UT VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* copy to the rising compare node
XMUB UY INN UT VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* copy to the falling compare node
XMUA2 UZ INP UT VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* copy to the diode, INN side
XMUC UB INN UT VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* diodes, 0.75 uA at rest
XMUN UA UA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to XMUN
XMUNB UB UB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1.4 times the INP copy, the dead band of the rising path
XMUM UY UA VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 ad=0.41 as=0.41 pd=3.38 ps=3.38
* 1.4 times the INN copy, the dead band of the falling path
XMUM2 UZ UB VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 ad=0.41 as=0.41 pd=3.38 ps=3.38

* rising output, GP pulled down
* Short devices keep UY small (18 fF of wiring drawn), so the path turns on within a few ns. The gain from
* XMUD to XMUO also grows with GP through the short channel.
XMUD UY UY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1.5 um: with the drawn wiring on the compare nodes, 2.5 um ran on after the error shrank and
* tracking at ss_cold lost 2.4 dB
XMUO GP UY VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* falling excess of the pmos pair, handed to the falling output, 1:1
XMUZ UZ UZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* matched to XMUZ
XMUZO VX UZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* nmos pair, alive while the higher input is above about 0.6 V
* 6 uA from NB, the sum of five copies
XMVT VT NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.7 ad=0.24 as=0.24 pd=2.26 ps=2.26
* copy to the rising compare node
XMVA VW INP VT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* copy to the large-error compare node
XMVA8 VW8 INP VT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* copy to the diode, INP side
XMVC VC INP VT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* copy to the diode, INN side
XMVB VB INN VT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* copy to the falling compare node
XMVD VX INN VT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* diodes
XMVP VB VB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to XMVP
XMVPC VC VC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1.4 times the INN copy, the dead band of the rising path
XMVQ VW VB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=1 ad=0.41 as=0.41 pd=3.38 ps=3.38
* 1.4 times the INP copy, the dead band of the falling path
XMVQC VX VC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=1 ad=0.41 as=0.41 pd=3.38 ps=3.38
* Eight times the INN copy: this path opens beyond about 60 mV of error at ss_cold, above the
* errors of the OFDM envelope, and carries the rise through the top band, where MPO works in
* triode and its gate-drain capacitance loads GP.
XMVQ8 VW8 VB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* rising excess handed to UY, 1:1
XMVW VW VW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1:1; at 1:2 tracking at ss_cold lost 4 dB, because the path opens inside the envelope's errors
XMVO UY VW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* large-error excess handed to UY, 1:5
XMVW8 VW8 VW8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* five times XMVW8: at 1:3 the top band at ss_cold read 12.06 V/us on the extracted core
XMVO8 UY VW8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.1 l=1 ad=0.61 as=0.61 pd=4.78 ps=4.78

* falling output, GP pulled up; short as on the rising side
XMVE VX VX VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sized with XMUO on the OFDM segment at ss_cold (design notes)
XMVF GP VX VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends zander_input
