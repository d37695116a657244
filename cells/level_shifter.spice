* level_shifter
.subckt level_shifter IN OUT OUTB VDD VDDA VSS
.ends level_shifter
