* DFFR_X1 capture, static hold and reset
.param vdd=1.2
xdut D CLK RESET_B Q VDD VSS DFFR_X1
vvdd VDD 0 {vdd}
vvss VSS 0 0

* Schedule
* Every edge takes 20 ns from the time given. Times in the comments are in us.
* CLK rises at 1 2 3 23 24 44 to capture 1 0 1 1 0 0. D turns against Q in each
* high phase, so the falling edges see the other level.
* After the capture at 3, CLK stays high to 13 and low to 23. D toggles every
* 2 us while CLK is high and every 3 us while it is low.
* After the capture at 24, CLK is held the same way to 44.
* A copy of the cell without the master's keeper lost its level within these
* 10 us holds at ss 125 C 0.45 V, and not within 3 us.
* With D at 1, RESET_B is low from 46 to 47 with CLK low, from 49 to 50 with
* CLK high, and from 52 to 54.2 while CLK toggles. The rising edges at 48, 51
* and 55 set Q again.

* one cycle a line
vclk CLK 0 pwl(0 0
+ 1u 0 1.02u {vdd} 1.5u {vdd} 1.52u 0
+ 2u 0 2.02u {vdd} 2.5u {vdd} 2.52u 0
+ 3u 0 3.02u {vdd} 13u {vdd} 13.02u 0
+ 23u 0 23.02u {vdd} 23.5u {vdd} 23.52u 0
+ 24u 0 24.02u {vdd} 34u {vdd} 34.02u 0
+ 44u 0 44.02u {vdd} 44.5u {vdd} 44.52u 0
+ 45u 0 45.02u {vdd} 45.5u {vdd} 45.52u 0
+ 48u 0 48.02u {vdd} 50.5u {vdd} 50.52u 0
+ 51u 0 51.02u {vdd} 51.5u {vdd} 51.52u 0
+ 53u 0 53.02u {vdd} 53.5u {vdd} 53.52u 0
+ 54u 0 54.02u {vdd} 54.5u {vdd} 54.52u 0
+ 55u 0 55.02u {vdd})

* captures
vd D 0 pwl(0 {vdd} 1.2u {vdd} 1.22u 0
+ 2.2u 0 2.22u {vdd}
* Q holds 1 with CLK high, then low
+ 3.2u {vdd} 3.22u 0 5.2u 0 5.22u {vdd} 7.2u {vdd} 7.22u 0
+ 9.2u 0 9.22u {vdd} 11.2u {vdd} 11.22u 0
+ 16u 0 16.02u {vdd} 19u {vdd} 19.02u 0 22u 0 22.02u {vdd}
+ 23.2u {vdd} 23.22u 0
* Q holds 0 with CLK high, then low
+ 24.2u 0 24.22u {vdd} 26.2u {vdd} 26.22u 0 28.2u 0 28.22u {vdd}
+ 30.2u {vdd} 30.22u 0 32.2u 0 32.22u {vdd}
+ 37u {vdd} 37.02u 0 40u 0 40.02u {vdd} 43u {vdd} 43.02u 0
+ 44.2u 0 44.22u {vdd})

* low at the start, so that Q starts at 0
vreset RESET_B 0 pwl(0 0 0.2u 0 0.22u {vdd}
+ 46u {vdd} 46.02u 0 47u 0 47.02u {vdd}
+ 49u {vdd} 49.02u 0 50u 0 50.02u {vdd}
+ 52u {vdd} 52.02u 0 54.2u 0 54.22u {vdd})

* Accuracy
* With ngspice's default tolerances a step can pass over a whole edge, as the
* charges of this cell are far under its chgtol. Such runs showed inner nodes
* near -0.9 V and latches that flipped by themselves.
* A slow ramp has the same fault at tighter tolerances. Steps grow long on its
* flat start, and the short step that follows can flip a latch. With 100 ns
* edges this came back at reltol 1.2e-4. ngspice starts with a short step at
* every corner of a source, so 20 ns edges keep the steps inside a ramp short.
* These settings agreed with steps of at most 0.5 ns within 2e-5 of VDD and
* 0.04 % in delay at every point that the rows run.
.option reltol=5e-4 chgtol=1e-20 trtol=1

.control
tran 10n 56u 0 200n
let level = v(q) / v(vdd)

* Windows
* Each starts 400 ns after the edge that sets Q and ends where the next edge
* may change it. Kind 1 is a hold, judged over the whole window, and kind 2
* is a reset, judged from 400 ns after RESET_B falls to the next rising CLK
* edge. Every window is also sampled over its last 100 ns.
compose high_start values 1.4u 3.4u 13u 23.4u 45.4u 48.4u 51.4u 55.4u
compose high_end values 2u 13u 23u 24u 46u 49u 52u 56u
compose high_kind values 0 1 1 0 0 0 0 0
compose low_start values 2.4u 24.4u 34u 44.4u 46.4u 49.4u 52.4u
compose low_end values 3u 34u 44u 45u 48u 51u 55u
compose low_kind values 0 1 1 0 2 2 2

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
