.subckt bandtrim_clock VDD VSS EN CODE4 CODE3 CODE2 CODE1 CODE0 CLK_OUT
xbias VDD VSS EN ib idac bias_ref
xcore VDD VSS EN ib vclk vg chg ph phb out core
xdac VDD VSS EN idac CODE4 CODE3 CODE2 CODE1 CODE0 ph phb chg trim_dac
xshift VDD VSS vclk EN out CLK_OUT level_shifter

* WIRE LOADS
* between the blocks, estimated at 0.1 fF per um of minimum metal 1/2 route
cw_ib ib VSS 3f
cw_idac idac VSS 4f
cw_vclk vclk VSS 8f
cw_chg chg VSS 4f
cw_ph ph VSS 4f
cw_phb phb VSS 4f
cw_out out VSS 3f
cw_en EN VSS 15f
cw_code4 CODE4 VSS 5f
cw_code3 CODE3 VSS 5f
cw_code2 CODE2 VSS 5f
cw_code1 CODE1 VSS 5f
cw_code0 CODE0 VSS 5f
.ends
