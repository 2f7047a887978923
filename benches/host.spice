* Host models for the benches

* Set vstart and tramp before including this file; vdd and vref come from the corner.
.param fclk=256k
.param tclk={1/fclk}
.param vcm={vdd/2}

* Supply through 1 ohm
.subckt host_supply VDDP
VSUP s 0 pwl(0 {vstart*vdd} {tramp} {vdd})
RSUP s VDDP 1
.ends host_supply

* Reference and VCM buffers, 200 ohm each
.subckt host_refs VREFP VREFN VCM
VRP rp 0 pwl(0 {vstart*(vcm+vref/2)} {tramp} {vcm+vref/2})
VRN rn 0 pwl(0 {vstart*(vcm-vref/2)} {tramp} {vcm-vref/2})
VCMS cm 0 pwl(0 {vstart*vcm} {tramp} {vcm})
RRP rp VREFP 200
RRN rn VREFN 200
RCM cm VCM 200
.ends host_refs

* Bias, 0.5 uA from a kit pfet mirror
* L = 4 keeps the copy within 1 %; compliance ends about 0.2 V below VDD.
.subckt host_ibias VDD IBIAS
IREF dg 0 0.5u
XP1 dg dg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 IBIAS dg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends host_ibias

* Clock through two kit inverters, rising at tclk/4
.subckt host_clk VDD CLK
VCK ck0 0 pulse(0 {vdd} {tclk/4} 1n 1n {tclk/2-1n} {tclk})
XI1 ck0 0 0 VDD VDD ck1 sky130_fd_sc_hd__inv_2
XI2 ck1 0 0 VDD VDD CLK sky130_fd_sc_hd__inv_4
.ends host_clk

* Inputs, u in full-scale units, 10 kohm and 2 pF a side
* DC step from u0 to u1 at tu
.subckt host_input_step INP INN u0=0 u1=0 tu=1u uicm=0
VIP ip 0 pwl(0 {vcm+uicm+u0*vref/2} {tu} {vcm+uicm+u0*vref/2} {tu+5n} {vcm+uicm+u1*vref/2})
VIN in 0 pwl(0 {vcm+uicm-u0*vref/2} {tu} {vcm+uicm-u0*vref/2} {tu+5n} {vcm+uicm-u1*vref/2})
RIP ip INP 10k
RIN in INN 10k
CPIP INP 0 2p
CPIN INN 0 2p
.ends host_input_step

* DC, ramped with the supply when vstart = 0
.subckt host_input INP INN uin=0 uicm=0
VIP ip 0 pwl(0 {vstart*(vcm+uicm+uin*vref/2)} {tramp} {vcm+uicm+uin*vref/2})
VIN in 0 pwl(0 {vstart*(vcm+uicm-uin*vref/2)} {tramp} {vcm+uicm-uin*vref/2})
RIP ip INP 10k
RIN in INN 10k
* pad and ESD
CPIP INP 0 2p
CPIN INN 0 2p
.ends host_input

* Sine, 0 before tdel
.subckt host_input_sine INP INN uamp=0.5 ufreq=1k tdel=0 uicm=0
VIP ip 0 sin({vcm+uicm} {uamp*vref/2} {ufreq} {tdel})
VIN in 0 sin({vcm+uicm} {-uamp*vref/2} {ufreq} {tdel})
RIP ip INP 10k
RIN in INN 10k
CPIP INP 0 2p
CPIN INN 0 2p
.ends host_input_sine
