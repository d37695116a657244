* ref_divider
.subckt ref_divider TOP HALF QUARTER EIGHTH VSS
* eight matched segments of 4 squares, 2.0 um wide, about 2.1 kohm each
xr1 TOP n7 VSS rppd w=2u l=8u
xr2 n7 n6 VSS rppd w=2u l=8u
xr3 n6 n5 VSS rppd w=2u l=8u
xr4 n5 HALF VSS rppd w=2u l=8u
xr5 HALF n3 VSS rppd w=2u l=8u
xr6 n3 QUARTER VSS rppd w=2u l=8u
xr7 QUARTER EIGHTH VSS rppd w=2u l=8u
xr8 EIGHTH VSS VSS rppd w=2u l=8u
.ends ref_divider
