Ansa int1 settling: a full-scale step and a mid-rail step, at real clocks, time to 0.1 %
* Row: int1_settling (settle_time_us, printed once for each case; both are judged).
* Built as architecture section 6 and review finding R4 say:
*  case fs : u = +FS, v = +1 for 12 cycles (no net charge; the common mode settles from the
*            operating point), then one cycle of v = -1: the bottom plates of Cs1 jump 0.8 V
*            per side and y1 steps 0 -> +0.4 V.
*  case mid: u = 0 (input switches at mid-rail), v = +1, -1, ... for 12 cycles (y1 back to 0),
*            then v = -1: y1 steps 0 -> +0.2 V.
* Each case runs twice: instance A at the real clock, instance B with its clock stopped in the
* step cycle's P2, held 10x longer; B's y1 at the end of that phase is the final value. The time
* runs from A's P2D rising to the last exit from +/-0.1 % of the step around the final value,
* within A's P2, which ends as A's CLK rises again. Nothing is printed unless the step is its
* nominal size +/-2 %, both outputs start and end inside the swing, and A ends its P2 inside the
* band.
* Each instance is int1 with its bias cell, clock generator and DAC driver, loaded by int2 (its
* next stage); v comes from the bench through kit inverters in place of the comparator.
.param vstart=1 tramp=1n
* the input's common mode relative to VCM (0 unless a row sets it: issue 4, case 2)
.param uicm=0
.include host.spice
.include ../cells/int1.spice
.include ../cells/int2.spice
.include ../cells/bias.spice
.include ../cells/clockgen.spice
.include ../cells/dacdrv.spice
.options reltol=1e-5 vntol=1e-6

.param nstep=12
.param tstep0={tclk/4+nstep*tclk}
.param tend={tstep0+tclk/2+5*tclk}

.subckt settle_dut VDD INP INN VREFP VREFN VCM IBIAS CLK Q QB Y1P Y1N Y2P Y2N
XBIAS VDD 0 IBIAS VBN VBNC VBP VBPC bias
XCLK VDD 0 CLK P1 P1B P1D P1DB P2 P2B P2D P2DB clockgen
XDAC VDD 0 Q QB P2D DP DPB DN DNB dacdrv
XI1 VDD 0 INP INN VREFP VREFN VCM Y1P Y1N VBN VBNC VBP VBPC
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB int1
XI2 VDD 0 Y1P Y1N VREFP VREFN VCM Y2P Y2N VBN VBNC VBP VBPC
+ P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB int2
* wire loads as in ansa_mod
CWP2D P2D 0 25f
CWDP DP 0 25f
CWDN DN 0 25f
.ends settle_dut

XSUP vdd host_supply
XREF vrefp vrefn vcm host_refs
XCLK vdd clka host_clk
* clock B: clock A gated off from the step cycle's P2 on (EN falls while CLK is low)
VEN en0 0 pwl(0 {vdd} {tstep0+0.75*tclk} {vdd} {tstep0+0.75*tclk+2n} 0)
XEN1 en0 0 0 vdd vdd en1 sky130_fd_sc_hd__inv_2
XEN2 en1 0 0 vdd vdd en sky130_fd_sc_hd__inv_2
XAND clka en 0 0 vdd vdd clkb sky130_fd_sc_hd__and2_2

