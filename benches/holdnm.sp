Hold noise margin bench

VDD VDD 0 {vdd}
* the periphery supply, off in retention
VVVDD VVDD 0 0

* controls at their retention levels
* One buffer drives all 16 wordlines of a port, and one each the paired enables and data, because
* this is a DC bench and fewer buffers keep the mismatch run's parse time down.
VLO LO 0 pwl(0 0 1u 0)
XBWLA  LO 0 0 VDD VDD WLA sky130_fd_sc_hd__buf_2
XBWLB  LO 0 0 VDD VDD WLB sky130_fd_sc_hd__buf_2
XBSAE  LO 0 0 VDD VDD SAE sky130_fd_sc_hd__buf_2
XBFE   LO 0 0 VDD VDD FOOT_EN sky130_fd_sc_hd__buf_2
XBPCH  LO 0 0 VDD VDD PCHN sky130_fd_sc_hd__buf_2
XBWEN  LO 0 0 VDD VDD WEN sky130_fd_sc_hd__buf_2
XBD    LO 0 0 VDD VDD D sky130_fd_sc_hd__buf_2

* column under test, with its precharge and write drivers
XS WLA WLA WLA WLA WLA WLA WLA WLA WLA WLA WLA WLA WLA WLA WLA WLA WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB WLB BLA BLBA BLB BLBB SAE SAE QA QAB QB QBB FOOT_EN VDD VVDD VGND 0 dpram_slice
XPCA BLA BLBA PCHN VVDD precharge
XPCB BLB BLBB PCHN VVDD precharge
XWDA BLA BLBA D WEN VVDD 0 write_driver
XWDB BLB BLBB D WEN VVDD 0 write_driver
* sense amplifier loads
XLQA  QA  0 0 VDD VDD LQA  sky130_fd_sc_hd__buf_2
XLQAB QAB 0 0 VDD VDD LQAB sky130_fd_sc_hd__buf_2
XLQB  QB  0 0 VDD VDD LQB  sky130_fd_sc_hd__buf_2
XLQBB QBB 0 0 VDD VDD LQBB sky130_fd_sc_hd__buf_2
CLQA  LQA  0 10f
CLQAB LQAB 0 10f
CLQB  LQB  0 10f
CLQBB LQBB 0 10f

* VGND search ramp and hold source, XR7 forcing ramps
VFS FS 0 pwl(0 0 1 {vdd/2})
RFS FS VGND 1
VFG FG 0 0
RFG FG VGND 1e15
VFQ FQ 0 pwl(0 0 2u 0 1.002m {vdd})
RFQ FQ xs.xr7.q 1e15
VFQB FQB 0 pwl(0 {vdd} 2u {vdd} 1.002m 0)
RFQB FQB xs.xr7.qb 1e15

