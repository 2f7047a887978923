* comp: comparator on ota2's held output
.param vstart=1 tramp=1n
.include host.spice
.include ../cells/bias.spice
.include ../cells/clockgen.spice
.include int2_open.spice
.include ../cells/comparator.spice
.include ../cells/dacdrv.spice
.param vsmall=1m vlarge=0.2

Xsup VDDP host_supply
Xclk VDDP CLK host_clk
XREF VREFP VREFN VCM host_refs
XHIB VDDP IBIAS host_ibias
XBIAS VDDP 0 IBIAS VBN VBNC VBP VBPC bias
XCG VDDP 0 CLK P1 P1B P1D P1DB P2 P2B P2D P2DB clockgen
VMC VDDP VDDC 0
VML VDDP VDDL 0

* y1 steps so that y2 alternates between -v and +v
VYS ys 0 pulse({-2*vsmall} {2*vsmall} {3*tclk/4+100n} 1n 1n {tclk-1n} {2*tclk})
VYF yf ys pwl(0 {vsmall} {3*tclk/4+100n} {vsmall} {3*tclk/4+101n} 0)
EYSP Y1SP VCM yf 0 1
EYSN Y1SN VCM yf 0 -1
VYL yl 0 pulse({-2*vlarge} {2*vlarge} {3*tclk/4+100n} 1n 1n {tclk-1n} {2*tclk})
VYG yg yl pwl(0 {vlarge} {3*tclk/4+100n} {vlarge} {3*tclk/4+101n} 0)
EYLP Y1LP VCM yg 0 1
EYLN Y1LN VCM yg 0 -1

* Open the DC paths at 10 ns: held for the whole run, some corners stopped at t = 0 (design note 35).
.subckt int2_held VDD Y1P Y1N VCM Y2P Y2N VBN VBNC VBP VBPC P1 P1B P1D P1DB P2 P2B P2D P2DB INIT
XI2 VDD Y1P Y1N VCM VCM VCM Y2P Y2N X2P X2N X2N X2P CTRL CTRL VBN VBNC VBP VBPC
+ P1 P1B P1D P1DB P2 P2B P2D P2DB VDD 0 VDD 0 int2_open
SDP Y2P X2P INIT 0 swinit
SDN Y2N X2N INIT 0 swinit
BCD CD 0 V = min(max(v(VBN) + (v(Y2P) + v(Y2N))/2 - v(VCM), 0.3), 1.2)
SCD CD CTRL INIT 0 swinit
.ends int2_held
.model swinit sw vt=0.5 vh=0 ron=1k roff=1e16
VINIT INIT 0 pwl(0 1 10n 1 11n 0)

* XC: 1 mV
XIS VDDP Y1SP Y1SN VCM Y2SP Y2SN VBN VBNC VBP VBPC P1 P1B P1D P1DB P2 P2B P2D P2DB INIT int2_held
XC VDDC 0 Y2SP Y2SN P1 Q QB DOUT comparator
CDOUT DOUT 0 50f
XDAC VDDP 0 Q QB P2D DP DPB DN DNB dacdrv
CWQ Q 0 3f
CWQB QB 0 3f
CDP DP 0 100f
CDPB DPB 0 100f
CDN DN 0 100f
CDNB DNB 0 100f

* XL: 0.2 V
XIL VDDP Y1LP Y1LN VCM Y2LP Y2LN VBN VBNC VBP VBPC P1 P1B P1D P1DB P2 P2B P2D P2DB INIT int2_held
XL VDDL 0 Y2LP Y2LN P1 QL QBL DOUTL comparator
CDOUTL DOUTL 0 50f
CQL QL 0 5f
CQBL QBL 0 5f

* start both latches at Q = 1
.ic v(Q)={vdd} v(QB)=0 v(QL)={vdd} v(QBL)=0

* Keep reltol at 1e-5: at 1e-3 the simulator decided 1 mV wrongly (design note 13).
.option method=gear reltol=1e-5 vntol=1e-8

* levels and edges from the run itself
.control
set num_threads=1
save p1 q dout doutl vddc vmc#branch y2sp y2sn y2lp y2ln
tran 1n 43.5u
let vh = v(vddc)[10]/2
* second P1 rise (the first decision on a known y2) and the period
meas tran tr1 when v(p1)=$&vh rise=2
meas tran tr2 when v(p1)=$&vh rise=3
let tper = tr2 - tr1
let y2s = v(y2sp) - v(y2sn)
let y2l = v(y2lp) - v(y2ln)
let tfirst = tr1 - 50e-9
meas tran y2s1 find y2s at=$&tfirst
meas tran y2l1 find y2l at=$&tfirst
echo "y2 before the first decision: $&y2s1 V (XC), $&y2l1 V (XL)"
* decisions 1 to 8: worst P1-to-Q delay, both signs
let tw = 0
let k = 1
while k < 9
  let t0 = tr1 + k*tper - 100e-9
  meas tran tdk trig v(p1) val=$&vh rise=1 td=$&t0 targ v(q) val=$&vh cross=1 td=$&t0
  if tdk > tw
    let tw = tdk
  end
  let k = k + 1
end
* errors: DOUT 1 us after each of 10 P1 rises; even decisions expect 0, odd ones 1
let err = 0
let k = 0
while k < 10
  let ta = tr1 + k*tper + 1e-6
  meas tran dk find v(dout) at=$&ta
  meas tran lk find v(doutl) at=$&ta
  let odd = k - 2*floor(k/2)
  if odd > 0.5
    if dk < vh
      let err = err + 1
    end
    if lk < vh
      let err = err + 1
    end
  else
    if dk > vh
      let err = err + 1
    end
    if lk > vh
      let err = err + 1
    end
  end
  let k = k + 1
end
* XC's supply current over eight whole cycles
let ta = tr1 + tper
let tb = tr1 + 9*tper
meas tran iavg avg i(vmc) from=$&ta to=$&tb
let tdn = tw*1e9
let idd = iavg*1e6
echo "t_decide_ns = $&tdn"
echo "idd_ua = $&idd"
echo "errors = $&err"
.endc
.end
