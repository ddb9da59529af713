* two_stage, a two-stage amplifier written by hand as the schematic of the comparison tests

.subckt two_stage VDD VSS IN OUT BIAS
XR_0 N1 NR1 VSS rppd w=1u l=4u b=0
XR_1 NR1 NR2 VSS rppd w=1u l=4u b=0
XR_2 NR2 VDD VSS rppd w=1u l=4u b=0
XM1 N1 IN VSS VSS sg13_lv_nmos w=10u l=0.5u ng=5
XMP OUT N1 VDD VDD sg13_lv_pmos w=20u l=0.13u ng=10
XMN OUT BIAS VSS VSS sg13_lv_nmos w=6u l=0.5u ng=3
XCC N1 OUT cap_cmim w=5u l=5u
.ends two_stage
