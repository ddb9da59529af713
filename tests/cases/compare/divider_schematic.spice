* divider, the schematic of the two strings placed as separate cells

.subckt divider VDD TAP VSS B
XRU_0 VDD MU B rppd w=0.5u l=2u b=0
XRU_1 MU TAP B rppd w=0.5u l=2u b=0
XRL_0 TAP ML B rppd w=0.5u l=2u b=0
XRL_1 ML VSS B rppd w=0.5u l=2u b=0
.ends divider
