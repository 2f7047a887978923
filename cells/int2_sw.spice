* int2_sw: second integrator switches

.subckt int2_sw VDD VSS Y1P Y1N VREFP VREFN VCM C2PB C2NB D2PB D2NB C2PT C2NT X2P X2N
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB
* y1 sampling, P1D
XBYP_MS Y1P xbyp_g C2PB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBYP_MP Y1P P1DB C2PB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBYP_CB xbyp_ct xbyp_bt sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XBYP_MB1 xbyp_bt P1DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBYP_MB2 Y1P xbyp_g xbyp_bt VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBYP_MT1 VDD xbyp_g xbyp_ct xbyp_ct sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBYP_MT2 xbyp_g xbyp_n xbyp_ct xbyp_ct sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBYP_MNP xbyp_n P1D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBYP_MN2 xbyp_n P1D xbyp_bt VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBYP_MN1 xbyp_n xbyp_g xbyp_bt VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBYP_MG2 xbyp_g VDD xbyp_gm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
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
* Cd2 bottoms to VCM, P1D: 4 kohm into 0.2 pF at ss_cold
XMDCP D2PB P1D VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDCN D2NB P1D VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cs2 bottoms to VCM, P2D: 4 kohm into 0.4 pF at VCM
XMSCP C2PB P2D VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSCN C2NB P2D VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VREFP, P2D: DP on D2PB, DN on D2NB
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
* VREFN, P2D: w = 1, 2.3 kohm into 0.2 pF
XMRNN D2NB DP VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRNP D2PB DN VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* top plates to VCM, P1: w = 4, 3 kohm into 0.6 pF at ss_cold
XMCP C2PT P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCN C2NT P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* top plates to the summing nodes, P2, near VCM
XMXP C2PT P2 X2P VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMXN C2NT P2 X2N VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends int2_sw
