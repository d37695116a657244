* cdac_array
.subckt cdac_array TOPP TOPN BP9 BN9 VSS
X0 VSS VSS cap_cmim l=3.6u w=3.6u
X1 TOPN BN9 cap_cmim l=3.6u w=3.6u
X2 TOPP BP9 cap_cmim l=3.6u w=3.6u
.ends cdac_array
