* int2: the second integrator, a level above the leaf cells (included by the decks, never listed
* as a cell). ota2 + int2_sw + int2_cap, wired as architecture section 1:
*   y2[n+1] = y2[n] + a2 y1[n] - c2 v[n],  a2 = Cs2/Ci2 = 1/2,  c2 = Cd2/Ci2 = 1/4.
* Cs2P samples Y1P on its bottom plate (P1D), which goes to VCM in P2D; Cd2P rests at VCM (P1D)
* and goes to VREFP (DP) or VREFN (DN). Both top plates share C2PT: VCM in P1, the summing node
* X2P in P2. X2P is ota2's inverting input and Ci2P closes X2P to Y2P.
.include ota2.spice
.include int2_sw.spice
.include int2_cap.spice
.subckt int2 VDD VSS Y1P Y1N VREFP VREFN VCM Y2P Y2N VBN VBNC VBP VBPC
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB
XSW VDD VSS Y1P Y1N VREFP VREFN VCM C2PB C2NB D2PB D2NB C2PT C2NT X2P X2N
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB int2_sw
XCAP C2PT C2PB D2PB C2NT C2NB D2NB X2P Y2P X2N Y2N int2_cap
XOTA VDD VSS X2N X2P Y2P Y2N VCM VBN VBNC VBP VBPC P1 P1B P2 P2B CTRL CTRL ota2
* switch to capacitor array: about 25 um each
CWBP C2PB VSS 3f
CWBN C2NB VSS 3f
CWDP D2PB VSS 3f
CWDN D2NB VSS 3f
CWTP C2PT VSS 3f
CWTN C2NT VSS 3f
* summing nodes: about 20 um
CWXP X2P VSS 2f
CWXN X2N VSS 2f
* outputs to the array and on to the comparator: about 60 um
CWYP Y2P VSS 6f
CWYN Y2N VSS 6f
.ends int2
