* ladder_quick: cal_ladder tap accuracy, settling from discharged taps, and off current

XL refp refn laden tap_n7 tap_n6 tap_n5 tap_n4 tap_n3 tap_n2 tap_n1 tap_0
+ tap_p1 tap_p2 tap_p3 tap_p4 tap_p5 tap_p6 tap_p7 vdd 0 cal_ladder

* reference buffer outputs through 10 ohm
VREFP refp_src 0 0.88
RREFP refp_src refp 10
VREFN refn_src 0 0.72
RREFN refn refn_src 10

* enable from a logic pin, on at 2 ns and off at 250 ns
VEN laden_src 0 pulse(0 {vdd} 2n 100p 100p 248n 1u)
REN laden_src laden 1k

VDD vdd 0 {vdd}

* Taps start discharged, the worst case for settling after power-up.
.ic v(tap_n7)=0 v(tap_n6)=0 v(tap_n5)=0 v(tap_n4)=0 v(tap_n3)=0 v(tap_n2)=0 v(tap_n1)=0
+ v(tap_0)=0 v(tap_p1)=0 v(tap_p2)=0 v(tap_p3)=0 v(tap_p4)=0 v(tap_p5)=0 v(tap_p6)=0 v(tap_p7)=0

.control
save v(tap_n7) v(tap_n6) v(tap_n5) v(tap_n4) v(tap_n3) v(tap_n2) v(tap_n1) v(tap_0)
+ v(tap_p1) v(tap_p2) v(tap_p3) v(tap_p4) v(tap_p5) v(tap_p6) v(tap_p7) i(vrefp) i(vrefn)
tran 20p 330n

* tap pairs against 20 mV a code
let tap_error_mv = 0
let pair7_error_mv = 0
foreach k 1 2 3 4 5 6 7
  meas tran vpos find v(tap_p$k) at=245n
  meas tran vneg find v(tap_n$k) at=245n
  let error = 1e3*(vpos - vneg - 0.02*$k)
  if abs(error) > tap_error_mv
    let tap_error_mv = abs(error)
  end
  let pair7_error_mv = error
end
meas tran tap0_v find v(tap_0) at=245n

* settling, every tap within 0.1 mV, every pair within 0.05 mV
let settle_ns = 0
foreach tap tap_n7 tap_n6 tap_n5 tap_n4 tap_n3 tap_n2 tap_n1 tap_0 tap_p1 tap_p2 tap_p3 tap_p4 tap_p5 tap_p6 tap_p7
  meas tran vfinal find v($tap) at=245n
  let level = vfinal - 1e-4
  meas tran tcross when v($tap)=$&level cross=last to=245n
  if (tcross - 2.1e-9)*1e9 > settle_ns
    let settle_ns = (tcross - 2.1e-9)*1e9
  end
end
let pair_settle_ns = 0
foreach k 1 2 3 4 5 6 7
  let difference = v(tap_p$k) - v(tap_n$k)
  meas tran dfinal find difference at=245n
  let level = dfinal - 5e-5
  meas tran tcross when difference=$&level cross=last to=245n
  if (tcross - 2.1e-9)*1e9 > pair_settle_ns
    let pair_settle_ns = (tcross - 2.1e-9)*1e9
  end
end
let n_settle = ceil(settle_ns/2)
if n_settle < 16
  let n_settle = 16
end

* current left in the references with the ladder off
meas tran iref_off avg i(vrefp) from=310n to=330n
let ladder_off_na = abs(iref_off)*1e9
meas tran iref_on avg i(vrefp) from=200n to=240n
let ladder_on_ua = abs(iref_on)*1e6

echo "tap_error_mv = $&tap_error_mv"
echo "pair7_error_mv = $&pair7_error_mv"
echo "tap0_v = $&tap0_v"
echo "settle_ns = $&settle_ns"
echo "pair_settle_ns = $&pair_settle_ns"
echo "n_settle = $&n_settle"
echo "ladder_on_ua = $&ladder_on_ua"
echo "ladder_off_na = $&ladder_off_na"
.endc
.end
