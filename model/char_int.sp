Ansa integrators in a held step
.param vstart=1 tramp=1n
.param uicm=0
.include ../benches/host.spice
.include ../benches/int_pair.spice
.options reltol=1e-4 klu bypass=1

.param tstep={tclk/4+16*tclk}
.param tstop={tclk/4+25*tclk}

XSUP vdd host_supply
XREF vrefp vrefn vcm host_refs
XCLK vdd clka host_clk
XIBS vdd ib host_ibias

* hold the step cycle's P2: EN falls and rises while CLK is low
VEN en0 0 pwl(0 {vdd} {tstep+0.75*tclk} {vdd} {tstep+0.75*tclk+2n} 0 {tstep+4.75*tclk} 0 {tstep+4.75*tclk+2n} {vdd})
XEN1 en0 0 0 vdd vdd en1 sky130_fd_sc_hd__inv_2
XEN2 en1 0 0 vdd vdd en sky130_fd_sc_hd__inv_2
XAND clka en 0 0 vdd vdd clkg sky130_fd_sc_hd__and2_2

* v, inverted in VQ, 50 ns after CLK rises as the comparator's
VQ q0 0 pwl(0 0
+ {tclk/4+1*tclk+50n} 0 {tclk/4+1*tclk+52n} {vdd} {tclk/4+3*tclk+50n} {vdd} {tclk/4+3*tclk+52n} 0
+ {tclk/4+5*tclk+50n} 0 {tclk/4+5*tclk+52n} {vdd} {tclk/4+7*tclk+50n} {vdd} {tclk/4+7*tclk+52n} 0
+ {tclk/4+9*tclk+50n} 0 {tclk/4+9*tclk+52n} {vdd} {tclk/4+11*tclk+50n} {vdd} {tclk/4+11*tclk+52n} 0
+ {tclk/4+13*tclk+50n} 0 {tclk/4+13*tclk+52n} {vdd} {tclk/4+15*tclk+50n} {vdd} {tclk/4+15*tclk+52n} 0
+ {tstep+50n} 0 {tstep+52n} {vdd})
XQA q0 0 0 vdd vdd q sky130_fd_sc_hd__inv_2
XQB q 0 0 vdd vdd qb sky130_fd_sc_hd__inv_2

* u steps to +1 in the P2 of cycle 15, while the input switches are open
XIN inp inn host_input_step u0=0 u1=1 tu={tstep-0.4*tclk} uicm={uicm}
XC vdd inp inn vrefp vrefn vcm ib clkg q qb y1p y1n y2p y2n int_pair

.tran 1n {tstop} 0 50n
.save v(clka) v(vdd) v(y1p) v(y1n) v(y2p) v(y2n) v(xc.p2d) v(xc.p2) v(xc.p1d) v(xc.p1)

.control
set num_threads=1
run

* times from the parameters above (tclk from benches/host.spice)
let tclk = 1/256e3
let tstep = tclk/4 + 16*tclk
let t_end3 = tclk/4 + 4*tclk - 10n
let t_before = tstep - 10n
let t_final = tstep + 4.75*tclk - 10n
let t_swing = tclk/4 + 25*tclk - 10n
let vhalf = v(vdd)[length(v(vdd))-1]/2
let y1 = v(y1p) - v(y1n)
let y2 = v(y2p) - v(y2n)

* integration time of a normal cycle (3): P2D rising to P2 falling
meas tran tp2dn when v(xc.p2d)=$&vhalf rise=1 td=$&t_end3
meas tran tp2fn when v(xc.p2)=$&vhalf fall=1 td=$&tp2dn
let int_t = tp2fn - tp2dn
echo "int_t = $&int_t"

* input tracking time of cycle 3: P1D rising to P1 falling, when Cs1's top plate opens
let t_start3 = tclk/4 + 3*tclk - 10n
meas tran tp1dr when v(xc.p1d)=$&vhalf rise=1 td=$&t_start3
meas tran tp1f when v(xc.p1)=$&vhalf fall=1 td=$&tp1dr
let samp_t = tp1f - tp1dr
echo "samp_t = $&samp_t"

* y1 and y2 at the end of each hold cycle from 7 on, once the pattern has settled at ss_cold
foreach k 7 8 9 10 11 12 13 14 15
  let tk = tclk/4 + ($k + 1)*tclk - 10n
  meas tran y1k$k find y1 at=$&tk
  meas tran y2k$k find y2 at=$&tk
  let yk = y1k$k
  let zk = y2k$k
  echo "y1_end_$k = $&yk"
  echo "y2_end_$k = $&zk"
end
meas tran y1b find y1 at=$&t_before
echo "int1_start = $&y1b"

* step cycle: P2D rising, the held P2's final value
meas tran tp2ds when v(xc.p2d)=$&vhalf rise=1 td=$&tstep
meas tran y1f find y1 at=$&t_final
meas tran y2b find y2 at=$&t_before
meas tran y2f find y2 at=$&t_final
echo "int1_final = $&y1f"
echo "int2_start = $&y2b"
echo "int2_final = $&y2f"

* each output: the jump against the step in the first 100 ns, then slew and tau
let tj = tp2ds + 100n
foreach k 1 2
  if $k = 1
    let yk = y1
    let y0 = y1b
    let yfin = y1f
  else
    let yk = y2
    let y0 = y2b
    let yfin = y2f
  end
  meas tran jmin$k min yk from=$&tp2ds to=$&tj
  meas tran jmax$k max yk from=$&tp2ds to=$&tj
  if yfin gt y0
    let yj = jmin$k
  else
    let yj = jmax$k
  end
  let jump = yj - y0
  let dist = yfin - yj
  let y20 = yj + 0.2*dist
  let y60 = yj + 0.6*dist
  meas tran t20$k when yk=$&y20 cross=last from=$&tp2ds to=$&t_final
  meas tran t60$k when yk=$&y60 cross=last from=$&tp2ds to=$&t_final
  let slew = 0.4*abs(dist)/(t60$k - t20$k)
  let err = abs(yk - yfin)
  let e5 = 0.05*abs(dist)
  let e05 = 0.005*abs(dist)
  meas tran te5$k when err=$&e5 cross=last from=$&tp2ds to=$&t_final
  meas tran te05$k when err=$&e05 cross=last from=$&tp2ds to=$&t_final
  let tau = (te05$k - te5$k)/ln(10)
  echo "int{$k}_jump_v = $&jump"
  echo "int{$k}_slew = $&slew"
  echo "int{$k}_tau = $&tau"
end

* swing: y1 after four more cycles at v = -1, u = +1 (0.4 V a cycle)
meas tran y1s find y1 at=$&t_swing
meas tran y2s find y2 at=$&t_swing
echo "int1_swing = $&y1s"
echo "int2_swing = $&y2s"
.endc
.end
