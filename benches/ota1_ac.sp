ota1_ac: ota1 loop gains with its switched-capacitor loads, both phases, and its CM loop
* Four copies of ota1, one operating point, one AC sweep:
*   A  differential loop, p2 (integrate): Cs1 on the summing node through its on switch,
*      Ci1 in feedback, beta = Ci1/(Ci1 + Cs1 + Cin) = 0.8
*   B  differential loop, p1 (hold): only Ci1 and the off p2 switch on the summing node (beta ~ 1);
*      the output drives int2's Cs2 (0.4 pF per side, far plate to VCM through its switch)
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
* Cs1 = 10 x 50 um (1.0 pF), Ci1 = 10 x 200 um (4.0 pF), Cs2 = 10 x 20 um (0.4 pF).
* On switches are kit lvt nfets with the gate at VDD (sizes estimated until int1_sw and int2_sw
* exist: 10/0.5 at the summing node, 4/0.5 elsewhere); off switches are their off transistors.
.param vstart=1 tramp=1n
.include host.spice
.include ../cells/bias.spice
.include ../cells/ota1.spice

XSUP VDD host_supply
XREF VREFP VREFN VCM host_refs
XHIB VDD IBIAS host_ibias
XBIAS VDD 0 IBIAS VBN VBNC VBP VBPC bias

* ---- loads of int1 in each phase (per side: summing node S, OTA output O of the other side) ----
* p2: Ci1 from the opposite output to S; Cs1 from S through the p2 switch to its bottom plate,
* which sits on a reference through its p2d switch (VREFN: an AC ground, passed by a plain
* nfet at every corner; VREFP's switch is bootstrapped in int1_sw).
.subckt ld1_p2 VDD S O VREFN
XCI S O sky130_fd_pr__cap_mim_m3_1 w=10 l=200
XSW1 S VDD T 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCS T B sky130_fd_pr__cap_mim_m3_1 w=10 l=50
XSW2 B VDD VREFN 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ld1_p2
* p1: Ci1 only, plus the off p2 switch (Cs1's top plate is at VCM through its p1 switch);
* the output O' (this side's own output) samples onto Cs2 through its p1d switch, Cs2's top
* plate to VCM through its p1 switch; 10 fF of estimated route (100 um) to int2.
.subckt ld1_p1 VDD S O OWN VCM
XCI S O sky130_fd_pr__cap_mim_m3_1 w=10 l=200
XSW1 S 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSW3 OWN VDD B2 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCS2 T2 B2 sky130_fd_pr__cap_mim_m3_1 w=10 l=20
XSW4 T2 VDD VCM 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
CW OWN 0 10f
.ends ld1_p1

* ---- A: differential loop, p2 (P1 = 0, P2 = VDD) ----
VMA VDD VDDA 0
XA VDDA 0 GAP GAN OAP OAN VCM VBN VBNC VBP VBPC 0 VDD VDD 0 ota1
LBAP SAP GAP 1e9
LBAN SAN GAN 1e9
CIAP IAP GAP 1u
CIAN IAN GAN 1u
VIAP IAP 0 dc 0 ac 0.5
VIAN IAN 0 dc 0 ac 0.5 180
XLAP VDD SAP OAN VREFN ld1_p2
XLAN VDD SAN OAP VREFN ld1_p2
LDAP OAN SAP 1e9
LDAN OAP SAN 1e9
BCA CDA 0 V = min(max(v(VBN) + (v(OAP) + v(OAN))/2 - v(VCM), 0.3), 1.2)
LCA CDA xa.ctrl 1e9

* ---- B: differential loop, p1 (P1 = VDD, P2 = 0) ----
XB VDD 0 GBP GBN OBP OBN VCM VBN VBNC VBP VBPC VDD 0 0 VDD ota1
LBBP SBP GBP 1e9
LBBN SBN GBN 1e9
CIBP IBP GBP 1u
CIBN IBN GBN 1u
VIBP IBP 0 dc 0 ac 0.5
VIBN IBN 0 dc 0 ac 0.5 180
XLBP VDD SBP OBN OBP VCM ld1_p1
XLBN VDD SBN OBP OBN VCM ld1_p1
LDBP OBN SBP 1e9
LDBN OBP SBN 1e9
BCB CDB 0 V = min(max(v(VBN) + (v(OBP) + v(OBN))/2 - v(VCM), 0.3), 1.2)
LCB CDB xb.ctrl 1e9

* ---- C: CM loop, p2 network; core and CMFB of ota1 joined through the break ----
XCC VDD 0 SCP SCN OCP OCN KGC VBN VBNC VBP VBPC ota1_core
XCF VDD 0 OCP OCN KSC VCM VBN 0 VDD VDD 0 ota1_cmfb
LKC KSC KGC 1e9
CKC IKC KGC 1u
VIKC IKC 0 dc 0 ac 1
BCC CDC 0 V = min(max(v(VBN) + (v(OCP) + v(OCN))/2 - v(VCM), 0.3), 1.2)
LCC CDC KSC 1e9
* the CMFB side keeps the sinks' gate load it has in the closed loop: a replica of each sink's
* gate area (5 units of 0.5/20), drain held at the real sink's drain voltage
XRC1 RC1 KSC 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRC2 RC2 KSC 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
ERC1 RC1 0 xcc.sn 0 1
ERC2 RC2 0 xcc.sp 0 1
XLCP VDD SCP OCN VREFN ld1_p2
XLCN VDD SCN OCP VREFN ld1_p2
LDCP OCN SCP 1e9
LDCN OCP SCN 1e9

* ---- D: CM loop, p1 network ----
XDC VDD 0 SDP SDN ODP ODN KGD VBN VBNC VBP VBPC ota1_core
XDF VDD 0 ODP ODN KSD VCM VBN VDD 0 0 VDD ota1_cmfb
LKD KSD KGD 1e9
CKD IKD KGD 1u
VIKD IKD 0 dc 0 ac 1
BCD CDD 0 V = min(max(v(VBN) + (v(ODP) + v(ODN))/2 - v(VCM), 0.3), 1.2)
LCD CDD KSD 1e9
XRD1 RD1 KSD 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRD2 RD2 KSD 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
ERD1 RD1 0 xdc.sn 0 1
ERD2 RD2 0 xdc.sp 0 1
XLDP VDD SDP ODN ODP VCM ld1_p1
XLDN VDD SDN ODP ODN VCM ld1_p1
LDDP ODN SDP 1e9
LDDN ODP SDN 1e9

.nodeset v(xa.ctrl)=0.7 v(xb.ctrl)=0.7 v(KSC)=0.7 v(KGC)=0.7 v(KSD)=0.7 v(KGD)=0.7
.nodeset v(OAP)={vcm} v(OAN)={vcm} v(OBP)={vcm} v(OBN)={vcm} v(OCP)={vcm} v(OCN)={vcm} v(ODP)={vcm} v(ODN)={vcm}

.control
set num_threads=1
save i(VMA) v(OAP) v(OAN) v(GAP) v(GAN) v(SAP) v(SAN) v(OBP) v(OBN) v(GBP) v(GBN) v(SBP) v(SBN) v(KSC) v(KGC) v(KSD) v(KGD) v(OCP) v(OCN) v(ODP) v(ODN) v(VCM) v(xa.ctrl) v(VBN) v(xa.xcore.tail)
op
let ota1_idd_ua = i(VMA)*1e6
echo "ota1_idd_ua = $&ota1_idd_ua"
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