* v for case fs: +1 until the step cycle's P1, -1 from then to the end (it changes 50 ns after CLK
* rises, as the comparator's would; B's long P2 must see one v throughout)
VQ1 q10 0 pwl(0 0 {tstep0+50n} 0 {tstep0+52n} {vdd})
* v for case mid: +1 in even cycles, -1 in odd ones, and -1 from the step cycle (12, even) on
VQ2 q20 0 pwl(0 0
+ {tclk/4+1*tclk+50n} 0 {tclk/4+1*tclk+52n} {vdd} {tclk/4+2*tclk+50n} {vdd} {tclk/4+2*tclk+52n} 0
+ {tclk/4+3*tclk+50n} 0 {tclk/4+3*tclk+52n} {vdd} {tclk/4+4*tclk+50n} {vdd} {tclk/4+4*tclk+52n} 0
+ {tclk/4+5*tclk+50n} 0 {tclk/4+5*tclk+52n} {vdd} {tclk/4+6*tclk+50n} {vdd} {tclk/4+6*tclk+52n} 0
+ {tclk/4+7*tclk+50n} 0 {tclk/4+7*tclk+52n} {vdd} {tclk/4+8*tclk+50n} {vdd} {tclk/4+8*tclk+52n} 0
+ {tclk/4+9*tclk+50n} 0 {tclk/4+9*tclk+52n} {vdd} {tclk/4+10*tclk+50n} {vdd} {tclk/4+10*tclk+52n} 0
+ {tclk/4+11*tclk+50n} 0 {tclk/4+11*tclk+52n} {vdd})
* q10/q20 are inverted v; kit inverters give Q and QB with real edges
XQ1A q10 0 0 vdd vdd q1 sky130_fd_sc_hd__inv_2
XQ1B q1 0 0 vdd vdd q1b sky130_fd_sc_hd__inv_2
XQ2A q20 0 0 vdd vdd q2 sky130_fd_sc_hd__inv_2
XQ2B q2 0 0 vdd vdd q2b sky130_fd_sc_hd__inv_2

* case fs
XINF inpf innf host_input uin=1 uicm={uicm}
XIBA1 vdd iba1 host_ibias
XIBB1 vdd ibb1 host_ibias
XA1 vdd inpf innf vrefp vrefn vcm iba1 clka q1 q1b y1pa1 y1na1 y2pa1 y2na1 settle_dut
XB1 vdd inpf innf vrefp vrefn vcm ibb1 clkb q1 q1b y1pb1 y1nb1 y2pb1 y2nb1 settle_dut
* case mid
XINM inpm innm host_input uin=0 uicm={uicm}
XIBA2 vdd iba2 host_ibias
XIBB2 vdd ibb2 host_ibias
XA2 vdd inpm innm vrefp vrefn vcm iba2 clka q2 q2b y1pa2 y1na2 y2pa2 y2na2 settle_dut
XB2 vdd inpm innm vrefp vrefn vcm ibb2 clkb q2 q2b y1pb2 y1nb2 y2pb2 y2nb2 settle_dut

.tran 1n {tend} 0 20n
.save v(clka) v(y1pa1) v(y1na1) v(y1pb1) v(y1nb1) v(y1pa2) v(y1na2) v(y1pb2) v(y1nb2)
+ v(xa1.p2d) v(xa1.p2) v(xa2.p2d) v(xa2.p2) v(vdd)