* checkerboard, odd rows 1
* The .ic holds all 16 cells while each transient's initial point is found, because gmin stepping
* dropped their .nodeset states in some samples at sf and ss, and left row 7 at its metastable point
* through the whole VGND search in one sample at fs (array-14). Their low nodes then rise to VGND
* within ns. In the curves the 1-ohm source overrides row 7's .ic from the first step, and the curves
* are taken only after the first 2 us.
.nodeset
+ v(xs.xr0.q)=0 v(xs.xr0.qb)={vdd}
+ v(xs.xr1.q)={vdd} v(xs.xr1.qb)=0
+ v(xs.xr2.q)=0 v(xs.xr2.qb)={vdd}
+ v(xs.xr3.q)={vdd} v(xs.xr3.qb)=0
+ v(xs.xr4.q)=0 v(xs.xr4.qb)={vdd}
+ v(xs.xr5.q)={vdd} v(xs.xr5.qb)=0
+ v(xs.xr6.q)=0 v(xs.xr6.qb)={vdd}
+ v(xs.xr7.q)={vdd} v(xs.xr7.qb)=0
+ v(xs.xr8.q)=0 v(xs.xr8.qb)={vdd}
+ v(xs.xr9.q)={vdd} v(xs.xr9.qb)=0
+ v(xs.xr10.q)=0 v(xs.xr10.qb)={vdd}
+ v(xs.xr11.q)={vdd} v(xs.xr11.qb)=0
+ v(xs.xr12.q)=0 v(xs.xr12.qb)={vdd}
+ v(xs.xr13.q)={vdd} v(xs.xr13.qb)=0
+ v(xs.xr14.q)=0 v(xs.xr14.qb)={vdd}
+ v(xs.xr15.q)={vdd} v(xs.xr15.qb)=0
.ic
+ v(xs.xr0.q)=0 v(xs.xr0.qb)={vdd}
+ v(xs.xr1.q)={vdd} v(xs.xr1.qb)=0
+ v(xs.xr2.q)=0 v(xs.xr2.qb)={vdd}
+ v(xs.xr3.q)={vdd} v(xs.xr3.qb)=0
+ v(xs.xr4.q)=0 v(xs.xr4.qb)={vdd}
+ v(xs.xr5.q)={vdd} v(xs.xr5.qb)=0
+ v(xs.xr6.q)=0 v(xs.xr6.qb)={vdd}
+ v(xs.xr7.q)={vdd} v(xs.xr7.qb)=0
+ v(xs.xr8.q)=0 v(xs.xr8.qb)={vdd}
+ v(xs.xr9.q)={vdd} v(xs.xr9.qb)=0
+ v(xs.xr10.q)=0 v(xs.xr10.qb)={vdd}
+ v(xs.xr11.q)={vdd} v(xs.xr11.qb)=0
+ v(xs.xr12.q)=0 v(xs.xr12.qb)={vdd}
+ v(xs.xr13.q)={vdd} v(xs.xr13.qb)=0
+ v(xs.xr14.q)=0 v(xs.xr14.qb)={vdd}
+ v(xs.xr15.q)={vdd} v(xs.xr15.qb)=0

* no print-out of the initial transient solution
.option noinit

.control
set num_threads=1
let ok = 1

* 1. clamp equilibrium: the current into the forcing source crosses zero
tran 10m 1 0 10m
let vsup = v(vdd)[0]
let nsrch = length(v(fg))
* the current taken by the source falls with VGND (leakage down, clamp up): exactly one change of
* sign, from + to -, between points k-1 and k; VGND there by linear interpolation
let ifs = i(vfs)
let vfsv = v(fs)
let sgn = ifs gt 0
let nsc = sgn[0,nsrch-2] - sgn[1,nsrch-1]
let k = mean(sgn)*nsrch
let vgeq = -1
if (vecmin(nsc) ge 0) & (mean(nsc)*(nsrch-1) eq 1) & (k ge 1) & (k le nsrch-1)
  let vgeq = vfsv[k-1] + (vfsv[k] - vfsv[k-1])*ifs[k-1]/(ifs[k-1] - ifs[k])
end
if (v(wla)[0] > 0.05) | (v(wlb)[0] > 0.05) | (v(foot_en)[0] > 0.05) | (v(pchn)[0] > 0.05) | (v(wen)[0] > 0.05)
  echo "holdnm error: a control input is not at its retention level"
  let ok = 0
end
if (vgeq < 0.01) | (vgeq > 0.49*vsup) | (nsrch < 50)
  echo "holdnm error: VGND is outside 10 mV .. VDD/2: the clamp equilibrium was not found"
  let ok = 0
end
if (i(vfs)[0] <= 0) | (i(vfs)[nsrch-1] >= 0)
  echo "holdnm error: the leakage into VGND does not cross the clamp's current in 0 .. VDD/2"
  let ok = 0
end
* every cell must hold its data from VGND = 0 to VDD/2 (half the swing it has there)
let nflip = 0
if v(xs.xr0.qb)[0] - v(xs.xr0.q)[0] < 0.5*(vsup - 0)
  let nflip = nflip + 1
end
if v(xs.xr1.q)[0] - v(xs.xr1.qb)[0] < 0.5*(vsup - 0)
  let nflip = nflip + 1
end
if v(xs.xr2.qb)[0] - v(xs.xr2.q)[0] < 0.5*(vsup - 0)
  let nflip = nflip + 1
