.subckt bias_ref VDD VSS EN IPS IDAC
* ENABLE
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOFFP GP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOFFN GN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PMOS MIRROR
* 77 nA/um at L=2, gm/ID 16 (gmid_pfet_01v8_tt_27), small gate area on GP for a fast start
XMP1 P1 GP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt cascode on the shared gate, so the supply lands across it instead of the mirror
XMP1C GN GP P1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS PAIR 1 TO 8
* weak inversion, 150 nA/um at L=4 (gmid_nfet_01v8_tt_27)
XMN1 N1 GN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1CAS GN GN N1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2A N2 GN SRC VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2B N2 GN SRC VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2C N2 GN SRC VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2D N2 GN SRC VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2E N2 GN SRC VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2F N2 GN SRC VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2G N2 GN SRC VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2H N2 GN SRC VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt devices on GN hold every NMOS drain near 0.2 V
XMN2CAS GP GN N2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* n UT ln 8 across Rs, about 470 kohm for 150 nA
XRS1 SRC RS1 VSS sky130_fd_pr__res_high_po_0p35 l=124
XRS2 RS1 RS2 VSS sky130_fd_pr__res_high_po_0p35 l=124
XRS3 RS2 RS3 VSS sky130_fd_pr__res_high_po_0p35 l=124
XRS4 RS3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=124

* START-UP
* KICK is reset low while EN is low and is charged by a copy of the core current.
* XMSK sets when the kick ends. A stronger one stops it early at ss, a weaker one overshoots at tt and ff.
XMSK KICK GP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSR KICK ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* short switch on KICK and a long limiter, so KICK carries little gate area
XMSI SUPI KICK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSL SUP VSS SUPI VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSE GN ENB SUP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* KICKB high only while EN is high and KICK is low
XMKP1 KN1 KICK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKP2 KICKB ENB KN1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKN1 KICKB KICK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKN2 KICKB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSG GP KICKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CASCODE BIAS
* VBP is reset low while EN is low and the switch keeps the diode off, so there is no standing current
XMBS VBS ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 30 nA at 20 times the cascode current density, 0.09 to 0.15 V across XMOP and XMOD (gmid_pfet_01v8_lvt_tt_27)
XMB VBP VBP VBS VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBN VBP GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBR VBP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* IB OUTPUT
* 18 nA/um at L=4, gm/ID 16.5 (gmid_pfet_01v8_tt_27), near saturation at 0.1 V; area for IDAC/IB matching
XMOP XB GP VDD VDD sky130_fd_pr__pfet_01v8 w=8.7 l=4 ad=2.52 as=2.52 pd=17.98 ps=17.98
* 19 nA/um at L=1, gm/ID 18 (gmid_pfet_01v8_lvt_tt_27); body on VDD, because a body on XB couples the XB step into GB at start
XMOPC IPS GB XB VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CASCODE REGULATION
* XB is held at XD, so the cascode may go into triode with IPS 0.15 V below VDD
XMAT AS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
* small pair and mirror keep the mirror pole well above the loop crossover
XMAR AL XD AS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAO GB XB AS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMALR AL AL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMALO GB AL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* GB follows VBP during the kick, so the loop takes over near its final state
XMAS GB KICKB VBP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* DAC REFERENCE
* twin of the IB output, so IDAC/IB depends on this pair and the NMOS mirror only
XMOD XD GP VDD VDD sky130_fd_pr__pfet_01v8 w=8.7 l=4 ad=2.52 as=2.52 pd=17.98 ps=17.98
XMODC GD VBP XD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* long units in strong inversion, 52 nA/um at L=18, above the weak range of gmid_nfet_01v8_tt_27
* L=18, because L=20 gives NaN at zero bias at ss
XMDC GD GD ND VSS sky130_fd_pr__nfet_01v8_lvt w=1.75 l=2 ad=0.51 as=0.51 pd=4.08 ps=4.08
XMD1 ND GD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD2 ND GD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD3 ND GD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD4 ND GD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD5 ND GD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD6 ND GD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD7 ND GD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDR GD ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* GD kick, same timing as the GN kick
XMSDI SUPDI KICK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSDL SUPD VSS SUPDI VDD sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSDE GD ENB SUPD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* IDAC OUTPUT
* twelve units against the diode's seven: IDAC is 12/7 IB, which centres mid code between the
* slow corner's reach at code 31 and the fast corner's at code 0
XMON1 NO GD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMON2 NO GD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMON3 NO GD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMON4 NO GD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMON5 NO GD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMON6 NO GD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMON7 NO GD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMON8 NO GD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMON9 NO GD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMON10 NO GD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMON11 NO GD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMON12 NO GD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMONC IDAC GD NO VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
