Ansa start-up from 0 V
.param vstart=0 tramp=10u
.include host.spice
.include ../cells/ansa_mod.spice
.param tstop={32*tclk+tclk/4}

XSUP vdd host_supply
XIB vdd ibias host_ibias
XREF vrefp vrefn vcm host_refs
XCLK vdd clk host_clk
XIN inp inn host_input uin=0
XDUT vdd 0 inp inn vrefp vrefn vcm ibias clk dout ansa_mod
CDOUT dout 0 50f

* trtol 1 for the comparator's regeneration (design note 22)
.options trtol=1
.tran {tclk/64} {tstop}
.save v(vcm) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vdd)
.control
set num_threads=1
run
* 32nd cycle, 20 ns before P1 and P2 end
let tclk = 1/256e3
let t_cyc31 = 31.25*tclk
let t_end_p1 = 31.75*tclk - 20n
let t_end_p2 = 32.25*tclk - 20n
let cm1 = (v(xdut.y1p) + v(xdut.y1n))/2 - v(vcm)
let cm2 = (v(xdut.y2p) + v(xdut.y2n))/2 - v(vcm)
meas tran cm1_p1 find cm1 at=$&t_end_p1
meas tran cm1_p2 find cm1 at=$&t_end_p2
meas tran cm2_p1 find cm2 at=$&t_end_p1
meas tran cm2_p2 find cm2 at=$&t_end_p2
let a = abs(vector(4))
let a[0] = abs(cm1_p1)
let a[1] = abs(cm1_p2)
let a[2] = abs(cm2_p1)
let a[3] = abs(cm2_p2)
let cm_err = 1000*vecmax(a)
echo "cm_error_mv = $&cm_err"
let k1 = abs(cm1)
let k2 = abs(cm2)
meas tran kick1 max k1 from=$&t_cyc31 to=$&t_end_p2
meas tran kick2 max k2 from=$&t_cyc31 to=$&t_end_p2
let kick = 1000*(kick1 + kick2 + abs(kick1 - kick2))/2
echo "cm_kick_mv = $&kick"
.endc
.end
