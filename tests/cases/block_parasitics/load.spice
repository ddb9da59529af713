* the output taps of a load, and SEL2 listed with no piece
.subckt load RFOUT SEL1 SEL2 VDD VSS
X0 RFOUT__t1 VDD__t VDD rppd l=2.4u w=2u postsim=1
X1 RFOUT__t2 SEL1__g VSS__s VSS sg13_lv_nmos w=2u l=0.13u
Rw0 RFOUT RFOUT__t1 3
Rw1 RFOUT RFOUT__t2 4
Rw2 VDD VDD__t 1
Rw3 SEL1 SEL1__g 100
Rw4 VSS VSS__s 1
Cw0 RFOUT__t1 VSS 6e-15
Cw1 VDD RFOUT__t2 3.5e-15
Cw2 RFOUT__t2 SEL1__g 5e-16
.ends load
