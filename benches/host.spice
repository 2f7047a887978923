* What a host microcontroller gives the Ansa modulator, for the benches only: its supply,
* reference and common-mode buffers (each through 200 ohm), a 0.5 uA bias current from a pfet
* mirror of kit transistors, a clock from a kit inverter pair, and a differential input through
* 10 kohm per side. None of this is part of the IP.
*
* Parameters that a deck sets before including this file:
*   vstart  1 = everything is up at t = 0 (normal benches); 0 = everything ramps up from 0 V
*   tramp   ramp time when vstart = 0 (10 us in the start-up bench); any small value otherwise
* Parameters that come from the corner: vdd, vref (full scale, VREFP - VREFN).
.param fclk=256k
.param tclk={1/fclk}
.param vcm={vdd/2}

* Supply: the bench's source with 1 ohm, VDDP is the IP's pin side of it.
.subckt host_supply VDDP
VSUP s 0 pwl(0 {vstart*vdd} {tramp} {vdd})
RSUP s VDDP 1
.ends host_supply

* Reference buffers: VREFP = VCM + vref/2, VREFN = VCM - vref/2, VCM = VDD/2, each through 200 ohm.
.subckt host_refs VREFP VREFN VCM
VRP rp 0 pwl(0 {vstart*(vcm+vref/2)} {tramp} {vcm+vref/2})
VRN rn 0 pwl(0 {vstart*(vcm-vref/2)} {tramp} {vcm-vref/2})
VCMS cm 0 pwl(0 {vstart*vcm} {tramp} {vcm})
RRP rp VREFP 200
RRN rn VREFN 200
RCM cm VCM 200
.ends host_refs

* Bias: an ideal 0.5 uA reference sets a pfet diode; a second kit pfet, its equal, copies it into
* IBIAS, so the IP sees a real source whose compliance ends about 0.2 V below VDD.
* W/L = 4/4: moderate inversion at 0.5 uA, Vdsat about 0.1 V; L = 4 keeps the copy within 1%.
.subckt host_ibias VDD IBIAS
IREF dg 0 0.5u
XP1 dg dg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 IBIAS dg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends host_ibias

* Clock: 256 kHz, 50% duty, from a pulse source through two kit inverters (real edges, real
* drive). CLK rises at tclk/4 and every tclk after.
.subckt host_clk VDD CLK
VCK ck0 0 pulse(0 {vdd} {tclk/4} 1n 1n {tclk/2-1n} {tclk})
XI1 ck0 0 0 VDD VDD ck1 sky130_fd_sc_hd__inv_2
XI2 ck1 0 0 VDD VDD CLK sky130_fd_sc_hd__inv_4
.ends host_clk

* Input: a differential DC or sine input u (in units of full scale) around the common mode
* vcm + uicm, each side through 10 kohm, with 2 pF of pin capacitance. INP - INN = u * vref.
* A DC input that moves from u0 to u1 at time tu (a few ns edge).
.subckt host_input_step INP INN u0=0 u1=0 tu=1u uicm=0
VIP ip 0 pwl(0 {vcm+uicm+u0*vref/2} {tu} {vcm+uicm+u0*vref/2} {tu+5n} {vcm+uicm+u1*vref/2})
VIN in 0 pwl(0 {vcm+uicm-u0*vref/2} {tu} {vcm+uicm-u0*vref/2} {tu+5n} {vcm+uicm-u1*vref/2})
RIP ip INP 10k
RIN in INN 10k
CPIP INP 0 2p
CPIN INN 0 2p
.ends host_input_step

.subckt host_input INP INN uin=0 uicm=0
VIP ip 0 pwl(0 {vstart*(vcm+uicm+uin*vref/2)} {tramp} {vcm+uicm+uin*vref/2})
VIN in 0 pwl(0 {vstart*(vcm+uicm-uin*vref/2)} {tramp} {vcm+uicm-uin*vref/2})
RIP ip INP 10k
RIN in INN 10k
* pad and ESD
CPIP INP 0 2p
CPIN INN 0 2p
.ends host_input

* Sine input u = uamp sin(2 pi ufreq (t - tdel)), 0 before tdel
.subckt host_input_sine INP INN uamp=0.5 ufreq=1k tdel=0 uicm=0
VIP ip 0 sin({vcm+uicm} {uamp*vref/2} {ufreq} {tdel})
VIN in 0 sin({vcm+uicm} {-uamp*vref/2} {ufreq} {tdel})
RIP ip INP 10k
RIN in INN 10k
CPIP INP 0 2p
CPIN INN 0 2p
.ends host_input_sine
