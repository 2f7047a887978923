* comp: StrongARM comparator at 256 kHz, 1 mV and 0.4 V differential inputs of alternating sign
* The comparator under test (XC) sees VCM +/- 0.5 mV, the sign flipping at each falling edge of CLK,
* through 1 kohm per side with 0.8 pF to ground (the second integrator's output and Ci2), so its
* kickback lands on a realistic node. A second comparator (XL) sees +/- 0.2 V per side (0.4 V
* differential). CLK comes from the host's kit-inverter driver (it stands for P1). Each comparator
* has its own supply ammeter; idd_ua is XC's average over eight whole cycles, DOUT's 50 fF included.
* Printed: t_decide_ns (worst time from CLK rising to Q crossing VDD/2, both signs, 8 decisions),
* idd_ua, errors (wrong DOUT, 1 us after CLK rose, over 10 decisions of each comparator).
.param vstart=1 tramp=1n
.include host.spice
.include ../cells/comparator.spice
.param vsmall=0.5m vlarge=0.2

Xsup VDDP host_supply
Xclk VDDP CLK host_clk
VMC VDDP VDDC 0
VML VDDP VDDL 0

* Input of XC: negative at the first decision (t = tclk/4), positive at the second, and so on.
VIP ip 0 pulse({vcm-vsmall} {vcm+vsmall} {3*tclk/4} 10n 10n {tclk-10n} {2*tclk})
VIN in 0 pulse({vcm+vsmall} {vcm-vsmall} {3*tclk/4} 10n 10n {tclk-10n} {2*tclk})
RIP ip INP 1k
RIN in INN 1k
CIP INP 0 0.8p
CIN INN 0 0.8p
XC VDDC 0 INP INN CLK Q QB DOUT comparator
CDOUT DOUT 0 50f
* Estimated loads on Q and QB: dacdrv's NAND gates and 20 um of route.
CQ Q 0 5f
CQB QB 0 5f

* Input of XL: the same pattern at 0.4 V differential.
VLP lp 0 pulse({vcm-vlarge} {vcm+vlarge} {3*tclk/4} 10n 10n {tclk-10n} {2*tclk})
VLN ln 0 pulse({vcm+vlarge} {vcm-vlarge} {3*tclk/4} 10n 10n {tclk-10n} {2*tclk})
RLP lp LP 1k
RLN ln LN 1k
CLP LP 0 0.8p
CLN LN 0 0.8p
XL VDDL 0 LP LN CLK QL QBL DOUTL comparator
CDOUTL DOUTL 0 50f
CQL QL 0 5f
CQBL QBL 0 5f

* Known start: both latches hold Q = 1, so the first decision (Q = 0) is a transition.
.ic v(Q)={vdd} v(QB)=0 v(QL)={vdd} v(QBL)=0 v(XC.OA)={vdd} v(XC.OB)={vdd} v(XL.OA)={vdd} v(XL.OB)={vdd}

* Tight tolerances: at the default reltol (1e-3, about 1.8 mV on a node at VDD) the truncation
* error on the latch's internal nodes exceeds the 1 mV input, and decisions came out wrong or
* reversed depending on corner and integration method. At reltol = 1e-5 trap and gear agree.
.option method=gear reltol=1e-5 vntol=1e-8

* Measures are taken in the control part from the run itself: VDD/2 from the supply pin, the clock
* edges from CLK, so nothing depends on a constant copied here.
.control
set num_threads=1
save clk q dout doutl vddc vmc#branch
tran 1n 39.5u
let vh = v(vddc)[10]/2
* First CLK rise and the period.
meas tran tr1 when v(clk)=$&vh rise=1
meas tran tr2 when v(clk)=$&vh rise=2
let tper = tr2 - tr1
* Decisions 1 to 8 (decision 0 starts from the .ic state): worst CLK-to-Q delay, both signs.
let tw = 0
let k = 1
while k < 9
  let t0 = tr1 + k*tper - 100e-9
  meas tran tdk trig v(clk) val=$&vh rise=1 td=$&t0 targ v(q) val=$&vh cross=1 td=$&t0
  if tdk > tw
    let tw = tdk
  end
  let k = k + 1
end
* Errors: DOUT 1 us after each of 10 CLK rises; odd decisions expect 1, even ones 0.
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
* Average supply current of XC over eight whole cycles.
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
