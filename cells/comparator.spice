* comparator
.subckt comparator INP INN CLK OUTP OUTN VDD VSS
.ends comparator
