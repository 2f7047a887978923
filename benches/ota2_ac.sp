ota2_ac: ota2 loop gains
.param vstart=1 tramp=1n
.include host.spice
.include ../cells/bias.spice
.include int2_open.spice
.include ../cells/comparator.spice
* held y2, differential
.param vy2=0.1

XSUP VDD host_supply
XREF VREFP VREFN VCM host_refs
XHIB VDD IBIAS host_ibias
XBIAS VDD 0 IBIAS VBN VBNC VBP VBPC bias

* static phases
VH HI 0 {vdd}
.subckt ac_copy VDD VDDC VREFN VCM VBN VBNC VBP VBPC GP GN XP XN OP ON CG CF Q QB
+ P1 P1B P1D P1DB P2 P2B P2D P2DB
* int1's outputs at VCM. Tie VREFP's pin to VREFN with DP and DN up: no bootstrap charge here.
XI2 VDD VCM VCM VREFN VREFN VCM OP ON XP XN GP GN CG CF VBN VBNC VBP VBPC
+ P1 P1B P1D P1DB P2 P2B P2D P2DB P2D P2DB P2D P2DB int2_open
XCMP VDDC 0 OP ON P1 Q QB DOUT comparator
CDOUT DOUT 0 50f
CWQ Q 0 3f
CWQB QB 0 3f
.ends ac_copy

* Hold y2 off zero: at y2 = 0, or by plain Newton, the comparator sat metastable near 0.85 V.
* The comparator has its own supply pin, so VMA reads ota2 and int2_sw only.

* ---- A: differential loop, p2 ----
VMA VDD VDDA 0
XA VDDA VDD VREFN VCM VBN VBNC VBP VBPC GAP GAN SAP SAN OAP OAN CA CA QA QNA
+ 0 HI 0 HI HI 0 HI 0 ac_copy
LBAP SAN GAP 1e9
LBAN SAP GAN 1e9
CIAP IAP GAP 1u
CIAN IAN GAN 1u
VIAP IAP 0 dc 0 ac 0.5
VIAN IAN 0 dc 0 ac 0.5 180
LDAP OAN HAN 1e9
LDAN OAP HAP 1e9
VYAN HAN SAN {-vy2/2}
VYAP HAP SAP {vy2/2}
* CTRL's DC from the CMFB's settled value, clamped against a false operating point (design note 6)
BCA CDA 0 V = min(max(v(VBN) + (v(OAP) + v(OAN))/2 - v(VCM), 0.3), 1.2)
LCA CDA CA 1e9

* ---- B: differential loop, p1 ----
XB VDD VDD VREFN VCM VBN VBNC VBP VBPC GBP GBN SBP SBN OBP OBN CB CB QB QNB
+ HI 0 HI 0 0 HI 0 HI ac_copy
LBBP SBN GBP 1e9
LBBN SBP GBN 1e9
CIBP IBP GBP 1u
CIBN IBN GBN 1u
VIBP IBP 0 dc 0 ac 0.5
VIBN IBN 0 dc 0 ac 0.5 180
LDBP OBN HBN 1e9
LDBN OBP HBP 1e9
VYBN HBN SBN {-vy2/2}
VYBP HBP SBP {vy2/2}
BCB CDB 0 V = min(max(v(VBN) + (v(OBP) + v(OBN))/2 - v(VCM), 0.3), 1.2)
LCB CDB CB 1e9

* ---- C: CM loop, p2 ----
XC VDD VDD VREFN VCM VBN VBNC VBP VBPC GCP GCN GCN GCP OCP OCN KGC KSC QC QNC
+ 0 HI 0 HI HI 0 HI 0 ac_copy
LDCP OCN HCN 1e9
LDCN OCP HCP 1e9
VYCN HCN GCP {-vy2/2}
VYCP HCP GCN {vy2/2}
LKC KSC KGC 1e9
CKC IKC KGC 1u
VIKC IKC 0 dc 0 ac 1
BCC CDC 0 V = min(max(v(VBN) + (v(OCP) + v(OCN))/2 - v(VCM), 0.3), 1.2)
LCC CDC KSC 1e9
* sink gate load, replica of the two sink units
XRCC RSC VBNC VDD 0 sky130_fd_pr__nfet_01v8_lvt w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XRC RSC KSC 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- D: CM loop, p1 ----
XD VDD VDD VREFN VCM VBN VBNC VBP VBPC GDP GDN GDN GDP ODP ODN KGD KSD QD QND
+ HI 0 HI 0 0 HI 0 HI ac_copy
LDDP ODN HDN 1e9
LDDN ODP HDP 1e9
VYDN HDN GDP {-vy2/2}
VYDP HDP GDN {vy2/2}
LKD KSD KGD 1e9
CKD IKD KGD 1u
VIKD IKD 0 dc 0 ac 1
BCD CDD 0 V = min(max(v(VBN) + (v(ODP) + v(ODN))/2 - v(VCM), 0.3), 1.2)
LCD CDD KSD 1e9
XRDC RSD VBNC VDD 0 sky130_fd_pr__nfet_01v8_lvt w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XRD RSD KSD 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

