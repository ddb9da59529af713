* two_stage, written by hand in the form the olotiler netlister gives its placement records

.subckt row_n D1 G1 D2 G2 S B
XM1 D1 G1 S B sg13_lv_nmos w=10u l=0.5u ng=5
XMN D2 G2 S B sg13_lv_nmos w=6u l=0.5u ng=3
XMDL S S S B sg13_lv_nmos w=2u l=0.5u ng=1
XMDR S S S B sg13_lv_nmos w=2u l=0.5u ng=1
.ends row_n

.subckt load_string PLUS MINUS B
XR_2 PLUS m1 B rppd w=1u l=4u b=0
XR_1 m1 m2 B rppd w=1u l=4u b=0
XR_0 m2 MINUS B rppd w=1u l=4u b=0
XR_DL B B B rppd w=1u l=4u b=0
.ends load_string

.subckt core VDD VSS IN OUT BIAS X
XX0 X IN OUT BIAS VSS VSS row_n
XX1 VDD X VSS load_string
XMP OUT X VDD VDD sg13_lv_pmos w=20u l=0.13u ng=10
.ends core

.subckt two_stage VDD VSS IN OUT BIAS
XX0 VDD VSS IN OUT BIAS N1 core
XCC N1 OUT cap_cmim w=5u l=5u
.ends two_stage
