Ansa start-up: the supply, references, bias mirror and clock driver ramp from 0 V in 10 us
* Row: startup (cm_error_mv). The whole modulator, transistors, input at 0. The common-mode
* feedback of both OTAs holds its operating point on capacitors only, so nothing but the supply
* ramp sets it: the figure is the worst |output common mode - VCM| of ota1 and ota2 over the
* whole 32nd clock cycle (both phases, switching edges included).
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

.tran {tclk/64} {tstop}
.save v(vcm) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vdd)
.meas tran cm1_max max par('abs((v(xdut.y1p)+v(xdut.y1n))/2-v(vcm))') from={31*tclk+tclk/4} to={tstop}
.meas tran cm2_max max par('abs((v(xdut.y2p)+v(xdut.y2n))/2-v(vcm))') from={31*tclk+tclk/4} to={tstop}
.meas tran cm_error_mv param='1000*max(cm1_max,cm2_max)'
.meas tran cm1_mv param='1000*cm1_max'
.meas tran cm2_mv param='1000*cm2_max'

.control
set num_threads=1
run
.endc
.end
