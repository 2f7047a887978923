* int2 with its loops brought out
* cells/int2.spice joins X2N to INP, X2P to INN and CTRLG to CTRLF; here they are ports.
.include ../cells/ota2.spice
.include ../cells/int2_sw.spice
.include ../cells/int2_cap.spice

.subckt int2_open VDD Y1P Y1N VREFP VREFN VCM Y2P Y2N X2P X2N INP INN CTRLG CTRLF
+ VBN VBNC VBP VBPC P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB
XSW VDD 0 Y1P Y1N VREFP VREFN VCM C2PB C2NB D2PB D2NB C2PT C2NT X2P X2N
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB int2_sw
XCAP C2PT C2PB D2PB C2NT C2NB D2NB X2P Y2P X2N Y2N int2_cap
XOTA VDD 0 INP INN Y2P Y2N VCM VBN VBNC VBP VBPC P1 P1B P2 P2B CTRLG CTRLF ota2
CWBP C2PB 0 3f
CWBN C2NB 0 3f
CWDP D2PB 0 3f
CWDN D2NB 0 3f
CWTP C2PT 0 3f
CWTN C2NT 0 3f
CWXP X2P 0 2f
CWXN X2N 0 2f
CWYP Y2P 0 6f
CWYN Y2N 0 6f
.ends int2_open
