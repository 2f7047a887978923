Ansa int1 settling
.param vstart=1 tramp=1n
.param uicm=0
.include host.spice
.include int_pair.spice
.options reltol=1e-5 vntol=1e-6 klu bypass=1

.param nstep=12
.param tstep0={tclk/4+nstep*tclk}
.param tend={tstep0+tclk/2+5*tclk}

XSUP vdd host_supply
XREF vrefp vrefn vcm host_refs
XCLK vdd clka host_clk

* Gate the clock off in the step cycle's P2; the held P2 gives the final value (design note 34).
VEN en0 0 pwl(0 {vdd} {tstep0+0.75*tclk} {vdd} {tstep0+0.75*tclk+2n} 0)
XEN1 en0 0 0 vdd vdd en1 sky130_fd_sc_hd__inv_2
XEN2 en1 0 0 vdd vdd en sky130_fd_sc_hd__inv_2
XAND clka en 0 0 vdd vdd clkg sky130_fd_sc_hd__and2_2

* v, 50 ns after CLK rises as the comparator's
* fs: -1 from the step cycle
VQ1 q10 0 pwl(0 0 {tstep0+50n} 0 {tstep0+52n} {vdd})
* mid: alternating, -1 from the step cycle
VQ2 q20 0 pwl(0 0
+ {tclk/4+1*tclk+50n} 0 {tclk/4+1*tclk+52n} {vdd} {tclk/4+2*tclk+50n} {vdd} {tclk/4+2*tclk+52n} 0
+ {tclk/4+3*tclk+50n} 0 {tclk/4+3*tclk+52n} {vdd} {tclk/4+4*tclk+50n} {vdd} {tclk/4+4*tclk+52n} 0
+ {tclk/4+5*tclk+50n} 0 {tclk/4+5*tclk+52n} {vdd} {tclk/4+6*tclk+50n} {vdd} {tclk/4+6*tclk+52n} 0
+ {tclk/4+7*tclk+50n} 0 {tclk/4+7*tclk+52n} {vdd} {tclk/4+8*tclk+50n} {vdd} {tclk/4+8*tclk+52n} 0
+ {tclk/4+9*tclk+50n} 0 {tclk/4+9*tclk+52n} {vdd} {tclk/4+10*tclk+50n} {vdd} {tclk/4+10*tclk+52n} 0
+ {tclk/4+11*tclk+50n} 0 {tclk/4+11*tclk+52n} {vdd})
* wst: -1 from cycle N - 1
VQ3 q30 0 pwl(0 0 {tstep0-tclk+50n} 0 {tstep0-tclk+52n} {vdd})
XQ1A q10 0 0 vdd vdd q1 sky130_fd_sc_hd__inv_2
XQ1B q1 0 0 vdd vdd q1b sky130_fd_sc_hd__inv_2
XQ2A q20 0 0 vdd vdd q2 sky130_fd_sc_hd__inv_2
XQ2B q2 0 0 vdd vdd q2b sky130_fd_sc_hd__inv_2
XQ3A q30 0 0 vdd vdd q3 sky130_fd_sc_hd__inv_2
XQ3B q3 0 0 vdd vdd q3b sky130_fd_sc_hd__inv_2

* case fs
XINF inpf innf host_input uin=1 uicm={uicm}
XIB1 vdd ib1 host_ibias
Xfs vdd inpf innf vrefp vrefn vcm ib1 clkg q1 q1b y1pfs y1nfs y2pfs y2nfs int_pair
* case mid
XINM inpm innm host_input uin=0 uicm={uicm}
XIB2 vdd ib2 host_ibias
Xmid vdd inpm innm vrefp vrefn vcm ib2 clkg q2 q2b y1pmid y1nmid y2pmid y2nmid int_pair
* case wst, u moves while the input switches are open
XINW inpw innw host_input_step u0=1 u1=0.75 tu={tstep0-2.5*tclk} uicm={uicm}
XIB3 vdd ib3 host_ibias
Xwst vdd inpw innw vrefp vrefn vcm ib3 clkg q3 q3b y1pwst y1nwst y2pwst y2nwst int_pair

