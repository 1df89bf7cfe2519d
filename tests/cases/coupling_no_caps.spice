* extraction with devices and no wiring
.subckt small CK VB VSS
X1 VB VSS cap_cmim l=3.65u w=3.65u
.ends small
