* the stage as an extraction without resistance gives it
.subckt stage RFIN RFOUT G1 VC VSS
X0 D1 G1 RFIN VSS sg13_lv_nmos w=1.8u l=0.13u
X1 RFIN G1 D1 VSS sg13_lv_nmos w=1.8u l=0.13u
X2 RFOUT VC D1 VSS sg13_lv_nmos w=2u l=0.13u
Cw0 RFOUT VSS 1.5e-15
Cw1 G1 RFIN 3e-16
.ends stage
