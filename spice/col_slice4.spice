* Four column slices at the 3.5 um column pitch

.include col_slice.spice

.subckt col_slice4 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 PRE_B WEN DW0 DW1 DW2 DW3 SAE Q0 Q1 Q2 Q3 VDD VSS
XS0 BL0 BLB0 PRE_B WEN DW0 SAE Q0 VDD VSS col_slice
XS1 BL1 BLB1 PRE_B WEN DW1 SAE Q1 VDD VSS col_slice
XS2 BL2 BLB2 PRE_B WEN DW2 SAE Q2 VDD VSS col_slice
XS3 BL3 BLB3 PRE_B WEN DW3 SAE Q3 VDD VSS col_slice

.ends
