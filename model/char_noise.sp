Ansa integrators' phase-network noise
.param vstart=1 tramp=1n
.include ../benches/host.spice
.include ../cells/bias.spice
.include ../cells/ota1.spice
.include ../cells/int1_sw.spice
.include ../cells/int1_cap.spice
.include ../cells/int2_sw.spice
.include ../cells/int2_cap.spice
.include ../cells/comparator.spice

XSUP VDD host_supply
XREF VREFP VREFN VCM host_refs
XHIB VDD IBIAS host_ibias
XBIAS VDD 0 IBIAS VBN VBNC VBP VBPC bias
XIN INP INN host_input uin=0
VH HI 0 {vdd}

* Static phases as in ota1_ac. ngspice has no periodic noise analysis, so these are estimates.
.subckt nz_copy VDD HI INP INN VREFN VCM VBN VBNC VBP VBPC XP XN OP ON CSPT CSPB CSNT CSNB CT
+ P1 P1B P1D P1DB P2 P2B P2D P2DB
* the noise input in series with ota1's inverting input
VNI XP GN dc 0 ac 1
XOTA VDD 0 XN GN OP ON VCM VBN VBNC VBP VBPC P1 P1B P2 P2B CT CT ota1
XSW1 VDD 0 INP INN VREFN VREFN VCM CSPB CSNB CSPT CSNT XP XN
+ P1 P1B P1D P1DB P2 P2B P2D P2DB P2D P2DB P2D P2DB int1_sw
XCAP1 CSPT CSPB CSNT CSNB XP OP XN ON 0 int1_cap
XSW2 VDD 0 OP ON VREFN VREFN VCM C2PB C2NB D2PB D2NB C2PT C2NT VCM VCM
+ P1 P1B P1D P1DB P2 P2B P2D P2DB P2D P2DB P2D P2DB int2_sw
XCAP2 C2PT C2PB D2PB C2NT C2NB D2NB VCM VCM VCM VCM int2_cap
LDP OP XP 1e9
LDN ON XN 1e9
BCT CTD 0 V = min(max(v(VBN) + (v(OP) + v(ON))/2 - v(VCM), 0.3), 1.2)
LCT CTD CT 1e9
.ends nz_copy

* integration (P2): the charge left on Ci1 at the end of the phase
XA VDD HI INP INN VREFN VCM VBN VBNC VBP VBPC XAP XAN OAP OAN TAP TAB TAN TANB CA
+ 0 HI 0 HI HI 0 HI 0 nz_copy
BCI nci 0 V = v(OAP) - v(XAP) - v(OAN) + v(XAN)

* sampling (P1): the charge on Cs1 when P1 opens
XB VDD HI INP INN VREFN VCM VBN VBNC VBP VBPC XBP XBN OBP OBN TBP TBB TBN TBNB CB
+ HI 0 HI 0 0 HI 0 HI nz_copy
BCS ncs 0 V = v(TBP) - v(TBB) - v(TBN) + v(TBNB)

* int2 in the same two phases: int1's outputs at VCM, the comparator as its load
.subckt nz2_copy VDD VREFN VCM VBN VBNC VBP VBPC XP XN OP ON CT C2PT C2PB D2PB C2NT C2NB D2NB
+ P1 P1B P1D P1DB P2 P2B P2D P2DB
VNI XP GN dc 0 ac 1
XOTA VDD 0 XN GN OP ON VCM VBN VBNC VBP VBPC P1 P1B P2 P2B CT CT ota2
XSW VDD 0 VCM VCM VREFN VREFN VCM C2PB C2NB D2PB D2NB C2PT C2NT XP XN
+ P1 P1B P1D P1DB P2 P2B P2D P2DB P2D P2DB P2D P2DB int2_sw
XCAP C2PT C2PB D2PB C2NT C2NB D2NB XP OP XN ON int2_cap
XCMP VDD 0 OP ON P1 Q QB DOUT comparator
CDOUT DOUT 0 50f
CWQ Q 0 3f
CWQB QB 0 3f
LDP OP XP 1e9
LDN ON XN 1e9
BCT CTD 0 V = min(max(v(VBN) + (v(OP) + v(ON))/2 - v(VCM), 0.3), 1.2)
LCT CTD CT 1e9
.ends nz2_copy

* integration (P2): the charge left on Ci2
XC VDD VREFN VCM VBN VBNC VBP VBPC XCP XCN OCP OCN CC TCP TCB TCD TCNT TCNB TCND
+ 0 HI 0 HI HI 0 HI 0 nz2_copy
BCI2 nci2 0 V = v(OCP) - v(XCP) - v(OCN) + v(XCN)

* sampling (P1): the charge on Cs2 and on Cd2 when P1 opens
XD VDD VREFN VCM VBN VBNC VBP VBPC XDP XDN ODP ODN CD TDP TDB TDD TDNT TDNB TDND
+ HI 0 HI 0 0 HI 0 HI nz2_copy
BCS2 ncs2 0 V = v(TDP) - v(TDB) - v(TDNT) + v(TDNB)
BCD2 ncd2 0 V = v(TDP) - v(TDD) - v(TDNT) + v(TDND)

.nodeset v(CA)=0.7 v(CB)=0.7 v(OAP)={vcm} v(OAN)={vcm} v(OBP)={vcm} v(OBN)={vcm}
.nodeset v(CC)=0.7 v(CD)=0.7 v(OCP)={vcm} v(OCN)={vcm} v(ODP)={vcm} v(ODN)={vcm}

.control
set num_threads=1
op
echo "op: int1 outputs $&v(OAP) $&v(OAN) V, CTRL $&v(CA) V"

* ota1's input-referred density over the band, for the 1/f fit
noise v(nci) v.xa.vni dec 10 20 1k
setplot noise1
let f = frequency
let sin = inoise_spectrum^2
wrdata ota1_noise.dat sin
setplot noise2
echo "band_in_rms = $&inoise_total"

* sampled white part: 1 kHz up, above the 1/f corner
noise v(nci) v.xa.vni dec 10 1k 10g
setplot noise4
echo "p2_ci_rms = $&onoise_total"
noise v(ncs) v.xa.vni dec 10 1k 10g
setplot noise6
echo "p1_cs_rms = $&onoise_total"

* int2's sampled noise, the same way
noise v(nci2) v.xc.vni dec 10 1k 10g
setplot noise8
echo "p2_ci2_rms = $&onoise_total"
noise v(ncs2) v.xd.vni dec 10 1k 10g
setplot noise10
echo "p1_cs2_rms = $&onoise_total"
noise v(ncd2) v.xd.vni dec 10 1k 10g
setplot noise12
echo "p1_cd2_rms = $&onoise_total"
.endc
.end
