* wearable-dpram sense-amplifier offset bench

* firing common mode and ramp corners (doc/notes/column-04)
.param vcm = {vdd - 0.045}
.param vdo = 0.096
.param vdi = 0.020

* supplies
VDD  VDD  0 {vdd}
VVDD VVDD 0 {vdd}
VSS  VSS  0 0

* bitline-like inputs: 12.7 mV a cycle outside +-vdi, 2.5 mV inside; the nominal pass narrows
* the inner span to +-4 mV, 0.5 mV a cycle, since its offset lies within 0-2.5 mV (column-06)
VSP SP 0 PWL(0 {vcm-vdo/2} 5n {vcm-vdo/2} 20n {vcm-vdi/2} 60n {vcm+vdi/2} 75n {vcm+vdo/2}
+ 90n {vcm+vdi/2} 130n {vcm-vdi/2} 145n {vcm-vdo/2} 147.5n {vcm-vdo/2})
VSN SN 0 PWL(0 {vcm+vdo/2} 5n {vcm+vdo/2} 20n {vcm+vdi/2} 60n {vcm-vdi/2} 75n {vcm-vdo/2}
+ 90n {vcm-vdi/2} 130n {vcm+vdi/2} 145n {vcm+vdo/2} 147.5n {vcm+vdo/2})
RSP SP INP 1k $ bench source impedance: 30 ps with the bitline, settles each kickback
RSN SN INN 1k
CBP INP VSS 30f $ column bitline, estimate
CBN INN VSS 30f

* SAE every 2.5 ns, high 1.1 ns, through the port's SAE buffer. The 1.4 ns low phase lets the
* 0.42 um precharge pfets finish, as the macro's 8 ns between reads does (column-08).
VSAE SAE_SRC 0 PWL(0 0 0.4n 0 0.5n {vdd} 1.5n {vdd} 1.6n 0 2.5n 0) r=0
XBSAE SAE_SRC VSS VSS VDD VDD SAE sky130_fd_sc_hd__buf_8
CSAE SAE VSS 130f $ 15 more sense amplifiers' SAE gates and 60 um of wire, estimate

* sense amplifier and its load in the column
XSA INP INN SAE OUT OUTB VVDD VSS sense_amp
CXA XSA.XA VSS 0.5f $ latch and drain wire inside the drawn cell, estimate, equal on both sides
CXB XSA.XB VSS 0.5f
CDP XSA.DP VSS 0.5f
CDN XSA.DN VSS 0.5f
COUT  OUT  VSS 2f $ in-slice wire, estimate
COUTB OUTB VSS 2f
XDL OUT OUTB DOUT VVDD VSS dout_latch
CDOUT DOUT VSS 20f $ to the isolation cell, estimate
XISO DOUT VSS VSS VSS VDD VDD PIN sky130_fd_sc_hd__lpflow_inputiso0p_1
XPIN PIN VSS VSS VDD VDD PINB sky130_fd_sc_hd__buf_2
CPIN PINB VSS 10f

.control
* run the sample, then the ramp with the PDK's mismatch switched off and a finer inner step
foreach pass 1 2
  set label = sample
  if $pass = 2
    set label = nominal
    alterparam MC_MM_SWITCH=0
    alterparam vdi=0.004
    reset
  end

  * reset drops the save list, so each pass repeats it
  save v(dout) v(sae) v(sp) v(sn) v(vvdd)
  tran 50p 147.5n

  * sentinels: a failed meas keeps the old value
  let vsup = 99
  let dlo0 = 99
  let dhi = 99
  let dlo1 = 99
  let t_up = -1
  let t_upx = -1
  let t_dn = -1
  let t_dnx = -1
  let s_up = -1
  let s_upx = -1
  let s_dn = -1
  let s_dnx = -1
  let vp1 = 99
  let vn1 = 99
  let vp2 = 99
  let vn2 = 99
  let vp3 = 99
  let vn3 = 99
  let vp4 = 99
  let vn4 = 99

  * DOUT low before the rise, high at the peak, low at the end
  meas tran vsup find v(vvdd) at=3n
  let vh = vsup / 2
  meas tran dlo0 find v(dout) at=4.9n
  meas tran dhi  find v(dout) at=74.9n
  meas tran dlo1 find v(dout) at=147.4n

  * first and last DOUT crossing each way
  meas tran t_up  when v(dout)=$&vh rise=1    from=4.9n to=74.9n
  meas tran t_upx when v(dout)=$&vh cross=LAST from=4.9n to=74.9n
  meas tran t_dn  when v(dout)=$&vh fall=1    from=74.9n to=147.4n
  meas tran t_dnx when v(dout)=$&vh cross=LAST from=74.9n to=147.4n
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

  * the SAE edge that made each decision: the last one before the crossing
  meas tran s_up  when v(sae)=$&vh rise=LAST from=4.9n  to=$&t_up
  meas tran s_upx when v(sae)=$&vh rise=LAST from=4.9n  to=$&t_upx
  meas tran s_dn  when v(sae)=$&vh rise=LAST from=74.9n to=$&t_dn
  meas tran s_dnx when v(sae)=$&vh rise=LAST from=74.9n to=$&t_dnx
  if s_up < 0 or s_upx < 0 or s_dn < 0 or s_dnx < 0
    echo "senseamp: ERROR deciding SAE edge not found"
    quit 1
  end
  if t_up - s_up > 2.5e-9 or t_upx - s_upx > 2.5e-9 or t_dn - s_dn > 2.5e-9 or t_dnx - s_dnx > 2.5e-9
    echo "senseamp: ERROR deciding SAE edge not found within one period of DOUT"
    quit 1
  end

  * input difference at the sources at those edges
  meas tran vp1 find v(sp) at=$&s_up
  meas tran vn1 find v(sn) at=$&s_up
  meas tran vp2 find v(sp) at=$&s_upx
  meas tran vn2 find v(sn) at=$&s_upx
  meas tran vp3 find v(sp) at=$&s_dn
  meas tran vn3 find v(sn) at=$&s_dn
  meas tran vp4 find v(sp) at=$&s_dnx
  meas tran vn4 find v(sn) at=$&s_dnx
  if vp1 > 10 or vn1 > 10 or vp2 > 10 or vn2 > 10 or vp3 > 10 or vn3 > 10 or vp4 > 10 or vn4 > 10
    echo "senseamp: ERROR input difference not measured"
    quit 1
  end
  let vd_up_mv = 1000 * ((vp1 - vn1) + (vp2 - vn2)) / 2
  let vd_dn_mv = 1000 * ((vp3 - vn3) + (vp4 - vn4)) / 2
  let band_up_mv = 1000 * abs((vp2 - vn2) - (vp1 - vn1))
  let band_dn_mv = 1000 * abs((vp4 - vn4) - (vp3 - vn3))
  echo "senseamp, $label: flip at $&vd_up_mv mV rising, $&vd_dn_mv mV falling"
  echo "senseamp, $label: chatter band $&band_up_mv mV rising, $&band_dn_mv mV falling"

  * a decision that chatters over more than 6 mV is no offset
  if band_up_mv > 6 or band_dn_mv > 6
    echo "senseamp: ERROR decision chatters over more than 6 mV"
    quit 1
  end
  let offset = (vd_up_mv + vd_dn_mv) / 2
  if $pass = 1
    echo "offset_mv = $&offset"
  else
    echo "offset_nominal_mv = $&offset"
  end
end
.endc
.end
