* int2_sw: second integrator switches

.subckt int2_sw VDD VSS Y1P Y1N VREFP VREFN VCM C2PB C2NB D2PB D2NB C2PT C2NT X2P X2N
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB
* y1 sampling, P1D: plain transmission gates at the L floor
* y1 is held through P1, so only Ron counts: lvt 4 with pfet 8, about 74 kohm at worst (ss_cold)
XMYPN Y1P P1D C2PB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMYPP Y1P P1DB C2PB VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMYNN Y1N P1D C2NB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMYNP Y1N P1DB C2NB VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Cd2 bottoms to VCM, P1D: 4 kohm into 0.2 pF at ss_cold
XMDCP D2PB P1D VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDCN D2NB P1D VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cs2 bottoms to VCM, P2D: 4 kohm into 0.4 pF at VCM
XMSCP C2PB P2D VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSCN C2NB P2D VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VREFP, P2D: DP on D2PB, DN on D2NB
* pfet with VREFP as its source; DPB and DNB are low while it conducts
XMRPP D2PB DPB VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRPN D2NB DNB VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
