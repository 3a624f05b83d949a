.subckt pseudo_supply VDD VSS EN IB VCLK VBN VG
* ENABLE
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMOFFG VG EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMOFFV VCLK ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMOFFB IB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* REPLICA STACK
* IB Rb, about 0.21 V at tt and 27 C, less n UT ln 6 from the trigger, sets the hysteresis;
* 1430 um in the 32 segments of the drawn array gives back what the six pull-up currents took
XRB1 IB RB1 VSS sky130_fd_pr__res_high_po_0p35 l=44.7
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po_0p35 l=44.7
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po_0p35 l=44.7
XRB4 RB3 RB4 VSS sky130_fd_pr__res_high_po_0p35 l=44.7
XRB5 RB4 RB5 VSS sky130_fd_pr__res_high_po_0p35 l=44.7
XRB6 RB5 RB6 VSS sky130_fd_pr__res_high_po_0p35 l=44.7
XRB7 RB6 RB7 VSS sky130_fd_pr__res_high_po_0p35 l=44.7
XRB8 RB7 RB8 VSS sky130_fd_pr__res_high_po_0p35 l=44.7
XRB9 RB8 RB9 VSS sky130_fd_pr__res_high_po_0p35 l=44.7
XRB10 RB9 RB10 VSS sky130_fd_pr__res_high_po_0p35 l=44.7
XRB11 RB10 RB11 VSS sky130_fd_pr__res_high_po_0p35 l=44.7
XRB12 RB11 RB12 VSS sky130_fd_pr__res_high_po_0p35 l=44.7
XRB13 RB12 RB13 VSS sky130_fd_pr__res_high_po_0p35 l=44.7
XRB14 RB13 RB14 VSS sky130_fd_pr__res_high_po_0p35 l=44.7
XRB15 RB14 RB15 VSS sky130_fd_pr__res_high_po_0p35 l=44.7
XRB16 RB15 RB16 VSS sky130_fd_pr__res_high_po_0p35 l=44.7
XRB17 RB16 RB17 VSS sky130_fd_pr__res_high_po_0p35 l=44.7
XRB18 RB17 RB18 VSS sky130_fd_pr__res_high_po_0p35 l=44.7
XRB19 RB18 RB19 VSS sky130_fd_pr__res_high_po_0p35 l=44.7
XRB20 RB19 RB20 VSS sky130_fd_pr__res_high_po_0p35 l=44.7
XRB21 RB20 RB21 VSS sky130_fd_pr__res_high_po_0p35 l=44.7
XRB22 RB21 RB22 VSS sky130_fd_pr__res_high_po_0p35 l=44.7
XRB23 RB22 RB23 VSS sky130_fd_pr__res_high_po_0p35 l=44.7
XRB24 RB23 RB24 VSS sky130_fd_pr__res_high_po_0p35 l=44.7
XRB25 RB24 RB25 VSS sky130_fd_pr__res_high_po_0p35 l=44.7
XRB26 RB25 RB26 VSS sky130_fd_pr__res_high_po_0p35 l=44.7
XRB27 RB26 RB27 VSS sky130_fd_pr__res_high_po_0p35 l=44.7
XRB28 RB27 RB28 VSS sky130_fd_pr__res_high_po_0p35 l=44.7
XRB29 RB28 RB29 VSS sky130_fd_pr__res_high_po_0p35 l=44.7
XRB30 RB29 RB30 VSS sky130_fd_pr__res_high_po_0p35 l=44.7
XRB31 RB30 RB31 VSS sky130_fd_pr__res_high_po_0p35 l=44.7
XRB32 RB31 VBN VSS sky130_fd_pr__res_high_po_0p35 l=44.7
* twin of the trigger's NMOS units, 180 nA/um at gm/ID 23 (gmid_nfet_01v8_lvt_tt_27)
XMN1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* FEEDBACK
* Mp1 carries IB, so VCLK = VSG(Mp1) + VGS(Mn1) + IB Rb; its drain sits on a diode, so its VSD does not follow VDD
* twin of the trigger's PMOS units, gm/ID 15 (gmid_pfet_01v8_lvt_tt_27); 0.84 um keeps VCLK at 1.37 V at ss, -20 C
XMP1 D1 IB VCLK VCLK sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* long for output resistance, 180 nA/um at VGS 0.47 V (gmid_nfet_01v8_lvt_tt_27)
XMN3A D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN3B D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN4 M D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 75 nA at VSG 1.05 V (gmid_pfet_01v8_tt_27)
XMP3 M M VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP4 VG M VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* two Mn1 units in series sink IB/2, so the loop settles with IB in Mp1
XMN2A VG VBN N2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN2B N2 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* the mirror lets the gate rise above VCLK up to VDD, so the pass device can shut at ff, 110 C, 1.95 V
* 2 uA at VSG 1.2 V at ss, -20 C (gmid_pfet_01v8_ss_m20); L = 1 keeps the gate small beside CZ
XMPASS VCLK VG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMPENSATION
* the pass gate is the dominant pole; RZ puts a zero below the crossover. The charging phase leaves
* VCLK with no load conductance, so the zero must sit a decade below the VG pole (CZ 2.5 pF).
XRZ1 VG RZ1 VSS sky130_fd_pr__res_high_po_0p35 l=40
XRZ2 RZ1 RZ2 VSS sky130_fd_pr__res_high_po_0p35 l=40
XRZ3 RZ2 RZ3 VSS sky130_fd_pr__res_high_po_0p35 l=40
XRZ4 RZ3 RZ4 VSS sky130_fd_pr__res_high_po_0p35 l=40
XRZ5 RZ4 RZ5 VSS sky130_fd_pr__res_high_po_0p35 l=40
XRZ6 RZ5 RZ6 VSS sky130_fd_pr__res_high_po_0p35 l=40
XRZ7 RZ6 RZ7 VSS sky130_fd_pr__res_high_po_0p35 l=40
XRZ8 RZ7 RZ8 VSS sky130_fd_pr__res_high_po_0p35 l=40
XRZ9 RZ8 RZ9 VSS sky130_fd_pr__res_high_po_0p35 l=40
XRZ10 RZ9 RZ10 VSS sky130_fd_pr__res_high_po_0p35 l=40
XRZ11 RZ10 RZ11 VSS sky130_fd_pr__res_high_po_0p35 l=40
XRZ12 RZ11 RZ12 VSS sky130_fd_pr__res_high_po_0p35 l=40
XRZ13 RZ12 RZ13 VSS sky130_fd_pr__res_high_po_0p35 l=40
XRZ14 RZ13 RZ14 VSS sky130_fd_pr__res_high_po_0p35 l=40
XRZ15 RZ14 RZ15 VSS sky130_fd_pr__res_high_po_0p35 l=40
XRZ16 RZ15 RZ16 VSS sky130_fd_pr__res_high_po_0p35 l=40
XRZ17 RZ16 RZ17 VSS sky130_fd_pr__res_high_po_0p35 l=40
XRZ18 RZ17 RZ18 VSS sky130_fd_pr__res_high_po_0p35 l=40
XRZ19 RZ18 RZ19 VSS sky130_fd_pr__res_high_po_0p35 l=40
XRZ20 RZ19 RZ20 VSS sky130_fd_pr__res_high_po_0p35 l=40
XRZ21 RZ20 RZ21 VSS sky130_fd_pr__res_high_po_0p35 l=40
XRZ22 RZ21 RZ22 VSS sky130_fd_pr__res_high_po_0p35 l=40
XRZ23 RZ22 RZ23 VSS sky130_fd_pr__res_high_po_0p35 l=40
XRZ24 RZ23 RZ24 VSS sky130_fd_pr__res_high_po_0p35 l=40
XRZ25 RZ24 RZ25 VSS sky130_fd_pr__res_high_po_0p35 l=40
XRZ26 RZ25 RZ26 VSS sky130_fd_pr__res_high_po_0p35 l=40
XRZ27 RZ26 RZ27 VSS sky130_fd_pr__res_high_po_0p35 l=40
XRZ28 RZ27 GZ VSS sky130_fd_pr__res_high_po_0p35 l=40
XCZA VDD GZ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6
XCZB VDD GZ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6
XCZC VDD GZ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6

