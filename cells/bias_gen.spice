* bias_gen
.subckt bias_gen PDH IOPAMP IFOLLOW BIASOK VDD VDDA VSS
.ends bias_gen
