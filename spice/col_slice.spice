* One column of precharge, write driver and sense amplifier

.include precharge.spice
.include write_driver.spice
.include sense_amp.spice

.subckt col_slice BL BLB PRE_B WEN DW SAE Q VDD VSS
XPRE BL BLB PRE_B VDD precharge
XWD BL BLB WEN DW VDD VSS write_driver
XSA BL BLB PRE_B SAE Q VDD VSS sense_amp
.ends
