Ansa ron_sw: int1_sw on-resistance
.param vstart=1 tramp=1n
.include host.spice
.include ../cells/int1_sw.spice
* Use gear: the trapezoidal rule rings at sub-ns edges and reads as false stress.
.options method=gear

XSUP vdd host_supply
* current meters
VMA vdd vdda 0
VMB vdd vddb 0
VMC vdd vddc 0
VCMF cmf 0 {vdd/2}
VRPF rpf 0 {vdd/2+vref/2}
VRNF rnf 0 {vdd/2-vref/2}

* phases through kit inverters
VP1D p1d0 0 pulse(0 {vdd} 50n 1n 1n {tclk/2-100n} {tclk})
XI1 p1d0 0 0 vdd vdd p1db sky130_fd_sc_hd__inv_2
XI2 p1db 0 0 vdd vdd p1d sky130_fd_sc_hd__inv_2
VDP dp0 0 pulse(0 {vdd} {tclk/2+50n} 1n 1n {tclk/2-100n} {tclk})
XI3 dp0 0 0 vdd vdd dpb sky130_fd_sc_hd__inv_2
XI4 dpb 0 0 vdd vdd dp sky130_fd_sc_hd__inv_2

* stepped voltage, changing while every switch is off
VSTEP vst 0 pwl(0 0.3 {2*tclk} 0.3 {2*tclk+10n} 0.5 {3*tclk} 0.5 {3*tclk+10n} 0.7
+ {4*tclk} 0.7 {4*tclk+10n} 0.9 {5*tclk} 0.9 {5*tclk+10n} 1.1 {6*tclk} 1.1 {6*tclk+10n} 1.3)

* XA: input TGs
VTAP cspba vst 10m
VTAN csnba vst 10m
XA vdda 0 vst vst rpf rnf cmf cspba csnba csta cnta cmf cmf
+ vdd 0 p1d p1db 0 vdd 0 vdd 0 vdd 0 vdd int1_sw
* P1 held on for the top plates' DC path

* XB: reference switches
VTBP cspbb vst 10m
VTBN csnbb vst 10m
XB vddb 0 cmf cmf vst vst cmf cspbb csnbb cstb cntb cmf cmf
+ vdd 0 0 vdd 0 vdd 0 vdd dp dpb 0 vdd int1_sw

* XC: top-plate switches, P1 and P2 held on
VSW vsw 0 {vdd/2}
VMVC vcmc vsw 0
VMXP xpc vsw 0
VTC csptc vsw 10m
XC vddc 0 cmf cmf rpf rnf vcmc cmf cmf csptc vsw xpc vsw
+ vdd 0 0 vdd vdd 0 0 vdd 0 vdd 0 vdd int1_sw

.save i(vtap) i(vtan) i(vtbp) i(vtbn) i(vmvc) i(vmxp) i(vtc) i(vma) i(vmb) v(vdd) v(vsw)
+ v(vst) v(p1d) v(dp) v(xa.xbip_g) v(xa.xbip_ct) v(xa.xbip_bt) v(xa.xbip_n) v(xa.xbip_gm)
+ v(cspba) v(xb.xbrp_g) v(xb.xbrp_ct) v(xb.xbrp_bt) v(xb.xbrp_n) v(xb.xbrp_gm) v(cspbb)

.control
set num_threads=1
* ---- XC: DC sweep of the plain top-plate switches
dc vsw 0.3 1.3 0.005
let rvcm = 0.01/abs(i(vmvc))/1e3
let rsum = 0.01/abs(i(vmxp))/1e3
* Ron at VDD/2 and the highest voltage at <= 50 kohm
let nh = floor((v(vdd)[0]/2 - 0.3)/0.005 + 0.5)
let r_vcm = rvcm[nh]
let r_sum = rsum[nh]
let vx_vcm = 0.3 + 0.005*(mean(rvcm le 50)*length(rvcm) - 1)
let vx_sum = 0.3 + 0.005*(mean(rsum le 50)*length(rsum) - 1)
* Keep them as strings: the dc plot's vectors are out of reach once the transient runs.
set s_rvcm = "$&r_vcm"
set s_rsum = "$&r_sum"
set s_vvcm = "$&vx_vcm"
set s_vsum = "$&vx_sum"
* ---- XA, XB: transient through the bootstrap's phases
tran 1n 27.34375u 0 2n
let tc = 3.90625e-6
let rb = vector(12)
let rp = vector(6)
let rn = vector(6)
* Average the current with let, not meas: a meas in a loop prints each step as a figure.
let k = 1
while k < 7
  let ta = k*tc + tc/2 - 100e-9
  let tb = k*tc + tc - 100e-9
  let wa = (time gt ta - 50e-9) and (time lt ta)
  let wb = (time gt tb - 50e-9) and (time lt tb)
  let iap = mean(i(vtap)*wa)/mean(wa)
  let ian = mean(i(vtan)*wa)/mean(wa)
  let ibp = mean(i(vtbp)*wb)/mean(wb)
  let ibn = mean(i(vtbn)*wb)/mean(wb)
  let rb[2*k-2] = 0.01/abs(iap)/1e3
  let rb[2*k-1] = 0.01/abs(ian)/1e3
  let rp[k-1] = 0.01/abs(ibp)/1e3
  let rn[k-1] = 0.01/abs(ibn)/1e3
  let k = k + 1
