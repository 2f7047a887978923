* The whole-modulator bench body shared by mod_tt and mod_dc (each deck sets uin first).
* The IP is fed as architecture section 6 says: supply through 1 ohm, references and VCM through
* 200 ohm, IBIAS from the host's kit pfet mirror, CLK from kit inverters, the input through
* 10 kohm per side; DOUT drives a 50 fF host input. Settles 32 cycles, then measures 256.
.param vstart=1 tramp=1n
* the input's common mode relative to VCM (0 unless a row sets it)
.param uicm=0
.param ncyc_settle=32 ncyc_meas=256
* one cycle more, so that y1 is read at the end of the last measured cycle
.param tstop={(ncyc_settle+ncyc_meas+1)*tclk}
.include host.spice
.include ../cells/ansa_mod.spice

XSUP vdd host_supply
* current meters: the IP's VDD pin and its IBIAS pin
VMDD vdd vdd_ip 0
XIB vdd ibh host_ibias
VMIB ibh ibias 0
XREF vrefp vrefn vcm host_refs
XCLK vdd clk host_clk
XIN inp inn host_input uin={uin} uicm={uicm}
XDUT vdd_ip 0 inp inn vrefp vrefn vcm ibias clk dout ansa_mod
* the host's DOUT input and its wire
CDOUT dout 0 50f

.tran {tclk/32} {tstop}
* reltol 1e-3 with trtol 1 (the truncation-error bound 7 times tighter than ngspice's default).
* With trtol left at 7 the StrongARM's regeneration was integrated too coarsely: 24 to 27 of 256
* decisions disagreed with the sign of y2, some at 170 mV, and y2 swung to 1.1 V. With trtol 1,
* 1 of 256 disagreed (at 1.2 mV), as at reltol 1e-4 (none), with the same mean error (0), supply
* current (7.49 uA) and peaks (y1 0.73 V, y2 0.34 V) at tt, in half the time (doc/design-notes.md).
.options reltol=1e-3 trtol=1 klu bypass=1
.save v(clk) v(dout) v(vdd_ip) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) i(vmdd) i(vmib)
+ v(xin.ip) v(xin.in) v(xref.rp) v(xref.rn)

* The waveform for the post step (measure/mod_post.py reads the bits): a uniform grid of tclk/32.
.control
set num_threads=1
run
* supply current over the 256 measured cycles (32 to 288, whole clock periods), the IP's VDD pin
* plus its IBIAS pin; the clock is 256 kHz (benches/host.spice)
let tclk = 1/256e3
let t_from = 32*tclk
let t_to = 288*tclk
meas tran idd_pin avg i(vmdd) from=$&t_from to=$&t_to
meas tran ibias_pin avg i(vmib) from=$&t_from to=$&t_to
let idd = (idd_pin + ibias_pin)*1e6
echo "idd_ua = $&idd"
linearize v(clk) v(dout) v(vdd_ip) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xin.ip) v(xin.in) v(xref.rp) v(xref.rn)
let clk = v(clk)
let dout = v(dout)
let vdd = v(vdd_ip)
let y1 = v(xdut.y1p) - v(xdut.y1n)
let y2 = v(xdut.y2p) - v(xdut.y2n)
let u = (v(xin.ip) - v(xin.in)) / (v(xref.rp) - v(xref.rn))
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata mod_wave.dat clk dout vdd y1 y2 u
.endc
