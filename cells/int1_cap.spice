* int1_cap: first integrator capacitors
.subckt int1_cap CSPT CSPB CSNT CSNB XP Y1P XN Y1N VSS
* One instance a unit, not m=, so each unit draws its own mismatch.
* Cs1, P side: 5 units
XCSP0 CSPT CSPB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSP1 CSPT CSPB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSP2 CSPT CSPB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSP3 CSPT CSPB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSP4 CSPT CSPB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Cs1, N side: 5 units
XCSN0 CSNT CSNB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSN1 CSNT CSNB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSN2 CSNT CSNB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSN3 CSNT CSNB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSN4 CSNT CSNB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Ci1, P side: 20 units
XCIP0 XP Y1P sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIP1 XP Y1P sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIP2 XP Y1P sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIP3 XP Y1P sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIP4 XP Y1P sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIP5 XP Y1P sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIP6 XP Y1P sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIP7 XP Y1P sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIP8 XP Y1P sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIP9 XP Y1P sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIP10 XP Y1P sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIP11 XP Y1P sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIP12 XP Y1P sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIP13 XP Y1P sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIP14 XP Y1P sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIP15 XP Y1P sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIP16 XP Y1P sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIP17 XP Y1P sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIP18 XP Y1P sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIP19 XP Y1P sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Ci1, N side: 20 units
XCIN0 XN Y1N sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN1 XN Y1N sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN2 XN Y1N sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN3 XN Y1N sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN4 XN Y1N sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN5 XN Y1N sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN6 XN Y1N sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN7 XN Y1N sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN8 XN Y1N sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN9 XN Y1N sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN10 XN Y1N sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN11 XN Y1N sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN12 XN Y1N sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN13 XN Y1N sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN14 XN Y1N sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN15 XN Y1N sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN16 XN Y1N sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN17 XN Y1N sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN18 XN Y1N sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN19 XN Y1N sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends int1_cap
