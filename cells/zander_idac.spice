.subckt zander_idac VDD VSS EN CAL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IDAC IABP IABN

* Each group is one instance with m and mult set to its unit count. m copies the unit and mult
* scales the instance's single mismatch draw to the sigma of the whole group.

* input inverters
* L 1 holds off-state leakage near 3 nA at ff_hot
XMIENP enable_b EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, speed is not needed
XMIENN enable_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 1 holds off-state leakage near 3 nA at ff_hot
XMICALP cal_b CAL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, speed is not needed
XMICALN cal_b CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 1 holds off-state leakage near 3 nA at ff_hot
XMITRIM4P trim4_b TRIM4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, speed is not needed
XMITRIM4N trim4_b TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 1 holds off-state leakage near 3 nA at ff_hot
XMITRIM2P trim2_b TRIM2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, speed is not needed
XMITRIM2N trim2_b TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 1 holds off-state leakage near 3 nA at ff_hot
XMITRIM1P trim1_b TRIM1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, speed is not needed
XMITRIM1N trim1_b TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 1 holds off-state leakage near 3 nA at ff_hot
XMITRIM0P trim0_b TRIM0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, speed is not needed
XMITRIM0N trim0_b TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down clamps
* L 1 for leakage into the reference
XMCLAMPR IDAC EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 1 for leakage
XMCLAMPP cascode_p EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, L 0.5 for leakage
XMCLAMPB bias_n enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, L 0.5 for leakage
XMCLAMPN cascode_n enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cascode bias
* Both cascode biases take their current from IDAC, so nothing here needs a start-up. MCN and
* MCP run near gm/ID 6 against cascodes near gm/ID 12 to 19, which puts the unit drains about
* 0.2 V from its rail in every reference group at all three corners.
* 4 units, 1 uA, mirror error only moves cascode_n
XMBN cascode_n_lower IDAC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4
* top of the composite, 16 times the unit W/L, holds the unit drain near 2 UT
XMBNT cascode_n IDAC cascode_n_lower VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4 mult=4
* 1 uA at gm/ID 6, about 0.2 V above the nmos cascode Vgs
XMCN cascode_n cascode_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 3 times MCN, 3.2 uA sets how fast cascode_p recovers after a code change
XMSINK cascode_p cascode_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 mult=3
* 12 copies at the unit current, gm/ID 5.5, about 0.2 V beyond the pmos cascode Vsg
XMCP cascode_p cascode_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12 mult=12

