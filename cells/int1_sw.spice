* int1_sw: first integrator switches

.subckt int1_sw VDD VSS INP INN VREFP VREFN VCM CSPB CSNB CSPT CSNT XP XN
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB
* Unused complements stay ports, so both switch cells share one port list.

* input sampling, P1D, bootstrapped
* main switch; Ron about 2 kohm over the input range
XBIP_MS INP xbip_g CSPB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet half, helps near the top of the range
XBIP_MP INP P1DB CSPB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bootstrap cap 6 x 6 um: the drawn cell's wiring on G, CT and BT takes about 20 fF of its share
XBIP_CB xbip_ct xbip_bt sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* BT to the input, opened by P1D itself before BT is grounded
* L = 0.5 lets G take its share of CT before BT rises, so CT does not overshoot at turn-on.
XBIP_MBN INP P1D xbip_bt VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBIP_MBP INP P1DB xbip_bt VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* BT to VSS while off
XBIP_MB1 xbip_bt P1DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CT to VDD while off; well W on the higher of VDD and CT
XBIP_MT1 VDD xbip_g xbip_ct xbip_w sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CT to G while on
XBIP_MT2 xbip_g xbip_n xbip_ct xbip_w sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* well to VDD while G is low, to CT while on
* MW1 is the wider: at turn-on it holds the well near VDD while CT dips to charge G.
XBIP_MW1 VDD xbip_g xbip_w xbip_w sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBIP_MW2 xbip_ct xbip_n xbip_w xbip_w sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* N, the inverse of P1D above BT; lvt and wide so that MT2 closes before BT rises
XBIP_MNP xbip_n P1D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBIP_MN2 xbip_n P1D xbip_bt VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* G to VSS while off; MG2 shields MG1 from the boosted gate
* MG1 at L = 0.5 lets BT and CT fall with G and keeps G from ringing below VSS.
XBIP_MG2 xbip_g VDD xbip_gm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBIP_MG1 xbip_gm P1DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBIN_MS INN xbin_g CSNB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBIN_MP INN P1DB CSNB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBIN_CB xbin_ct xbin_bt sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XBIN_MBN INN P1D xbin_bt VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBIN_MBP INN P1DB xbin_bt VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBIN_MB1 xbin_bt P1DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBIN_MT1 VDD xbin_g xbin_ct xbin_w sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBIN_MT2 xbin_g xbin_n xbin_ct xbin_w sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBIN_MW1 VDD xbin_g xbin_w xbin_w sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBIN_MW2 xbin_ct xbin_n xbin_w xbin_w sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBIN_MNP xbin_n P1D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBIN_MN2 xbin_n P1D xbin_bt VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBIN_MG2 xbin_g VDD xbin_gm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBIN_MG1 xbin_gm P1DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* VREFP, P2D: DP on CSPB, DN on CSNB
* pfet with VREFP as its source; DPB and DNB are low while it conducts
XMRPP CSPB DPB VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRPN CSNB DNB VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
