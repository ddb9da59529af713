* the stage with its far source on the other branch
.subckt stage RFIN RFOUT G1 VDD VSS
X0 D1__a G1__a RFIN__s1 VSS sg13_lv_nmos ad=0.4275p pd=2.63u as=0.4275p ps=2.63u w=2.25u l=0.13u pre_layout=0
X1 RFIN__s2 G1__b D1__a VSS sg13_lv_nmos ad=0.4275p pd=2.63u as=0.4275p ps=2.63u w=2.25u l=0.13u pre_layout=0
X2 D1__b G1__c RFIN__s3 VSS sg13_lv_nmos ad=0.4275p pd=2.63u as=0.4275p ps=2.63u w=2.25u l=0.13u pre_layout=0
X3 RFOUT__d VDD D1__b VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 RFIN__s3 VSS__g RFIN__s3 VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2.25u l=0.13u pre_layout=0
X5 RFIN__r VSS__r VSS rppd l=8u w=2u postsim=1
Rw0 RFIN RFIN__s1 0.3
Rw1 RFIN__s1 RFIN__s2 0.3
Rw2 RFIN RFIN__s3 1.2
Rw3 RFIN__s3 RFIN__r 1.5
Rw4 G1 G1__a 4
Rw5 G1__a G1__b 4
Rw6 G1__b G1__c 4
Rw7 D1__a D1__b 1
Rw8 RFOUT RFOUT__d 2
Rw9 VSS VSS__r 1
Rw10 VSS VSS__g 1
Cw0 RFOUT__d VSS 2e-15
Cw1 RFOUT VDD 1.5e-15
Cw2 D1__b RFOUT__d 2.5e-15
Cw3 RFOUT RFOUT__d 7e-15
Cw4 RFOUT__d untied_substrate 4.0001e-15
Rsubstrate untied_substrate 0 1m
.ends stage
