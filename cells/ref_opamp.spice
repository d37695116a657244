* ref_opamp
.subckt ref_opamp INP INN OUT IBIAS PDH VDDA VSS
.ends ref_opamp
