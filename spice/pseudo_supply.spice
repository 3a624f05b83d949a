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
* Mp1 is the follower of a flipped voltage follower; Mn2 forces IB through it, so VCLK = VSG(Mp1) + VGS(Mn1) + IB Rb
* matches the trigger's Mp4, 150 nA at gm/ID 12 (gmid_pfet_01v8_lvt_tt_27)
XMP1 G IB VCLK VCLK sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN2 G C VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* long standard-threshold pass, so VSG stays above VDD - VCLK at ff, 110 C, 1.95 V and Mp1 stays saturated
XMPASS VCLK G VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMPENSATION
* the pass gate is the dominant pole; the series resistor puts a zero below the crossover of the VCLK pole
XRZ G GZ VSS sky130_fd_pr__res_high_po_0p35 l=320
XCZ VDD GZ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6

* START-UP
* pulls the pass gate low until VCLK passes one LVT threshold, because IB alone slews the compensation far too slowly
XMSUP K VCLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSUN K VCLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU G K SU VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSE SU EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* DECOUPLING
XCDEC VSS VCLK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 m=3

* LOW CLAMP
* takes the discharge current of the timing capacitor, about 0.4 uA, at 40 mV below the low trip point
XMLOW VLOW VLOW VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XCLOW VLOW VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends
