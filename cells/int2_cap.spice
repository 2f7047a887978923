* int2_cap: the capacitors of the second integrator (architecture sections 1 and 4).
*   Cs2 = 0.4 pF per side (2 units): top C2PT / C2NT, bottom C2PB / C2NB (samples y1)
*   Cd2 = 0.2 pF per side (1 unit):  top C2PT / C2NT (shared with Cs2), bottom D2PB / D2NB (DAC)
*   Ci2 = 0.8 pF per side (4 units): top on the summing node X2P / X2N, bottom on Y2P / Y2N
*   a2 = Cs2 / Ci2 = 2/4 = 1/2 and c2 = Cd2 / Ci2 = 1/4, ratios of unit counts. The second stage's
*   noise is shaped by the first integrator's gain, so its caps are the smallest that keep
*   a whole number of units for c2 (one unit).
* Unit: sky130_fd_pr__cap_mim_m3_1, 10 x 10 um, about 0.2 pF, as in int1_cap: top plate (first
* terminal) on the summing-node side, bottom plate (met3) on the driven side. Every unit is a
* separate instance (no m=). Layout (later): a common-centroid array with a dummy ring.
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
