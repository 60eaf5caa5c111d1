.subckt toy_pfd ref fb up vdd vss
Xp up fb vdd vdd sg13_lv_pmos w=1u l=0.13u
Xn up fb vss vss sg13_lv_nmos w=0.5u l=0.13u