end
if v(xs.xr3.q)[0] - v(xs.xr3.qb)[0] < 0.5*(vsup - 0)
  let nflip = nflip + 1
end
if v(xs.xr4.qb)[0] - v(xs.xr4.q)[0] < 0.5*(vsup - 0)
  let nflip = nflip + 1
end
if v(xs.xr5.q)[0] - v(xs.xr5.qb)[0] < 0.5*(vsup - 0)
  let nflip = nflip + 1
end
if v(xs.xr6.qb)[0] - v(xs.xr6.q)[0] < 0.5*(vsup - 0)
  let nflip = nflip + 1
end
if v(xs.xr7.q)[0] - v(xs.xr7.qb)[0] < 0.5*(vsup - 0)
  let nflip = nflip + 1
end
if v(xs.xr8.qb)[0] - v(xs.xr8.q)[0] < 0.5*(vsup - 0)
  let nflip = nflip + 1
end
if v(xs.xr9.q)[0] - v(xs.xr9.qb)[0] < 0.5*(vsup - 0)
  let nflip = nflip + 1
end
if v(xs.xr10.qb)[0] - v(xs.xr10.q)[0] < 0.5*(vsup - 0)
  let nflip = nflip + 1
end
if v(xs.xr11.q)[0] - v(xs.xr11.qb)[0] < 0.5*(vsup - 0)
  let nflip = nflip + 1
end
if v(xs.xr12.qb)[0] - v(xs.xr12.q)[0] < 0.5*(vsup - 0)
  let nflip = nflip + 1
end
if v(xs.xr13.q)[0] - v(xs.xr13.qb)[0] < 0.5*(vsup - 0)
  let nflip = nflip + 1
end
if v(xs.xr14.qb)[0] - v(xs.xr14.q)[0] < 0.5*(vsup - 0)
  let nflip = nflip + 1
end
if v(xs.xr15.q)[0] - v(xs.xr15.qb)[0] < 0.5*(vsup - 0)
  let nflip = nflip + 1
end
if v(xs.xr0.qb)[nsrch-1] - v(xs.xr0.q)[nsrch-1] < 0.5*(vsup - 0.5*vsup)
  let nflip = nflip + 1
end
if v(xs.xr1.q)[nsrch-1] - v(xs.xr1.qb)[nsrch-1] < 0.5*(vsup - 0.5*vsup)
  let nflip = nflip + 1
end
if v(xs.xr2.qb)[nsrch-1] - v(xs.xr2.q)[nsrch-1] < 0.5*(vsup - 0.5*vsup)
  let nflip = nflip + 1
end
if v(xs.xr3.q)[nsrch-1] - v(xs.xr3.qb)[nsrch-1] < 0.5*(vsup - 0.5*vsup)
  let nflip = nflip + 1
end
if v(xs.xr4.qb)[nsrch-1] - v(xs.xr4.q)[nsrch-1] < 0.5*(vsup - 0.5*vsup)
  let nflip = nflip + 1
end
if v(xs.xr5.q)[nsrch-1] - v(xs.xr5.qb)[nsrch-1] < 0.5*(vsup - 0.5*vsup)
  let nflip = nflip + 1
end
if v(xs.xr6.qb)[nsrch-1] - v(xs.xr6.q)[nsrch-1] < 0.5*(vsup - 0.5*vsup)
  let nflip = nflip + 1
end
if v(xs.xr7.q)[nsrch-1] - v(xs.xr7.qb)[nsrch-1] < 0.5*(vsup - 0.5*vsup)
  let nflip = nflip + 1
end
if v(xs.xr8.qb)[nsrch-1] - v(xs.xr8.q)[nsrch-1] < 0.5*(vsup - 0.5*vsup)
  let nflip = nflip + 1
end
if v(xs.xr9.q)[nsrch-1] - v(xs.xr9.qb)[nsrch-1] < 0.5*(vsup - 0.5*vsup)
  let nflip = nflip + 1
