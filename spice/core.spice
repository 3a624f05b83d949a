.include pseudo_supply.spice
.include relax_core.spice

.subckt core VDD VSS EN IB VCLK VG CHG PH PHB OUT
xsupply VDD VSS EN IB VCLK vbn VG pseudo_supply
xrelax VCLK VSS EN IB vbn CHG PH PHB OUT relax_core
.ends
