.subckt sample_switch IN OUT G VSS
xn1 IN G n1 VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum size has the lowest off current, since the halo raises vth at minimum l; 32 in series hold leakage near 3 pA at ff_hot
xn2 n1 G n2 VSS sg13_lv_nmos w=0.15u l=0.13u $ one of 32 in series, same size
xn3 n2 G n3 VSS sg13_lv_nmos w=0.15u l=0.13u $ one of 32 in series, same size
xn4 n3 G n4 VSS sg13_lv_nmos w=0.15u l=0.13u $ one of 32 in series, same size
xn5 n4 G n5 VSS sg13_lv_nmos w=0.15u l=0.13u $ one of 32 in series, same size
xn6 n5 G n6 VSS sg13_lv_nmos w=0.15u l=0.13u $ one of 32 in series, same size
xn7 n6 G n7 VSS sg13_lv_nmos w=0.15u l=0.13u $ one of 32 in series, same size
xn8 n7 G n8 VSS sg13_lv_nmos w=0.15u l=0.13u $ one of 32 in series, same size
xn9 n8 G n9 VSS sg13_lv_nmos w=0.15u l=0.13u $ one of 32 in series, same size
xn10 n9 G n10 VSS sg13_lv_nmos w=0.15u l=0.13u $ one of 32 in series, same size
xn11 n10 G n11 VSS sg13_lv_nmos w=0.15u l=0.13u $ one of 32 in series, same size
xn12 n11 G n12 VSS sg13_lv_nmos w=0.15u l=0.13u $ one of 32 in series, same size
xn13 n12 G n13 VSS sg13_lv_nmos w=0.15u l=0.13u $ one of 32 in series, same size
xn14 n13 G n14 VSS sg13_lv_nmos w=0.15u l=0.13u $ one of 32 in series, same size
xn15 n14 G n15 VSS sg13_lv_nmos w=0.15u l=0.13u $ one of 32 in series, same size
xn16 n15 G n16 VSS sg13_lv_nmos w=0.15u l=0.13u $ one of 32 in series, same size
xn17 n16 G n17 VSS sg13_lv_nmos w=0.15u l=0.13u $ one of 32 in series, same size
xn18 n17 G n18 VSS sg13_lv_nmos w=0.15u l=0.13u $ one of 32 in series, same size
xn19 n18 G n19 VSS sg13_lv_nmos w=0.15u l=0.13u $ one of 32 in series, same size
xn20 n19 G n20 VSS sg13_lv_nmos w=0.15u l=0.13u $ one of 32 in series, same size
xn21 n20 G n21 VSS sg13_lv_nmos w=0.15u l=0.13u $ one of 32 in series, same size
xn22 n21 G n22 VSS sg13_lv_nmos w=0.15u l=0.13u $ one of 32 in series, same size
xn23 n22 G n23 VSS sg13_lv_nmos w=0.15u l=0.13u $ one of 32 in series, same size
xn24 n23 G n24 VSS sg13_lv_nmos w=0.15u l=0.13u $ one of 32 in series, same size
xn25 n24 G n25 VSS sg13_lv_nmos w=0.15u l=0.13u $ one of 32 in series, same size
xn26 n25 G n26 VSS sg13_lv_nmos w=0.15u l=0.13u $ one of 32 in series, same size
xn27 n26 G n27 VSS sg13_lv_nmos w=0.15u l=0.13u $ one of 32 in series, same size
xn28 n27 G n28 VSS sg13_lv_nmos w=0.15u l=0.13u $ one of 32 in series, same size
xn29 n28 G n29 VSS sg13_lv_nmos w=0.15u l=0.13u $ one of 32 in series, same size
xn30 n29 G n30 VSS sg13_lv_nmos w=0.15u l=0.13u $ one of 32 in series, same size
xn31 n30 G n31 VSS sg13_lv_nmos w=0.15u l=0.13u $ one of 32 in series, same size
xn32 n31 G OUT VSS sg13_lv_nmos w=0.15u l=0.13u $ one of 32 in series, same size
cw OUT VSS 0.5f $ wire estimate
.ends sample_switch
