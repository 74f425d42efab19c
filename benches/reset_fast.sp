* reset_fast: reset from either end of the swing and its release, fast mode

* supply and bench current
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u

* p1 edges at 2 us (rst latched high) and 3 us (rst latched low, release)
Vclk clk_src 0 PULSE(0 {vdd} 2u 2n 2n 498n 1u)
Vmode mode_src 0 {vdd}
Vrst rst_src 0 PWL(0 0 1u 0 1.002u {vdd} 2.2u {vdd} 2.202u 0)
Vpd pd_src 0 0
Vvin vin_src 0 2.4
Vvref vref_src 0 0
Vvcm vcm_src 0 1.2


* one integrator with out near vdd, one with out near vss, each with its own source resistors
Rclk_high clk_src clk_high 200
Rmode_high mode_src mode_high 200
Rrst_high rst_src rst_high 200
Rpd_high pd_src pd_high 200
Rvin_high vin_src vin_high 1k
Rvref_high vref_src vref_high 100
Rvcm_high vcm_src vcm_high 100
xhigh vdd 0 ibias clk_high mode_high rst_high pd_high vcm_high vin_high vref_high out_high sc_integrator
Cload_high out_high 0 2p

Ibias_low vdd ibias_low 5u
Rclk_low clk_src clk_low 200
Rmode_low mode_src mode_low 200
Rrst_low rst_src rst_low 200
Rpd_low pd_src pd_low 200
Rvin_low vin_src vin_low 1k
Rvref_low vref_src vref_low 100
Rvcm_low vcm_src vcm_low 100
xlow vdd 0 ibias_low clk_low mode_low rst_low pd_low vcm_low vin_low vref_low out_low sc_integrator
Cload_low out_low 0 2p

.ic v(out_high)={vdd-0.25} v(xhigh.vg)=1.2 v(xhigh.xphase.sl)=0 v(xhigh.xphase.rq)=0
+ v(xhigh.xphase.ws1)=0 v(xhigh.xphase.ws2)=0 v(xhigh.xphase.ws3)=0 v(xhigh.xphase.ws4)=0
.ic v(out_low)=0.25 v(xlow.vg)=1.2 v(xlow.xphase.sl)=0 v(xlow.xphase.rq)=0
+ v(xlow.xphase.ws1)=0 v(xlow.xphase.ws2)=0 v(xlow.xphase.ws3)=0 v(xlow.xphase.ws4)=0

.control
set num_threads=1
save v(vdd) v(out_high) v(xhigh.vg) v(out_low) v(xlow.vg)
tran 2n 3.5u 0 2n

* start levels
meas tran vsup find v(vdd) at=1.99u
meas tran high0 find v(out_high) at=1.99u
meas tran low0 find v(out_low) at=1.99u
let high_miss = abs(high0 - (vsup - 0.25))
let low_miss = abs(low0 - 0.25)
if high_miss > 5m or low_miss > 5m
  echo "error: out starts at $&high0 V and $&low0 V, not vdd - 0.25 V and 0.25 V"
  quit 1
end

* one period into reset, at the end of its transfer phase, against the level
* that the op amp held on vg before reset (vcm and its offset)
meas tran high_vg find v(xhigh.vg) at=1.99u
meas tran low_vg find v(xlow.vg) at=1.99u
meas tran high_reset find v(out_high) at=2.99u
meas tran low_reset find v(out_low) at=2.99u
let high_settle = high_reset - high_vg
let low_settle = low_reset - low_vg

let high_gap = v(out_high) - v(xhigh.vg)
let low_gap = v(out_low) - v(xlow.vg)

* released at 3 us: the charge left on Cint, before the first transfer
meas tran high_left find high_gap at=3.49u
meas tran low_left find low_gap at=3.49u

let settle_mv = 1000 * abs(high_settle)
if 1000 * abs(low_settle) > settle_mv
  let settle_mv = 1000 * abs(low_settle)
end
let err_mv = 1000 * abs(high_left)
if 1000 * abs(low_left) > err_mv
  let err_mv = 1000 * abs(low_left)
end
echo "high / low start: out after a period of reset less vg before it $&high_settle / $&low_settle V, out - vg after release $&high_left / $&low_left V"
echo "settle_mv = $&settle_mv"
echo "err_mv = $&err_mv"
.endc
.end
