* clkgen: clock generator and DAC driver
.param vstart=1 tramp=1n
.include host.spice
.include ../cells/clockgen.spice
.include ../cells/dacdrv.spice

Xsup VDDP host_supply
Xclk VDDP CLK host_clk
XREF VREFP VREFN VCM host_refs
VMG VDDP VDDG 0
VMD VDDP VDDD 0
XCG VDDG 0 CLK P1 P1B P1D P1DB P2 P2B P2D P2DB clockgen
* Phase-line loads, the gates each line drives in the IP
* P1: CMFB refresh switches, bottom-plate and top-plate switches, the comparator's tail and resets
XLP1A VCM P1 VCM 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
XLP1B VCM P1 VCM 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
XLP1C VCM P1 VCM 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2
XLP1D 0 P1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP1E VDDP P1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
* P1B, P2B: CMFB refresh switches
XLP1BA VCM P1B VCM VDDP sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
XLP2BA VCM P2B VCM VDDP sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
* P1D: bootstraps of the input and y1 switches, Cd2's reset
XLP1DA VDDP P1D VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XLP1DB VCM P1D VCM 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XLP1DC VCM P1D VCM 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
* P1DB: bootstraps' pull-downs, the TGs' pfet halves, the bottom-plate reset
XLP1DBA 0 P1DB 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
XLP1DBB VCM P1DB VCM VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XLP1DBC VCM P1DB VCM 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
* P2: CMFB refresh switches, summing-node switches
XLP2A VCM P2 VCM 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
XLP2B VCM P2 VCM 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2
XLP2C VCM P2 VCM 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
* P2D: Cs2's bottom-plate switches, dacdrv's NANDs (P2DB drives no gate)
XLP2DA VCM P2D VCM 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XLP2DB 0 P2D 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2
XLP2DC VDDP P2D VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2
* route
CWP1 P1 0 25f
CWP1B P1B 0 25f
CWP1D P1D 0 25f
CWP1DB P1DB 0 25f
CWP2 P2 0 25f
CWP2B P2B 0 25f
CWP2D P2D 0 25f
CWP2DB P2DB 0 25f

* bit stand-in, flips 200 ns after each CLK rise
VQS qs 0 pulse(0 {vdd} {tclk/4+200n} 1n 1n {tclk-1n} {2*tclk})
XQ1 qs 0 0 VDDP VDDP QB sky130_fd_sc_hd__inv_1
XQ2 QB 0 0 VDDP VDDP Q sky130_fd_sc_hd__inv_1
XDD VDDD 0 Q QB P2D DP DPB DN DNB dacdrv
* reference-switch loads and route
CDP DP 0 100f
CDPB DPB 0 100f
CDN DN 0 100f
CDNB DNB 0 100f

* tolerances of benches/comp.sp, edges to well under 0.1 ns
.option method=gear reltol=1e-5 vntol=1e-8

.control
set num_threads=1
save clk p1 p1b p1d p1db p2 p2b p2d p2db dp dn vddg vmg#branch vmd#branch
tran 0.2n 16.5u
let vh = v(vddg)[10]/2
meas tran cr2 when v(clk)=$&vh rise=2
meas tran cr3 when v(clk)=$&vh rise=3
meas tran cr4 when v(clk)=$&vh rise=4
meas tran cf2 when v(clk)=$&vh fall=2
meas tran cf3 when v(clk)=$&vh fall=3
* Cycle 2: CLK falling, P1 family off and P2 family on
meas tran f2a when v(p1)=$&vh fall=1 td=$&cf2
meas tran f2b when v(p1b)=$&vh rise=1 td=$&cf2
meas tran f2c when v(p1d)=$&vh fall=1 td=$&cf2
meas tran f2e when v(p1db)=$&vh rise=1 td=$&cf2
meas tran f2f when v(p2)=$&vh rise=1 td=$&cf2
meas tran f2h when v(p2b)=$&vh fall=1 td=$&cf2
meas tran f2i when v(p2d)=$&vh rise=1 td=$&cf2
meas tran f2j when v(p2db)=$&vh fall=1 td=$&cf2
let foff2 = f2a
if f2b > foff2
  let foff2 = f2b
