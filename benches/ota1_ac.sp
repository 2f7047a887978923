ota1_ac: ota1 loop gains
.param vstart=1 tramp=1n
.include host.spice
.include ../cells/bias.spice
.include ../cells/ota1.spice
.include ../cells/int1_sw.spice
.include ../cells/int1_cap.spice
.include ../cells/int2_sw.spice
.include ../cells/int2_cap.spice

XSUP VDD host_supply
XREF VREFP VREFN VCM host_refs
XHIB VDD IBIAS host_ibias
XBIAS VDD 0 IBIAS VBN VBNC VBP VBPC bias
XIN INP INN host_input uin=0

* static phases
VH HI 0 {vdd}
.subckt ac_copy VDD HI INP INN VREFN VCM VBN VBNC VBP VBPC GP GN XP XN OP ON CG CF
+ P1 P1B P1D P1DB P2 P2B P2D P2DB
XOTA VDD 0 GP GN OP ON VCM VBN VBNC VBP VBPC P1 P1B P2 P2B CG CF ota1
* Tie VREFP's pin to VREFN with DP and DN up: a static deck holds no bootstrap charge.
XSW1 VDD 0 INP INN VREFN VREFN VCM CSPB CSNB CSPT CSNT XP XN
+ P1 P1B P1D P1DB P2 P2B P2D P2DB P2D P2DB P2D P2DB int1_sw
XCAP1 CSPT CSPB CSNT CSNB XP OP XN ON 0 int1_cap
* int2 load, summing nodes and outputs at VCM
XSW2 VDD 0 OP ON VREFN VREFN VCM C2PB C2NB D2PB D2NB C2PT C2NT VCM VCM
+ P1 P1B P1D P1DB P2 P2B P2D P2DB P2D P2DB P2D P2DB int2_sw
XCAP2 C2PT C2PB D2PB C2NT C2NB D2NB VCM VCM VCM VCM int2_cap
* wire loads as in int1 and ansa_mod
CWXP XP 0 3f
CWXN XN 0 3f
CWYP OP 0 14f
CWYN ON 0 14f
.ends ac_copy

* ---- A: differential loop, p2 ----
VMA VDD VDDA 0
XA VDDA HI INP INN VREFN VCM VBN VBNC VBP VBPC GAP GAN SAP SAN OAP OAN CA CA
+ 0 HI 0 HI HI 0 HI 0 ac_copy
LBAP SAN GAP 1e9
LBAN SAP GAN 1e9
CIAP IAP GAP 1u
CIAN IAN GAN 1u
VIAP IAP 0 dc 0 ac 0.5
VIAN IAN 0 dc 0 ac 0.5 180
LDAP OAN SAN 1e9
LDAN OAP SAP 1e9
* CTRL's DC from the CMFB's settled value, clamped against a false operating point (design note 6)
BCA CDA 0 V = min(max(v(VBN) + (v(OAP) + v(OAN))/2 - v(VCM), 0.3), 1.2)
LCA CDA CA 1e9

* ---- B: differential loop, p1 ----
XB VDD HI INP INN VREFN VCM VBN VBNC VBP VBPC GBP GBN SBP SBN OBP OBN CB CB
+ HI 0 HI 0 0 HI 0 HI ac_copy
LBBP SBN GBP 1e9
LBBN SBP GBN 1e9
CIBP IBP GBP 1u
CIBN IBN GBN 1u
VIBP IBP 0 dc 0 ac 0.5
VIBN IBN 0 dc 0 ac 0.5 180
LDBP OBN SBN 1e9
LDBN OBP SBP 1e9
BCB CDB 0 V = min(max(v(VBN) + (v(OBP) + v(OBN))/2 - v(VCM), 0.3), 1.2)
LCB CDB CB 1e9

* ---- C: CM loop, p2 ----
XC VDD HI INP INN VREFN VCM VBN VBNC VBP VBPC GCP GCN GCN GCP OCP OCN KGC KSC
+ 0 HI 0 HI HI 0 HI 0 ac_copy
LDCP OCN GCP 1e9
LDCN OCP GCN 1e9
LKC KSC KGC 1e9
CKC IKC KGC 1u
VIKC IKC 0 dc 0 ac 1
BCC CDC 0 V = min(max(v(VBN) + (v(OCP) + v(OCN))/2 - v(VCM), 0.3), 1.2)
LCC CDC KSC 1e9
* sink gate load, replica of the ten sink units
XRCC RSC VBNC VDD 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRC RSC KSC 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---- D: CM loop, p1 ----
XD VDD HI INP INN VREFN VCM VBN VBNC VBP VBPC GDP GDN GDN GDP ODP ODN KGD KSD
+ HI 0 HI 0 0 HI 0 HI ac_copy
LDDP ODN GDP 1e9
LDDN ODP GDN 1e9
LKD KSD KGD 1e9
CKD IKD KGD 1u
VIKD IKD 0 dc 0 ac 1
BCD CDD 0 V = min(max(v(VBN) + (v(ODP) + v(ODN))/2 - v(VCM), 0.3), 1.2)
LCD CDD KSD 1e9
XRDC RSD VBNC VDD 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRD RSD KSD 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* int2's y1 switch gates at their on-state DC in B and D (design note 23)
BGB1 GB1 0 V = v(OBP) + 0.75*v(HI)
BGB2 GB2 0 V = v(OBN) + 0.75*v(HI)
LGB1 GB1 xb.xsw2.xbyp_g 1e9
LGB2 GB2 xb.xsw2.xbyn_g 1e9
BGD1 GD1 0 V = v(ODP) + 0.75*v(HI)
BGD2 GD2 0 V = v(ODN) + 0.75*v(HI)
LGD1 GD1 xd.xsw2.xbyp_g 1e9
LGD2 GD2 xd.xsw2.xbyn_g 1e9

.nodeset v(CA)=0.7 v(CB)=0.7 v(KSC)=0.7 v(KGC)=0.7 v(KSD)=0.7 v(KGD)=0.7
.nodeset v(OAP)={vcm} v(OAN)={vcm} v(OBP)={vcm} v(OBN)={vcm} v(OCP)={vcm} v(OCN)={vcm} v(ODP)={vcm} v(ODN)={vcm}

.control
set num_threads=1
save i(VMA) v(OAP) v(OAN) v(GAP) v(GAN) v(SAP) v(SAN) v(OBP) v(OBN) v(GBP) v(GBN) v(SBP) v(SBN) v(KSC) v(KGC) v(KSD) v(KGD) v(OCP) v(OCN) v(ODP) v(ODN) v(VCM) v(CA)
op
let ota1_idd_ua = i(VMA)*1e6
echo "ota1_idd_ua = $&ota1_idd_ua"
let vocm_a = (v(OAP) + v(OAN))/2 - v(VCM)
let vocm_c = (v(OCP) + v(OCN))/2 - v(VCM)
echo "op: output CM - VCM: A $&vocm_a C $&vocm_c; CTRL $&v(CA) V"
* offset from p1, a unity-gain DC loop
let offset_mv = (v(OBP) - v(OBN))*1000
echo "offset_mv = $&offset_mv"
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
wrdata ota1_loop.dat mg_a ph_a mg_b ph_b
.endc
.end
