Ansa bootstrap stress
.param vstart=1 tramp=1n
.param uicm=0.1
.include host.spice
.include ../cells/ansa_mod.spice
.param tstop={tclk/4+16*tclk}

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

* Use gear: the trapezoidal rule rings at sub-ns edges and reads as false stress.
.options method=gear
.tran 10n {tstop}

.control
set num_threads=1
run

* judge from cycle 4 on
let tclk = 1/256e3
let t_from = tclk/4 + 4*tclk
let win = time ge t_from

* bootstraps: path, source side, far side, phase, complement
set path = ( xa.xi1.xsw.xbip xa.xi1.xsw.xbin xa.xi1.xsw.xbrp xa.xi1.xsw.xbrn
+ xa.xi2.xsw.xbyp xa.xi2.xsw.xbyn xa.xi2.xsw.xbrp xa.xi2.xsw.xbrn
+ xb.xi1.xsw.xbip xb.xi1.xsw.xbin xb.xi1.xsw.xbrp xb.xi1.xsw.xbrn
+ xb.xi2.xsw.xbyp xb.xi2.xsw.xbyn xb.xi2.xsw.xbrp xb.xi2.xsw.xbrn )
set src = ( inpa inna xa.xi1.cspb xa.xi1.csnb xa.y1p xa.y1n xa.xi2.d2pb xa.xi2.d2nb
+ inpb innb xb.xi1.cspb xb.xi1.csnb xb.y1p xb.y1n xb.xi2.d2pb xb.xi2.d2nb )
set far = ( xa.xi1.cspb xa.xi1.csnb vrefp vrefp xa.xi2.c2pb xa.xi2.c2nb vrefp vrefp
+ xb.xi1.cspb xb.xi1.csnb vrefp vrefp xb.xi2.c2pb xb.xi2.c2nb vrefp vrefp )
set ph = ( xa.p1d xa.p1d xa.dp xa.dn xa.p1d xa.p1d xa.dp xa.dn
+ xb.p1d xb.p1d xb.dp xb.dn xb.p1d xb.p1d xb.dp xb.dn )
set phb = ( xa.p1db xa.p1db xa.dpb xa.dnb xa.p1db xa.p1db xa.dpb xa.dnb
+ xb.p1db xb.p1db xb.dpb xb.dnb xb.p1db xb.p1db xb.dpb xb.dnb )

* devices of the bootstrap cell: name, drain, gate, source, body, as roles
* (1 source side, 2 far side, 3 phase, 4 complement, 5 VDD, 6 g, 7 ct, 8 bt, 9 n, 10 gm, 0 VSS)
set dev = ( ms mp mb1 mb2 mt1 mt2 mnp mn2 mn1 mg2 mg1 )
set dd = ( 1 1 8 1 5 6 9 9 9 6 10 )
set dg = ( 6 4 4 6 6 9 3 3 6 5 4 )
set ds = ( 2 2 0 8 7 7 5 8 8 10 0 )
set db = ( 0 5 0 0 7 7 5 0 0 0 0 )

let worst = 0
let jworst = -10
let k = 1
foreach p $path
  let kk = k
  set nodes = ( $src[$&kk] $far[$&kk] $ph[$&kk] $phb[$&kk] vdd {$p}_g {$p}_ct {$p}_bt {$p}_n {$p}_gm )
  let j = 1
  foreach m $dev
    let jj = j
    set nd = $dd[$&jj]
    set ng = $dg[$&jj]
    set ns = $ds[$&jj]
    set nb = $db[$&jj]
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
    let s = (sgs + sgd + abs(sgs - sgd))/2
    let s = (s + sds + abs(s - sds))/2
    if s > worst
      let worst = s
      echo "stress: {$p}_{$m} gs $&sgs gd $&sgd ds $&sds V"
    end
    if $nb > 0
      let jd = vecmax(win*(vd - vb) - 10*(1 - win))
      let js = vecmax(win*(vs - vb) - 10*(1 - win))
    else
      let jd = vecmax(win*(vb - vd) - 10*(1 - win))
      let js = vecmax(win*(vb - vs) - 10*(1 - win))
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
let y1a = v(xa.y1p) - v(xa.y1n)
let y1b = v(xb.y1p) - v(xb.y1n)
let ya1 = vecmax(win*abs(y1a))
let yb1 = vecmax(win*abs(y1b))
echo "y1 peaks: A $&ya1 V, B $&yb1 V"
.endc
.end