* reference, 37.5 to 62.5 units
* The two high bits set the reference's size (62.5, 52.75, 44.5 or 37.5 units), so the unit current
* and every output group scale by about 1.18 a segment, while the three low bits step linearly
* within a segment. Each segment starts a step above the end of the one below, which keeps the
* DAC monotonic. Code 16 gives exactly I_U with CAL low, codes 0 and 31 give 0.71 and 1.37 I_U,
* and a step is 1.9 to 2.2 % of I_AB.
* unit, 0.15 to 0.3 uA over the codes and corners, weak inversion, 9 um2 for 4.6 % sigma
XMR reference_lower IDAC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=37 mult=37
* top of the composite, 16 times the unit W/L, holds the unit drain near 2 UT
XMRT reference IDAC reference_lower VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=37 mult=37
* cascode unit
XMRC IDAC cascode_p reference VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=37 mult=37
* unit, two in series make the half unit
XMRH1 reference_half1 IDAC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* unit, two in series make the half unit
XMRH2 reference_half_lower IDAC reference_half1 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* top of the composite, 16 times the unit W/L, holds the unit drain near 2 UT
XMRH2T reference_half IDAC reference_half_lower VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* cascode unit of its own
XMRCH IDAC cascode_p reference_half VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 7 more units below code 24
* same unit as MR
XMRA reference_a_lower IDAC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=7 mult=7
* top of the composite, 16 times the unit W/L, holds the unit drain near 2 UT
XMRAT reference_a IDAC reference_a_lower VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=7 mult=7
* cascode unit
XMRAC IDAC gate_ra reference_a VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7 mult=7
* L 1 for leakage into cascode_p
XMOFF_gate_ra gate_ra select_a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size, drives gates only
XMONN_gate_ra gate_ra select_a cascode_p VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 1 for leakage into cascode_p
XMONP_gate_ra gate_ra select_a_b cascode_p VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 8.25 more units below code 16
* same unit as MR
XMRB reference_b_lower IDAC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=8 mult=8
* top of the composite, 16 times the unit W/L, holds the unit drain near 2 UT
XMRBT reference_b IDAC reference_b_lower VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=8 mult=8
* cascode unit
XMRBC IDAC gate_rb reference_b VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
* unit, four in series make the quarter unit
XMRBQ1 reference_b_quarter1 IDAC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* unit, four in series make the quarter unit
XMRBQ2 reference_b_quarter2 IDAC reference_b_quarter1 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* unit, four in series make the quarter unit
XMRBQ3 reference_b_quarter3 IDAC reference_b_quarter2 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* unit, four in series make the quarter unit
XMRBQ4 reference_b_quarter_lower IDAC reference_b_quarter3 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* top of the composite, 16 times the unit W/L, holds the unit drain near 2 UT
XMRBQ4T reference_b_quarter IDAC reference_b_quarter_lower VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* cascode unit of its own
XMRBCQ IDAC gate_rb reference_b_quarter VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* L 1 for leakage into cascode_p
XMOFF_gate_rb gate_rb trim4_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size, drives gates only
XMONN_gate_rb gate_rb trim4_b cascode_p VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 1 for leakage into cascode_p
XMONP_gate_rb gate_rb TRIM4 cascode_p VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 9.75 more units below code 8
* same unit as MR
XMRD reference_d_lower IDAC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=9 mult=9
* top of the composite, 16 times the unit W/L, holds the unit drain near 2 UT
XMRDT reference_d IDAC reference_d_lower VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=9 mult=9
* cascode unit
XMRDC IDAC gate_rd reference_d VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=9 mult=9
* unit, two in series make the half unit
XMRDH1 reference_d_half1 IDAC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* unit, two in series make the half unit
XMRDH2 reference_d_half_lower IDAC reference_d_half1 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* top of the composite, 16 times the unit W/L, holds the unit drain near 2 UT
XMRDH2T reference_d_half IDAC reference_d_half_lower VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* cascode unit of its own
XMRDCH IDAC gate_rd reference_d_half VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit, four in series make the quarter unit
XMRDQ1 reference_d_quarter1 IDAC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* unit, four in series make the quarter unit
XMRDQ2 reference_d_quarter2 IDAC reference_d_quarter1 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* unit, four in series make the quarter unit
XMRDQ3 reference_d_quarter3 IDAC reference_d_quarter2 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* unit, four in series make the quarter unit
XMRDQ4 reference_d_quarter_lower IDAC reference_d_quarter3 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* top of the composite, 16 times the unit W/L, holds the unit drain near 2 UT
XMRDQ4T reference_d_quarter IDAC reference_d_quarter_lower VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* cascode unit of its own
XMRDCQ IDAC gate_rd reference_d_quarter VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* L 1 for leakage into cascode_p
XMOFF_gate_rd gate_rd select_d VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size, drives gates only
XMONN_gate_rd gate_rd select_d cascode_p VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 1 for leakage into cascode_p
XMONP_gate_rd gate_rd select_d_b cascode_p VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* segment selects from the two high bits
* L 1 holds off-state leakage near 3 nA at ff_hot
XMSANP1 select_a TRIM4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 1 holds off-state leakage near 3 nA at ff_hot
XMSANP2 select_a TRIM3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, speed is not needed
XMSANN1 select_a TRIM4 nand_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, speed is not needed
XMSANN2 nand_mid TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 1 holds off-state leakage near 3 nA at ff_hot
XMSAIP select_a_b select_a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, speed is not needed
XMSAIN select_a_b select_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 1 holds off-state leakage near 3 nA at ff_hot
XMSDNP1 nor_mid TRIM4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 1 holds off-state leakage near 3 nA at ff_hot
XMSDNP2 select_d TRIM3 nor_mid VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, speed is not needed
XMSDNN1 select_d TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, speed is not needed
XMSDNN2 select_d TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 1 holds off-state leakage near 3 nA at ff_hot
XMSDIP select_d_b select_d VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, speed is not needed
XMSDIN select_d_b select_d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nmos reference, 8 units
* same unit as MR, 8 units give 2 uA to set bias_n
XMA copy_lower IDAC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=8 mult=8
* top of the composite, 16 times the unit W/L, holds the unit drain near 2 UT
XMAT copy IDAC copy_lower VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=8 mult=8
* cascode unit
XMAC bias_n cascode_p copy VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
* nmos unit, 0.25 uA in weak inversion for a VDSAT of 65 mV at ss_cold, 2 um2 for 3 % sigma
XMNR nmos_reference_lower bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
* top of the composite, 16 times the unit W/L, holds the unit drain near 2 UT
XMNRT nmos_reference bias_n nmos_reference_lower VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8
* nmos cascode unit, gm/ID 19, holds the reference unit near 0.2 V, where the outputs sit at ss_cold
XMNRC bias_n cascode_n nmos_reference VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8

