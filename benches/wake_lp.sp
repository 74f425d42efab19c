* wake_lp: wake-up from power-down at the IP's own count, low-power mode

* supply and bench current
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u

* pd from 1 us to 3.9 us, 0.1 us before the first p1 edge; rst stays low, so the
* wake count alone holds reset until the edge at 20 us
Vclk clk_src 0 PULSE(0 {vdd} 4u 2n 2n 3.998u 8u)
Rclk clk_src clk 200
Vmode mode_src 0 0
Rmode mode_src mode 200
Vrst rst_src 0 0
Rrst rst_src rst 200
Vpd pd_src 0 PWL(0 0 1u 0 1.002u {vdd} 3.9u {vdd} 3.902u 0)
Rpd pd_src pd 200

* first transfer -0.6 V, second +1.2 V
Vvin vin_src 0 PWL(0 0 26u 0 26.01u 2.4)
Rvin vin_src vin 1k
Vvref vref_src 0 PWL(0 1.2 30u 1.2 30.01u 0)
Rvref vref_src vref 100
Vvcm vcm_src 0 1.2
Rvcm vcm_src vcm 100

xdut vdd 0 ibias clk mode rst pd vcm vin vref out sc_integrator
* next stage
Cload out 0 2p

.ic v(out)=1.8 v(xdut.vg)=1.2 v(xdut.xphase.sl)={vdd} v(xdut.xphase.rq)=0
+ v(xdut.xphase.ws1)=0 v(xdut.xphase.ws2)=0 v(xdut.xphase.ws3)=0 v(xdut.xphase.ws4)=0

.control
set num_threads=1
save v(vdd) v(out) v(xdut.sr)
tran 4n 36u 0 4n

* when Sr opened
meas tran vsup find v(vdd) at=1u
let half = vsup / 2
meas tran released when v(xdut.sr)=$&half fall=last
meas tran vpd find v(out) at=1u
echo "out $&vpd V as pd rose, Sr opened at $&released s"

* the first two transfers after the release at 20 us
meas tran v0 find v(out) at=23.99u
meas tran v1 find v(out) at=27.99u
meas tran v2 find v(out) at=35.99u
let first = 100 * abs(v1 - v0 + 0.6) / 1.2
let second = 100 * abs(v2 - v1 - 1.2) / 1.2
echo "steps $&v0 to $&v1 to $&v2 V, errors $&first % and $&second %"
let err_pct = first
if second > err_pct
  let err_pct = second
end
echo "err_pct = $&err_pct"
.endc
.end