end
if v(xs.xr10.qb)[nsrch-1] - v(xs.xr10.q)[nsrch-1] < 0.5*(vsup - 0.5*vsup)
  let nflip = nflip + 1
end
if v(xs.xr11.q)[nsrch-1] - v(xs.xr11.qb)[nsrch-1] < 0.5*(vsup - 0.5*vsup)
  let nflip = nflip + 1
end
if v(xs.xr12.qb)[nsrch-1] - v(xs.xr12.q)[nsrch-1] < 0.5*(vsup - 0.5*vsup)
  let nflip = nflip + 1
end
if v(xs.xr13.q)[nsrch-1] - v(xs.xr13.qb)[nsrch-1] < 0.5*(vsup - 0.5*vsup)
  let nflip = nflip + 1
end
if v(xs.xr14.qb)[nsrch-1] - v(xs.xr14.q)[nsrch-1] < 0.5*(vsup - 0.5*vsup)
  let nflip = nflip + 1
end
if v(xs.xr15.q)[nsrch-1] - v(xs.xr15.qb)[nsrch-1] < 0.5*(vsup - 0.5*vsup)
  let nflip = nflip + 1
end
if nflip > 0
  echo "holdnm error: $&nflip cell checks lost their data during the equilibrium search"
  let ok = 0
end
set vg = "$&vgeq"
set psrch = $curplot

* 2. hold VGND at the clamp equilibrium from now on
alter rfs resistance=1e15
alter vfg dc=$vg
alter rfg resistance=1

* curve A: force Q from 0 to VDD, read QB
alter rfq resistance=1
alter rfqb resistance=1e15
tran 2u 1.002m 0 2u
* the curve from 2 us on (index i0), after the 15 other cells' release from their .ic
let nt = length(time)
let i0 = mean(time lt 2e-6)*nt
let q7 = v(xs.xr7.q)
let qb7 = v(xs.xr7.qb)
let wa = q7[i0,nt-1] - qb7[i0,nt-1]
let za = q7[i0,nt-1] + qb7[i0,nt-1]
let eq = abs(v(xs.xr7.q) - v(fq))
let qerr = vecmax(eq[i0,nt-1])
let eg = abs(v(vgnd) - v(fg))
let vgerr = vecmax(eg[i0,nt-1])
* the other 15 cells still hold their data at the clamp equilibrium
let vgeq = {$psrch}.vgeq
let vsup = v(vdd)[0]
let nflip = 0
if v(xs.xr0.qb)[i0] - v(xs.xr0.q)[i0] < 0.5*(vsup - vgeq)
  let nflip = nflip + 1
end
if v(xs.xr1.q)[i0] - v(xs.xr1.qb)[i0] < 0.5*(vsup - vgeq)
  let nflip = nflip + 1
end
if v(xs.xr2.qb)[i0] - v(xs.xr2.q)[i0] < 0.5*(vsup - vgeq)
  let nflip = nflip + 1
end
if v(xs.xr3.q)[i0] - v(xs.xr3.qb)[i0] < 0.5*(vsup - vgeq)
  let nflip = nflip + 1
end
if v(xs.xr4.qb)[i0] - v(xs.xr4.q)[i0] < 0.5*(vsup - vgeq)
  let nflip = nflip + 1
end
if v(xs.xr5.q)[i0] - v(xs.xr5.qb)[i0] < 0.5*(vsup - vgeq)
  let nflip = nflip + 1
end
if v(xs.xr6.qb)[i0] - v(xs.xr6.q)[i0] < 0.5*(vsup - vgeq)
  let nflip = nflip + 1
end
if v(xs.xr8.qb)[i0] - v(xs.xr8.q)[i0] < 0.5*(vsup - vgeq)
  let nflip = nflip + 1
end
if v(xs.xr9.q)[i0] - v(xs.xr9.qb)[i0] < 0.5*(vsup - vgeq)
  let nflip = nflip + 1
end
if v(xs.xr10.qb)[i0] - v(xs.xr10.q)[i0] < 0.5*(vsup - vgeq)
  let nflip = nflip + 1
end
if v(xs.xr11.q)[i0] - v(xs.xr11.qb)[i0] < 0.5*(vsup - vgeq)
  let nflip = nflip + 1
