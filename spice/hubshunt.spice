*------------------------------------------------------------------------------
* hubshunt.spice   1.8 V rail clamp, top cell
*------------------------------------------------------------------------------
.include bias.spice
.include detector.spice
.include delay.spice
.include driver.spice
.include array.spice

.subckt hubshunt VDD VSS
xbias     VDD VSS nbias pbias   hubshunt_bias
xdetector VDD VSS nbias oncopy clk trig hubshunt_detector
xdelay    VDD VSS clk trig nbias pbias onb on oncopy hubshunt_delay
xdriver   VDD VSS onb gate      hubshunt_driver
xarray    VDD gate VSS          hubshunt_array
.ends hubshunt
