.subckt trim_dac VDD VSS EN IREF CODE4 CODE3 CODE2 CODE1 CODE0 PH PHB CHG
* base_units sets the span, I(0)/I(16) = base_units/(base_units + 16), and one step is
* 1/(base_units + code) of the current. The clock needs 2.1 times more current at ss, -20 C, 1.6 V
* than at ff, 27 C, 1.95 V, so ff trims at the lowest codes. 28 base units keep one step there at
* most 2.6 % of frequency and still bring ss, -20 C to code 31. I(16) is 2.6 IREF.
.param base_units=28 reference_units=15 diode_units=8

* ENABLE
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* With EN low the cascode gates sit at VDD, so every unit drain rises to VDD and no unit conducts
* whatever GATE is. GATE can then rest close above its settled level without drawing current.
XMCOFF CASCODE EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCON CASCODE EN GATE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* two NMOS thresholds below VDD, 0.08 to 0.75 V above the settled GATE (precharge_margin_v, DAC bench)
XMPRE1 VDD ENB PRECHARGE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPRE2 PRECHARGE PRECHARGE GATE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* REFERENCE
* Same device, length and drain voltage as the bit units, so I(16)/IREF holds over temperature.
* m and mult together give one mismatch draw for the whole area. A draw here, in the base or in the
* loop diode only moves the gain and offset that calibration removes.
XMREF AREF GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={reference_units} mult={reference_units}
XMREFC IREF CASCODE AREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={reference_units}

* BASE
XMBASE ABASE GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={base_units} mult={base_units}
XMBASEC COM CASCODE ABASE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={base_units}

* BIT 0
* 21 nA at tt on 8.4 um2: unit sigma 1.7 % (DAC bench, 32 seeds, bit 0 against the mean step)
XMU0_0 A0 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* short cascodes on GATE hold the unit drains 0.16 to 0.36 V below VDD (ss to ff), in saturation
XMC0 D0 CASCODE A0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS0 COM CODEB0 D0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD0 VSS CODE0 D0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI0P CODEB0 CODE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI0N CODEB0 CODE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BIT 1
XMU1_0 A1 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU1_1 A1 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMC1 D1 CASCODE A1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2
XMS1 COM CODEB1 D1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD1 VSS CODE1 D1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI1P CODEB1 CODE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI1N CODEB1 CODE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BIT 2
XMU2_0 A2 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU2_1 A2 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU2_2 A2 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU2_3 A2 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMC2 D2 CASCODE A2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4
XMS2 COM CODEB2 D2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD2 VSS CODE2 D2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI2P CODEB2 CODE2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI2N CODEB2 CODE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BIT 3
XMU3_0 A3 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU3_1 A3 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU3_2 A3 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU3_3 A3 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU3_4 A3 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU3_5 A3 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU3_6 A3 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU3_7 A3 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMC3 D3 CASCODE A3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
XMS3 COM CODEB3 D3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD3 VSS CODE3 D3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI3P CODEB3 CODE3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI3N CODEB3 CODE3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BIT 4
XMU4_0 A4 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU4_1 A4 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU4_2 A4 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU4_3 A4 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU4_4 A4 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU4_5 A4 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU4_6 A4 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU4_7 A4 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU4_8 A4 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU4_9 A4 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU4_10 A4 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU4_11 A4 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU4_12 A4 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU4_13 A4 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU4_14 A4 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMU4_15 A4 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMC4 D4 CASCODE A4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XMS4 COM CODEB4 D4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD4 VSS CODE4 D4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI4P CODEB4 CODE4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI4N CODEB4 CODE4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT STEERING
* Both switches carry the full current in saturation, so COM sits near one VSG in either phase.
* L=1 keeps COM within 50 mV between the phases and the charge per phase within 0.6 %.
XMPH CHG PH COM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPHB VSS PHB COM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* GATE LOOP
* XMERR takes the part of IREF that the reference does not carry, a copy 4 times larger pulls GATE
* down and XMDIO pulls it up. In balance XMERR carries diode_units/(4 reference_units + diode_units)
* of IREF, 12 %, a ratio of devices only. The drain charge of the long reference, moving with GATE,
* looks like a missing current at IREF, so the loop rings at a copy gain of 6, and with 16 reference
* and 4 diode units (a loop gain of 16) the current overshot 0.8 to 1.8 % after enable. Keep
* 4 reference_units/diode_units near its 7.5.
XMDIO ADIO GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={diode_units} mult={diode_units}
XMDIOC GATE CASCODE ADIO VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={diode_units}
* 41 nA at tt by that ratio, with IREF at 351 nA and 0.94 V below VDD (DAC bench, code 16).
* The copy ratio carries straight into I(16)/IREF: at 0.42/1 the loop devices alone gave it a sigma
* of 4.3 %, so they are 0.84/2, the same W/L on four times the area (1.9 % in all, 32 seeds at tt).
XMERR IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMCOPY COPY IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=2 mult=2
XMCOPYC SENSE IREF COPY VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2
* The sense diode and the pull-down sit under equal lvt cascodes, so both have the same drain voltage
* and the gain holds over temperature. With a bare diode the loop share moved from 6.2 to 5.6 % at ss.
XMSENSE SENSEA SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMSENSEC SENSE SENSE SENSEA VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPULL PULL SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=2 mult=2
XMPULLC GATE SENSE PULL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2
* with EN low, an IREF that already flows cannot pull GATE off its precharge
XMSRST SENSE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
