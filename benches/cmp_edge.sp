* Albrix decision time of cmp_t140 on CLKA, at code 16 and at the codes of its own search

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

* codes to time: 16 and each searched code
let codes = vector(3)*0 + 16
let count = 1
let k = 0
while k lt 2
  if code[k] ne 16
    if count eq 1
      let codes[1] = code[k]
      let count = 2
    else
      if code[k] ne codes[1]
        let codes[2] = code[k]
        let count = 3
      end
    end
  end
  let k = k + 1
end

let n = 0
while n lt count
  let now = codes[n]
  set tag = "$&now"
  let bits = floor(now/2^vector(5)) % 2
  let k = 0
  while k lt 5
    let v = bits[k]*vsup
    alter vt$&k = $&v
    alter vtb$&k = $&v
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
  let th_p0 = 1000*threshold[0]
  let th_p1 = 1000*threshold[1]
  echo "code {$tag}: threshold after a 0 $&th_p0 mV, after a 1 $&th_p1 mV"

  * 2 mV above and below each threshold
  * The decision time is taken from the waveforms by the post script.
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
    save clk deca decb xa.outp xa.outn xb.outp xb.outn
    tran 2p 4.35n
    wrdata edge_c{$tag}_{$sign}.txt v(clk) v(xa.outp) v(xa.outn) v(xb.outp) v(xb.outn) v(deca) v(decb)
    destroy all
  end
  let n = n + 1
end

.endc
.end
