* sequence: integrate, reset, integrate, power down and wake up, fast mode

* supply and bench current
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u

* rst latched at 6 us and released at 8 us; pd from 11.2 to 13.9 us, so the wake
* count releases reset on the fifth p1 edge after it, at 18 us
Vclk clk_src 0 PULSE(0 {vdd} 2u 2n 2n 498n 1u)
Rclk clk_src clk 200
Vmode mode_src 0 {vdd}
Rmode mode_src mode 200
Vrst rst_src 0 PWL(0 0 5.2u 0 5.202u {vdd} 7.2u {vdd} 7.202u 0)
Rrst rst_src rst 200
Vpd pd_src 0 PWL(0 0 11.2u 0 11.202u {vdd} 13.9u {vdd} 13.902u 0)
Rpd pd_src pd 200

* +0.3 V a cycle
Vvin vin_src 0 1.8
Rvin vin_src vin 1k
Vvref vref_src 0 1.2
Rvref vref_src vref 100
Vvcm vcm_src 0 1.2
Rvcm vcm_src vcm 100

xdut vdd 0 ibias clk mode rst pd vcm vin vref out sc_integrator
* next stage
Cload out 0 2p

.ic v(out)=0.6 v(xdut.vg)=1.2 v(xdut.xphase.sl)=0 v(xdut.xphase.rq)=0
+ v(xdut.xphase.ws1)=0 v(xdut.xphase.ws2)=0 v(xdut.xphase.ws3)=0 v(xdut.xphase.ws4)=0

.control
set num_threads=1
save v(clk) v(rst) v(pd) v(xdut.sr) v(out) v(xdut.vg) v(xdut.vbn) v(xdut.vbnc) i(vdd)
tran 2n 22u 0 2n
set wr_singlescale
set wr_vecnames
wrdata sequence.txt v(clk) v(rst) v(pd) v(xdut.sr) v(out) v(xdut.vg) v(xdut.vbn) v(xdut.vbnc) i(vdd)
meas tran vlast find v(out) at=21.99u
echo "out_end_v = $&vlast"
.endc
.end
