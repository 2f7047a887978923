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
+ v(inp) v(inn) v(xdut.xi1.cspb) v(xdut.xi1.csnb) v(xdut.p1d) v(xdut.p1db)
+ v(xdut.xi1.xsw.xbip_g) v(xdut.xi1.xsw.xbip_ct) v(xdut.xi1.xsw.xbip_bt) v(xdut.xi1.xsw.xbip_n) v(xdut.xi1.xsw.xbip_gm) v(xdut.xi1.xsw.xbip_w)
+ v(xdut.xi1.xsw.xbin_g) v(xdut.xi1.xsw.xbin_ct) v(xdut.xi1.xsw.xbin_bt) v(xdut.xi1.xsw.xbin_n) v(xdut.xi1.xsw.xbin_gm) v(xdut.xi1.xsw.xbin_w)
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

* input bootstrap stress over the ramp and the cycles after it, as in boot_stress
set path = ( xdut.xi1.xsw.xbip xdut.xi1.xsw.xbin )
set src = ( inp inn )
set far = ( xdut.xi1.cspb xdut.xi1.csnb )
* devices: name, type (1 nfet, 2 pfet), drain, gate, source, body, as roles
* (1 input, 2 far side, 3 p1d, 4 p1db, 5 VDD, 6 g, 7 ct, 8 bt, 9 n, 10 gm, 11 w, 0 VSS)
set dev = ( ms mp mbn mbp mb1 mt1 mt2 mw1 mw2 mnp mn2 mg2 mg1 )
set dt = ( 1 2 1 2 1 2 2 2 2 2 1 1 1 )
set dd = ( 1 1 1 1 8 5 6 5 7 9 9 6 10 )
set dg = ( 6 4 3 4 4 6 9 6 9 3 3 5 4 )
set ds = ( 2 2 8 8 0 7 7 11 11 5 8 10 0 )
set db = ( 0 5 0 5 0 11 11 11 11 5 0 0 0 )
let worst = 0
let k = 1
foreach p $path
  let kk = k
  set nodes = ( $src[$&kk] $far[$&kk] xdut.p1d xdut.p1db vdd {$p}_g {$p}_ct {$p}_bt {$p}_n
  + {$p}_gm {$p}_w )
  let j = 1
  foreach m $dev
    let jj = j
    set nd = $dd[$&jj]
    set ng = $dg[$&jj]
    set ns = $ds[$&jj]
    set nb = $db[$&jj]
    set ty = $dt[$&jj]
    let vd = 0*time
    let vg = 0*time
    let vs = 0*time
    let vb = 0*time
    if $nd > 0
      let vd = v($nodes[$nd])
    end
    if $ng > 0
      let vg = v($nodes[$ng])
    end
    if $ns > 0
      let vs = v($nodes[$ns])
    end
    if $nb > 0
      let vb = v($nodes[$nb])
    end
    let sgs = vecmax(abs(vg - vs))
    let sgd = vecmax(abs(vg - vd))
    let sds = vecmax(abs(vd - vs))
    let vlo = (vd + vs - abs(vd - vs))/2
    let vhi = (vd + vs + abs(vd - vs))/2
    if $ty = 1
      let nochan = (vg - vlo) lt 0.3
    else
      let nochan = (vhi - vg) lt 0.3
    end
    let sgb = vecmax(nochan*abs(vg - vb))
    let s = (sgs + sgd + abs(sgs - sgd))/2
    let s = (s + sds + abs(s - sds))/2
    let s = (s + sgb + abs(s - sgb))/2
    if s > worst
      let worst = s
      echo "stress: {$p}_{$m} gs $&sgs gd $&sgd ds $&sds gb $&sgb V"
    end
    let j = j + 1
  end
  let k = k + 1
end
echo "boot_stress_ramp_v = $&worst"
.endc
.end
