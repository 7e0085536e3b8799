senseamp: sense-amplifier input offset by a slow differential ramp under a clocked SAE
* Prints offset_mv: the input difference v(INP)-v(INN) at which the decision flips, averaged
* over a rising and a falling ramp (signed, mV, input-referred; OUT = 1 above it). One transient a
* sample (about 7 s); signoff draws the kit's mismatch per device instance for each sample.
*
* DUT and load, as in the column:
*   sense_amp on VVDD; OUT/OUTB drive a dout_latch (2 fF of in-slice wire each), whose DOUT drives
*   the always-on isolation cell (lpflow_inputiso0p_1, SLEEP low) and 20 fF of wire; the isolation
*   cell drives the macro pin, loaded as the benches load every DOUT (buf_2 and 10 fF).
* Inputs: two PWL sources (common mode vdd-0.1 V, the middle of a 200 mV read split below the
*   VVDD precharge level), each through 1 kohm into 30 fF, the column's bitline capacitance. The
*   1 kohm is a bench source impedance, not part of the IP: its 30 ps time constant lets each
*   decision's kickback settle while SAE is low, and delays the ramp by 0.03 mV, which the two
*   directions cancel anyway.
* SAE: a PWL clock (2 ns period, 100 ps edges, high 1.1 ns) through sky130_fd_sc_hd__buf_8, as the
*   port's SAE buffer, loaded with 130 fF for the other 15 sense amplifiers (tail and five reset
*   pfet gates, about 8 fF each) and the SAE wire across 16 columns (60 um of m1, 12 fF).
*   SAE stays high 1.1 ns: near balance the decision takes up to about 1 ns at ss_1v62_m20, and a
*   0.5 ns pulse lost decisions there (doc/notes/column-02-sae-pulse.md).
* Ramp: the difference holds at -96 mV for 3 cycles, rises to +96 mV over 96 cycles, falls back
*   over 96 cycles (2 mV a cycle) and holds 1 cycle. The span covers an offset of over 5 sigma even
*   for a sense amplifier three times worse than this one, so that such a slip reads as a large
*   offset and not as a run without a figure. It is read at the sources (the bench's PWL,
*   before the source impedance) at DOUT's crossings; the fixed SAE-to-DOUT delay adds +d*slope
*   on the rise and -d*slope on the fall and cancels in the average; the 2 mV step leaves at
*   most +-1 mV, 0.6 mV sigma, against the 4-5 mV sigma measured.
* Checks (else an error line and no figure, exit 1): every measure succeeded; DOUT is low before
*   the rise, high at the peak and low at the end, so each direction has a crossing within the
*   ramp (|offset| < 96 mV); if the decision chatters near the trip point, the first
*   and last crossings of each direction are averaged, and a band wider than 6 mV fails.

.param vcm = {vdd - 0.1}
.param vdmax = 0.096

VDD  VDD  0 {vdd}
VVDD VVDD 0 {vdd}
VSS  VSS  0 0

* bitline-like inputs
VSP SP 0 PWL(0 {vcm-vdmax/2} 6n {vcm-vdmax/2} 198n {vcm+vdmax/2} 390n {vcm-vdmax/2} 392n {vcm-vdmax/2})
VSN SN 0 PWL(0 {vcm+vdmax/2} 6n {vcm+vdmax/2} 198n {vcm-vdmax/2} 390n {vcm+vdmax/2} 392n {vcm+vdmax/2})
RSP SP INP 1k
RSN SN INN 1k
* column bitline capacitance (cells, wire, precharge, write driver), estimate
CBP INP VSS 30f
CBN INN VSS 30f

* SAE clock through the port's SAE buffer
VSAE SAE_SRC 0 PWL(0 0 0.4n 0 0.5n {vdd} 1.5n {vdd} 1.6n 0 2n 0) r=0
XBSAE SAE_SRC VSS VSS VDD VDD SAE sky130_fd_sc_hd__buf_8
* other 15 sense amplifiers' SAE gates and the SAE wire across 16 columns, estimate
CSAE SAE VSS 130f

