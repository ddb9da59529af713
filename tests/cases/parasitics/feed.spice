* the RFIN feed to two CN plates, one CP plate and RD, with the wiring capacitance of RFIN
.subckt feed RFIN GN GP VSS
X0 RFIN__a GN__a cap_cmim l=10u w=10u
X1 GN__b RFIN__b cap_cmim l=10u w=10u
X2 RFIN__c GP cap_cmim l=10u w=10u
X3 VSS__t RFIN__d VSS rppd l=8u w=2u postsim=1
Rw0 RFIN RFIN__a 0.1
Rw1 RFIN__a RFIN__b 0.3
Rw2 RFIN RFIN__c 0.500001
Rw3 RFIN__c RFIN__d 0.2
Rw4 VSS VSS__t 2
Rw5 GN GN__a 0.01
Rw6 GN__a GN__b 0.01
Cw0 RFIN__a RFIN__b 5e-15
Cw1 RFIN__a VSS 1e-14
Cw2 VSS__t RFIN__b 2.5e-15
Cw3 RFIN GN__a 1e-15
Cw4 RFIN__c 0 5e-16
Cw5 GN__a GP 3e-15
Cw6 RFIN_b VSS 4e-15
Cw7 RFIN__d RFIN_b 2e-16
Rfloat0 RFIN_b 0 1e15
.ends feed
