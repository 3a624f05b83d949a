.subckt bias_ref VDD VSS EN IPS IDAC
* ENABLE
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMOFFP GP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMOFFN GN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMOFFD GD ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PMOS MIRROR
* 78 nA/um at L=2, gm/ID 16 (gmid_pfet_01v8_tt_27), small gate area on GP
XMP1 P1 GP VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=2 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMP2 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=2 ad=0.522 as=0.522 pd=4.18 ps=4.18
* lvt cascode on the shared gate, so the supply lands across it instead of the mirror
XMP1C GN GP P1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS PAIR 1 TO 8
* weak inversion, 156 nA/um at L=4 (gmid_nfet_01v8_tt_27), the same density as the first cut
XMN1 N1 GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMN1CAS GN GN N1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMN2A N2 GN SRC VSS sky130_fd_pr__nfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMN2B N2 GN SRC VSS sky130_fd_pr__nfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMN2C N2 GN SRC VSS sky130_fd_pr__nfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMN2D N2 GN SRC VSS sky130_fd_pr__nfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMN2E N2 GN SRC VSS sky130_fd_pr__nfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMN2F N2 GN SRC VSS sky130_fd_pr__nfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMN2G N2 GN SRC VSS sky130_fd_pr__nfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMN2H N2 GN SRC VSS sky130_fd_pr__nfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
* lvt devices on GN hold every NMOS drain near 0.2 V
XMN2CAS GP GN N2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
* n UT ln 8 across Rs, about 560 kohm for 140 nA
XRS1 SRC RS1 VSS sky130_fd_pr__res_high_po_0p35 l=138
XRS2 RS1 RS2 VSS sky130_fd_pr__res_high_po_0p35 l=138
XRS3 RS2 RS3 VSS sky130_fd_pr__res_high_po_0p35 l=138
XRS4 RS3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=138

* IB OUTPUT
* L=4 against L=2 in the mirror sets how far IB departs from PTAT over R, together with the
* output drain voltage. Neither is changed without rerunning the temperature points.
* 17 nA/um at L=4, gm/ID 17 (gmid_pfet_01v8_tt_27), 36 um2 for the IDAC/IB matching
XMOP XB GP VDD VDD sky130_fd_pr__pfet_01v8 w=8.9 l=4 ad=2.58 as=2.58 pd=18.4 ps=18.4
* lvt cascode at 350 nA/um with VSG near 0.67 V (gmid_pfet_01v8_lvt_tt_27), so XMOP keeps 0.28 V at ss, -20 C
XMOPC IPS GP XB VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* DAC REFERENCE
* Same W/L as the IB output at half its length, so it follows the L=2 mirror and stays near PTAT,
* while IB at L=4 bends below it when hot: IDAC/IB falls with temperature. The charge current then
* rises slower than IB and the hysteresis, and the tt drift at code 16 on the extracted core went from
* -6.2/+5.4 % to -3.9/+2.2 % (-20/110 C against 27 C, terms bench). 8.9 um2 for IDAC/IB matching.
XMOD XD GP VDD VDD sky130_fd_pr__pfet_01v8 w=4.45 l=2 ad=1.29 as=1.29 pd=9.78 ps=9.78
XMODC GD GP XD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* IDAC MIRROR
* Seven diode units against twelve output units. About 0.16 V of degeneration brings the
* effective gm/ID near 5, so 0.84 um2 units hold the pair sigma near 0.7 % and GD settles fast.
* wide lvt cascodes leave each unit 0.11 V of drain voltage
XMDC GD GD ND VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 21 nA each at gm/ID 22 (gmid_nfet_01v8_tt_27)
XMD1 ND GD SD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD2 ND GD SD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD3 ND GD SD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD4 ND GD SD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD5 ND GD SD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD6 ND GD SD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD7 ND GD SD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMON1 NO GD SO VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMON2 NO GD SO VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMON3 NO GD SO VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMON4 NO GD SO VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMON5 NO GD SO VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMON6 NO GD SO VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMON7 NO GD SO VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMON8 NO GD SO VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMON9 NO GD SO VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMON10 NO GD SO VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMON11 NO GD SO VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMON12 NO GD SO VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMONC IDAC GD NO VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
* equal segments, twelve under the diode and seven under the output, so the ratio is exact
XRD1 SD RD1 VSS sky130_fd_pr__res_high_po_0p35 l=90
XRD2 RD1 RD2 VSS sky130_fd_pr__res_high_po_0p35 l=90
XRD3 RD2 RD3 VSS sky130_fd_pr__res_high_po_0p35 l=90
XRD4 RD3 RD4 VSS sky130_fd_pr__res_high_po_0p35 l=90
XRD5 RD4 RD5 VSS sky130_fd_pr__res_high_po_0p35 l=90
XRD6 RD5 RD6 VSS sky130_fd_pr__res_high_po_0p35 l=90
XRD7 RD6 RD7 VSS sky130_fd_pr__res_high_po_0p35 l=90
XRD8 RD7 RD8 VSS sky130_fd_pr__res_high_po_0p35 l=90
XRD9 RD8 RD9 VSS sky130_fd_pr__res_high_po_0p35 l=90
XRD10 RD9 RD10 VSS sky130_fd_pr__res_high_po_0p35 l=90
XRD11 RD10 RD11 VSS sky130_fd_pr__res_high_po_0p35 l=90
XRD12 RD11 VSS VSS sky130_fd_pr__res_high_po_0p35 l=90
XRO1 SO RO1 VSS sky130_fd_pr__res_high_po_0p35 l=90
XRO2 RO1 RO2 VSS sky130_fd_pr__res_high_po_0p35 l=90
XRO3 RO2 RO3 VSS sky130_fd_pr__res_high_po_0p35 l=90
XRO4 RO3 RO4 VSS sky130_fd_pr__res_high_po_0p35 l=90
XRO5 RO4 RO5 VSS sky130_fd_pr__res_high_po_0p35 l=90
XRO6 RO5 RO6 VSS sky130_fd_pr__res_high_po_0p35 l=90
XRO7 RO6 VSS VSS sky130_fd_pr__res_high_po_0p35 l=90

* START-UP
* KICK is reset low while EN is low and is charged by a copy of the core current, so the kick
* lasts until current flows and cannot leave the zero-current state standing.
XMSK KICK GP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSR KICK ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* KICKB high only while EN is high and KICK is low
XMKP1 KN1 KICK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMKP2 KICKB ENB KN1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMKN1 KICKB KICK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMKN2 KICKB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* GN injection through a long limiter
XMSI SUPI KICK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSL SUP VSS SUPI VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSE GN ENB SUP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* weak pull-down on GP
XMSG GP KICKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* GD injection, because the twin current alone takes about 0.5 us to lift GD past a threshold
XMSDI SUPDI KICK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSDL SUPD VSS SUPDI VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSDE GD ENB SUPD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
