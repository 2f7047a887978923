bias_op: bias cell operating point
.param vstart=1 tramp=1n
.include host.spice
.include ../cells/bias.spice

XSUP VDD host_supply
XHIB VDD IBH host_ibias
* current meters
VMB VDD VDDB 0
VMI IBH IBIAS 0
XB VDDB 0 IBIAS VBN VBNC VBP VBPC bias

.control
set num_threads=1
save i(VMB) i(VMI) v(VBN) v(VBNC) v(VBP) v(VBPC) v(IBIAS)
tran 10n 2u
meas tran ivdd avg i(VMB) from=1u to=2u
meas tran iib avg i(VMI) from=1u to=2u
meas tran vbn find v(VBN) at=2u
meas tran vbnc find v(VBNC) at=2u
meas tran vbp find v(VBP) at=2u
meas tran vbpc find v(VBPC) at=2u
meas tran vibias find v(IBIAS) at=2u
let ibias_total_ua = (ivdd + iib)*1e6
echo "ibias_total_ua = $&ibias_total_ua"
.endc
.end
