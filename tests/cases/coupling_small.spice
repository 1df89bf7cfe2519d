* small extraction with known couplings
.subckt small CK VB VMID VDD VSS
X1 xbias_smid VSS cap_cmim l=3.65u w=3.65u
X2 xbias_srep VSS cap_cmim l=3.65u w=3.65u
X3 xbias_o1 xbias_o2 VSS VSS sg13_lv_nmos w=0.5u l=0.5u
X4 xbias_o2 xbias_o1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u
X5 VMID xbias_ckb VDD VSS VSS core_inv
C1 VB CK 2f
C2 VB xbias_ckb 1.5e-15
C3 CK VB
+ 0.5f
C4 VMID xbias_ckb 3f
C5 xbias_smid xbias_ckb 4f
C6 xbias_srep xbias_ckb 2f
C7 xbias_smid VSS 5f
C8 xbias_srep VSS 5f
C9 xbias_smid xbias_o1 1f
C10 xbias_srep xbias_o2 1f
C11 xbias_smid xbias_srep 0.7f
C12 VB VSS 10f
C13 xbias_smid VDD 1f
C14 xbias_srep VDD 0.8f
Rfloat0 xbias_o1 0 1e15
.ends small
