* a wiring resistor without its value
.subckt pair VSS VA GN
X0 VA GN VSS__a VSS sg13_lv_nmos w=2u l=0.13u
Rw0 VSS VSS__a
.ends pair
