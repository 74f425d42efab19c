* reset_sample: release of reset in fast mode, one integrator, run on each mismatch sample

* supply and bench current
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u

* p1 edges at 2 us (rst latched high) and 3 us (rst latched low, release)
Vclk clk_src 0 PULSE(0 {vdd} 2u 2n 2n 498n 1u)
Rclk clk_src clk 200
Vmode mode_src 0 {vdd}
Rmode mode_src mode 200
Vrst rst_src 0 PWL(0 0 1u 0 1.002u {vdd} 2.2u {vdd} 2.202u 0)
Rrst rst_src rst 200
Vpd pd_src 0 0
Rpd pd_src pd 200

Vvin vin_src 0 2.4
Rvin vin_src vin 1k
Vvref vref_src 0 0
Rvref vref_src vref 100
Vvcm vcm_src 0 1.2
Rvcm vcm_src vcm 100

xdut vdd 0 ibias clk mode rst pd vcm vin vref out sc_integrator
* next stage
Cload out 0 2p

.ic v(out)={vdd-0.25} v(xdut.vg)=1.2 v(xdut.xphase.sl)=0 v(xdut.xphase.rq)=0
+ v(xdut.xphase.ws1)=0 v(xdut.xphase.ws2)=0 v(xdut.xphase.ws3)=0 v(xdut.xphase.ws4)=0

.control
set num_threads=1
save v(vdd) v(out) v(xdut.vg)
tran 2n 3.5u 0 2n

* start level: the op amp moves out from its .ic by its own offset (up to about 6 mV on the
* extracted cells' samples), so the guard allows 20 mV
meas tran vsup find v(vdd) at=1.99u
meas tran out0 find v(out) at=1.99u
if abs(out0 - (vsup - 0.25)) > 20m
  echo "error: out starts at $&out0 V, not vdd - 0.25 V"
  quit 1
end

* released at 3 us: the charge left on Cint, before the first transfer
let gap = v(out) - v(xdut.vg)
meas tran left find gap at=3.49u
let err_mv = 1000 * abs(left)
echo "out - vg after release: $&left V"
echo "err_mv = $&err_mv"
.endc
.end
