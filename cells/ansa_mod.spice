* ansa_mod: modulator top level
.include int1.spice
.include int2.spice
.include bias.spice
.include clockgen.spice
.include comparator.spice
.include dacdrv.spice
.subckt ansa_mod VDD VSS INP INN VREFP VREFN VCM IBIAS CLK DOUT
XBIAS VDD VSS IBIAS VBN VBNC VBP VBPC bias
XCLK VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB clockgen
XI1 VDD VSS INP INN VREFP VREFN VCM Y1P Y1N VBN VBNC VBP VBPC
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB int1
XI2 VDD VSS Y1P Y1N VREFP VREFN VCM Y2P Y2N VBN VBNC VBP VBPC
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB int2
XCMP VDD VSS Y2P Y2N P1 Q QB DOUT comparator
XDAC VDD VSS Q QB P2D DP DPB DN DNB dacdrv
* Estimated wire loads: 1 fF per 10 um of planned route, at least 2 fF
* phases along both integrators, 250 um
CWP1 P1 VSS 25f
CWP1B P1B VSS 25f
CWP1D P1D VSS 25f
CWP1DB P1DB VSS 25f
CWP2 P2 VSS 25f
CWP2B P2B VSS 25f
CWP2D P2D VSS 25f
CWP2DB P2DB VSS 25f
* reference drives, 250 um
CWDP DP VSS 25f
CWDPB DPB VSS 25f
CWDN DN VSS 25f
CWDNB DNB VSS 25f
* bias lines to both OTAs, 150 um
CWVBN VBN VSS 15f
CWVBNC VBNC VSS 15f
CWVBP VBP VSS 15f
CWVBPC VBPC VSS 15f
* int1 to int2, 100 um
CWY1P Y1P VSS 10f
CWY1N Y1N VSS 10f
* comparator to dacdrv, 30 um
CWQ Q VSS 3f
CWQB QB VSS 3f
.ends ansa_mod
