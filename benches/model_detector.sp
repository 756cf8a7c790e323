* model_detector: static trip point of the replica's detector

* SUPPLY
VDD VDD 0 {vdd}
VSS VSS 0 0

* REPLICA
* The replica precharge is on and RWL is swept up, so the active replica cells pull RBL
* down slowly against it, through the detector's trip point.
VRWL RWL VSS 0
VRPRE RPRE_B VSS 0
XREPLICA RWL RPRE_B SAE DONE VDD VSS replica_sae
CSAE SAE VSS 100f
CDONE DONE VSS 13.2f

.save v(vdd) v(rwl) v(xreplica.rbl) v(xreplica.det)

.control
set num_threads=1
dc VRWL 0 1.6 1m
write model_detector.raw
.endc
