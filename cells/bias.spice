* bias: OTA bias generator
.subckt bias VDD VSS IBIAS VBN VBNC VBP VBPC
* Always-on pass device, about 5 mV: IBIAS and VBN are two ports of one diode node (design note 5).
XNS IBIAS VDD VBN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VBN diode, 2 UN units
XN0A VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN0B VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBP branch, 1 UN into a UP diode
XN1 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
* VBNC branch, UC replica over a triode device
* Triode L = 45 sets the sinks' VDS about 0.1 V above VDSAT; 3 x 15 in series (design note 2).
XP2 VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XNC2 VBNC VBNC NT VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XN2A NT VBNC NT1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2B NT1 VBNC NT2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2C NT2 VBNC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBPC branch, UC replica over a triode device
* Triode L = 24 sets the pfet sources' VSD about 0.1 V above VDSAT; 2 x 12 in series (design note 4).
XN3 VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPC3 VBPC VBPC PT VDD sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP3A PT VBPC PT1 VDD sky130_fd_pr__pfet_01v8 w=0.8 l=12 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP3B PT1 VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=12 ad=0.232 as=0.232 pd=2.18 ps=2.18
.ends bias
