* int1: the first integrator, a level above the leaf cells (included by the decks, never listed
* as a cell). ota1 + int1_sw + int1_cap, wired as architecture section 1:
*   y1[n+1] = y1[n] + a1 (u[n] - v[n]),  a1 = Cs1/Ci1 = 1/4.
* Cs1P samples INP on its bottom plate (P1D) against VCM on its top plate (P1); in P2 its top
* plate goes to the summing node XP, its bottom plate to VREFP (DP, v = +1) or VREFN (DN), so
* Y1P moves by a1 (V(INP) - Vref). XP is ota1's inverting input (INN) and Ci1P closes XP to Y1P.
* Estimated wire loads (1 fF per 10 um of planned route, at least 2 fF) sit on the nets between
* the three leaf cells; they go once the integrator is drawn.
.include ota1.spice
.include int1_sw.spice
.include int1_cap.spice
.subckt int1 VDD VSS INP INN VREFP VREFN VCM Y1P Y1N VBN VBNC VBP VBPC
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB
XSW VDD VSS INP INN VREFP VREFN VCM CSPB CSNB CSPT CSNT XP XN
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB int1_sw
XCAP CSPT CSPB CSNT CSNB XP Y1P XN Y1N VSS int1_cap
XOTA VDD VSS XN XP Y1P Y1N VCM VBN VBNC VBP VBPC P1 P1B P2 P2B CTRL CTRL ota1
* switch to capacitor array: about 40 um each
CWBP CSPB VSS 4f
CWBN CSNB VSS 4f
CWTP CSPT VSS 4f
CWTN CSNT VSS 4f
* summing nodes, array to the OTA inputs: about 30 um, kept short on purpose
CWXP XP VSS 3f
CWXN XN VSS 3f
* OTA outputs to the array's Ci1 bottom plates: about 40 um
CWYP Y1P VSS 4f
CWYN Y1N VSS 4f
.ends int1
