* Albrix decision time and kickback of cmp_t140 at its own threshold, both priors

.include benches/cmp_fixture_t140.spice
.csparam vsup={vdd}

* two more stand-in tails, for fifteen on VBN with copies a and b
XL12 clk vbn vdd 0 tail_load
XL13 clk vbn vdd 0 tail_load

.control
let half = vsup/2
let lo = vector(2)*0
let hi = vector(2)*0 + 0.32
let dec = vector(2)*0

* threshold at code 16 after each prior, to 0.08 mV
let step = 0
while step lt 12
  let mid = (lo + hi)/2
  let xp = mid[0]/2
  let xn = -mid[0]/2
  alter vtpa = $&xp
  alter vtna = $&xn
  let xp = mid[1]/2
  let xn = -mid[1]/2
  alter vtpb = $&xp
  alter vtnb = $&xn
  save deca decb
  tran 5p 4.35n
  let last = length(time) - 1
  let dec[0] = deca[last]
  let dec[1] = decb[last]
  destroy all
  let k = 0
  while k lt 2
    if dec[k] gt half
      let hi[k] = mid[k]
    else
      let lo[k] = mid[k]
    end
    let k = k + 1
  end
  let step = step + 1
end
let threshold = (lo + hi)/2
let t140_p0 = 1000*threshold[0]
let t140_p1 = 1000*threshold[1]
echo "threshold_prior0_mv = $&t140_p0"
echo "threshold_prior1_mv = $&t140_p1"

* 2 mV above and below each threshold
* The kick is the input's departure from the test value behind 200 ohm, over
* the test conversion and its reset. The decision time is taken from the
* waveforms by the decision bench's post script.
let worst_kick = 0
foreach sign 1 -1
  let test = threshold + $sign*0.002
  let xp = test[0]/2
  let xn = -test[0]/2
  alter vtpa = $&xp
  alter vtna = $&xn
  let xp = test[1]/2
  let xn = -test[1]/2
  alter vtpb = $&xp
  alter vtnb = $&xn
  save clk deca decb inpa inna inpb innb xa.outp xa.outn xb.outp xb.outn
  tran 2p 4.35n
  wrdata edge_{$sign}.txt v(clk) v(xa.outp) v(xa.outn) v(xb.outp) v(xb.outn) v(deca) v(decb)
  let kick_a = abs(v(inpa) - v(inna) - test[0])
  let kick_b = abs(v(inpb) - v(innb) - test[1])
  meas tran kick_a_max max kick_a from=2.3n to=4.35n
  meas tran kick_b_max max kick_b from=2.3n to=4.35n
  if kick_a_max gt worst_kick
    let worst_kick = kick_a_max
  end
  if kick_b_max gt worst_kick
    let worst_kick = kick_b_max
  end
  destroy all
end

let kickback = 1000*worst_kick
echo "kickback_mv = $&kickback"
.endc
.end
