* int2_sw
* As int1_sw: bootstrapped transmission gates on y1 and VREFP, plain lvt nfets elsewhere, sized
* for the smaller caps of int2. Each bootstrap (XBYP, XBYN, XBRP, XBRN) follows its source side.

.subckt int2_sw VDD VSS Y1P Y1N VREFP VREFN VCM C2PB C2NB D2PB D2NB C2PT C2NT X2P X2N
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB
* y1 sampling, P1D: bootstrapped TGs, source side on int1's outputs
* main switch, lvt at the L floor; Ron about 2 kohm over 0.3 to 1.3 V (ron_sw)
XBYP_MS Y1P xbyp_g C2PB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet half of the TG, same size; helps near the top of the range
XBYP_MP Y1P P1DB C2PB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bootstrap cap 4 x 4 um: gate boost about 0.75 VDD, so MG2 and the gate stay within 1.98 V
XBYP_CB xbyp_ct xbyp_bt sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* BT to VSS while off
XBYP_MB1 xbyp_bt P1DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* BT to S while on; L = 1 slows the boost to a few ns
XBYP_MB2 Y1P xbyp_g xbyp_bt VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CT to VDD while off; well on CT, the highest node
XBYP_MT1 VDD xbyp_g xbyp_ct xbyp_ct sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CT to G while on; well on CT
XBYP_MT2 xbyp_g xbyp_n xbyp_ct xbyp_ct sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* N to VDD while off
XBYP_MNP xbyp_n P1D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* N to BT at turn-on
XBYP_MN2 xbyp_n P1D xbyp_bt VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* keeps N on BT as BT rises, so MT2 sees no more than the boost
XBYP_MN1 xbyp_n xbyp_g xbyp_bt VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* shields MG1 from the boosted gate
XBYP_MG2 xbyp_g VDD xbyp_gm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* G to VSS while off
XBYP_MG1 xbyp_gm P1DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBYN_MS Y1N xbyn_g C2NB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBYN_MP Y1N P1DB C2NB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBYN_CB xbyn_ct xbyn_bt sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XBYN_MB1 xbyn_bt P1DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBYN_MB2 Y1N xbyn_g xbyn_bt VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBYN_MT1 VDD xbyn_g xbyn_ct xbyn_ct sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBYN_MT2 xbyn_g xbyn_n xbyn_ct xbyn_ct sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBYN_MNP xbyn_n P1D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBYN_MN2 xbyn_n P1D xbyn_bt VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBYN_MN1 xbyn_n xbyn_g xbyn_bt VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBYN_MG2 xbyn_g VDD xbyn_gm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBYN_MG1 xbyn_gm P1DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Cd2 bottoms to VCM in P1D: 0.2 pF; w = 2 gives about 4 kohm at 0.81 V at ss_cold (1 ns)
XMDCP D2PB P1D VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDCN D2NB P1D VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cs2 bottoms to VCM in P2D: 0.4 pF from y1 to VCM; w = 2, about 4 kohm at VCM (2 ns); when
* y1 is below VCM the y1 side is the source and the switch is stronger still
XMSCP C2PB P2D VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSCN C2NB P2D VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VREFP on Cd2: DP on D2PB, DN on D2NB; bootstrapped TGs; the bootstrap follows the bottom plate
XBRP_MS D2PB xbrp_g VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBRP_MP D2PB DPB VREFP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBRP_CB xbrp_ct xbrp_bt sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XBRP_MB1 xbrp_bt DPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBRP_MB2 D2PB xbrp_g xbrp_bt VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBRP_MT1 VDD xbrp_g xbrp_ct xbrp_ct sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBRP_MT2 xbrp_g xbrp_n xbrp_ct xbrp_ct sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBRP_MNP xbrp_n DP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBRP_MN2 xbrp_n DP xbrp_bt VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBRP_MN1 xbrp_n xbrp_g xbrp_bt VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBRP_MG2 xbrp_g VDD xbrp_gm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBRP_MG1 xbrp_gm DPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBRN_MS D2NB xbrn_g VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBRN_MP D2NB DNB VREFP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBRN_CB xbrn_ct xbrn_bt sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XBRN_MB1 xbrn_bt DNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBRN_MB2 D2NB xbrn_g xbrn_bt VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBRN_MT1 VDD xbrn_g xbrn_ct xbrn_ct sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBRN_MT2 xbrn_g xbrn_n xbrn_ct xbrn_ct sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBRN_MNP xbrn_n DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBRN_MN2 xbrn_n DN xbrn_bt VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBRN_MN1 xbrn_n xbrn_g xbrn_bt VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBRN_MG2 xbrn_g VDD xbrn_gm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBRN_MG1 xbrn_gm DNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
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
