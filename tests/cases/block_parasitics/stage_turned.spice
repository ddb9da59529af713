* the stage with its lines in the other order and every element turned
.subckt stage RFIN RFOUT G1 VC VSS
Cw4 RFIN__s2 G1__c 3e-16
Cw3 RFOUT__d RFOUT 4e-15
Cw2 RFOUT__d D1__a 7.5e-16
Cw1 VC RFOUT 2.5e-16
Cw0 VSS RFOUT__d 1.5e-15
Rw11 D1__b D1__a 1
Rw10 VSS__g VSS 1
Rw9 VSS__r VSS 1
Rw8 RFOUT__d RFOUT 2
Rw7 VC__g VC 20
Rw6 RFIN__r RFIN 3
Rw5 RFIN__s2 RFIN__s1 1
Rw4 RFIN__s1 RFIN 0.5
Rw3 G1__d G1 5
Rw2 G1__c G1__b 6
Rw1 G1__b G1__a 4
Rw0 G1__a G1 2
X6 VSS__r RFIN__r VSS rppd l=8.5u w=2u postsim=1
X5 RFIN__s2 VSS__g RFIN__s2 VSS sg13_lv_nmos w=1.8u l=0.13u
X4 D1__a VC__g RFOUT__d VSS sg13_lv_nmos w=2u l=0.13u
X3 D1__b G1__d RFIN__s2 VSS sg13_lv_nmos w=1.8u l=0.13u
X2 RFIN__s2 G1__c D1__b VSS sg13_lv_nmos w=1.8u l=0.13u
X1 D1__a G1__b RFIN__s1 VSS sg13_lv_nmos w=1.8u l=0.13u
X0 RFIN__s1 G1__a D1__a VSS sg13_lv_nmos w=1.8u l=0.13u
.ends stage