.option noopiter
.nodeset v(CA)=0.7 v(CB)=0.7 v(KSC)=0.7 v(KGC)=0.7 v(KSD)=0.7 v(KGD)=0.7
.nodeset v(OAP)={vcm} v(OAN)={vcm} v(OBP)={vcm} v(OBN)={vcm} v(OCP)={vcm} v(OCN)={vcm} v(ODP)={vcm} v(ODN)={vcm}

.control
set num_threads=1
save i(VMA) v(OAP) v(OAN) v(GAP) v(GAN) v(SAP) v(SAN) v(OBP) v(OBN) v(GBP) v(GBN) v(SBP) v(SBN) v(KSC) v(KGC) v(KSD) v(KGD) v(OCP) v(OCN) v(ODP) v(ODN) v(VCM) v(CA) v(QB) v(QD)
op
let ota2_idd_ua = i(VMA)*1e6
echo "ota2_idd_ua = $&ota2_idd_ua"
let vocm_a = (v(OAP) + v(OAN))/2 - v(VCM)
let vocm_c = (v(OCP) + v(OCN))/2 - v(VCM)
let y2_b = v(OBP) - v(OBN)
echo "op: output CM - VCM: A $&vocm_a C $&vocm_c; CTRL $&v(CA) V; y2 in B $&y2_b V, comparator Q in B $&v(QB) D $&v(QD) V"
ac dec 20 1 1g
let rra = -(v(SAN) - v(SAP))/(v(GAP) - v(GAN))
let rrb = -(v(SBN) - v(SBP))/(v(GBP) - v(GBN))
let rrc = -v(KSC)/v(KGC)
let rrd = -v(KSD)/v(KGD)
let ga = db((v(OAP) - v(OAN))/(v(GAP) - v(GAN)))
let gb = db((v(OBP) - v(OBN))/(v(GBP) - v(GBN)))
let mg_a = db(rra)
let mg_b = db(rrb)
let mg_c = db(rrc)
let mg_d = db(rrd)
let ph_a = 180 + 180/pi*cph(rra)
let ph_b = 180 + 180/pi*cph(rrb)
let ph_c = 180 + 180/pi*cph(rrc)
let ph_d = 180 + 180/pi*cph(rrd)

* Set sentinels: a failed meas keeps its old value, and nothing fed by one is printed.
let a0a = -999
let a0b = -999
let pma = -999
let pmb = -999
let pmc = -999
let pmd = -999
let fua = -1
let fub = -1
let fuc = -1
let fud = -1
meas ac a0a find ga at=1
meas ac a0b find gb at=1
meas ac fua when mg_a=0 fall=1 from=1e3
meas ac fub when mg_b=0 fall=1 from=1e3
meas ac fuc when mg_c=0 fall=1 from=1e3
meas ac fud when mg_d=0 fall=1 from=1e3
meas ac pma find ph_a when mg_a=0 fall=1 from=1e3
meas ac pmb find ph_b when mg_b=0 fall=1 from=1e3
meas ac pmc find ph_c when mg_c=0 fall=1 from=1e3
meas ac pmd find ph_d when mg_d=0 fall=1 from=1e3
echo "unity-gain: p2 $&fua Hz PM $&pma; p1 $&fub Hz PM $&pmb; CM p2 $&fuc Hz PM $&pmc; CM p1 $&fud Hz PM $&pmd"

* figures, worse phase
if a0a > -900 and a0b > -900
  let dc_gain_db = a0a
  if a0b < a0a
    let dc_gain_db = a0b
  end
  echo "dc_gain_db = $&dc_gain_db"
end
if pma > -900 and pmb > -900 and fua > 0 and fub > 0
  let phase_margin_deg = pma
  if pmb < pma
    let phase_margin_deg = pmb
  end
  echo "phase_margin_deg = $&phase_margin_deg"
end
if pmc > -900 and pmd > -900 and fuc > 0 and fud > 0
  let cm_phase_margin_deg = pmc
  if pmd < pmc
    let cm_phase_margin_deg = pmd
  end
  echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
end

* datasheet plot
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ota2_loop.dat mg_a ph_a mg_b ph_b
.endc
.end
