.subckt relax_core VCLK VSS EN IB VBN CHG PH PHB OUT
* TIMING CAPACITOR
* one square plate, 151 fF at tt
XC1 CHG VSS sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7

* DISCHARGE
* C1 falls through Rd into a diode of eight trigger NMOS units, so its current at the low trip point
* is a fixed multiple of the trigger's reference at every process skew. Four units left the diode's
* resting level just below V_L, and the slow tail turned every millivolt of V_L into period.
XRD CHG D VSS sky130_fd_pr__res_high_po_0p35 l=6
XMDIO D D S VSS sky130_fd_pr__nfet_01v8_lvt w=6.72 l=1 ad=1.95 as=1.95 pd=14.02 ps=14.02
* switch at the foot, so PH drives it with the whole of VCLK at fs
XMDIS S PH VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pulls CHG down to about one PMOS threshold while disabled, because no enable-bar exists without VDD
XMHOLD VSS EN CHG VCLK sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SCHMITT TRIGGER
* Charging: Mp4 against 4 IB from Mpd, so V_H = VCLK - VSG(Mp4) at twice the replica's density.
* Discharging: Mn4 against 6 IB from Mpu, so V_L = VGS(Mn4) at three times the replica's density.
* The ratios take n UT ln 6 off IB Rb. The stronger pull-up shortens the low decision, which set
* most of the code-independent part of the period at ss.
XMP4A P4 CHG VCLK VCLK sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP4B P4 CHG VCLK VCLK sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSP Y V1 P4 VCLK sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN4A N4 CHG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN4B N4 CHG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSN Y V1 N4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* mirrors of Mn1 and Mp1, one replica current each
XMPDA PD VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPDB PD VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPDC PD VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPDD PD VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSPD Y V2 PD VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPUA PU IB VCLK VCLK sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPUB PU IB VCLK VCLK sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPUC PU IB VCLK VCLK sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPUD PU IB VCLK VCLK sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* two more outside the matched row; a mirror error here moves V_L only by its logarithm
XMPUE PU IB VCLK VCLK sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPUF PU IB VCLK VCLK sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSPU Y V2 PU VCLK sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* STATE
XMPI V1 Y VCLK VCLK sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNI V1 Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPJ V2 V1 VCLK VCLK sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNJ V2 V1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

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
