Bitcell read static noise margin (butterfly, WL = BL = BLB = VDD)

* SUPPLY AND READ BIAS
VDD vdd 0 {vdd}
VSS vss 0 0

* OPEN-LOOP HALVES
* Each half is driven from one swept source, with its access device on a bitline held at VDD.
VIN in 0 0
XLEFT in left vdd vdd vdd vss bitcell_half
XRIGHT in right vdd vdd vdd vss bitcell_half

* WHOLE CELL
* Instantiated so that its file, which holds bitcell_half, is part of the run.
XCELL vdd vdd vdd vdd vss bitcell

.dc VIN 0 {vdd} 0.002
.save v(in) v(left) v(right)

.control
set num_threads=1
set filetype=binary
run
write snm.raw
.endc

.end