end
if f2c > foff2
  let foff2 = f2c
end
if f2e > foff2
  let foff2 = f2e
end
let fon2 = f2f
if f2h < fon2
  let fon2 = f2h
end
if f2i < fon2
  let fon2 = f2i
end
if f2j < fon2
  let fon2 = f2j
end
let gf2 = fon2 - foff2
let df2a = f2c - f2a
let df2b = f2i - f2f
let p2on2 = f2i
if f2j > p2on2
  let p2on2 = f2j
end
* Cycle 2: next CLK rising, P2 family off and P1 family on
meas tran r2a when v(p2)=$&vh fall=1 td=$&cr3
meas tran r2b when v(p2b)=$&vh rise=1 td=$&cr3
meas tran r2c when v(p2d)=$&vh fall=1 td=$&cr3
meas tran r2e when v(p2db)=$&vh rise=1 td=$&cr3
meas tran r2f when v(p1)=$&vh rise=1 td=$&cr3
meas tran r2h when v(p1b)=$&vh fall=1 td=$&cr3
meas tran r2i when v(p1d)=$&vh rise=1 td=$&cr3
meas tran r2j when v(p1db)=$&vh fall=1 td=$&cr3
let roff2 = r2a
if r2b > roff2
  let roff2 = r2b
end
if r2c > roff2
  let roff2 = r2c
end
if r2e > roff2
  let roff2 = r2e
end
let ron2 = r2f
if r2h < ron2
  let ron2 = r2h
end
if r2i < ron2
  let ron2 = r2i
end
if r2j < ron2
  let ron2 = r2j
end
let gr2 = ron2 - roff2
let dr2a = r2c - r2a
let dr2b = r2i - r2f
let p2off2 = r2a
if r2b < p2off2
  let p2off2 = r2b
end
let tr2 = p2off2 - p2on2
let dmf2 = df2a
if df2b > dmf2
  let dmf2 = df2b
end
let dmr2 = dr2a
if dr2b > dmr2
  let dmr2 = dr2b
end
let sf2 = 2*dmf2 + gf2
let sr2 = 2*dmr2 + gr2
* Cycle 2: dacdrv, P2D rising to DP or DN rising
meas tran q2p when v(p2d)=$&vh rise=1 td=$&cf2
let tq2 = q2p - 50e-9
meas tran q2dp when v(dp)=$&vh rise=1 td=$&tq2
meas tran q2dn when v(dn)=$&vh rise=1 td=$&tq2
let q2d = q2dp
if q2dn < q2d
  let q2d = q2dn
end
let sk2 = q2d - q2p
* Cycle 3: CLK falling, P1 family off and P2 family on
meas tran f3a when v(p1)=$&vh fall=1 td=$&cf3
meas tran f3b when v(p1b)=$&vh rise=1 td=$&cf3
meas tran f3c when v(p1d)=$&vh fall=1 td=$&cf3
meas tran f3e when v(p1db)=$&vh rise=1 td=$&cf3
meas tran f3f when v(p2)=$&vh rise=1 td=$&cf3
meas tran f3h when v(p2b)=$&vh fall=1 td=$&cf3
meas tran f3i when v(p2d)=$&vh rise=1 td=$&cf3
meas tran f3j when v(p2db)=$&vh fall=1 td=$&cf3
let foff3 = f3a
if f3b > foff3
  let foff3 = f3b
end
if f3c > foff3
  let foff3 = f3c
end
if f3e > foff3
  let foff3 = f3e
end
let fon3 = f3f
if f3h < fon3
  let fon3 = f3h
end
if f3i < fon3
  let fon3 = f3i
end
if f3j < fon3
  let fon3 = f3j
end
let gf3 = fon3 - foff3
let df3a = f3c - f3a
let df3b = f3i - f3f
let p2on3 = f3i
if f3j > p2on3
  let p2on3 = f3j
