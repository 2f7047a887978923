* Both integrators with clocks, bias and DAC drive
.include ../cells/int1.spice
.include ../cells/int2.spice
.include ../cells/bias.spice
.include ../cells/clockgen.spice
.include ../cells/dacdrv.spice

.subckt int_pair VDD INP INN VREFP VREFN VCM IBIAS CLK Q QB Y1P Y1N Y2P Y2N
XBIAS VDD 0 IBIAS VBN VBNC VBP VBPC bias
XCLK VDD 0 CLK P1 P1B P1D P1DB P2 P2B P2D P2DB clockgen
* v from the bench on Q and QB, no comparator
XDAC VDD 0 Q QB P2D DP DPB DN DNB dacdrv
XI1 VDD 0 INP INN VREFP VREFN VCM Y1P Y1N VBN VBNC VBP VBPC
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB int1
XI2 VDD 0 Y1P Y1N VREFP VREFN VCM Y2P Y2N VBN VBNC VBP VBPC
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB int2

* wire loads as in ansa_mod
CWP1 P1 0 25f
CWP1B P1B 0 25f
CWP1D P1D 0 25f
CWP1DB P1DB 0 25f
CWP2 P2 0 25f
CWP2B P2B 0 25f
CWP2D P2D 0 25f
CWP2DB P2DB 0 25f
CWDP DP 0 25f
CWDPB DPB 0 25f
CWDN DN 0 25f
CWDNB DNB 0 25f
.ends int_pair
