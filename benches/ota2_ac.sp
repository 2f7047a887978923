ota2_ac: ota2 loop gains with its switched-capacitor loads, both phases, and its CM loop
* Four copies of ota2, one operating point, one AC sweep:
*   A  differential loop, p2 (integrate): Cs2 and Cd2 on the summing node through their on
*      switches, Ci2 in feedback, beta = Ci2/(Ci2 + Cs2 + Cd2 + Cin) = 0.57
*   B  differential loop, p1 (hold): only Ci2 and the off p2 switches on the summing node
*      (beta ~ 1); the output drives only the comparator input (a few fF) and its route
*   C  CM loop, p2 network; D  CM loop, p1 network (CMFB caps in place, refresh caps in parallel
*      with the sense caps in p2, on VCM/VBN in p1)
* Differential loops are broken at the summing nodes: the OTA input is tied to its summing node
* through 1e9 H (DC closed) and driven through 1 uF (AC injected); the return ratio is
* RR = -(v(S+) - v(S-)) / (v(G+) - v(G-)). CM loops are broken the same way at the CMFB control
* node: RR = -v(CMFB side) / v(sink-gate side). The switched-capacitor nodes have no DC path in a
* static deck, so each summing node takes its DC from the output through 1e9 H (the integrator's
* charge state: out = in) and each CMFB control node takes the DC that the SC CMFB settles to,
* VBN + (output CM - VCM), through 1e9 H; both are open circuits above 100 Hz (their resonances
* with the loop's caps lie below 10 Hz), so crossings are searched from 1 kHz. Larger values
* (1e12 H, 1 F) left the AC solution noisy under ngspice's HSPICE compatibility mode.
* That DC source is clamped to 0.3..1.2 V: unclamped, Newton finds a false operating point with
* CTRL below ground (the off refresh switches then conduct and pull VBN negative).
* The P1/P2 pins are static, one phase state per copy. Bias from the real bias cell fed by the
* host's pfet mirror; supply from host_supply. Capacitors are kit MIM caps at 2 fF/um^2:
* Cs2 = 10 x 20 um (0.4 pF), Cd2 = 10 x 10 um (0.2 pF), Ci2 = 10 x 40 um (0.8 pF).
* On switches are kit lvt nfets with the gate at VDD (sizes estimated until int2_sw exists:
* 4/0.5); off switches are their off transistors. The comparator's input is stood in for by
* an lvt nfet gate of 2/0.5 (about 8 fF) plus 5 fF of estimated route (50 um).
.param vstart=1 tramp=1n
.include host.spice
.include ../cells/bias.spice
.include ../cells/ota2.spice

XSUP VDD host_supply
XREF VREFP VREFN VCM host_refs
XHIB VDD IBIAS host_ibias
XBIAS VDD 0 IBIAS VBN VBNC VBP VBPC bias

* ---- loads of int2 in each phase (per side: summing node S, OTA output O of the other side,
* OWN this side's output) ----
* p2: Ci2 from the opposite output to S; Cs2 from S through its p2 switch, bottom plate on VCM
* through its p2d switch; Cd2 likewise, bottom plate on a reference (VREFN: an AC ground).
.subckt ld2_p2 VDD S O OWN VCM VREFN
XCI S O sky130_fd_pr__cap_mim_m3_1 w=10 l=40
XSW1 S VDD T1 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCS T1 B1 sky130_fd_pr__cap_mim_m3_1 w=10 l=20
XSW2 B1 VDD VCM 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSW3 S VDD T2 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCD T2 B2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XSW4 B2 VDD VREFN 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCMP 0 OWN 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CW OWN 0 5f
.ends ld2_p2
* p1: Ci2 only, plus the two off p2 switches (the top plates of Cs2 and Cd2 are at VCM through
* their p1 switches); the output drives the comparator.
.subckt ld2_p1 VDD S O OWN VCM
XCI S O sky130_fd_pr__cap_mim_m3_1 w=10 l=40
XSW1 S 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSW3 S 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCMP 0 OWN 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
CW OWN 0 5f
.ends ld2_p1

* ---- A: differential loop, p2 (P1 = 0, P2 = VDD) ----
VMA VDD VDDA 0
XA VDDA 0 GAP GAN OAP OAN VCM VBN VBNC VBP VBPC 0 VDD VDD 0 ota2
LBAP SAP GAP 1e9
LBAN SAN GAN 1e9
CIAP IAP GAP 1u
CIAN IAN GAN 1u
VIAP IAP 0 dc 0 ac 0.5
VIAN IAN 0 dc 0 ac 0.5 180
XLAP VDD SAP OAN OAP VCM VREFN ld2_p2
XLAN VDD SAN OAP OAN VCM VREFN ld2_p2
LDAP OAN SAP 1e9
LDAN OAP SAN 1e9
BCA CDA 0 V = min(max(v(VBN) + (v(OAP) + v(OAN))/2 - v(VCM), 0.3), 1.2)
LCA CDA xa.ctrl 1e9

* ---- B: differential loop, p1 (P1 = VDD, P2 = 0) ----
XB VDD 0 GBP GBN OBP OBN VCM VBN VBNC VBP VBPC VDD 0 0 VDD ota2
LBBP SBP GBP 1e9
LBBN SBN GBN 1e9
CIBP IBP GBP 1u
CIBN IBN GBN 1u
VIBP IBP 0 dc 0 ac 0.5
VIBN IBN 0 dc 0 ac 0.5 180
XLBP VDD SBP OBN OBP VCM ld2_p1
XLBN VDD SBN OBP OBN VCM ld2_p1
LDBP OBN SBP 1e9
LDBN OBP SBN 1e9
BCB CDB 0 V = min(max(v(VBN) + (v(OBP) + v(OBN))/2 - v(VCM), 0.3), 1.2)
LCB CDB xb.ctrl 1e9

* ---- C: CM loop, p2 network; core and CMFB of ota2 joined through the break ----
XCC VDD 0 SCP SCN OCP OCN KGC VBN VBNC VBP VBPC ota2_core
XCF VDD 0 OCP OCN KSC VCM VBN 0 VDD VDD 0 ota2_cmfb
LKC KSC KGC 1e9
CKC IKC KGC 1u
VIKC IKC 0 dc 0 ac 1
BCC CDC 0 V = min(max(v(VBN) + (v(OCP) + v(OCN))/2 - v(VCM), 0.3), 1.2)
LCC CDC KSC 1e9
* the CMFB side keeps the sinks' gate load it has in the closed loop: a replica of each sink's
* gate area (1 unit of 0.5/20), drain held at the real sink's drain voltage
XRC1 RC1 KSC 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRC2 RC2 KSC 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
ERC1 RC1 0 xcc.sn 0 1
ERC2 RC2 0 xcc.sp 0 1
XLCP VDD SCP OCN OCP VCM VREFN ld2_p2
XLCN VDD SCN OCP OCN VCM VREFN ld2_p2
LDCP OCN SCP 1e9
LDCN OCP SCN 1e9

* ---- D: CM loop, p1 network ----
XDC VDD 0 SDP SDN ODP ODN KGD VBN VBNC VBP VBPC ota2_core
XDF VDD 0 ODP ODN KSD VCM VBN VDD 0 0 VDD ota2_cmfb
LKD KSD KGD 1e9
CKD IKD KGD 1u
VIKD IKD 0 dc 0 ac 1
BCD CDD 0 V = min(max(v(VBN) + (v(ODP) + v(ODN))/2 - v(VCM), 0.3), 1.2)
LCD CDD KSD 1e9
XRD1 RD1 KSD 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRD2 RD2 KSD 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
ERD1 RD1 0 xdc.sn 0 1
ERD2 RD2 0 xdc.sp 0 1
XLDP VDD SDP ODN ODP VCM ld2_p1
XLDN VDD SDN ODP ODN VCM ld2_p1
LDDP ODN SDP 1e9
LDDN ODP SDN 1e9

.nodeset v(xa.ctrl)=0.7 v(xb.ctrl)=0.7 v(KSC)=0.7 v(KGC)=0.7 v(KSD)=0.7 v(KGD)=0.7
.nodeset v(OAP)={vcm} v(OAN)={vcm} v(OBP)={vcm} v(OBN)={vcm} v(OCP)={vcm} v(OCN)={vcm} v(ODP)={vcm} v(ODN)={vcm}

.control
set num_threads=1
save i(VMA) v(OAP) v(OAN) v(GAP) v(GAN) v(SAP) v(SAN) v(OBP) v(OBN) v(GBP) v(GBN) v(SBP) v(SBN) v(KSC) v(KGC) v(KSD) v(KGD) v(OCP) v(OCN) v(ODP) v(ODN) v(VCM) v(xa.ctrl) v(VBN) v(xa.xcore.tail)
op
let ota2_idd_ua = i(VMA)*1e6
echo "ota2_idd_ua = $&ota2_idd_ua"
let vocm_a = (v(OAP) + v(OAN))/2 - v(VCM)
let vocm_c = (v(OCP) + v(OCN))/2 - v(VCM)
let vtail = v(xa.xcore.tail)
echo "op: output CM - VCM: A $&vocm_a C $&vocm_c; tail node $&vtail V"
ac dec 20 1 1g
let rra = -(v(SAP) - v(SAN))/(v(GAP) - v(GAN))
let rrb = -(v(SBP) - v(SBN))/(v(GBP) - v(GBN))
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
* sentinels: a failed meas leaves them unchanged, and nothing fed by them is printed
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
.endc
.end
