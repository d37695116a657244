* ref_divider
.subckt ref_divider TOP HALF QUARTER EIGHTH VSS

* eight matched segments, 8 squares and 2.1 kohm each, 4.2 kohm at HALF
xr1 TOP n7 VSS rppd w=2u l=16u
xr2 n7 n6 VSS rppd w=2u l=16u
xr3 n6 n5 VSS rppd w=2u l=16u
xr4 n5 HALF VSS rppd w=2u l=16u
xr5 HALF n3 VSS rppd w=2u l=16u
xr6 n3 QUARTER VSS rppd w=2u l=16u
xr7 QUARTER EIGHTH VSS rppd w=2u l=16u
xr8 EIGHTH VSS VSS rppd w=2u l=16u
.ends ref_divider

* held in power-down: every node through the chain to VSS, with TOP clamped by ref_follower
