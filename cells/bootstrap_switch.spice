* bootstrap_switch
.subckt bootstrap_switch VIN VOUT SAMPLE PD VDD VSS
.ends bootstrap_switch
