* DFFR_X1 capture, static hold and reset with slow edges
.param vdd=1.2
xdut D CLK RESET_B Q VDD VSS DFFR_X1
vvdd VDD 0 {vdd}
vvss VSS 0 0

* Schedule
* Every edge takes 100 ns from the time given. Times in the comments are in us.
* CLK rises at 2 6 10 14 18 22 to capture 1 0 1 1 0 0. D turns against Q
* in each high phase, so the falling edges see the other level.
* CLK rises at 26 to capture 1, stays high to 36 and low to 46 while D toggles each us.
* CLK rises at 46 to capture 0, held the same way to 66.
* With D at 1, RESET_B is low from 70 to 74 with CLK low, from 80 to 84 with
* CLK high, and from 93 to 103 while CLK toggles. The rising edges at 78, 90
* and 106 set Q again.

* one cycle a line
vclk CLK 0 pwl(0 0
+ 2u 0 2.1u {vdd} 4u {vdd} 4.1u 0
+ 6u 0 6.1u {vdd} 8u {vdd} 8.1u 0
+ 10u 0 10.1u {vdd} 12u {vdd} 12.1u 0
+ 14u 0 14.1u {vdd} 16u {vdd} 16.1u 0
+ 18u 0 18.1u {vdd} 20u {vdd} 20.1u 0
+ 22u 0 22.1u {vdd} 24u {vdd} 24.1u 0
+ 26u 0 26.1u {vdd} 36u {vdd} 36.1u 0
+ 46u 0 46.1u {vdd} 56u {vdd} 56.1u 0
+ 66u 0 66.1u {vdd} 68u {vdd} 68.1u 0
+ 78u 0 78.1u {vdd} 88u {vdd} 88.1u 0
+ 90u 0 90.1u {vdd} 92u {vdd} 92.1u 0
+ 94u 0 94.1u {vdd} 96u {vdd} 96.1u 0
+ 98u 0 98.1u {vdd} 100u {vdd} 100.1u 0
+ 102u 0 102.1u {vdd} 104u {vdd} 104.1u 0
+ 106u 0 106.1u {vdd})

* captures
vd D 0 pwl(0 0
+ 1u 0 1.1u {vdd} 3u {vdd} 3.1u 0
+ 7u 0 7.1u {vdd} 11u {vdd} 11.1u 0
+ 13u 0 13.1u {vdd} 15u {vdd} 15.1u 0
+ 19u 0 19.1u {vdd} 21u {vdd} 21.1u 0
+ 23u 0 23.1u {vdd}
* Q holds 1 with CLK high, then low
+ 27u {vdd} 27.1u 0 28u 0 28.1u {vdd} 29u {vdd} 29.1u 0 30u 0 30.1u {vdd}
+ 31u {vdd} 31.1u 0 32u 0 32.1u {vdd} 33u {vdd} 33.1u 0 34u 0 34.1u {vdd}
+ 35u {vdd} 35.1u 0
+ 37u 0 37.1u {vdd} 38u {vdd} 38.1u 0 39u 0 39.1u {vdd} 40u {vdd} 40.1u 0
+ 41u 0 41.1u {vdd} 42u {vdd} 42.1u 0 43u 0 43.1u {vdd} 44u {vdd} 44.1u 0
* Q holds 0 with CLK high, then low
+ 47u 0 47.1u {vdd} 48u {vdd} 48.1u 0 49u 0 49.1u {vdd} 50u {vdd} 50.1u 0
+ 51u 0 51.1u {vdd} 52u {vdd} 52.1u 0 53u 0 53.1u {vdd} 54u {vdd} 54.1u 0
+ 55u 0 55.1u {vdd}
+ 57u {vdd} 57.1u 0 58u 0 58.1u {vdd} 59u {vdd} 59.1u 0 60u 0 60.1u {vdd}
+ 61u {vdd} 61.1u 0 62u 0 62.1u {vdd} 63u {vdd} 63.1u 0 64u 0 64.1u {vdd})

* low at the start, so that Q starts at 0
vreset RESET_B 0 pwl(0 0 0.5u 0 0.6u {vdd}
+ 70u {vdd} 70.1u 0 74u 0 74.1u {vdd}
+ 80u {vdd} 80.1u 0 84u 0 84.1u {vdd}
+ 93u {vdd} 93.1u 0 103u 0 103.1u {vdd})

* Accuracy
* With ngspice's default tolerances a step can pass over a whole edge, as the
* charges of this cell are far under its chgtol. Such runs showed inner nodes
* near -0.9 V and latches that flipped by themselves. These settings agreed with
* steps of at most 0.5 ns within 2e-6 of VDD at every point that the rows run.
.option reltol=1e-5 chgtol=1e-20 trtol=1

.control
tran 10n 110u 0 5n
let level = v(q) / v(vdd)

* Windows
* Each starts 1 us after the edge that sets Q and ends where the next edge
* may change it. Kind 1 is a hold, judged over the whole window, and kind 2
* is a reset, judged from 1 us after RESET_B falls to the next rising CLK edge.
* Every window is also sampled over its last 100 ns.
compose high_start values 3u 11u 15u 27u 36u 67u 79u 91u 107u
compose high_end values 6u 14u 18u 36u 46u 70u 80u 93u 110u
compose high_kind values 0 0 0 1 1 0 0 0 0
compose low_start values 7u 19u 23u 47u 56u 71u 81u 94u
compose low_end values 10u 22u 26u 56u 66u 78u 90u 106u
compose low_kind values 0 0 0 1 1 2 2 2

let high_min = 10
let hold_high_min = 10
let i = 0
while i < length(high_start)
  let inside = (time ge high_start[i]) & (time le high_end[i])
  let slot = (time ge high_end[i] - 100n) & (time le high_end[i])
  let least = vecmin(level + 10 * (1 - slot))
  if least lt high_min
    let high_min = least
  end
  let least = vecmin(level + 10 * (1 - inside))
  if (high_kind[i] eq 1) & (least lt hold_high_min)
    let hold_high_min = least
  end
  let i = i + 1
end

let low_max = -10
let hold_low_max = -10
let reset_low_max = -10
let i = 0
while i < length(low_start)
  let inside = (time ge low_start[i]) & (time le low_end[i])
  let slot = (time ge low_end[i] - 100n) & (time le low_end[i])
  let most = vecmax(level - 10 * (1 - slot))
  if most gt low_max
    let low_max = most
  end
  let most = vecmax(level - 10 * (1 - inside))
  if (low_kind[i] eq 1) & (most gt hold_low_max)
    let hold_low_max = most
  end
  if (low_kind[i] eq 2) & (most gt reset_low_max)
    let reset_low_max = most
  end
  let i = i + 1
end

echo "high_min = $&high_min"
echo "low_max = $&low_max"
echo "hold_high_min = $&hold_high_min"
echo "hold_low_max = $&hold_low_max"
echo "reset_low_max = $&reset_low_max"

* first capture of each level, from CLK to Q at half the supply
let half = v(vdd)[0] / 2
meas tran clk_q_rise trig v(clk) val=$&half rise=1 targ v(q) val=$&half rise=1
meas tran clk_q_fall trig v(clk) val=$&half rise=2 targ v(q) val=$&half fall=1
.endc
.end
