* Albrix kickback of cmp_t140 on CLKA at the codes of its own search, near its threshold and at both ends of the full scale

.include benches/cmp_fixture_t140.spice
.include benches/cmp_clka.spice
.csparam vsup={vdd}

* trim code of copy b
VTB0 trimb0 0 0
VTB1 trimb1 0 0
VTB2 trimb2 0 0
VTB3 trimb3 0 0
VTB4 trimb4 0 {vdd}

* two more stand-in tails, for fifteen on VBN and CLKA with copies a and b
XL12 clk vbn vdd 0 tail_load
XL13 clk vbn vdd 0 tail_load

* input wire at each pin
XCWPA inpa 0 cparasitic c=2f
XCWNA inna 0 cparasitic c=2f
XCWPB inpb 0 cparasitic c=2f
XCWNB innb 0 cparasitic c=2f

.control
let half = vsup/2
let dec = vector(2)*0

* trim search
* The logic's search on the outer tap pair (140 mV) with CALEN high, one
* decision a bit. Copy a decides after a 0 and copy b after a 1, which
* brackets the converter's search, whose prior is its own last decision.
let tap = 0.14
let xp = tap/2
let xn = -tap/2
alter vtpa = $&xp
alter vtna = $&xn
alter vtpb = $&xp
alter vtnb = $&xn
alter vcal = $&vsup
let code = vector(2)*0
let bit = 16
while bit ge 1
  let trial = code + bit
  let bits_a = floor(trial[0]/2^vector(5)) % 2
  let bits_b = floor(trial[1]/2^vector(5)) % 2
  let k = 0
  while k lt 5
    let va = bits_a[k]*vsup
    let vb = bits_b[k]*vsup
    alter vt$&k = $&va
    alter vtb$&k = $&vb
    let k = k + 1
  end
  save deca decb
  tran 5p 4.35n
  let last = length(time) - 1
  let dec[0] = deca[last]
  let dec[1] = decb[last]
  destroy all
  let k = 0
  while k lt 2
    if dec[k] gt half
      let code[k] = trial[k]
    end
    let k = k + 1
  end
  let bit = bit/2
end
alter vcal = 0
let search_a = code[0]
let search_b = code[1]
echo "search_code_prior0 = $&search_a"
echo "search_code_prior1 = $&search_b"

* each copy stays on its own code from here on
let bits_a = floor(code[0]/2^vector(5)) % 2
let bits_b = floor(code[1]/2^vector(5)) % 2
let k = 0
while k lt 5
  let va = bits_a[k]*vsup
  let vb = bits_b[k]*vsup
  alter vt$&k = $&va
  alter vtb$&k = $&vb
  let k = k + 1
end

* threshold after each prior, to 0.08 mV
let lo = vector(2)*0
let hi = vector(2)*0 + 0.32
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

* kick cases
* Cases 0 and 1 lie 2 mV above and below each copy's threshold, cases 2 and 3
* at the top and bottom of the 320 mV full scale. The input steps at 1.9 ns,
* in reset, and is held over the next two conversions with their resets; the
* kick is the input's largest departure from the source behind 200 ohm.
let kick = vector(4)*0
let n = 0
while n lt 4
  let test = threshold + 0.002
  if n eq 1
    let test = threshold - 0.002
  end
  if n eq 2
    let test = vector(2)*0 + 0.16
  end
  if n eq 3
    let test = vector(2)*0 - 0.16
  end
  let xp = test[0]/2
  let xn = -test[0]/2
  alter vtpa = $&xp
  alter vtna = $&xn
  let xp = test[1]/2
  let xn = -test[1]/2
  alter vtpb = $&xp
  alter vtnb = $&xn
  save inpa inna inpb innb
  tran 2p 6.3n
  let kick_a = abs(v(inpa) - v(inna) - test[0])
  let kick_b = abs(v(inpb) - v(innb) - test[1])
  meas tran kick_a_max max kick_a from=2.3n to=6.3n
  meas tran kick_b_max max kick_b from=2.3n to=6.3n
  let kick[n] = 1000*kick_a_max
  if kick_b_max gt kick_a_max
    let kick[n] = 1000*kick_b_max
  end
  destroy all
  let n = n + 1
end

let near = kick[0]
if kick[1] gt near
  let near = kick[1]
end
let top = kick[2]
let bottom = kick[3]
echo "kick_threshold_mv = $&near"
echo "kick_top_mv = $&top"
echo "kick_bottom_mv = $&bottom"
let kickback = near
if top gt kickback
  let kickback = top
end
if bottom gt kickback
  let kickback = bottom
end
echo "kickback_mv = $&kickback"
.endc
.end
