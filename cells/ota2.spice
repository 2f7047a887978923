* ota2: second integrator OTA
.subckt ota2 VDD VSS INP INN OUTP OUTN VCM VBN VBNC VBP VBPC P1 P1B P2 P2B CTRLG CTRLF
* CTRLF (CMFB output) and CTRLG (sink gates) are joined in int2.spice; ota2_ac breaks the loop there.
* ---- amplifier core ----
* Input pair, 16 um^2: int1's gain shapes int2's noise and offset
XM1 FN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2 FP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Tail, 2 UN units, 0.5 uA
XMTA TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTB TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pfet sources, 2 UP units a side, equal to the tail
XP1A FN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP1B FN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP2A FP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP2B FP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
* pfet cascodes, 1 UC unit a side at the bias replica's density
XPC1 OUTN VBPC FN VDD sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XPC2 OUTP VBPC FP VDD sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
* nfet cascodes, 1 UC unit a side
XNC1 OUTN VBNC SN VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XNC2 OUTP VBNC SP VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
* Sinks, 1 UN unit a side, 0.25 uA at CTRLG = VBN
XN1 SN CTRLG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2 SP CTRLG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Hold-phase compensation, 2 x 22 fF across the outputs (design note 8)
* Antiparallel, so both outputs see the same plate parasitics.
XCC1 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCC2 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* ---- switched-capacitor CMFB ----
* Sense caps, 80 fF against the refresh switches' charge on CTRLF (design note 21)
XCS1 CTRLF OUTP sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCS2 CTRLF OUTN sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* Refresh caps, 22 fF
XCR1 RT1 RB1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR2 RT2 RB2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* Refresh switches, as in ota1
* P1: bottoms to VCM, tops to VBN
XS1N RB1 P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1P RB1 P1B VCM VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS2N RT1 P1 VBN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS2P RT1 P1B VBN VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS3N RB2 P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS3P RB2 P1B VCM VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS4N RT2 P1 VBN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS4P RT2 P1B VBN VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* P2: refresh caps across the sense caps
XS5N RB1 P2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS5P RB1 P2B OUTP VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS6N RT1 P2 CTRLF VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS6P RT1 P2B CTRLF VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS7N RB2 P2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS7P RB2 P2B OUTN VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS8N RT2 P2 CTRLF VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS8P RT2 P2B CTRLF VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends ota2