* START-UP
* KD rises once VCLK comes within n UT ln 2 of its running level: a twin pair of Mp1 units against
* one replica current. It sets the latch on K through KB, and its sink opens once K is set.
XMDETA KD IB VCLK VCLK sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDETB KD IB VCLK VCLK sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDS KD KB DS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDL DS VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMSQ KB KD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSIP KB K VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSIN KB K VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* holds K high once set, so the start-up acts once per enable and cannot relax with the loop
XMSH K KB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSR K ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Until K rises, VG and GZ are tied to BD, a diode of 3.2 pass devices fed with about 6 uA, so the
* pass gate and CZ land near their running levels within 0.3 us, and a twin of that diode kicks VCLK
* up with as much again. Both stop at once when K rises, so VCLK does not overshoot.
XMSD BD BD VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=1 ad=1.86 as=1.86 pd=13.38 ps=13.38
XMSK VCLK BD VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=1 ad=1.86 as=1.86 pd=13.38 ps=13.38
XMSP BD KB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSO BD EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSU VG KB BD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSZ GZ KB BD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSE BD EN SL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 6 uA at tt in strong inversion; its gate stays off VBN, whose start would slow with it
XMSL SL KB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42

* DECOUPLING
* MOS capacitor, 2.5 pF, inverted at the lowest VCLK (1.0 V at ff, 110 C)
XCDEC VSS VCLK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 m=3
.ends
