* extraction with a line that is not a device
.subckt small CK VB VSS
C1 VB CK 2f
VB CK 1.2
.ends small
