* int2: second integrator
.include ota2.spice
.include int2_sw.spice
.include int2_cap.spice
.subckt int2 VDD VSS Y1P Y1N VREFP VREFN VCM Y2P Y2N VBN VBNC VBP VBPC
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB
XSW VDD VSS Y1P Y1N VREFP VREFN VCM C2PB C2NB D2PB D2NB C2PT C2NT X2P X2N
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB int2_sw
XCAP C2PT C2PB D2PB C2NT C2NB D2NB X2P Y2P X2N Y2N int2_cap
XOTA VDD VSS X2N X2P Y2P Y2N VCM VBN VBNC VBP VBPC P1 P1B P2 P2B CTRL CTRL ota2
* Estimated wire loads
* switches to capacitor array, 25 um
CWBP C2PB VSS 3f
CWBN C2NB VSS 3f
CWDP D2PB VSS 3f
CWDN D2NB VSS 3f
CWTP C2PT VSS 3f
CWTN C2NT VSS 3f
* summing nodes, 20 um
CWXP X2P VSS 2f
CWXN X2N VSS 2f
* outputs to the array and comparator, 60 um
CWYP Y2P VSS 6f
CWYN Y2N VSS 6f
.ends int2
