Ansa ron_sw: switch on-resistance
.param vstart=1 tramp=1n
.include host.spice
.include ../cells/int1_sw.spice
.include ../cells/int2_sw.spice
* Use gear: the trapezoidal rule rings at sub-ns edges.
.options method=gear

XSUP vdd host_supply
VCMF cmf 0 {vdd/2}
VRPF rpf 0 {vdd/2+vref/2}
VRNF rnf 0 {vdd/2-vref/2}
* phase levels for the static instances
VHI hi 0 {vdd}
VLO lo 0 0

* Each instance has only the measured switches' phase on; each switch passes 10 mV at its own level.

* XA: input bootstrap, P1D through kit inverters, P1 low
VP1D p1d0 0 pulse(0 {vdd} 50n 1n 1n {tclk/2-100n} {tclk})
XI1 p1d0 0 0 vdd vdd p1db sky130_fd_sc_hd__inv_2
XI2 p1db 0 0 vdd vdd p1d sky130_fd_sc_hd__inv_2
* input steps while the switch is off, over VCM +/- 0.5 V
VSTEP vst 0 pwl(0 {vdd/2-0.5} {2*tclk} {vdd/2-0.5} {2*tclk+10n} {vdd/2-0.3}
+ {3*tclk} {vdd/2-0.3} {3*tclk+10n} {vdd/2-0.1} {4*tclk} {vdd/2-0.1} {4*tclk+10n} {vdd/2+0.1}
+ {5*tclk} {vdd/2+0.1} {5*tclk+10n} {vdd/2+0.3} {6*tclk} {vdd/2+0.3} {6*tclk+10n} {vdd/2+0.5})
VTAP cspba vst 10m
VTAN csnba vst 10m
VMA vdd vdda 0
XA vdda 0 vst vst rpf rnf cmf cspba csnba cmf cmf cmf cmf
+ lo hi p1d p1db lo hi lo hi lo hi lo hi int1_sw

* XRP: reference switches, DP on (VREFP onto CSPB, VREFN onto CSNB)
VRPP1 cspbr 0 {vdd/2+vref/2-0.01}
VRNN1 csnbr 0 {vdd/2-vref/2+0.01}
XRP vdd 0 cmf cmf rpf rnf cmf cspbr csnbr cmf cmf cmf cmf
+ lo hi lo hi lo hi lo hi hi lo lo hi int1_sw
* XRN: DN on (VREFP onto CSNB, VREFN onto CSPB)
VRPN1 csnbs 0 {vdd/2+vref/2-0.01}
VRNP1 cspbs 0 {vdd/2-vref/2+0.01}
XRN vdd 0 cmf cmf rpf rnf cmf cspbs csnbs cmf cmf cmf cmf
+ lo hi lo hi lo hi lo hi lo hi hi lo int1_sw
* XZ: bottom-plate reset, P1 on before P1D
VZP1 cspbz 0 {vdd/2-0.01}
XZ vdd 0 cmf cmf rpf rnf cmf cspbz cmf cmf cmf cmf cmf
+ hi lo lo hi lo hi lo hi lo hi lo hi int1_sw
* XT: top plates to VCM, P1 on; XS: top plates to the summing nodes, P2 on
VTC1 csptt 0 {vdd/2-0.01}
XT vdd 0 cmf cmf rpf rnf cmf cmf cmf csptt cmf cmf cmf
+ hi lo lo hi lo hi lo hi lo hi lo hi int1_sw
VSX1 cspts 0 {vdd/2-0.01}
XS vdd 0 cmf cmf rpf rnf cmf cmf cmf cspts cmf cmf cmf
+ lo hi lo hi hi lo lo hi lo hi lo hi int1_sw

* int2: Y: y1 gates and Cd2 bottoms to VCM, P1D on; y1 swept in the dc analysis
VY1 vy 0 {vdd/2}
VTY c2pby vy -10m
VDC2 d2pby 0 {vdd/2-0.01}
XY vdd 0 vy vy rpf rnf cmf c2pby cmf d2pby cmf cmf cmf cmf cmf
+ lo hi hi lo lo hi lo hi lo hi lo hi int2_sw
* R2P, R2N: references onto Cd2, DP and DN
VR2PP d2pbr 0 {vdd/2+vref/2-0.01}
VR2NN d2nbr 0 {vdd/2-vref/2+0.01}
XR2P vdd 0 cmf cmf rpf rnf cmf cmf cmf d2pbr d2nbr cmf cmf cmf cmf
+ lo hi lo hi lo hi lo hi hi lo lo hi int2_sw
VR2PN d2nbs 0 {vdd/2+vref/2-0.01}
VR2NP d2pbs 0 {vdd/2-vref/2+0.01}
XR2N vdd 0 cmf cmf rpf rnf cmf cmf cmf d2pbs d2nbs cmf cmf cmf cmf
+ lo hi lo hi lo hi lo hi lo hi hi lo int2_sw
* S2: Cs2 bottoms to VCM, P2D on
VSC2 c2pbs 0 {vdd/2-0.01}
XS2 vdd 0 cmf cmf rpf rnf cmf c2pbs cmf cmf cmf cmf cmf cmf cmf
+ lo hi lo hi lo hi hi lo lo hi lo hi int2_sw
* T2: top plates to VCM, P1 on; X2: top plates to the summing nodes, P2 on
VTC2 c2ptt 0 {vdd/2-0.01}
XT2 vdd 0 cmf cmf rpf rnf cmf cmf cmf cmf cmf c2ptt cmf cmf cmf
+ hi lo lo hi lo hi lo hi lo hi lo hi int2_sw
VSX2 c2pts 0 {vdd/2-0.01}
XX2 vdd 0 cmf cmf rpf rnf cmf cmf cmf cmf cmf c2pts cmf cmf cmf
+ lo hi lo hi hi lo lo hi lo hi lo hi int2_sw

