* extraction cut off inside a capacitor line
.subckt small CK VB VSS
C1 VB CK 2f
C2 VB VSS 1.0e-1x5
.ends small