end
if v(xs.xr12.qb)[i0] - v(xs.xr12.q)[i0] < 0.5*(vsup - vgeq)
  let nflip = nflip + 1
end
if v(xs.xr13.q)[i0] - v(xs.xr13.qb)[i0] < 0.5*(vsup - vgeq)
  let nflip = nflip + 1
end
if v(xs.xr14.qb)[i0] - v(xs.xr14.q)[i0] < 0.5*(vsup - vgeq)
  let nflip = nflip + 1
end
if v(xs.xr15.q)[i0] - v(xs.xr15.qb)[i0] < 0.5*(vsup - vgeq)
  let nflip = nflip + 1
end
setscale wa
set pa = $curplot

* curve B: force QB from VDD down to 0 (w = Q - QB then rises with the index), read Q
alter rfq resistance=1e15
alter rfqb resistance=1
tran 2u 1.002m 0 2u
let nt = length(time)
let i0 = mean(time lt 2e-6)*nt
let q7 = v(xs.xr7.q)
let qb7 = v(xs.xr7.qb)
let wb = q7[i0,nt-1] - qb7[i0,nt-1]
let zb = q7[i0,nt-1] + qb7[i0,nt-1]
let eq = abs(v(xs.xr7.qb) - v(fqb))
let qberr = vecmax(eq[i0,nt-1])
let eg = abs(v(vgnd) - v(fg))
let vgerr_b = vecmax(eg[i0,nt-1])
let wa = {$pa}.wa
let qerr_a = {$pa}.qerr
let vgerr_a = {$pa}.vgerr
let nflip = {$pa}.nflip
let vgnd_mv = {$psrch}.vgeq*1000
let ok = ok*{$psrch}.ok
let na = length(wa)
let nb = length(wb)

* checks: both ramps complete, each node followed its source, VGND held, w rising
if nflip > 0
  echo "holdnm error: $&nflip cells lost their data at the clamp equilibrium"
  let ok = 0
end
if (na < 300) | (nb < 300)
  echo "holdnm error: a ramp did not complete"
  let ok = 0
end
if (qerr_a > 0.002) | (qberr > 0.002)
  echo "holdnm error: a forced node did not follow its source"
  let ok = 0
end
if (vgerr_a > 0.002) | (vgerr_b > 0.002)
  echo "holdnm error: VGND was not held at the clamp equilibrium"
  let ok = 0
end
let dwa = wa[1,na-1] - wa[0,na-2]
let dwb = wb[1,nb-1] - wb[0,nb-2]
if (vecmin(dwa) <= 0) | (vecmin(dwb) <= 0)
  echo "holdnm error: a transfer curve is not monotonic in w"
  let ok = 0
end

* d(w) = zA(w) - zB(w) on curve B's points, zA interpolated linearly (curve A's plot has wa as
* its scale, this plot wb); points of B outside A's range of w are masked out
set polydegree=1
setscale wb
let zai = interpolate({$pa}.za)
let inr = (wb ge wa[0]) & (wb le wa[na-1])
let npts = mean(inr)*length(inr)
let d = zai - zb
let dpos = vecmax(d*inr - 10*(1 - inr))
let dneg = vecmax(-d*inr - 10*(1 - inr))
if npts < 200
  echo "holdnm error: the two curves overlap in too few points"
  let ok = 0
end
let lobe1_mv = dpos/2*1000
let lobe2_mv = dneg/2*1000
let hnm_mv = lobe1_mv
if lobe2_mv < hnm_mv
  let hnm_mv = lobe2_mv
end
echo "holdnm: lobes $&lobe1_mv mV and $&lobe2_mv mV at VGND $&vgnd_mv mV"
* a vector that an error left undefined makes okp undefined, and the condition false
let okp = ok*(abs(hnm_mv) lt 1e4)*(abs(vgnd_mv) lt 1e4)*(npts ge 200)
if okp > 0
  print hnm_mv
  print vgnd_mv
else
  echo "holdnm: no figure (a check failed)"
end
.endc
.end
