* ota1: first integrator OTA
.subckt ota1 VDD VSS INP INN OUTP OUTN VCM VBN VBNC VBP VBPC P1 P1B P2 P2B CTRLG CTRLF
* CTRLF (CMFB output) and CTRLG (sink gates) are joined in int1.spice; ota1_ac breaks the loop there.
* ---- amplifier core ----
* Input pair, 48 um^2 for 1/f noise and offset; wide W leaves the tail 0.3 V at ss_cold
XM1 FN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM2 FP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* Tail, 10 UN units, 2.5 uA
XMTA TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTB TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTC TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTD TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTE TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTF TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTG TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTH TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTI TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTJ TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pfet sources, 10 UP units a side, equal to the tail so no branch starves
XP1A FN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP1B FN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP1C FN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP1D FN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP1E FN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP1F FN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP1G FN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP1H FN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP1I FN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP1J FN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP2A FP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP2B FP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP2C FP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP2D FP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP2E FP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP2F FP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP2G FP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP2H FP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP2I FP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP2J FP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
* pfet cascodes, 5 UC units a side at the bias replica's density
XPC1A OUTN VBPC FN VDD sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XPC1B OUTN VBPC FN VDD sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XPC1C OUTN VBPC FN VDD sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XPC1D OUTN VBPC FN VDD sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XPC1E OUTN VBPC FN VDD sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XPC2A OUTP VBPC FP VDD sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XPC2B OUTP VBPC FP VDD sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XPC2C OUTP VBPC FP VDD sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XPC2D OUTP VBPC FP VDD sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XPC2E OUTP VBPC FP VDD sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
* nfet cascodes, 5 UC units a side
XNC1A OUTN VBNC SN VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XNC1B OUTN VBNC SN VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XNC1C OUTN VBNC SN VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XNC1D OUTN VBNC SN VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XNC1E OUTN VBNC SN VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XNC2A OUTP VBNC SP VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XNC2B OUTP VBNC SP VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XNC2C OUTP VBNC SP VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XNC2D OUTP VBNC SP VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XNC2E OUTP VBNC SP VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
* Sinks, 5 UN units a side, 1.25 uA at CTRLG = VBN
XN1A SN CTRLG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1B SN CTRLG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1C SN CTRLG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1D SN CTRLG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1E SN CTRLG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2A SP CTRLG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2B SP CTRLG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2C SP CTRLG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2D SP CTRLG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2E SP CTRLG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- switched-capacitor CMFB ----
* Sense caps, 80 fF; the sink gates divide the CM signal by about 4
XCS1 CTRLF OUTP sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCS2 CTRLF OUTN sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* Refresh caps, 37 fF, about half the sense caps
XCR1 RT1 RB1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCR2 RT2 RB2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* Refresh switches, small for little charge on CTRLF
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
.ends ota1
