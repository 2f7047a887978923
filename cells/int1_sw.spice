* int1_sw: first integrator switches

.subckt int1_sw VDD VSS INP INN VREFP VREFN VCM CSPB CSNB CSPT CSNT XP XN
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB
* Unused complements stay ports, so both switch cells share one port list.
* input sampling, P1D
* main switch, lvt at the L floor; Ron about 2 kohm over 0.3 to 1.3 V (ron_sw)
XBIP_MS INP xbip_g CSPB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet half of the TG, same size; helps near the top of the range
XBIP_MP INP P1DB CSPB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bootstrap cap 4 x 4 um: gate boost about 0.75 VDD, so MG2 and the gate stay within 1.98 V
XBIP_CB xbip_ct xbip_bt sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* BT to VSS while off
XBIP_MB1 xbip_bt P1DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* BT to S while on; L = 1 slows the boost to a few ns
XBIP_MB2 INP xbip_g xbip_bt VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CT to VDD while off; well on CT, the highest node
XBIP_MT1 VDD xbip_g xbip_ct xbip_ct sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CT to G while on; well on CT
XBIP_MT2 xbip_g xbip_n xbip_ct xbip_ct sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* N to VDD while off
XBIP_MNP xbip_n P1D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* N to BT at turn-on
XBIP_MN2 xbip_n P1D xbip_bt VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* keeps N on BT as BT rises, so MT2 sees no more than the boost
XBIP_MN1 xbip_n xbip_g xbip_bt VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* shields MG1 from the boosted gate
XBIP_MG2 xbip_g VDD xbip_gm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* G to VSS while off
XBIP_MG1 xbip_gm P1DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBIN_MS INN xbin_g CSNB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBIN_MP INN P1DB CSNB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBIN_CB xbin_ct xbin_bt sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XBIN_MB1 xbin_bt P1DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBIN_MB2 INN xbin_g xbin_bt VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBIN_MT1 VDD xbin_g xbin_ct xbin_ct sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBIN_MT2 xbin_g xbin_n xbin_ct xbin_ct sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBIN_MNP xbin_n P1D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBIN_MN2 xbin_n P1D xbin_bt VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBIN_MN1 xbin_n xbin_g xbin_bt VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBIN_MG2 xbin_g VDD xbin_gm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBIN_MG1 xbin_gm P1DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* VREFP, P2D: DP on CSPB, DN on CSNB
* The bootstrap follows the bottom plate, not VREFP (design note 9).
XBRP_MS CSPB xbrp_g VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBRP_MP CSPB DPB VREFP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBRP_CB xbrp_ct xbrp_bt sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XBRP_MB1 xbrp_bt DPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBRP_MB2 CSPB xbrp_g xbrp_bt VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBRP_MT1 VDD xbrp_g xbrp_ct xbrp_ct sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBRP_MT2 xbrp_g xbrp_n xbrp_ct xbrp_ct sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBRP_MNP xbrp_n DP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBRP_MN2 xbrp_n DP xbrp_bt VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBRP_MN1 xbrp_n xbrp_g xbrp_bt VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBRP_MG2 xbrp_g VDD xbrp_gm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBRP_MG1 xbrp_gm DPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBRN_MS CSNB xbrn_g VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBRN_MP CSNB DNB VREFP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBRN_CB xbrn_ct xbrn_bt sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XBRN_MB1 xbrn_bt DNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBRN_MB2 CSNB xbrn_g xbrn_bt VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBRN_MT1 VDD xbrn_g xbrn_ct xbrn_ct sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBRN_MT2 xbrn_g xbrn_n xbrn_ct xbrn_ct sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBRN_MNP xbrn_n DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBRN_MN2 xbrn_n DN xbrn_bt VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBRN_MN1 xbrn_n xbrn_g xbrn_bt VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBRN_MG2 xbrn_g VDD xbrn_gm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBRN_MG1 xbrn_gm DNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* VREFN, P2D: w = 2 adds about 1 ns to Cs1's settling
XMRNN CSNB DP VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRNP CSPB DN VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bottom-plate reset to VCM, P1 before P1D
* It keeps the input switch's boosted gate within 1.98 V of both sides (design note 25).
XMZP1 CSPB P1 ZP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMZP2 ZP P1DB VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMZN1 CSNB P1 ZN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMZN2 ZN P1DB VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* top plates to VCM, P1
* VCM = 0.81 V at ss_cold leaves 0.08 V of overdrive: w = 6 for 2 kohm there.
XMCP CSPT P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMCN CSNT P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* top plates to the summing nodes, P2, near VCM
XMXP CSPT P2 XP VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMXN CSNT P2 XN VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends int1_sw
