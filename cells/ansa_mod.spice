* ansa_mod: the whole modulator, the top level (included by the decks, never listed as a cell).
* Ports: VDD VSS INP INN VREFP VREFN VCM IBIAS CLK DOUT.
*   INP, INN     differential input, u = (INP - INN)/(VREFP - VREFN), |u| < 0.8 for stability;
*                input common mode (INP + INN)/2 within VCM +/- 0.1 V: it sets ota1's summing
*                nodes at 2 VCM - (INP + INN)/2 (second review, case 2; rows dc_mean_input_cm and
*                int1_settling_input_cm)
*   VREFP, VREFN full-scale reference, VCM +/- 0.4 V (0.8 V differential), from the host
*   VCM          VDD/2 from the host
*   IBIAS        sinks 0.5 uA from the host (compliance: its diode voltage up to VDD - 0.35 V)
*   CLK          256 kHz, 50 % duty; DOUT is v, valid from 1 us after CLK rises to the next rise
* The comparator evaluates while P1 is high (y2 held since P2 fell); dacdrv turns its latched
* decision into the reference-switch drives for both integrators during P2D.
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
* Estimated wire loads between blocks (1 fF per 10 um of planned route, at least 2 fF).
* phases run along both integrators: about 250 um each
CWP1 P1 VSS 25f
CWP1B P1B VSS 25f
CWP1D P1D VSS 25f
CWP1DB P1DB VSS 25f
CWP2 P2 VSS 25f
CWP2B P2B VSS 25f
CWP2D P2D VSS 25f
CWP2DB P2DB VSS 25f
* reference drives to both integrators: about 250 um
CWDP DP VSS 25f
CWDPB DPB VSS 25f
CWDN DN VSS 25f
CWDNB DNB VSS 25f
* bias lines to both OTAs: about 150 um
CWVBN VBN VSS 15f
CWVBNC VBNC VSS 15f
CWVBP VBP VSS 15f
CWVBPC VBPC VSS 15f
* int1 to int2: about 100 um
CWY1P Y1P VSS 10f
CWY1N Y1N VSS 10f
* comparator to dacdrv: about 30 um
CWQ Q VSS 3f
CWQB QB VSS 3f
.ends ansa_mod
