* model_step: the transistors' 0.6 V to 1.8 V step in one mode, timed from the switches

.include model_setup.spice

* supply and bench current
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u

* fast: 1 MHz from 2 us; low power: 125 kHz from 4 us. The second run stretches the transfer 8 times.
.param period={fast == 1 ? 1u : 8u}
.param tstart={fast == 1 ? 2u : 4u}
.param tp1={period/2 - 2n} tp2={period/2}
.csparam period={period}
.csparam tstart={tstart}
.csparam vsupply={vdd}
Vclk clk_src 0 PULSE(0 {vdd} {tstart} 2n 2n {tp1} {tp1+2n+tp2})
Rclk clk_src clk 200
Vmode mode_src 0 {vdd*fast}
Rmode mode_src mode 200
Vrst rst_src 0 0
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

.ic v(out)=0.6 v(xdut.vg)=1.2 v(xdut.xphase.sl)={vdd*(1-fast)} v(xdut.xphase.rq)=0 v(xdut.xphase.ws1)=0 v(xdut.xphase.ws2)=0 v(xdut.xphase.ws3)=0 v(xdut.xphase.ws4)=0

.control
set num_threads=1
let level = vsupply / 2
set level = "$&level"
let t_edge = tstart + period / 2
let t_end = t_edge + period / 2
let t_long = t_edge + 4 * period
let t_mid = t_long - 2 * period
let t_pre = t_edge - 10n
let tstep = period / 1000
let tp2_long = 4 * period
let t_stop = t_long + 10n
set t_edge = "$&t_edge"
set t_end = "$&t_end"
set t_long = "$&t_long"
set t_mid = "$&t_mid"
set t_pre = "$&t_pre"
set tstep = "$&tstep"
set tp2_long = "$&tp2_long"
set t_stop = "$&t_stop"

* normal period: level before the step and the end of the transfer
let t_first = t_end + 10n
set t_first = "$&t_first"
tran $tstep $t_first 0 $tstep
meas tran vpre find v(out) at=$t_pre
meas tran vend find v(out) at=$t_end
if abs(vpre - 0.6) > 5m
  echo "error: out is $&vpre V before the step, not 0.6 V"
  quit 1
end
set vpre = "$&vpre"
set vend = "$&vend"

* transfer stretched 8 times for the settled value
alterparam tp2=$tp2_long
reset
tran $tstep $t_stop 0 $tstep

* the transfer starts when the later of S3 (p2) and S4 (p2e) is half on
meas tran t_p2 when v(xdut.p2)=$level rise=1 from=$t_edge
meas tran t_p2e when v(xdut.p2e)=$level rise=1 from=$t_edge
let t0 = t_p2
if t_p2e > t_p2
  let t0 = t_p2e
end

* settled value, with the junction leakage ramp on vg taken back out
meas tran vfinal find v(out) at=$t_long
meas tran vmid find v(out) at=$t_mid
let drift = (vfinal - vmid) / ($t_long - $t_mid)
let vsettled = vfinal - drift * ($t_long - $t_end)

* last exit from the 0.1 % band of this step
let step = vsettled - $vpre
let band = 1m * abs(step)
let error = v(out) - (vfinal + drift * (time - $t_long))
let outside = abs(error) - band
meas tran texit when outside=0 cross=last from=$&t0 to=$t_long
meas tran eexit find error at=texit
let side = eexit / abs(eexit)
let opposite = -side * error
meas tran ring max opposite from=$&texit to=$t_long
if ring < 0
  let ring = 0
end

* the transfer in bands, for the datasheet plots (model_runs.py takes t0 off the time)
let e_plot = error / band
wrdata step_wave e_plot v(out)

let tsettle = (texit - t0) * 1e9
let ring_ratio = ring / band
let err = 100 * abs($vend - vsettled) / abs(step)
let start = (t0 - $t_edge) * 1e9
echo "tsettle_ns = $&tsettle"
echo "ring_ratio = $&ring_ratio"
echo "step_v = $&step"
echo "err_pct = $&err"
echo "t0_ns = $&start"
echo "t0_s = $&t0"
.endc
.end
