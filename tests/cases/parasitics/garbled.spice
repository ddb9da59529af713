* a wiring capacitor without its value
.subckt stage RFIN RFOUT G1 VDD VSS
Rw0 RFOUT RFOUT__d 2
Cw0 RFOUT__d VSS
.ends stage
