* two fingers along one strap, a dummy at its end
.subckt row VDD VA GP
X0 VA__a GP__a VDD__s1 VDD__b sg13_lv_pmos w=2u l=0.13u
X1 VDD__s2 GP__b VA__b VDD__b sg13_lv_pmos w=2u l=0.13u
X2 VDD__s2 VDD__g VDD__s2 VDD__b sg13_lv_pmos w=2u l=0.13u
Rw0 VDD VDD__s1 0.2
Rw1 VDD__s1 VDD__s2 0.4
Rw2 VDD__b VDD 3k
Cw0 VDD__s1 VA__a 1.5e-16
.ends row