.control
set num_threads=1
run
* the times at which y1 is read: before the step (the step cycle's P1 holds the last result), and
* the final value at the end of B's long P2; the window of the swing check. These restate the
* parameters above (tclk from benches/host.spice, nstep = 12), since control lines cannot read them.
let tclk = 1/256e3
let tstep0 = tclk/4 + 12*tclk
let t_before = tstep0 + tclk/4
let t_final = tstep0 + tclk/2 + 5*tclk - 50n
let t_cyc0 = tstep0
let t_cyc1 = tstep0 + tclk
let vsup = v(vdd)[length(v(vdd))-1]
let vhalf = vsup/2
* A's P2D rising in the step cycle (the clock generator's own phase, at half the supply), and the
* end of the integration phase: the next rise of A's CLK, a few ns before P2 starts to fall. As P2
* falls the summing-node and CMFB switches release their channel charge, and the CMFB switches on
* the two outputs (at different voltages) release different charges: no settling error, and B,
* whose P2 does not end, has none. CLK rises at tclk/4 + k tclk (benches/host.spice).
let t_inp2 = tstep0 + 0.75*tclk
meas tran tp2d_fs when v(xa1.p2d)=$&vhalf rise=1 td=$&t_before
meas tran tp2_fs when v(clka)=$&vhalf rise=1 td=$&t_inp2
meas tran tp2d_mid when v(xa2.p2d)=$&vhalf rise=1 td=$&t_before
meas tran tp2_mid when v(clka)=$&vhalf rise=1 td=$&t_inp2
let ya_fs = v(y1pa1) - v(y1na1)
let yb_fs = v(y1pb1) - v(y1nb1)
let ya_mid = v(y1pa2) - v(y1na2)
let yb_mid = v(y1pb2) - v(y1nb2)
meas tran y0_fs find ya_fs at=$&t_before
meas tran yf_fs find yb_fs at=$&t_final
meas tran y0_mid find ya_mid at=$&t_before
meas tran yf_mid find yb_mid at=$&t_final
* the swing: each single-ended output before the step (A) and at its final value (B) must lie
* inside the OTA's swing; the p2d jump's extremes in the step cycle are printed for the datasheet
* (the outputs follow the summing nodes down or up before the OTA acts: a real transient, inside
* the settling time that is measured)
let outp_fs = v(y1pa1)
let outn_fs = v(y1na1)
let outp_mid = v(y1pa2)
let outn_mid = v(y1na2)
let outpb_fs = v(y1pb1)
let outnb_fs = v(y1nb1)
let outpb_mid = v(y1pb2)
let outnb_mid = v(y1nb2)
meas tran p0_fs find outp_fs at=$&t_before
meas tran n0_fs find outn_fs at=$&t_before
meas tran pf_fs find outpb_fs at=$&t_final
meas tran nf_fs find outnb_fs at=$&t_final
meas tran p0_mid find outp_mid at=$&t_before
meas tran n0_mid find outn_mid at=$&t_before
meas tran pf_mid find outpb_mid at=$&t_final
meas tran nf_mid find outnb_mid at=$&t_final
meas tran jump_lop_fs min outp_fs from=$&t_cyc0 to=$&t_cyc1
meas tran jump_lon_fs min outn_fs from=$&t_cyc0 to=$&t_cyc1
meas tran jump_hip_fs max outp_fs from=$&t_cyc0 to=$&t_cyc1
meas tran jump_hin_fs max outn_fs from=$&t_cyc0 to=$&t_cyc1
* swing limits: each output at least 0.3 V from either rail, where ota1's cascoded output stage
* keeps its gain (architecture section 5 plans 0.43 to 1.19 V at 1.62 V)
let lo = 0.3
let hi = vsup - 0.3
let inside_fs = (p0_fs ge lo) and (p0_fs le hi) and (n0_fs ge lo) and (n0_fs le hi) and (pf_fs ge lo) and (pf_fs le hi) and (nf_fs ge lo) and (nf_fs le hi)
let inside_mid = (p0_mid ge lo) and (p0_mid le hi) and (n0_mid ge lo) and (n0_mid le hi) and (pf_mid ge lo) and (pf_mid le hi) and (nf_mid ge lo) and (nf_mid le hi)
let jlo = (jump_lop_fs + jump_lon_fs - abs(jump_lop_fs - jump_lon_fs))/2
let jhi = (jump_hip_fs + jump_hin_fs + abs(jump_hip_fs - jump_hin_fs))/2
echo "jump_lo_fs_v = $&jlo"
echo "jump_hi_fs_v = $&jhi"
* case fs
let step = yf_fs - y0_fs
let band = 0.001 * abs(step)
let err_fs = abs(ya_fs - yf_fs)
let ok = (abs(step - 0.4) le 0.008) and inside_fs
echo "step_fs_v = $&step"
if ok
  meas tran tin_fs when err_fs=$&band cross=last from=$&tp2d_fs to=$&tp2_fs
  meas tran errend_fs find err_fs at=$&tp2_fs
  if errend_fs lt band
    let ts = (tin_fs - tp2d_fs) * 1e6
    echo "settle_time_fs_us = $&ts"
    echo "settle_time_us = $&ts"
  else
    echo "case fs: y1 is outside the band at the end of P2; no settling time printed"
  end
else
  echo "case fs: the step is not 0.4 V +/-2 % inside the swing; no settling time printed"
end
* case mid
let step = yf_mid - y0_mid
let band = 0.001 * abs(step)
let err_mid = abs(ya_mid - yf_mid)
let ok = (abs(step - 0.2) le 0.004) and inside_mid
echo "step_mid_v = $&step"
if ok
  meas tran tin_mid when err_mid=$&band cross=last from=$&tp2d_mid to=$&tp2_mid
  meas tran errend_mid find err_mid at=$&tp2_mid
  if errend_mid lt band
    let ts = (tin_mid - tp2d_mid) * 1e6
    echo "settle_time_mid_us = $&ts"
    echo "settle_time_us = $&ts"
  else
    echo "case mid: y1 is outside the band at the end of P2; no settling time printed"
  end
else
  echo "case mid: the step is not 0.2 V +/-2 % inside the swing; no settling time printed"
end
.endc
.end