* The outputs have no cascode, because the stacks leave IABN and IABP only 0.13 to 0.3 V from
* their rails at ss_cold. Every unit is a composite instead, whose upper device holds the unit's
* drain still as the stack voltages follow the supply. Each switched group has a switch in series
* with its drain, whose drop is a few millivolts, and the fixed group none.

* fixed 44 units; the three low bits add up to 7.5 more within each segment
* same unit as MR, the count sets the weight
XMPF fixed_p_lower IDAC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=44 mult=44
* top of the composite, 16 times the unit W/L, holds the unit drain near 2 UT
XMPFT IABP IDAC fixed_p_lower VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=44 mult=44
* same unit as MNR, the count sets the weight
XMNF fixed_n_lower bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=44 mult=44
* top of the composite, 16 times the unit W/L, holds the unit drain near 2 UT
XMNFT IABN bias_n fixed_n_lower VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=44 mult=44

* bit 2, 4 units
* same unit as MR, the count sets the weight
XMP4 source_4_lower IDAC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4
* top of the composite, 16 times the unit W/L, holds the unit drain near 2 UT
XMP4T source_4 IDAC source_4_lower VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4 mult=4
* series switch, a few mV at 1 uA
XMPS4 IABP trim2_b source_4 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same unit as MNR, the count sets the weight
XMN4 sink_4_lower bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
* top of the composite, 16 times the unit W/L, holds the unit drain near 2 UT
XMN4T sink_4 bias_n sink_4_lower VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
* series switch, a few mV at 1 uA
XMNS4 IABN TRIM2 sink_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1, 2 units
* same unit as MR, the count sets the weight
XMP2 source_2_lower IDAC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2
* top of the composite, 16 times the unit W/L, holds the unit drain near 2 UT
XMP2T source_2 IDAC source_2_lower VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2 mult=2
* series switch, a few mV at 1 uA
XMPS2 IABP trim1_b source_2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same unit as MNR, the count sets the weight
XMN2 sink_2_lower bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
* top of the composite, 16 times the unit W/L, holds the unit drain near 2 UT
XMN2T sink_2 bias_n sink_2_lower VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
* series switch, a few mV at 1 uA
XMNS2 IABN TRIM1 sink_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 0, 1 unit
* same unit as MR, the count sets the weight
XMP1 source_1_lower IDAC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* top of the composite, 16 times the unit W/L, holds the unit drain near 2 UT
XMP1T source_1 IDAC source_1_lower VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* series switch, a few mV at 1 uA
XMPS1 IABP trim0_b source_1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same unit as MNR, the count sets the weight
XMN1 sink_1_lower bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* top of the composite, 16 times the unit W/L, holds the unit drain near 2 UT
XMN1T sink_1 bias_n sink_1_lower VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* series switch, a few mV at 1 uA
XMNS1 IABN TRIM0 sink_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* half unit, on while CAL is low
* unit, two in series make the half unit
XMPH1 source_half_top IDAC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* unit, two in series make the half unit
XMPH2 source_half_lower IDAC source_half_top VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* top of the composite, 16 times the unit W/L, holds the unit drain near 2 UT
XMPH2T source_half IDAC source_half_lower VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* series switch
XMPSH IABP CAL source_half VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nmos unit, two in series make the half unit
XMNH1 sink_half_bottom bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nmos unit, two in series make the half unit
XMNH2 sink_half_lower bias_n sink_half_bottom VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* top of the composite, 16 times the unit W/L, holds the unit drain near 2 UT
XMNH2T sink_half bias_n sink_half_lower VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* series switch
XMNSH IABN cal_b sink_half VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends zander_idac
