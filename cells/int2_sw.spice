* int2_sw: the switches of the second integrator (architecture sections 1 to 3).
*
*   P1D  Y1P -> C2PB, Y1N -> C2NB     Cs2 bottom plates sample int1's outputs (bootstrapped TGs:
*                                    y1 swings about +/-0.32 V around mid-rail)
*        D2PB -> VCM, D2NB -> VCM     Cd2 bottom plates rest at VCM (lvt nfets)
*   P2D  C2PB -> VCM, C2NB -> VCM     Cs2 bottom plates to VCM (lvt nfets)
*   DP   D2PB -> VREFP (bootstrapped TG), D2NB -> VREFN (lvt nfet)      v = +1, during p2d
*   DN   D2PB -> VREFN (lvt nfet), D2NB -> VREFP (bootstrapped TG)      v = -1, during p2d
*   P1   C2PT -> VCM, C2NT -> VCM     top plates (Cs2 and Cd2 share them) to VCM (lvt nfets)
*   P2   C2PT -> X2P, C2NT -> X2N     top plates to ota2's summing nodes (lvt nfets)
*
* Same reasoning as int1_sw (design review R1): at ss_cold a plain TG is off from about 0.9 to
* 1.2 V, so the y1 and VREFP switches are bootstrapped TGs, and the switches at VCM, VREFN and
* the summing nodes are plain nfet_01v8_lvt, sized from benches/ron_sw.sp at ss_cold (the same
* devices, measured there in int1_sw). The caps here are 0.6 pF per top plate (Cs2 + Cd2), 0.4
* pF (Cs2) and 0.2 pF (Cd2), so the plain switches are narrower than int1's by about that ratio.
* Bottom-plate sampling: P1 and P2 fall before P1D and P2D, so only the top-plate switches
* inject into the kept charge, at fixed voltages and matched P against N.
* The bootstrap capacitor's bottom plate is charged from Y1P / Y1N at each P1D: about 0.1 pF
* more load on ota1's output in p1, next to Cs2's 0.4 pF.
* Unused complements (P1B, P2B, P2DB) stay ports: the port list is fixed for all cells.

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
.subckt int2_sw_boot VDD VSS S D PH PHB
* main switch: the same device as in int1_sw_boot (Ron about 1.7 kohm at ss_cold over 0.3 to
* 1.3 V); here it drives 0.2 to 0.4 pF, so it settles in about 1 ns. L = 0.35: the lvt floor.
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
.ends int2_sw_boot

.subckt int2_sw VDD VSS Y1P Y1N VREFP VREFN VCM C2PB C2NB D2PB D2NB C2PT C2NT X2P X2N
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB
* y1 sampling, P1D: bootstrapped TGs, source side on int1's outputs
XBYP VDD VSS Y1P C2PB P1D P1DB int2_sw_boot
XBYN VDD VSS Y1N C2NB P1D P1DB int2_sw_boot
* Cd2 bottoms to VCM in P1D: 0.2 pF; w = 2 gives about 4 kohm at 0.81 V at ss_cold (1 ns)
XMDCP D2PB P1D VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDCN D2NB P1D VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cs2 bottoms to VCM in P2D: 0.4 pF from y1 to VCM; w = 2, about 4 kohm at VCM (2 ns); when
* y1 is below VCM the y1 side is the source and the switch is stronger still
XMSCP C2PB P2D VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSCN C2NB P2D VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VREFP on Cd2: DP on D2PB, DN on D2NB; bootstrapped TGs; the bootstrap follows the bottom plate
XBRP VDD VSS D2PB VREFP DP DPB int2_sw_boot
XBRN VDD VSS D2NB VREFP DN DNB int2_sw_boot
* VREFN on Cd2 (0.41 V at ss_cold, Vgs = 1.2 V): w = 1, about 2.3 kohm with 0.2 pF
XMRNN D2NB DP VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRNP D2PB DN VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* top plates to VCM, P1: 0.6 pF; w = 4 gives about 3 kohm at 0.81 V at ss_cold (2 ns) and stays
* under 50 kohm to about 0.94 V; L = 0.35 for less channel charge
XMCP C2PT P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCN C2NT P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* top plates to ota2's summing nodes, P2: near VCM, the same device
XMXP C2PT P2 X2P VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMXN C2NT P2 X2N VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends int2_sw
