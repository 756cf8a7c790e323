yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# KIT CELLS AND RTL
read_liberty -lib $liberty
read_slang -D SYNTHESIS rtl/sram_ctrl.sv

# SYNTHESIS
synth -top sram_ctrl -flatten
dfflibmap -liberty $liberty -dont_use *lpflow* -dont_use *probe*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge

# CONSTANTS AND PORT ALIASES
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge
check -assert

file mkdir build/ctrl
write_verilog -noattr -noexpr build/ctrl/sram_ctrl_syn.v