end
* Cycle 3: next CLK rising, P2 family off and P1 family on
meas tran r3a when v(p2)=$&vh fall=1 td=$&cr4
meas tran r3b when v(p2b)=$&vh rise=1 td=$&cr4
meas tran r3c when v(p2d)=$&vh fall=1 td=$&cr4
meas tran r3e when v(p2db)=$&vh rise=1 td=$&cr4
meas tran r3f when v(p1)=$&vh rise=1 td=$&cr4
meas tran r3h when v(p1b)=$&vh fall=1 td=$&cr4
meas tran r3i when v(p1d)=$&vh rise=1 td=$&cr4
meas tran r3j when v(p1db)=$&vh fall=1 td=$&cr4
let roff3 = r3a
if r3b > roff3
  let roff3 = r3b
end
if r3c > roff3
  let roff3 = r3c
end
if r3e > roff3
  let roff3 = r3e
end
let ron3 = r3f
if r3h < ron3
  let ron3 = r3h
end
if r3i < ron3
  let ron3 = r3i
end
if r3j < ron3
  let ron3 = r3j
end
let gr3 = ron3 - roff3
let dr3a = r3c - r3a
let dr3b = r3i - r3f
let p2off3 = r3a
if r3b < p2off3
  let p2off3 = r3b
end
let tr3 = p2off3 - p2on3
let dmf3 = df3a
if df3b > dmf3
  let dmf3 = df3b
end
let dmr3 = dr3a
if dr3b > dmr3
  let dmr3 = dr3b
end
let sf3 = 2*dmf3 + gf3
let sr3 = 2*dmr3 + gr3
* Cycle 3: dacdrv, P2D rising to DP or DN rising
meas tran q3p when v(p2d)=$&vh rise=1 td=$&cf3
let tq3 = q3p - 50e-9
meas tran q3dp when v(dp)=$&vh rise=1 td=$&tq3
meas tran q3dn when v(dn)=$&vh rise=1 td=$&tq3
let q3d = q3dp
if q3dn < q3d
  let q3d = q3dn
end
let sk3 = q3d - q3p
* figures
let gmin = gf2
if gr2 < gmin
  let gmin = gr2
end
if gf3 < gmin
  let gmin = gf3
end
if gr3 < gmin
  let gmin = gr3
end
let dmin = df2a
if df2b < dmin
  let dmin = df2b
end
if dr2a < dmin
  let dmin = dr2a
end
if dr2b < dmin
  let dmin = dr2b
end
if df3a < dmin
  let dmin = df3a
end
if df3b < dmin
  let dmin = df3b
end
if dr3a < dmin
  let dmin = dr3a
end
if dr3b < dmin
  let dmin = dr3b
end
let trmin = tr2
if tr3 < trmin
  let trmin = tr3
end
let d2g = sf2
if sr2 > d2g
  let d2g = sr2
end
if sf3 > d2g
  let d2g = sf3
end
if sr3 > d2g
  let d2g = sr3
end
let skew = sk2
if sk3 > skew
  let skew = sk3
end
meas tran iavg avg i(vmg) from=$&cr2 to=$&cr4
meas tran idac avg i(vmd) from=$&cr2 to=$&cr4
let dpdn = (v(dp) + v(dn) - abs(v(dp) - v(dn)))/2
meas tran both max dpdn from=$&cr2 to=$&cr4
let d_ns = dmin*1e9
let g_ns = gmin*1e9
let transfer_us = trmin*1e6
let d2g_ns = d2g*1e9
let idd_ua = iavg*1e6
let dac_idd_ua = idac*1e6
let dac_skew_ns = skew*1e9
echo "d_ns = $&d_ns"
echo "g_ns = $&g_ns"
echo "transfer_us = $&transfer_us"
echo "d2g_ns = $&d2g_ns"
echo "idd_ua = $&idd_ua"
echo "dac_idd_ua = $&dac_idd_ua"
echo "dac_skew_ns = $&dac_skew_ns"
echo "dac_both_max_v = $&both"
.endc
.end
