* Slice read check
.control
* supply, for the read thresholds
let vsup = 99
meas tran vsup find v(vdd) at=1n
if vsup > 10 or vsup < 1
  echo "sliceread: ERROR supply not measured"
  quit 1
end
let vhalf = vsup / 2

* nets of each port, in the order of read_port
set douts = ( douta doutb )
set saes = ( saea saeb )
set trues = ( bla blb )
set comps = ( blba blbb )
if length(read_port) < 1 or length(read_edge) <> length(read_port) or length(read_bit) <> length(read_port)
  echo "sliceread: ERROR no read list, or its columns differ in length"
  quit 1
end

let bit_errors = 0
let bits_checked = 0
let split_a = 99
let split_b = 99
let i = 0
while i < length(read_port)
  let k = read_port[i] + 1
  let te = read_edge[i]
  let ts = read_strobe[i]
  let want = read_bit[i]
  set dout = $douts[$&k]
  set sae = $saes[$&k]
  set true = $trues[$&k]
  set comp = $comps[$&k]

  * DOUT at the strobe and SAE's first rise after the edge
  let dout_v = 99
  let sae_t = -1
  meas tran dout_v find v($dout) at=$&ts
  meas tran sae_t when v($sae)=$&vhalf rise=1 from=$&te to=$&ts
  if dout_v > 10 or sae_t < 0
    echo "sliceread: ERROR read $&i: DOUT or SAE not measured on $dout, $sae"
    quit 1
  end

  * bitlines at that instant
  let bl_true = 99
  let bl_comp = 99
  meas tran bl_true find v($true) at=$&sae_t
  meas tran bl_comp find v($comp) at=$&sae_t
  if bl_true > 10 or bl_comp > 10
    echo "sliceread: ERROR read $&i: bitlines not measured at SAE"
    quit 1
  end

  * a bit between 0.3 and 0.7 VDD is wrong whatever was expected
  let got = -1
  if dout_v >= 0.7 * vsup
    let got = 1
  end
  if dout_v <= 0.3 * vsup
    let got = 0
  end
  if got <> want
    let bit_errors = bit_errors + 1
    echo "sliceread: miss read $&i on $dout: $&dout_v V, expected $&want"
  end
  let bits_checked = bits_checked + 1

  * split toward the stored bit: negative if the pair leans the wrong way
  let split = bl_true - bl_comp
  if want = 0
    let split = bl_comp - bl_true
  end
  let split_mv = 1000 * split
  echo "sliceread: read $&i on $dout, edge $&te s: DOUT $&dout_v V, split $&split_mv mV"
  if k = 1 and split < split_a
    let split_a = split
  end
  if k = 2 and split < split_b
    let split_b = split
  end
  let i = i + 1
end

if split_a > 10 or split_b > 10
  echo "sliceread: ERROR a port has no read"
  quit 1
end
let split_a_mv = 1000 * split_a
let split_b_mv = 1000 * split_b
echo "bit_errors = $&bit_errors"
echo "bits_checked = $&bits_checked"
echo "split_a_mv = $&split_a_mv"
echo "split_b_mv = $&split_b_mv"
.endc
