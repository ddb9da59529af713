* the second finger's source reaches the port through no wiring resistor
.subckt pair VSS VA GN
X0 VA GN VSS__a VSS sg13_lv_nmos w=2u l=0.13u
X1 VA GN VSS__b VSS sg13_lv_nmos w=2u l=0.13u
Rw0 VSS VSS__a 1
.ends pair
