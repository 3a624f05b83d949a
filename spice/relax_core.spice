.subckt relax_core VCLK VLOW VSS EN CHG PH PHB OUT
* TIMING CAPACITOR
XC1 CHG VSS sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7

* DISCHARGE
* minimum length, so the switch stays well below Rd at ff, 110 C, where VCLK is 0.9 V
XMDIS DIS PH CHG VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRD DIS VLOW VSS sky130_fd_pr__res_high_po_0p35 l=8
* pulls CHG down to about one PMOS threshold while disabled, because no enable-bar exists without VDD
XMHOLD VSS EN CHG VCLK sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SCHMITT TRIGGER
* switching pair in two units each, matched to Mp1 and Mn1 of the pseudo-supply
XMP4A P CHG VCLK VCLK sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP4B P CHG VCLK VCLK sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN4A N CHG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN4B N CHG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* series devices give a strength ratio of 3 when the bypass is open
XMP41A PA CHG P VCLK sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP41B Y CHG PA VCLK sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN41A NA CHG N VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN41B Y CHG NA VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP5 Y V1 P VCLK sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN5 Y V1 N VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* FEEDBACK INVERTER
XMPI V1 Y VCLK VCLK sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNI V1 Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPJ V2 V1 VCLK VCLK sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNJ V2 V1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PHASE LATCH
* cross-coupled NOR gates, so PH and PHB are never high together and one steering switch always conducts
XMPA1 PHX V2 VCLK VCLK sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPA2 PH PHB PHX VCLK sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNA1 PH V2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNA2 PH PHB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPB1 PHBX V1 VCLK VCLK sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPB2 PHB PH PHBX VCLK sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNB1 PHB V1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNB2 PHB PH VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT
* high while charging
XMPO OUT PH VCLK VCLK sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNO OUT PH VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
