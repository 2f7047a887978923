* int2_cap: second integrator capacitors
.subckt int2_cap C2PT C2PB D2PB C2NT C2NB D2NB X2P Y2P X2N Y2N
* Cs2, P side: 2 units
XCSP0 C2PT C2PB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSP1 C2PT C2PB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Cd2, P side: 1 unit
XCDP0 C2PT D2PB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Ci2, P side: 4 units
XCIP0 X2P Y2P sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIP1 X2P Y2P sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIP2 X2P Y2P sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIP3 X2P Y2P sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Cs2, N side: 2 units
XCSN0 C2NT C2NB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSN1 C2NT C2NB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Cd2, N side: 1 unit
XCDN0 C2NT D2NB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Ci2, N side: 4 units
XCIN0 X2N Y2N sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN1 X2N Y2N sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN2 X2N Y2N sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN3 X2N Y2N sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends int2_cap
