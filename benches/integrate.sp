* integrate: steps in both modes with mode changes both ways

* supply and bench current
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u

* clock: 4 fast cycles, 5 low-power cycles, 5 fast cycles; low at the start
* the first p1 edge waits 2 us for the op amp to recover from the release of .ic
Vclk_fast1 clk_a 0 PULSE(0 {vdd} 2u 2n 2n 498n 1u 4)
Vclk_slow clk_b clk_a PULSE(0 {vdd} 6u 2n 2n 3.998u 8u 5)
Vclk_fast2 clk_c clk_b PULSE(0 {vdd} 46u 2n 2n 498n 1u 5)
Rclk clk_c clk 200

* mode falls just after the clock has slowed, and rises just after a
* low-power p1 edge, so it is latched on the first 1 MHz edge 8 us later
Vmode mode_src 0 PWL(0 {vdd} 6.02u {vdd} 6.022u 0 38.02u 0 38.022u {vdd})
Rmode mode_src mode 200
Vrst rst_src 0 0
Rrst rst_src rst 200
Vpd pd_src 0 0
Rpd pd_src pd 200

* vin changes in the transfer before each sample, vref in the sample
* before each transfer
Vvin vin_src 0 PWL(0 2.4
+ 2.75u 2.4 2.76u 0 3.75u 0 3.76u 1.2 4.75u 1.2 4.76u 0
+ 5.75u 0 5.76u 2.4 12u 2.4 12.01u 0 20u 0 20.01u 2.4
+ 28u 2.4 28.01u 0 44u 0 44.01u 2.4
+ 46.75u 2.4 46.76u 0 47.75u 0 47.76u 1.2 48.75u 1.2 48.76u 0
+ 49.75u 0 49.76u 1.2)
Rvin vin_src vin 1k
Vvref vref_src 0 PWL(0 0
+ 3.25u 0 3.26u 2.4 4.25u 2.4 4.26u 0 5.25u 0 5.26u 1.2
+ 8u 1.2 8.01u 0 16u 0 16.01u 2.4 24u 2.4 24.01u 0
+ 32u 0 32.01u 1.2 46.25u 1.2 46.26u 0
+ 47.25u 0 47.26u 2.4 48.25u 2.4 48.26u 0 49.25u 0 49.26u 1.2)
Rvref vref_src vref 100
Vvcm vcm_src 0 1.2
Rvcm vcm_src vcm 100

xdut vdd 0 ibias clk mode rst pd vcm vin vref out sc_integrator
* next stage
Cload out 0 2p

* mode latch in fast mode as its pin, reset latch open and wake count full
.ic v(out)=0.6 v(xdut.vg)=1.2 v(xdut.xphase.sl)=0 v(xdut.xphase.rq)=0 v(xdut.xphase.ws1)=0 v(xdut.xphase.ws2)=0 v(xdut.xphase.ws3)=0 v(xdut.xphase.ws4)=0

.control
set num_threads=1
save v(out)
tran 2n 51.1u

* out before the first transfer
meas tran v0 find v(out) at=2.49u
let v0 = v0
if abs(v0 - 0.6) > 5m
  echo "error: out is $&v0 V before the first step, not 0.6 V"
  quit 1
end

* step error at the end of each transfer against (Cs/Cint)(vin - vref)
compose tend values 3u 4u 5u 6u 14u 22u 30u 38u 46u 47u 48u 49u 50u 51u
compose ideal values 1.2 (-1.2) 0.6 (-0.6) 1.2 (-1.2) 1.2 (-0.6) (-0.6) 1.2 (-1.2) 0.6 (-0.6) 0
let vend = vector(14)
let errors = vector(14)
let vprev = v0
let worst = 0
let k = 0
while k < 14
  let tk = tend[k]
  meas tran vk find v(out) at=$&tk
  let step = vk - vprev
  let errk = 100 * abs(step - ideal[k]) / 1.2
  echo "step $&k at $&tk s: $&step V, error $&errk %"
  if errk > worst
    let worst = errk
  end
  let vend[k] = vk
  let errors[k] = errk
  let vprev = vk
  let k = k + 1
end

* first transfer after each mode change (latched at 14 us and at 46 us)
let mode_step = errors[5]
if errors[9] > mode_step
  let mode_step = errors[9]
end

* out through the hold after +1.2 V and -1.2 V transfers, away from the mode
* changes: steps 0, 1, 9 and 10 in fast mode, 6 and 5 in low power
compose held values 0 1 9 10 6 5
compose hold_end values 3.49u 4.49u 47.49u 48.49u 33.99u 25.99u
let hold_worst = 0
let j = 0
while j < 6
  let k = held[j]
  let th = hold_end[j]
  meas tran vhold find v(out) at=$&th
  let move = 100 * abs(vhold - vend[k]) / 1.2
  echo "hold after step $&k: out moves $&move %"
  if move > hold_worst
    let hold_worst = move
  end
  let j = j + 1
end

* the last step has vin = vref, so it is charge injection plus offset
let inj = 100 * step / 1.2
echo "worst_err_pct = $&worst"
echo "inj_step_pct = $&inj"
echo "mode_step_pct = $&mode_step"
echo "hold_step_pct = $&hold_worst"
.endc
.end
