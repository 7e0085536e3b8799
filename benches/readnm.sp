Read noise margin bench

VDD VDD 0 {vdd}

* inputs at their read levels: static PWL sources through sky130_fd_sc_hd buffers
VWLIN WLIN 0 pwl(0 {vdd} 1u {vdd})
XBWLA WLIN 0 0 VDD VDD WLA sky130_fd_sc_hd__buf_2
XBWLB WLIN 0 0 VDD VDD WLB sky130_fd_sc_hd__buf_2
VBLIN BLIN 0 pwl(0 {vdd} 1u {vdd})
XBBLA  BLIN 0 0 VDD VDD BLA  sky130_fd_sc_hd__buf_16
XBBLBA BLIN 0 0 VDD VDD BLBA sky130_fd_sc_hd__buf_16
XBBLB  BLIN 0 0 VDD VDD BLB  sky130_fd_sc_hd__buf_16
XBBLBB BLIN 0 0 VDD VDD BLBB sky130_fd_sc_hd__buf_16
VFEIN FEIN 0 pwl(0 {vdd} 1u {vdd})
XBFE FEIN 0 0 VDD VDD FOOT_EN sky130_fd_sc_hd__buf_2

* the cell under test and its column's footer segment
X1 BLA BLBA BLB BLBB WLA WLB VDD VGND 0 bitcell
XF VGND FOOT_EN 0 footer_seg

* forcing sources, open during the operating point
VFQ FQ 0 pwl(0 0 1m {vdd})
RFQ FQ x1.q 1e15
VFQB FQB 0 pwl(0 {vdd} 1m 0)
RFQB FQB x1.qb 1e15
VFG FG 0 0
RFG FG VGND 1e15
* stored 1
.nodeset v(x1.q)={vdd} v(x1.qb)=0

* no print-out of the initial transient solution
.option noinit

.control
set num_threads=1
let ok = 1
op
let vsup = v(vdd)
set vs = "$&vsup"
if (v(wla) < 0.98*vsup) | (v(wlb) < 0.98*vsup) | (v(foot_en) < 0.98*vsup)
  echo "readnm error: a wordline or the footer enable is below its level"
  let ok = 0
end
if (v(x1.q) < 0.8*vsup) | (v(x1.qb) > 0.4*vsup)
  echo "readnm error: the operating point does not hold the stored 1"
  let ok = 0
end
* the bitlines carry the two read currents at the operating point: they must stay within 5% of VDD
* (54 mV, 3.3%, at sf: the buffer's hvt pull-up at -20 C)
let blop = v(bla)
if v(blba) < blop
  let blop = v(blba)
end
if v(blb) < blop
  let blop = v(blb)
end
if v(blbb) < blop
  let blop = v(blbb)
end
if blop < 0.95*vsup
  echo "readnm error: a bitline sagged more than 5% below VDD in the read"
  let ok = 0
end
let bl_sag_op_mv = (vsup - blop)*1000
let vgop = v(vgnd)
set vg = "$&vgop"
let vgnd_mv = vgop*1000
set pop = $curplot

* hold VGND at its read level for both ramps
alter vfg dc=$vg
alter rfg resistance=1

* curve A: force Q from 0 to VDD, read QB
alter rfq resistance=1
alter rfqb resistance=1e15
tran 2u 1m 0 2u
let wa = v(x1.q) - v(x1.qb)
let za = v(x1.q) + v(x1.qb)
let qerr = vecmax(abs(v(x1.q) - v(fq)))
let blmin_a = vecmin(v(bla))
if vecmin(v(blba)) < blmin_a
  let blmin_a = vecmin(v(blba))
end
if vecmin(v(blb)) < blmin_a
  let blmin_a = vecmin(v(blb))
end
if vecmin(v(blbb)) < blmin_a
  let blmin_a = vecmin(v(blbb))
end
setscale wa
set pa = $curplot

* curve B: force QB from VDD down to 0 (w = Q - QB then rises with the index), read Q
alter rfq resistance=1e15
alter rfqb resistance=1
tran 2u 1m 0 2u
let wb = v(x1.q) - v(x1.qb)
let zb = v(x1.q) + v(x1.qb)
let qberr = vecmax(abs(v(x1.qb) - v(fqb)))
let blmin = vecmin(v(bla))
if vecmin(v(blba)) < blmin
  let blmin = vecmin(v(blba))
end
if vecmin(v(blb)) < blmin
  let blmin = vecmin(v(blb))
end
if vecmin(v(blbb)) < blmin
  let blmin = vecmin(v(blbb))
end
let wa = {$pa}.wa
let qerr_a = {$pa}.qerr
let blmin_a = {$pa}.blmin_a
let vgnd_mv = {$pop}.vgnd_mv
let bl_sag_op_mv = {$pop}.bl_sag_op_mv
let vsup = v(vdd)[0]
let na = length(wa)
let nb = length(wb)

* checks: both ramps complete, each node followed its source, bitlines held, w rising
if (na < 300) | (nb < 300)
  echo "readnm error: a ramp did not complete"
  let ok = 0
end
if (qerr_a > 0.002) | (qberr > 0.002)
  echo "readnm error: a forced node did not follow its source"
  let ok = 0
end
if blmin_a < blmin
  let blmin = blmin_a
end
* during the ramps a forced node at 0 draws more (both access devices on full, about 57 mV of sag
* at ff and 84 mV at sf in a mismatch sample): a sanity limit of 10% only
if blmin < 0.90*vsup
  echo "readnm error: a bitline sagged more than 10% below VDD during a ramp"
  let ok = 0
end
let dwa = wa[1,na-1] - wa[0,na-2]
let dwb = wb[1,nb-1] - wb[0,nb-2]
if (vecmin(dwa) <= 0) | (vecmin(dwb) <= 0)
  echo "readnm error: a transfer curve is not monotonic in w"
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
  echo "readnm error: the two curves overlap in too few points"
  let ok = 0
end
let lobe1_mv = dpos/2*1000
let lobe2_mv = dneg/2*1000
let rnm_mv = lobe1_mv
if lobe2_mv < rnm_mv
  let rnm_mv = lobe2_mv
end
let bl_sag_mv = (vsup - blmin)*1000
echo "readnm: lobes $&lobe1_mv mV and $&lobe2_mv mV, footer VGND in the read $&vgnd_mv mV, bitline sag $&bl_sag_op_mv mV in the read and at most $&bl_sag_mv mV in the ramps"
* a vector that an error left undefined makes okp undefined, and the condition false
let okp = ok*(abs(rnm_mv) lt 1e4)*(npts ge 200)
if okp > 0
  print rnm_mv
else
  echo "readnm: no figure (a check failed)"
end
.endc
.end
