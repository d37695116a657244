* ref_buffer
.subckt ref_buffer VREFIN IOPAMP IFOLLOW PD PDH VREF1 VREF2P VREF3P VREF4P VREF2N VREF3N VREF4N
+ VDD VDDA VSS
xamp VREFIN fb gate IOPAMP PDH VDDA VSS ref_opamp
xfollow gate fb VREF1 IFOLLOW PD PDH VDD VSS ref_follower
xdivp VREF1 VREF2P VREF3P VREF4P VSS ref_divider
xdivn VREF1 VREF2N VREF3N VREF4N VSS ref_divider
.ends ref_buffer

* held in power-down: gate by the op-amp's xmpdo, fb by the follower's xmpdfb
