* cdac_driver
.subckt cdac_driver SW9 SW8 SW7 SW6 SW5 SW4 SW3 SW2 SW1 B9 B8 B7 B6 B5 B4 B3 B2 B1 VREF1 VREF2 VREF3 VREF4 VDD VDDA VSS
.ends cdac_driver
