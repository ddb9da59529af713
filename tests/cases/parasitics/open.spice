* the third M1 finger's source reaches RFIN through no wiring resistor
.subckt stage RFIN RFOUT G1 VDD VSS
X0 D1__a G1 RFIN__s1 VSS sg13_lv_nmos w=2.25u l=0.13u
X1 RFIN__s2 G1 D1__a VSS sg13_lv_nmos w=2.25u l=0.13u
X2 D1__a G1 RFIN__s3 VSS sg13_lv_nmos w=2.25u l=0.13u
Rw0 RFIN RFIN__s1 0.3
Rw1 RFIN__s1 RFIN__s2 0.6
Rw2 RFIN__s3 RFIN__s4 0.9
Cw0 RFIN__s3 RFIN 1e-15
.ends stage
