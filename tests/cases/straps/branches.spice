* two fingers on branches of their own
.subckt pair VSS VA GN
X0 VA GN VSS__a VSS sg13_lv_nmos w=2u l=0.13u
X1 VA GN VSS__b VSS sg13_lv_nmos w=2u l=0.13u
Rw0 VSS VSS__a 1
Rw1 VSS VSS__b 2
.ends pair
