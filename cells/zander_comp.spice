.subckt zander_comp VDD VSS CAL IREP IREF CMP

* cal inverter
* L 1 holds off-state leakage near 3 nA at ff_hot
XMICALP cal_b CAL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, speed is not needed
XMICALN cal_b CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference and bias
* The string sets reference to a diode voltage plus a tenth of the rest of the supply. The
* diode's corner spread cancels most of the supply's, so reference stays within 0.87 to 0.91 V.
* 0.1 V drop at 18 uA, L 1 for 12 nA off-state leakage at ff_hot
XMS top cal_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 46 kOhm, 18 uA at tt
XR1 top reference VSS sky130_fd_pr__res_high_po w=0.35 l=45
* 6 kOhm, ratio to R1 set for the least reference spread over the corners
XR2 reference bias VSS sky130_fd_pr__res_high_po w=0.35 l=5
* 18 uA at gm/ID 9.5, tables, its Vgs spread offsets the supply's, two fingers to share a
* common centre with MT and M7
XMD bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=1 nf=2 ad=1.015 as=1.015 pd=8.16 ps=8.16
* minimum width, L 0.5 for leakage
XMDOFF bias cal_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* summing node
* IREF reaches the summing node on IREP only while CAL is high, so a reference left on draws
* nothing from VDD. The trip holds IREP at reference because RS carries IREP - IREF.
* 75 uA with under 0.1 V drop at ss_cold
XMSW IREP CAL IREF VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 22 kOhm, 1 % of 75 uA gives 16 mV at the pair
XRS IREP reference VSS sky130_fd_pr__res_high_po w=0.35 l=21

* first stage
* copy of MD, 16 uA, two fingers to share a common centre with MD and M7
XMT tail bias VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=1 nf=2 ad=1.015 as=1.015 pd=8.16 ps=8.16
* 8 uA at gm/ID 14, tables, 4 um2 for 2.7 mV sigma, two fingers for the ABBA pair
XM1 left IREP tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* 8 uA at gm/ID 14, tables, 4 um2 for 2.7 mV sigma, two fingers for the ABBA pair
XM2 out reference tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* 8 uA at gm/ID 9.5, tables, two fingers for the ABBA mirror
XM3 left left VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
* 8 uA at gm/ID 9.5, tables, two fingers for the ABBA mirror
XM4 out left VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
* L 1 for leakage
XMOUTOFF out CAL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage
* twice M3 against a copy of MD, so the stage trips where the pair balances
XM6 stage out VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* copy of MD, 18 uA, two fingers to share a common centre with MD and MT
XM7 stage bias VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=1 nf=2 ad=1.015 as=1.015 pd=8.16 ps=8.16
* L 1 for leakage
XMSTAGEOFF stage CAL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output nor
* L 1 for leakage while CAL is low
XMNORP1 nor_mid cal_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives 100 Ohm and 50 fF within a few ns
XMNORP2 CMP stage nor_mid VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives 100 Ohm and 50 fF within a few ns
XMNORN1 CMP stage VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives 100 Ohm and 50 fF within a few ns
XMNORN2 CMP cal_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends zander_comp
