Ansa bootstrap stress
.param vstart=1 tramp=1n
.param uicm=0.1
.include host.spice
.include ../cells/ansa_mod.spice
.param tstop={tclk/4+26*tclk}

XSUP vdd host_supply
XREF vrefp vrefn vcm host_refs
XCLK vdd clk host_clk
XIBA vdd iba host_ibias
XIBB vdd ibb host_ibias
XINA inpa inna host_input uin=0.75 uicm={uicm}
XINB inpb innb host_input uin=-0.75 uicm={uicm}
XA vdd 0 inpa inna vrefp vrefn vcm iba clk douta ansa_mod
XB vdd 0 inpb innb vrefp vrefn vcm ibb clk doutb ansa_mod
CDA douta 0 50f
CDB doutb 0 50f
* Start the outputs at VCM: the switched-capacitor CMFB holds no defined charge in the operating point.
.ic v(xa.y1p)={vcm} v(xa.y1n)={vcm} v(xa.y2p)={vcm} v(xa.y2n)={vcm}
+ v(xb.y1p)={vcm} v(xb.y1n)={vcm} v(xb.y2p)={vcm} v(xb.y2n)={vcm}

* Use gear: the trapezoidal rule rings at sub-ns edges and reads as false stress.
.options method=gear
.tran 10n {tstop}
.save v(vdd) v(vcm) v(inpa) v(inna) v(inpb) v(innb)
+ v(xa.y1p) v(xa.y1n) v(xa.y2p) v(xa.y2n) v(xb.y1p) v(xb.y1n) v(xb.y2p) v(xb.y2n)
+ v(xa.p1d) v(xa.p1db) v(xb.p1d) v(xb.p1db)
+ v(xa.xi1.cspb) v(xa.xi1.csnb) v(xb.xi1.cspb) v(xb.xi1.csnb)
+ v(xa.xi1.xsw.xbip_g) v(xa.xi1.xsw.xbip_ct) v(xa.xi1.xsw.xbip_bt) v(xa.xi1.xsw.xbip_n)
+ v(xa.xi1.xsw.xbip_gm) v(xa.xi1.xsw.xbip_w)
+ v(xa.xi1.xsw.xbin_g) v(xa.xi1.xsw.xbin_ct) v(xa.xi1.xsw.xbin_bt) v(xa.xi1.xsw.xbin_n)
+ v(xa.xi1.xsw.xbin_gm) v(xa.xi1.xsw.xbin_w)
+ v(xb.xi1.xsw.xbip_g) v(xb.xi1.xsw.xbip_ct) v(xb.xi1.xsw.xbip_bt) v(xb.xi1.xsw.xbip_n)
+ v(xb.xi1.xsw.xbip_gm) v(xb.xi1.xsw.xbip_w)
+ v(xb.xi1.xsw.xbin_g) v(xb.xi1.xsw.xbin_ct) v(xb.xi1.xsw.xbin_bt) v(xb.xi1.xsw.xbin_n)
+ v(xb.xi1.xsw.xbin_gm) v(xb.xi1.xsw.xbin_w)

.control
set num_threads=1
run

* Judge from the cycle after which every output common mode stays within 20 mV of VCM,
* over at least three cycles: before that the loop is still recovering from its start.
let tclk = 1/256e3
let ncyc = 26
let kfrom = 2
let k = 2
while k le ncyc
  let tk = tclk/4 + k*tclk - 20e-9
  let nk = floor(length(time)*mean(time lt tk) + 0.5)
  let cmk = 0
  foreach y xa.y1 xa.y2 xb.y1 xb.y2
    let c0 = abs((v({$y}p)[nk] + v({$y}n)[nk])/2 - v(vcm)[nk])
    if c0 gt cmk
      let cmk = c0
    end
  end
  if cmk ge 0.02
    let kfrom = k + 1
  end
  let cmkmv = 1000*cmk
  echo "cycle $&k: output common mode up to $&cmkmv mV from VCM"
  let k = k + 1
end
let t_from = tclk/4 + kfrom*tclk - 20e-9
let win = time ge t_from
echo "judged from cycle $&kfrom"

* bootstraps: path, input, far side
set path = ( xa.xi1.xsw.xbip xa.xi1.xsw.xbin xb.xi1.xsw.xbip xb.xi1.xsw.xbin )
set src = ( inpa inna inpb innb )
set far = ( xa.xi1.cspb xa.xi1.csnb xb.xi1.cspb xb.xi1.csnb )
set top = ( xa xa xb xb )

* devices: name, type (1 nfet, 2 pfet), drain, gate, source, body, as roles
* (1 input, 2 far side, 3 p1d, 4 p1db, 5 VDD, 6 g, 7 ct, 8 bt, 9 n, 10 gm, 11 w, 0 VSS)
set dev = ( ms mp mbn mbp mb1 mt1 mt2 mw1 mw2 mnp mn2 mg2 mg1 )
set dt = ( 1 2 1 2 1 2 2 2 2 2 1 1 1 )
set dd = ( 1 1 1 1 8 5 6 5 7 9 9 6 10 )
set dg = ( 6 4 3 4 4 6 9 6 9 3 3 5 4 )
set ds = ( 2 2 8 8 0 7 7 11 11 5 8 10 0 )
set db = ( 0 5 0 5 0 11 11 11 11 5 0 0 0 )

if kfrom le ncyc - 3
  let worst = 0
  let jworst = -10
  let k = 1
  foreach p $path
    let kk = k
    set x = $top[$&kk]
    set nodes = ( $src[$&kk] $far[$&kk] {$x}.p1d {$x}.p1db vdd {$p}_g {$p}_ct {$p}_bt {$p}_n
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
      let sgs = vecmax(win*abs(vg - vs))
      let sgd = vecmax(win*abs(vg - vd))
      let sds = vecmax(win*abs(vd - vs))
      * gate to body only while no channel is formed (0.3 V below threshold at most)
      let vlo = (vd + vs - abs(vd - vs))/2
      let vhi = (vd + vs + abs(vd - vs))/2
      if $ty = 1
        let nochan = (vg - vlo) lt 0.3
        let jd = vecmax(win*(vb - vd) - 10*(1 - win))
        let js = vecmax(win*(vb - vs) - 10*(1 - win))
      else
        let nochan = (vhi - vg) lt 0.3
        let jd = vecmax(win*(vd - vb) - 10*(1 - win))
        let js = vecmax(win*(vs - vb) - 10*(1 - win))
      end
      let sgb = vecmax(win*nochan*abs(vg - vb))
      let s = (sgs + sgd + abs(sgs - sgd))/2
      let s = (s + sds + abs(s - sds))/2
      let s = (s + sgb + abs(s - sgb))/2
      if s > worst
        let worst = s
        echo "stress: {$p}_{$m} gs $&sgs gd $&sgd ds $&sds gb $&sgb V"
      end
      let jf = (jd + js + abs(jd - js))/2
      if jf > jworst
        let jworst = jf
        echo "junction: {$p}_{$m} forward $&jf V"
      end
      let j = j + 1
    end
    let k = k + 1
  end
  echo "boot_stress_v = $&worst"
  echo "junction_forward_v = $&jworst"
else
  echo "the output common modes did not stay within 20 mV of VCM for the last three cycles: no figure"
end
let y1a = v(xa.y1p) - v(xa.y1n)
let y1b = v(xb.y1p) - v(xb.y1n)
let ya1 = vecmax(win*abs(y1a))
let yb1 = vecmax(win*abs(y1b))
echo "y1 peaks: A $&ya1 V, B $&yb1 V"
.endc
.end