.tran 1n {tend} 0 50n
.save v(clka) v(vdd)
+ v(y1pfs) v(y1nfs) v(y2pfs) v(y2nfs) v(xfs.p2d)
+ v(y1pmid) v(y1nmid) v(y2pmid) v(y2nmid) v(xmid.p2d)
+ v(y1pwst) v(y1nwst) v(y2pwst) v(y2nwst) v(xwst.p2d)
+ v(xfs.xi1.xp) v(xfs.xi1.xn) v(xfs.xi1.cspt) v(xfs.xi1.csnt) v(xfs.xi1.cspb) v(xfs.xi1.csnb)
+ v(xfs.xi1.ctrl) v(xfs.xi1.xota.fn) v(xfs.xi1.xota.fp) v(xfs.xi1.xota.sn) v(xfs.xi1.xota.sp) v(xfs.xi1.xota.tail)
+ v(xwst.xi1.xp) v(xwst.xi1.xn) v(xwst.xi1.cspt) v(xwst.xi1.csnt) v(xwst.xi1.cspb) v(xwst.xi1.csnb)
+ v(xwst.xi1.ctrl) v(xwst.xi1.xota.fn) v(xwst.xi1.xota.fp) v(xwst.xi1.xota.sn) v(xwst.xi1.xota.sp) v(xwst.xi1.xota.tail)

.control
set num_threads=1
run

* Restate tclk and nstep = 12: control lines cannot read .param values.
let tclk = 1/256e3
let tstep0 = tclk/4 + 12*tclk
let t_before = tstep0 + tclk/4
let t_final = tstep0 + tclk/2 + 5*tclk - 50n
let t_cyc0 = tstep0
let t_cyc1 = tstep0 + tclk
let t_inp2 = tstep0 + 0.75*tclk
let vsup = v(vdd)[length(v(vdd))-1]
let vhalf = vsup/2
let lo = 0.3
let hi = vsup - 0.3

* expected steps, a1 (u - v) vref
set cases = ( fs mid wst )
set steps = ( 0.4 0.2 0.35 )
let nvalid = 0
let tworst = 0
let t2one = 0
let t2tenth = 0
let n2 = 0
let k = 1
foreach c $cases
  let kk = k
  let nominal = $steps[$&kk]

  * real P2 of the step cycle
  meas tran tp2d{$c} when v(x{$c}.p2d)=$&vhalf rise=1 td=$&t_before
  meas tran tp2{$c} when v(clka)=$&vhalf rise=1 td=$&t_inp2
  let t_on = tp2d{$c}
  let t_off = tp2{$c}
  let ya = v(y1p{$c}) - v(y1n{$c})
  meas tran y0{$c} find ya at=$&t_before
  meas tran yf{$c} find ya at=$&t_final
  meas tran p0{$c} find v(y1p{$c}) at=$&t_before
  meas tran n0{$c} find v(y1n{$c}) at=$&t_before
  meas tran pf{$c} find v(y1p{$c}) at=$&t_final
  meas tran nf{$c} find v(y1n{$c}) at=$&t_final
  let inside = (p0{$c} ge lo) and (p0{$c} le hi) and (n0{$c} ge lo) and (n0{$c} le hi) and (pf{$c} ge lo) and (pf{$c} le hi) and (nf{$c} ge lo) and (nf{$c} le hi)
  let step = yf{$c} - y0{$c}
  let charge_err = 100*(step - nominal)/nominal
  echo "case $c: step $&step V against $&nominal V ($&charge_err %)"

  * p2d jump
  meas tran jlop{$c} min v(y1p{$c}) from=$&t_cyc0 to=$&t_cyc1
  meas tran jlon{$c} min v(y1n{$c}) from=$&t_cyc0 to=$&t_cyc1
  meas tran jhip{$c} max v(y1p{$c}) from=$&t_cyc0 to=$&t_cyc1
  meas tran jhin{$c} max v(y1n{$c}) from=$&t_cyc0 to=$&t_cyc1

  * settling to 0.1 %, only for a step within 2 % of nominal inside the swing
  let band = 0.001*abs(step)
  let yfin = yf{$c}
  let err = abs(ya - yfin)
  if (abs(charge_err) le 2) and inside
    meas tran tin{$c} when err=$&band cross=last from=$&t_on to=$&t_off
    meas tran errend{$c} find err at=$&t_off
    let errend = errend{$c}
    if errend lt band
      let ts = (tin{$c} - t_on)*1e6
      echo "settle_time_{$c}_us = $&ts"
      let nvalid = nvalid + 1
      if ts gt tworst
        let tworst = ts
      end
    else
      echo "case $c: y1 is outside the band at the end of P2"
    end
  else
    echo "case $c: the step is not its nominal size +/-2 % inside the swing"
  end

  * int2 to 1 % and 0.1 %
  let za = v(y2p{$c}) - v(y2n{$c})
  meas tran z0{$c} find za at=$&t_before
  meas tran zf{$c} find za at=$&t_final
  let zstep = zf{$c} - z0{$c}
  let zfin = zf{$c}
  let zerr = abs(za - zfin)
  let zone = 0.01*abs(zstep)
  let ztenth = 0.001*abs(zstep)
  meas tran zend{$c} find zerr at=$&t_off
  let zend = zend{$c}
  if zend lt zone
    meas tran zin1{$c} when zerr=$&zone cross=last from=$&t_on to=$&t_off
    let t1 = (zin1{$c} - t_on)*1e6
    let n2 = n2 + 1
    if t1 gt t2one
      let t2one = t1
    end
    if zend lt ztenth
      meas tran zin2{$c} when zerr=$&ztenth cross=last from=$&t_on to=$&t_off
      let t2 = (zin2{$c} - t_on)*1e6
      if t2 gt t2tenth
        let t2tenth = t2
      end
    else
      let t2tenth = 99
    end
  else
    echo "case $c: int2 is outside 1 % of its step at the end of P2"
  end
  let k = k + 1
