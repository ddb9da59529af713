* four M1 fingers on a gate ladder with a side branch, an MC finger, a dummy and RD
.subckt stage RFIN RFOUT G1 VC VSS
X0 D1__a G1__a RFIN__s1 VSS sg13_lv_nmos w=1.8u l=0.13u
X1 RFIN__s1 G1__b D1__a VSS sg13_lv_nmos w=1.8u l=0.13u
X2 D1__b G1__c RFIN__s2 VSS sg13_lv_nmos w=1.8u l=0.13u
X3 RFIN__s2 G1__d D1__b VSS sg13_lv_nmos w=1.8u l=0.13u
X4 RFOUT__d VC__g D1__a VSS sg13_lv_nmos w=2u l=0.13u
X5 RFIN__s2 VSS__g RFIN__s2 VSS sg13_lv_nmos w=1.8u l=0.13u
X6 RFIN__r VSS__r VSS rppd l=8.5u w=2u postsim=1
Rw0 G1 G1__a 2
Rw1 G1__a G1__b 4
Rw2 G1__b G1__c 6
Rw3 G1 G1__d 5
Rw4 RFIN RFIN__s1 0.5
Rw5 RFIN__s1 RFIN__s2 1
Rw6 RFIN RFIN__r 3
Rw7 VC VC__g 20
Rw8 RFOUT RFOUT__d 2
Rw9 VSS VSS__r 1
Rw10 VSS VSS__g 1
Rw11 D1__a D1__b 1
Cw0 RFOUT__d VSS 1.5e-15
Cw1 RFOUT VC 2.5e-16
Cw2 D1__a RFOUT__d 7.5e-16
Cw3 RFOUT RFOUT__d 4e-15
Cw4 G1__c RFIN__s2 3e-16
.ends stage
