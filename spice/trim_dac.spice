.subckt trim_dac VDD VSS EN IREF CODE4 CODE3 CODE2 CODE1 CODE0 PH PHB CHG
* REFERENCE
* L=5.5 instead of the unit L=20 cuts the gate area on GATE. The reference and base devices set the
* full-scale current against the bit units, and calibration removes its process spread. L=5.5 centres code 16
* at 412 nA at tt. The ratio to the L=20 bit units drifts with temperature, about 2 % high at -20 C
* and 6 % low at 110 C, and calibration does not remove that.
XMR0 REFA GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMR1 REFA GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMR2 REFA GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* one cascode per unit, gates on GATE, so no bias branch is needed
XMRC_0 REFD GATE REFA VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRC_1 REFD GATE REFA VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRC_2 REFD GATE REFA VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRS IREF ENB REFD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* An idle bit steers its units to the dump instead of floating its drains, because a floating
* drain rises to VDD and its cascodes kick the gate line by 10 mV when the bit turns on.
* Bit switch wells sit on VDD. A well on the common node is forward-biased by an idle drain below it when hot.

* BASE UNITS
* 7 devices at L=5 carry what 28 units at L=20 did
XMUBASE_0 ABASE GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUBASE_1 ABASE GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUBASE_2 ABASE GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUBASE_3 ABASE GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUBASE_4 ABASE GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUBASE_5 ABASE GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUBASE_6 ABASE GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCBASE_0 DBASE GATE ABASE VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCBASE_1 DBASE GATE ABASE VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCBASE_2 DBASE GATE ABASE VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCBASE_3 DBASE GATE ABASE VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCBASE_4 DBASE GATE ABASE VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCBASE_5 DBASE GATE ABASE VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCBASE_6 DBASE GATE ABASE VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSBASE COM ENB DBASE VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BIT 0
* unit sigma near 3 % at 9.4 nA, W=0.42 L=20 (gmid_pfet_01v8_tt_27, tt_mm run)
XMUB0_0 AB0 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCB0_0 DB0 GATE AB0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSB0 COM SEL0 DB0 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDB0 DUMP OFF0 DB0 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BIT 1
XMUB1_0 AB1 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUB1_1 AB1 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCB1_0 DB1 GATE AB1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCB1_1 DB1 GATE AB1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSB1 COM SEL1 DB1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDB1 DUMP OFF1 DB1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BIT 2
XMUB2_0 AB2 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUB2_1 AB2 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUB2_2 AB2 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUB2_3 AB2 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCB2_0 DB2 GATE AB2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCB2_1 DB2 GATE AB2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCB2_2 DB2 GATE AB2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCB2_3 DB2 GATE AB2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSB2 COM SEL2 DB2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDB2 DUMP OFF2 DB2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BIT 3
XMUB3_0 AB3 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUB3_1 AB3 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUB3_2 AB3 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUB3_3 AB3 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUB3_4 AB3 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUB3_5 AB3 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUB3_6 AB3 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUB3_7 AB3 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCB3_0 DB3 GATE AB3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCB3_1 DB3 GATE AB3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCB3_2 DB3 GATE AB3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCB3_3 DB3 GATE AB3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCB3_4 DB3 GATE AB3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCB3_5 DB3 GATE AB3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCB3_6 DB3 GATE AB3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCB3_7 DB3 GATE AB3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSB3 COM SEL3 DB3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDB3 DUMP OFF3 DB3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BIT 4
XMUB4_0 AB4 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUB4_1 AB4 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUB4_2 AB4 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUB4_3 AB4 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUB4_4 AB4 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUB4_5 AB4 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUB4_6 AB4 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUB4_7 AB4 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUB4_8 AB4 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUB4_9 AB4 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUB4_10 AB4 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUB4_11 AB4 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUB4_12 AB4 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUB4_13 AB4 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUB4_14 AB4 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUB4_15 AB4 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCB4_0 DB4 GATE AB4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCB4_1 DB4 GATE AB4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCB4_2 DB4 GATE AB4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCB4_3 DB4 GATE AB4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCB4_4 DB4 GATE AB4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCB4_5 DB4 GATE AB4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCB4_6 DB4 GATE AB4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCB4_7 DB4 GATE AB4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCB4_8 DB4 GATE AB4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCB4_9 DB4 GATE AB4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCB4_10 DB4 GATE AB4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCB4_11 DB4 GATE AB4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCB4_12 DB4 GATE AB4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCB4_13 DB4 GATE AB4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCB4_14 DB4 GATE AB4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCB4_15 DB4 GATE AB4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSB4 COM SEL4 DB4 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDB4 DUMP OFF4 DB4 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT STEERING
* Standard-threshold switches with bodies on their sources. An open lvt switch leaks nA into the shared node,
* and at fast and hot a VCLK of 0.8 V cannot hold an lvt switch off with the node near 1 V.
XMPH CHG PH COM COM sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPHB DUMP PHB COM COM sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dump near the low trip point, 0.41 uA at gm/ID 20 (gmid_nfet_01v8_lvt_tt_27)
XMDUMP DUMP DUMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ENABLE AND PRECHARGE
* With EN low GATE and IREF sit a threshold below VDD, above their settled levels at every corner.
* The current then rises from zero after EN, and EN low draws leakage only.
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPRE VDD ENB IREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPG VDD ENB GATE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BIT SELECT
XMSP0A SEL0 CODE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSP0B SEL0 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSN0A SEL0 CODE0 SELN0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSN0B SELN0 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSP1A SEL1 CODE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSP1B SEL1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSN1A SEL1 CODE1 SELN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSN1B SELN1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSP2A SEL2 CODE2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSP2B SEL2 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSN2A SEL2 CODE2 SELN2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSN2B SELN2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSP3A SEL3 CODE3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSP3B SEL3 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSN3A SEL3 CODE3 SELN3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSN3B SELN3 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSP4A SEL4 CODE4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSP4B SEL4 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSN4A SEL4 CODE4 SELN4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSN4B SELN4 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* DUMP SELECT
XMIP0 CODEB0 CODE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIN0 CODEB0 CODE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMOP0A OFF0 CODEB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMOP0B OFF0 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMON0A OFF0 CODEB0 OFFN0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMON0B OFFN0 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIP1 CODEB1 CODE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIN1 CODEB1 CODE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMOP1A OFF1 CODEB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMOP1B OFF1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMON1A OFF1 CODEB1 OFFN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMON1B OFFN1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIP2 CODEB2 CODE2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIN2 CODEB2 CODE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMOP2A OFF2 CODEB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMOP2B OFF2 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMON2A OFF2 CODEB2 OFFN2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMON2B OFFN2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIP3 CODEB3 CODE3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIN3 CODEB3 CODE3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMOP3A OFF3 CODEB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMOP3B OFF3 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMON3A OFF3 CODEB3 OFFN3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMON3B OFFN3 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIP4 CODEB4 CODE4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIN4 CODEB4 CODE4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMOP4A OFF4 CODEB4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMOP4B OFF4 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMON4A OFF4 CODEB4 OFFN4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMON4B OFFN4 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* GATE LINE BUFFER
* The diode XMERR takes the part of IREF the reference does not carry, about 6 % once settled.
* Its copy, 70 times larger through XMERRC and XMPULL, pulls GATE down against XMDIO. The loop adds
* 70 times the reference gm to GATE, so GATE settles in about 0.1 us instead of 2 us, and the
* pull-down while GATE slews is at most 70 times IREF. The split is set by device ratios only.
* A larger copy ratio rings at ss and 110 C.
* Both copies are cascoded. Without the cascodes the split moves with VDD by 1.8 % from 1.6 to 1.95 V.
XMEN SRC ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 10 nA near 0.9 V, keeps IREF near 0.6 V at ss for the sink (gmid_pfet_01v8_tt_27)
XMERR IREF IREF SRC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMERRC COPY IREF SRC VDD sky130_fd_pr__pfet_01v8 w=2.94 l=1 ad=0.85 as=0.85 pd=7 ps=7
XMERRK SENSE IREF COPY VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSD SENSE SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSR SENSE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPULL PULL SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=9 ps=9
XMPULLK GATE SENSE PULL VSS sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.5 ad=1.22 as=1.22 pd=9 ps=9
* 0.57 uA at the reference current density (gmid_pfet_01v8_tt_27). Copies of one device, no matching needed.
XMDIO GATE GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
.ends
