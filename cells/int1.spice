* int1: first integrator
.include ota1.spice
.include int1_sw.spice
.include int1_cap.spice
.subckt int1 VDD VSS INP INN VREFP VREFN VCM Y1P Y1N VBN VBNC VBP VBPC
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB
XSW VDD VSS INP INN VREFP VREFN VCM CSPB CSNB CSPT CSNT XP XN
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB int1_sw
XCAP CSPT CSPB CSNT CSNB XP Y1P XN Y1N VSS int1_cap
XOTA VDD VSS XN XP Y1P Y1N VCM VBN VBNC VBP VBPC P1 P1B P2 P2B CTRL CTRL ota1
* Estimated wire loads, until int1 is drawn
* switches to capacitor array, 40 um
CWBP CSPB VSS 4f
CWBN CSNB VSS 4f
CWTP CSPT VSS 4f
CWTN CSNT VSS 4f
* summing nodes, 30 um, kept short
CWXP XP VSS 3f
CWXN XN VSS 3f
* OTA outputs to Ci1, 40 um
CWYP Y1P VSS 4f
CWYN Y1N VSS 4f
.ends int1
