* ref_follower
.subckt ref_follower GATE FB VREF1P VREF1N IBIAS PD VDD VSS
.ends ref_follower