end
* VREFN's nfet, 0.3 to 0.7 V only
let rnlow = rn[0,2]
* stress, every terminal pair but the bodies
let s1 = abs(v(xa.xbip_g) - v(cspba))
let s2 = abs(v(xa.xbip_g) - v(vst))
let s3 = abs(v(xb.xbrp_g) - v(cspbb))
let s4 = abs(v(xb.xbrp_g) - v(vst))
let vgdmax = vecmax(s1)
if vecmax(s2) gt vgdmax
  let vgdmax = vecmax(s2)
end
if vecmax(s3) gt vgdmax
  let vgdmax = vecmax(s3)
end
if vecmax(s4) gt vgdmax
  let vgdmax = vecmax(s4)
end
let smax = vgdmax
let t1 = abs(v(xa.xbip_g) - v(xa.xbip_bt))
let t2 = abs(v(xa.xbip_g) - v(xa.xbip_n))
let t3 = abs(v(xa.xbip_ct) - v(xa.xbip_n))
let t4 = abs(v(xa.xbip_ct) - v(xa.xbip_g))
let t5 = abs(v(xa.xbip_g) - v(vdd))
let t6 = abs(v(xa.xbip_ct) - v(vdd))
let t7 = abs(v(xa.xbip_n) - v(xa.xbip_bt))
let t8 = abs(v(xa.xbip_g) - v(xa.xbip_gm))
let t9 = abs(v(xa.xbip_ct) - v(xa.xbip_bt))
let u1 = abs(v(xb.xbrp_g) - v(xb.xbrp_bt))
let u2 = abs(v(xb.xbrp_g) - v(xb.xbrp_n))
let u3 = abs(v(xb.xbrp_ct) - v(xb.xbrp_n))
let u4 = abs(v(xb.xbrp_ct) - v(xb.xbrp_g))
let u5 = abs(v(xb.xbrp_g) - v(vdd))
let u6 = abs(v(xb.xbrp_ct) - v(vdd))
let u7 = abs(v(xb.xbrp_n) - v(xb.xbrp_bt))
let u8 = abs(v(xb.xbrp_g) - v(xb.xbrp_gm))
let u9 = abs(v(xb.xbrp_ct) - v(xb.xbrp_bt))
foreach t t1 t2 t3 t4 t5 t6 t7 t8 t9 u1 u2 u3 u4 u5 u6 u7 u8 u9
  if vecmax($t) gt smax
    let smax = vecmax($t)
    echo "stress from $t"
  end
end
let rbmax = vecmax(rb)
let rbmin = vecmin(rb)
let rpmax = vecmax(rp)
let rnmax = vecmax(rnlow)
echo "ron_boot_max_kohm = $&rbmax"
echo "ron_boot_min_kohm = $&rbmin"
echo "ron_refp_max_kohm = $&rpmax"
echo "ron_refn_max_kohm = $&rnmax"
echo "ron_vcm_kohm = $s_rvcm"
echo "ron_sum_kohm = $s_rsum"
echo "vcm_sw_vmax_v = $s_vvcm"
echo "sum_sw_vmax_v = $s_vsum"
echo "vgd_sw_max_v = $&vgdmax"
echo "vstress_max_v = $&smax"
* bootstrap current over cycle 3
let qdd = integ(i(vma) + i(vmb))
let n1 = mean(time lt 11.71875e-6)*length(time)
let n2 = mean(time lt 15.625e-6)*length(time)
let iboot = (qdd[n2] - qdd[n1])/(time[n2] - time[n1])*1e9
echo "idd_boot_na = $&iboot"
echo "Ron of the input TGs at 0.3 0.5 ... 1.3 V, P and N, kohm: $&rb"
echo "Ron of VREFP's TG at 0.3 0.5 ... 1.3 V, kohm: $&rp"
echo "Ron of VREFN's nfet at 0.3 0.5 ... 1.3 V, kohm: $&rn"
.endc
.end