.save i(vtap) i(vtan) i(vma) v(vdd) v(vy) i(vty)
+ i(vrpp1) i(vrnn1) i(vrpn1) i(vrnp1) i(vzp1) i(vtc1) i(vsx1)
+ i(vdc2) i(vr2pp) i(vr2nn) i(vr2pn) i(vr2np) i(vsc2) i(vtc2) i(vsx2)
+ v(xz.xbip_g) v(xz.xbin_g)

.control
set num_threads=1
* ---- plain switches: y1 swept over VCM +/- 0.4 V, the others static
op
let vc = v(vdd)/2
let ylo = vc - 0.4
let yhi = vc + 0.4
dc vy1 $&ylo $&yhi 0.01
let ry = 0.01/abs(i(vty))/1e3
let r_y1 = vecmax(ry)
let n = length(ry) - 1
let r_refp = 0.01/abs(i(vrpp1)[n])/1e3
let r = 0.01/abs(i(vrpn1)[n])/1e3
if r gt r_refp
  let r_refp = r
end
let r_refn = 0.01/abs(i(vrnn1)[n])/1e3
let r = 0.01/abs(i(vrnp1)[n])/1e3
if r gt r_refn
  let r_refn = r
end
let r_reset = 0.01/abs(i(vzp1)[n])/1e3
let r_vcm = 0.01/abs(i(vtc1)[n])/1e3
let r_sum = 0.01/abs(i(vsx1)[n])/1e3
let r2_refp = 0.01/abs(i(vr2pp)[n])/1e3
let r = 0.01/abs(i(vr2pn)[n])/1e3
if r gt r2_refp
  let r2_refp = r
end
let r2_refn = 0.01/abs(i(vr2nn)[n])/1e3
let r = 0.01/abs(i(vr2np)[n])/1e3
if r gt r2_refn
  let r2_refn = r
end
let r2_dvcm = 0.01/abs(i(vdc2)[n])/1e3
let r2_svcm = 0.01/abs(i(vsc2)[n])/1e3
let r2_vcm = 0.01/abs(i(vtc2)[n])/1e3
let r2_sum = 0.01/abs(i(vsx2)[n])/1e3
* The reset instance holds the input gates low only through leakage: check that they are off.
let gz = v(xz.xbip_g)[n]
if v(xz.xbin_g)[n] gt gz
  let gz = v(xz.xbin_g)[n]
end
* Keep them as strings: the dc plot's vectors are out of reach once the transient runs.
set s_y1 = "$&r_y1"
set s_refp = "$&r_refp"
set s_refn = "$&r_refn"
set s_reset = "$&r_reset"
set s_vcm = "$&r_vcm"
set s_sum = "$&r_sum"
set s2_refp = "$&r2_refp"
set s2_refn = "$&r2_refn"
set s2_dvcm = "$&r2_dvcm"
set s2_svcm = "$&r2_svcm"
set s2_vcm = "$&r2_vcm"
set s2_sum = "$&r2_sum"
set s_gz = "$&gz"
set s_ry = "$&ry"

* ---- input bootstrap: transient through its phases
tran 1n 27.34375u 0 2n
let tc = 3.90625e-6
let rb = vector(12)
* Average the current with let, not meas: a meas in a loop prints each step as a figure.
let k = 1
while k lt 7
  let ta = k*tc + tc/2 - 100e-9
  let wa = (time gt ta - 50e-9) and (time lt ta)
  let iap = mean(i(vtap)*wa)/mean(wa)
  let ian = mean(i(vtan)*wa)/mean(wa)
  let rb[2*k-2] = 0.01/abs(iap)/1e3
  let rb[2*k-1] = 0.01/abs(ian)/1e3
  let k = k + 1
end
let rbmax = vecmax(rb)
let rbmin = vecmin(rb)

echo "reset instance: input gates at $s_gz V"
echo "ron_boot_max_kohm = $&rbmax"
echo "ron_boot_min_kohm = $&rbmin"
echo "ron_refp_kohm = $s_refp"
echo "ron_refn_kohm = $s_refn"
echo "ron_reset_kohm = $s_reset"
echo "ron_vcm_kohm = $s_vcm"
echo "ron_sum_kohm = $s_sum"
echo "ron_y1_max_kohm = $s_y1"
echo "ron2_refp_kohm = $s2_refp"
echo "ron2_refn_kohm = $s2_refn"
echo "ron2_dvcm_kohm = $s2_dvcm"
echo "ron2_svcm_kohm = $s2_svcm"
echo "ron2_vcm_kohm = $s2_vcm"
echo "ron2_sum_kohm = $s2_sum"
* bootstrap current over cycle 3
let qdd = integ(i(vma))
let n1 = mean(time lt 11.71875e-6)*length(time)
let n2 = mean(time lt 15.625e-6)*length(time)
let iboot = (qdd[n2] - qdd[n1])/(time[n2] - time[n1])*1e9
echo "idd_boot_na = $&iboot"
echo "Ron of the input switches at VCM -0.5 -0.3 ... +0.5 V, P and N, kohm: $&rb"
echo "Ron of the y1 gates at VCM -0.4 ... +0.4 V in 10 mV steps, kohm: $s_ry"
.endc
.end
