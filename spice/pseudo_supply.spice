.subckt pseudo_supply VDD VSS EN IB VCLK VLOW
* ENABLE
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMOFFG G EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMOFFV VCLK ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMOFFB IB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* REPLICA STACK
* IB flows through Rb and Mn1 only, so the gate of Mp1 sits at IB Rb + VGS(Mn1)
XRB1 IB RB1 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB4 RB3 RB4 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB5 RB4 RB5 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB6 RB5 RB6 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB7 RB6 RB7 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB8 RB7 RB8 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB9 RB8 RB9 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRB10 RB9 C VSS sky130_fd_pr__res_high_po_0p35 l=100
* matches the trigger's Mn4, 150 nA at gm/ID 20 (gmid_nfet_01v8_lvt_tt_27)
XMN1 C C VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* FEEDBACK
* Mp1 carries IB, so VCLK = VSG(Mp1) + VGS(Mn1) + IB Rb; its drain sits on a diode, so its VSD does not follow VDD
* matches the trigger's Mp4, 150 nA at gm/ID 12 (gmid_pfet_01v8_lvt_tt_27)
XMP1 D1 IB VCLK VCLK sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* long for output resistance, 180 nA/um at VGS 0.47 V (gmid_nfet_01v8_lvt_tt_27)
XMN3A D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN3B D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN4 M D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 75 nA at VSG 1.05 V (gmid_pfet_01v8_tt_27)
XMP3 M M VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP4 G M VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* two Mn1 units in series sink IB/2, so the loop settles with IB in Mp1
XMN2A G C N2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN2B N2 C VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* the mirror lets the gate rise above VCLK up to VDD, so the pass device can shut at ff, 110 C, 1.95 V
* 2 uA at VSG 1.2 V at ss, -20 C (gmid_pfet_01v8_ss_m20)
XMPASS VCLK G VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMPENSATION
* the pass gate is the dominant pole; the series resistor puts a zero below the crossover of the VCLK pole
XRZ G GZ VSS sky130_fd_pr__res_high_po_0p35 l=560
XCZ VDD GZ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6

* START-UP
* ties the pass gate to a diode fed with 8 IB until Mp1 first carries half of IB, because the mirror current alone slews the compensation far too slowly
* copy of the Mp4 current against IB/4 from four Mn1 units, so K stays low while Mp1 starves
XMSX K M VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSNA K C SN1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSNB SN1 C SN2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSNC SN2 C SN3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSND SN3 C VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSIP KB K VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSIN KB K VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* holds K high once set, so the start-up acts once per enable and cannot relax with the loop
XMSH K KB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSR K ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* one unit of the pass device, so the pass device carries about 10 times the diode current whatever the corner
XMSD BD BD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU G KB BD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSE BD KB SL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSL SL C VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.36 l=1 ad=0.974 as=0.974 pd=7.3 ps=7.3

* DECOUPLING
* MOS capacitor, 2.5 pF, inverted at the lowest VCLK (0.85 V at ff, 110 C)
XCDEC VSS VCLK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 m=3

* LOW CLAMP
* diode fed by the discharge current of the timing capacitor, about 0.4 uA; it sits 30 to 75 mV below the low trip point over the corners
XMLOW VLOW VLOW VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XCLOW VLOW VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends
