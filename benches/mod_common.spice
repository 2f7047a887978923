* Whole-modulator bench body
.param vstart=1 tramp=1n
* input common mode from VCM
.param uicm=0
.param ncyc_settle=32 ncyc_meas=256
* one cycle more, for y1 at the end of the last measured cycle
.param tstop={(ncyc_settle+ncyc_meas+1)*tclk}
.include host.spice
.include ../cells/ansa_mod.spice

XSUP vdd host_supply
* current meters, VDD and IBIAS pins
VMDD vdd vdd_ip 0
XIB vdd ibh host_ibias
VMIB ibh ibias 0
XREF vrefp vrefn vcm host_refs
XCLK vdd clk host_clk
XDUT vdd_ip 0 inp inn vrefp vrefn vcm ibias clk dout ansa_mod
* host DOUT load
CDOUT dout 0 50f

.tran {tclk/32} {tstop}
.options reltol=1e-3 trtol=2 klu bypass=1

.include breaks.spice
.save v(clk) v(dout) v(vdd_ip) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) i(vmdd) i(vmib)
+ v(xin.ip) v(xin.in) v(xref.rp) v(xref.rn)

* waveform for measure/mod_post.py, on a uniform grid
.control
set num_threads=1
run
* supply current over cycles 32 to 288
* Restate the 256 kHz clock: control lines cannot read .param values (design note 17).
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
