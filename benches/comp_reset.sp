* comp_reset: comparator decisions and resets on tens of mV
.param vstart=1 tramp=1n
.include host.spice
.include ../cells/clockgen.spice
.include ../cells/comparator.spice
.include ../cells/dacdrv.spice
.param ncyc=160
.param ylow=40m yhigh=100m
.param tstop={tclk/4+ncyc*tclk}

Xsup VDDP host_supply
Xclk VDDP CLK host_clk
XREF VREFP VREFN VCM host_refs
XCG VDDP 0 CLK P1 P1B P1D P1DB P2 P2B P2D P2DB clockgen

* y2 steps in P2, ylow to yhigh, sign pattern of period 6
* The sign is the product of two square waves, so runs of one bit alternate with single bits.
VSA sa 0 pulse(-1 1 {3*tclk/4+300n} 1n 1n {tclk-1n} {2*tclk})
VSB sb 0 pulse(-1 1 {3*tclk/4+300n} 1n 1n {3*tclk-1n} {6*tclk})
VAM am 0 pwl(0 {ylow} {tstop} {yhigh})
BY2 y2 0 V = v(am)*v(sa)*v(sb)
EYP y2pi VCM y2 0 0.5
EYN y2ni VCM y2 0 -0.5
* ota2's output: its load caps behind its output resistance
RYP y2pi Y2P 50k
RYN y2ni Y2N 50k
CYP Y2P 0 1p
CYN Y2N 0 1p

XC VDDP 0 Y2P Y2N P1 Q QB DOUT comparator
CDOUT DOUT 0 50f
XDAC VDDP 0 Q QB P2D DP DPB DN DNB dacdrv
CWQ Q 0 3f
CWQB QB 0 3f
CDP DP 0 100f
CDPB DPB 0 100f
CDN DN 0 100f
CDNB DNB 0 100f
CWP1 P1 0 25f

* the whole-modulator deck's solver options and breakpoints
.options reltol=1e-3 trtol=2 klu bypass=1
.include breaks.spice
.ic v(Q)={vdd} v(QB)=0
.tran {tclk/32} {tstop}

.control
set num_threads=1
save p1 q dout y2p y2n
run
let vh = v(q)[0]/2
* Restate ncyc: control lines cannot read .param values (design note 17).
let ncyc = 160
meas tran tp1 when v(p1)=$&vh rise=2
meas tran tp2 when v(p1)=$&vh rise=3
let tper = tp2 - tp1
let y2d = v(y2p) - v(y2n)

* each cycle: Q after the decision, Q before the next one, and the sign of y2
let errors = 0
let changes = 0
let k = 0
while k < ncyc - 3
  let ta = tp1 + k*tper - 50e-9
  let tb = tp1 + k*tper + 300e-9
  let tc = tp1 + (k + 1)*tper - 20e-9
  meas tran yk find y2d at=$&ta
  meas tran qb find v(q) at=$&tb
  meas tran qc find v(q) at=$&tc
  if (qb - vh)*yk < 0
    let errors = errors + 1
  end
  if (qb - vh)*(qc - vh) < 0
    let changes = changes + 1
    echo "latch change after decision $&k: y2 $&yk V"
  end
  let k = k + 1
end
let decisions = ncyc - 3
echo "decisions = $&decisions"
echo "decision_errors = $&errors"
echo "latch_changes = $&changes"
.endc
.end
