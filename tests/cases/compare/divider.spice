* divider, two resistor strings written by hand as separate cells with an internal net of the same name

.subckt upper PLUS MINUS B
XRU_0 PLUS mid B rppd w=0.5u l=2u b=0
XRU_1 mid MINUS B rppd w=0.5u l=2u b=0
XRDL B B B rppd w=0.5u l=2u b=0
XRDR B B B rppd w=0.5u l=2u b=0
.ends upper

.subckt lower PLUS MINUS B
XRL_0 PLUS mid B rppd w=0.5u l=2u b=0
XRL_1 mid MINUS B rppd w=0.5u l=2u b=0
XRDL B B B rppd w=0.5u l=2u b=0
XRDR B B B rppd w=0.5u l=2u b=0
.ends lower
