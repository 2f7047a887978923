* int1_sw: the switches of the first integrator (architecture sections 1 to 3).
*
*   P1D  INP -> CSPB, INN -> CSNB       Cs1 bottom plates sample the input (bootstrapped TGs)
*   DP   CSPB -> VREFP (bootstrapped TG), CSNB -> VREFN (lvt nfet)       v = +1, during p2d
*   DN   CSPB -> VREFN (lvt nfet), CSNB -> VREFP (bootstrapped TG)       v = -1, during p2d
*   P1   CSPT -> VCM, CSNT -> VCM        top plates to VCM (lvt nfets)
*   P2   CSPT -> XP, CSNT -> XN          top plates to the OTA summing nodes (lvt nfets)
*
* Why these devices: at ss, -40 C, 1.62 V a plain transmission gate is off from about 0.9 to
* 1.2 V (design review R1). The switches that pass a signal across mid-rail (input, VREFP) are
* transmission gates whose lvt nfet gate is bootstrapped to its source + VDD; the switches at
* fixed low or mid voltages (VCM, VREFN, summing nodes) are plain nfet_01v8_lvt. Sizes come from
* benches/ron_sw.sp (Ron over 0.3 to 1.3 V at ss_cold; target Ron <= 50 kohm with 1 pF).
* Charge injection: sampling is bottom-plate (P1 falls before P1D, P2 before P2D), so only the
* top-plate switches (P1, P2) inject into the charge that is kept; they see fixed voltages
* (VCM, the summing nodes), so their charge is signal-independent and matched P against N.
* Unused complements (P1B, P2B, P2D, P2DB) stay ports: the port list is fixed for all cells.

* One bootstrapped transmission gate between S and D; the bootstrap follows S. S is the side
* that starts nearer the final voltage, or the softer one: the input (behind the host's 10 kohm)
* for the sampling switches, the capacitor's bottom plate for the reference switches (VREFP is
* stiff: a first draft that followed VREFP put the gate up to 0.5 V over VDD above a bottom
* plate still far below it, for about 5 ns at ff_hot).
* PH high = on. Off phase: CB charged to VDD (bottom BT to VSS by MB1, top CT to VDD by MT1),
* the switch gate G held at VSS through MG2 + MG1, N (gate of MT2) at VDD by MNP.
* On phase: MN2 pulls N down to BT, MT2 connects CT to G, G turns on MB2, which lifts the
* bottom plate BT to S: G = S + VDD * CB / (CB + Cpar) and every device keeps about VDD or less
* across its oxide. Start-up: with VDD at 0 every node sits at 0; in the off phase each node has
* a path to a rail (BT, G to VSS, CT and N to VDD through a channel or the pfet's junction), so
* none is stranded. The pfets on CT have their n-well on CT, the highest node, so no junction is
* forward biased when CT rises above VDD.
.subckt int1_sw_boot VDD VSS S D PH PHB
* main switch: Ron 1.5 to 1.8 kohm over 0.3 to 1.3 V at every corner (ron_sw), about 30x under
* the 50 kohm target; w = 1 keeps its gate charge, and so the bootstrap capacitor, small.
* L = 0.35: the lvt floor of the project.
XMS S G D VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet half of the TG: helps near the top of the range at tt and ff; off at low S. Same size.
XMP S PHB D VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bootstrap capacitor, 7 x 7 um MIM, about 0.1 pF: about 8x the charge on G and CT, so the
* gate gets about 0.9 VDD above S. Bottom plate (met3, the larger parasitic) on BT, the driven
* node; top plate on CT.
XCB CT BT sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* BT to VSS in the off phase; minimum device, it only has to discharge 0.1 pF in 1.9 us.
XMB1 BT PHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* BT to S in the on phase, gate G (Vgs about VDD). L = 1 (not minimum) slows BT, and with it G,
* to a few ns, so that the other side D, which starts up to 1 V away, can follow S before G
* reaches S + VDD: with S behind the 10 kohm input, or S on the cap side (reference switches),
* the gate stays within VDD of both sides (ron_sw and the int1 scratch transient: <= 1.86 V at
* ff_hot, VDD = 1.98 V).
XMB2 S G BT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CT to VDD in the off phase (G low); off in the on phase (G = CT). Minimum pfet, well on CT.
XMT1 VDD G CT CT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CT to G in the on phase (N low); minimum pfet, well on CT.
XMT2 G N CT CT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* N to VDD in the off phase (turns MT2 off); N never rises above VDD (it follows BT <= S).
XMNP N PH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* N to BT: MN2 starts the on phase (BT is at 0 then); MN1 (gate G) keeps N on BT as BT rises,
* so MT2 sees Vgs = -VDD, no more. Minimum devices: N carries only gate charge.
XMN2 N PH BT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN1 N G BT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* G to VSS in the off phase. MG2 (gate VDD) shields MG1: G reaches S + 0.9 VDD in the on phase,
* MG2 keeps its gate-drain at S <= VDD and MG1's drain below VDD - Vth. Open point: MG2's
* drain-source (off) is S + Vth - 0.1 VDD, 2.0 V at ss_cold with S = 1.3 V (1.7 V at ff_hot).
* Gating MG2 from N instead (with GM held on BT) deadlocks: G high keeps N low through MN1.
XMG2 G VDD GM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMG1 GM PHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends int1_sw_boot

.subckt int1_sw VDD VSS INP INN VREFP VREFN VCM CSPB CSNB CSPT CSNT XP XN
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB
* input sampling, P1D: bootstrapped TGs, source side on the input (the bootstrap follows it)
XBIP VDD VSS INP CSPB P1D P1DB int1_sw_boot
XBIN VDD VSS INN CSNB P1D P1DB int1_sw_boot
* VREFP, v = +1 (DP) on CSPB, v = -1 (DN) on CSNB: bootstrapped TGs (VREFP = VCM + 0.4 =
* 1.21 V at ss_cold, where a plain TG is off); the bootstrap follows the bottom plate
XBRP VDD VSS CSPB VREFP DP DPB int1_sw_boot
XBRN VDD VSS CSNB VREFP DN DNB int1_sw_boot
* VREFN (0.41 V at ss_cold, Vgs = 1.2 V): plain lvt nfets, Ron about 1.1 kohm at ss_cold;
* w = 2 so the reference path adds only about 1 ns to the 1 pF of Cs1 during integration.
XMRNN CSNB DP VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRNP CSPB DN VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* top plates to VCM, P1. At ss_cold VCM = 0.81 V leaves the lvt about 0.08 V of overdrive:
* w = 6 gives Ron about 2 kohm at 0.81 V, still under 50 kohm up to about 0.95 V. L = 0.35,
* not 0.5, for less channel charge (injection, signal-independent and matched P vs N).
* bottom plates to VCM while P1 is up and P1D not yet: the input switch then closes onto a
* plate at most 0.42 V away, so its boosted gate stays within 1.98 V of both sides (R12)
XMZP1 CSPB P1 ZP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMZP2 ZP P1DB VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMZN1 CSNB P1 ZN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMZN2 ZN P1DB VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCP CSPT P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMCN CSNT P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* top plates to the summing nodes, P2: they sit near VCM, so the same device as at VCM.
XMXP CSPT P2 XP VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMXN CSNT P2 XN VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends int1_sw
