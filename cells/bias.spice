* bias: cascoded-mirror bias generator for the Ansa OTAs.
* IBIAS (0.5 uA, sunk into the pin from the host's pfet mirror) sets ONE nfet diode (VBN); three
* branches of 0.25 uA each copy it into VBP (a pfet diode) and into VBNC and VBPC (low-voltage
* cascode references: a diode-connected cascode replica over a triode device that shares its
* gate, so each branch holds one diode and no diode stacks on another). No self-biased loop:
* every current is a copy of IBIAS. Budget 0.5 + 3 x 0.25 = 1.25 uA (limit 1.5 uA).
* All mirrors are built from unit devices, one W and L per family, here and in the OTAs: the
* kit's models bin by W, so scaled widths do not copy by W/L (a 8/8 pfet copied a 0.8/8 diode
* 5x, not 10x, in the first cut).
*   UN = nfet_01v8_lvt 0.5/20 at 0.25 uA: 10 uA per unit W/L, gm/Id 5.2 to 7.3 (strong inversion)
*   UP = pfet_01v8 0.8/10 at 0.25 uA: 3.1 uA per unit W/L, gm/Id 5.4 to 7.1 (strong inversion)
*   UC = cascode unit 0.8/1 at 0.25 uA, either type (weak to moderate inversion)
* V(IBIAS) = VGS(diode) + 5 mV, about 0.7 to 0.8 V: far below VDD - 0.35 V, so the host's mirror
* stays saturated over the whole compliance range.
.subckt bias VDD VSS IBIAS VBN VBNC VBP VBPC
* XNS passes IBIAS into the diode (gate at VDD, always on: VDS about 5 mV), so that the IBIAS
* pin and the VBN net are separate pins of one diode node.
XNS IBIAS VDD VBN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VBN: the single input diode, two UN units (0.5 uA).
XN0A VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN0B VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBP branch: one UN unit sinks 0.25 uA from one UP unit, diode-connected.
XN1 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
* VBNC branch: one UP unit sources 0.25 uA into XNC2, one UC unit (the OTAs' nfet cascodes are
* UC units at 0.25 uA each). XN2 below it shares its gate and sits in triode; its VDS is the VDS
* the OTA sinks get. L = 45 (W = 0.5) sets it about 0.1 V above the sinks' VDSAT, drawn as three
* L = 15 devices in series since the kit's models end at L = 20.
XP2 VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XNC2 VBNC VBNC NT VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XN2A NT VBNC NT1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2B NT1 VBNC NT2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2C NT2 VBNC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBPC branch: one UN unit sinks 0.25 uA from XPC3, one UC unit (as the OTAs' pfet cascodes);
* XP3 shares its gate, in triode, and sets the VSD of the OTA pfet sources about 0.1 V above
* their VDSAT: L = 24 in all (W = 0.8), drawn as two L = 12 devices in series.
XN3 VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPC3 VBPC VBPC PT VDD sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP3A PT VBPC PT1 VDD sky130_fd_pr__pfet_01v8 w=0.8 l=12 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP3B PT1 VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=12 ad=0.232 as=0.232 pd=2.18 ps=2.18
.ends bias
