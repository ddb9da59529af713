* a capacitor without its value
.subckt load RFOUT SEL1 SEL2 VDD VSS
Rw0 RFOUT RFOUT__t1 3
Cw0 RFOUT__t1 VSS
.ends load
