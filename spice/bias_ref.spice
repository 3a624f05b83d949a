.subckt bias_ref VDD VSS EN IPS IDAC
* ENABLE
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOFFP GP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOFFN GN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PMOS MIRROR
* moderate inversion, 75 nA/um at L=4 (gmid_pfet_01v8_tt_27), small gate area for a fast start
XMP1 P1 GP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
* lvt devices on GN hold every NMOS drain near 0.2 V, so IDAC tracks the core
XMN2CAS GP GN N2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* n UT ln 8 across Rs, about 470 kohm for 150 nA
XRS1 SRC RS1 VSS sky130_fd_pr__res_high_po_0p35 l=124
XRS2 RS1 RS2 VSS sky130_fd_pr__res_high_po_0p35 l=124
XRS3 RS2 RS3 VSS sky130_fd_pr__res_high_po_0p35 l=124
XRS4 RS3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=124

* START-UP
* KICK is reset low while EN is low and is charged to VDD by a copy of the core current, so the injection stops once the loop runs
XMSK KICK GP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSR KICK ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSI SUP KICK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSE GN ENB SUP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* KICKB high only while EN is high and KICK is low, so GP is pulled down with GN
XMKP1 KN1 KICK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKP2 KICKB ENB KN1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKN1 KICKB KICK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKN2 KICKB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* weak pull on GP, sized with the GN injection for a start with little overshoot
XMSG GP KICKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUTS
XMOP IPS GP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMON NO GN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMONC IDAC GN NO VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