end

* Print the slowest case only when all three gave a time (design note 29).
if nvalid = 3
  echo "settle_time_us = $&tworst"
end
if n2 = 3
  echo "int2_settle_1pct_us = $&t2one"
  if t2tenth lt 90
    echo "int2_settle_01pct_us = $&t2tenth"
  else
    echo "int2 did not reach 0.1 % within P2 in every case"
  end
end

* int1's node extremes in the step cycle
set nodes = ( xp xn cspt csnt cspb csnb ctrl xota.fn xota.fp xota.sn xota.sp xota.tail )
let lowest = 9
let highest = -9
foreach c fs wst
  foreach n $nodes
    let w = (time ge t_cyc0) and (time le t_cyc1)
    let nmin = vecmin(v(x{$c}.xi1.{$n})*w + 9*(1 - w))
    let nmax = vecmax(v(x{$c}.xi1.{$n})*w - 9*(1 - w))
    echo "jump $c: $n from $&nmin to $&nmax V"
    if nmin lt lowest
      let lowest = nmin
    end
    if nmax gt highest
      let highest = nmax
    end
  end
  let olo = (jlop{$c} + jlon{$c} - abs(jlop{$c} - jlon{$c}))/2
  let ohi = (jhip{$c} + jhin{$c} + abs(jhip{$c} - jhin{$c}))/2
  echo "jump $c: outputs from $&olo to $&ohi V"
  if olo lt lowest
    let lowest = olo
  end
  if ohi gt highest
    let highest = ohi
  end
end
echo "jump_lowest_v = $&lowest"
echo "jump_highest_v = $&highest"
* junction forward bias in the step cycle: n+ below VSS or p+ above VDD
* Sources tied to their body sit at zero, so the figure is never below 0.
let fwd = 0 - lowest
if highest - vsup gt fwd
  let fwd = highest - vsup
end
if fwd lt 0
  let fwd = 0
end
echo "jump_forward_v = $&fwd"

* datasheet plot, case fs
let sw_from = t_before
let sw_to = tstep0 + 1.25*tclk
let sw_i1 = floor(length(time)*mean(time lt sw_from) + 0.5)
let sw_i2 = floor(length(time)*mean(time lt sw_to) + 0.5)
let sw_ya = v(y1pfs) - v(y1nfs)
let sw_p2d = v(xfs.p2d)
let sw_clk = v(clka)
let sw_time = time[sw_i1,sw_i2]
let sw_y1 = sw_ya[sw_i1,sw_i2]
let sw_p2dw = sw_p2d[sw_i1,sw_i2]
let sw_clkw = sw_clk[sw_i1,sw_i2]
let sw_yfin = 0*sw_time + yffs
* Copy the window into a plot of its own: wrdata writes a plot's whole scale.
set sw_plot = $curplot
setplot new
let time = {$sw_plot}.sw_time
let y1 = {$sw_plot}.sw_y1
let p2d = {$sw_plot}.sw_p2dw
let clk = {$sw_plot}.sw_clkw
let yfin = {$sw_plot}.sw_yfin
setscale time
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata settle_fs.dat y1 p2d clk yfin
.endc
.end