XSA INP INN SAE OUT OUTB VVDD VSS sense_amp
* SA to dout_latch wires, short in-slice runs, estimate
COUT  OUT  VSS 2f
COUTB OUTB VSS 2f
XDL OUT OUTB DOUT VVDD VSS dout_latch
* dout_latch to isolation cell wire, estimate from the architecture
CDOUT DOUT VSS 20f
XISO DOUT VSS VSS VSS VDD VDD PIN sky130_fd_sc_hd__lpflow_inputiso0p_1
XPIN PIN VSS VSS VDD VDD PINB sky130_fd_sc_hd__buf_2
CPIN PINB VSS 10f

.control
save v(dout) v(sp) v(sn) v(vvdd)
tran 50p 392n
* sentinels: a failed meas keeps the old value (99 V or -1 s, which no result can be)
let vsup = 99
let dlo0 = 99
let dhi = 99
let dlo1 = 99
let t_up = -1
let t_upx = -1
let t_dn = -1
let t_dnx = -1
let vp1 = 99
let vn1 = 99
let vp2 = 99
let vn2 = 99
let vp3 = 99
let vn3 = 99
let vp4 = 99
let vn4 = 99
meas tran vsup find v(vvdd) at=3n
let vh = vsup / 2
* DOUT low before the rise, high at the peak, low at the end
meas tran dlo0 find v(dout) at=5.9n
meas tran dhi  find v(dout) at=197.9n
meas tran dlo1 find v(dout) at=391.9n
* first and last crossing of DOUT in each direction (they differ if decisions chatter near the
* trip point, where the previous decision's kickback residue is comparable with the input)
meas tran t_up  when v(dout)=$&vh rise=1    from=5.9n to=197.9n
meas tran t_upx when v(dout)=$&vh cross=LAST from=5.9n to=197.9n
meas tran t_dn  when v(dout)=$&vh fall=1    from=197.9n to=391.9n
meas tran t_dnx when v(dout)=$&vh cross=LAST from=197.9n to=391.9n
let ok = 1
if vsup > 10 or vsup < 1
  echo "senseamp: ERROR supply not measured"
  let ok = 0
end
if dlo0 > vh or dhi < vh or dhi > 10 or dlo1 > vh
  echo "senseamp: ERROR DOUT levels wrong or unmeasured (before, peak, end):" $&dlo0 $&dhi $&dlo1
  let ok = 0
end
if t_up < 0 or t_upx < 0 or t_dn < 0 or t_dnx < 0
  echo "senseamp: ERROR no decision flip found in one direction"
  let ok = 0
end
if ok = 0
  quit 1
end
* input difference at the sources at each crossing
meas tran vp1 find v(sp) at=$&t_up
meas tran vn1 find v(sn) at=$&t_up
meas tran vp2 find v(sp) at=$&t_upx
meas tran vn2 find v(sn) at=$&t_upx
meas tran vp3 find v(sp) at=$&t_dn
meas tran vn3 find v(sn) at=$&t_dn
meas tran vp4 find v(sp) at=$&t_dnx
meas tran vn4 find v(sn) at=$&t_dnx
if vp1 > 10 or vn1 > 10 or vp2 > 10 or vn2 > 10 or vp3 > 10 or vn3 > 10 or vp4 > 10 or vn4 > 10
  echo "senseamp: ERROR input difference not measured"
  quit 1
end
let vd_up_mv = 1000 * ((vp1 - vn1) + (vp2 - vn2)) / 2
let vd_dn_mv = 1000 * ((vp3 - vn3) + (vp4 - vn4)) / 2
let band_up_mv = 1000 * abs((vp2 - vn2) - (vp1 - vn1))
let band_dn_mv = 1000 * abs((vp4 - vn4) - (vp3 - vn3))
echo "senseamp: flip at $&vd_up_mv mV rising, $&vd_dn_mv mV falling"
echo "senseamp: chatter band $&band_up_mv mV rising, $&band_dn_mv mV falling"
* a decision that chatters over more than 6 mV (3 clock steps) is not an offset: fail
if band_up_mv > 6 or band_dn_mv > 6
  echo "senseamp: ERROR decision chatters over more than 6 mV"
  quit 1
end
let offset_mv = (vd_up_mv + vd_dn_mv) / 2
echo "offset_mv = $&offset_mv"
.endc
.end
