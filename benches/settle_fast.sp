* settle_fast: 0.6 V to 1.8 V step, fast mode at 1 MHz

* supply and bench current
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u

* one sample, then a transfer of tp2; the second run stretches it 8 times
.param tp1=498n tp2=500n
* the first p1 edge waits 2 us: the op amp needs that long to recover from the
* release of .ic
Vclk clk_src 0 PULSE(0 {vdd} 2u 2n 2n {tp1} {tp1+2n+tp2})
Rclk clk_src clk 200
Vmode mode_src 0 {vdd}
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

* the mode latch starts in the mode under test, the reset latch open and the wake
* count full; each powers up either way
.ic v(out)=0.6 v(xdut.vg)=1.2 v(xdut.xphase.sl)=0 v(xdut.xphase.rq)=0 v(xdut.xphase.ws1)=0 v(xdut.xphase.ws2)=0 v(xdut.xphase.ws3)=0 v(xdut.xphase.ws4)=0

.control
set num_threads=1
save v(out) i(vdd) v(xdut.xota.fh) v(xdut.xota.fg)

* normal period
tran 1n 3.01u 0 1n
meas tran vpre find v(out) at=2.49u
let vpre = vpre
if abs(vpre - 0.6) > 5m
  echo "error: out is $&vpre V before the step, not 0.6 V"
  quit 1
end
meas tran vend find v(out) at=3.0u
meas tran idd avg i(vdd) from=2.0u to=3.0u

* largest move of either fold node in the first transfer, from its level before the step
meas tran fh0 find v(xdut.xota.fh) at=2.49u
meas tran fg0 find v(xdut.xota.fg) at=2.49u
let fhmove = abs(v(xdut.xota.fh) - fh0)
let fgmove = abs(v(xdut.xota.fg) - fg0)
meas tran fold max fhmove from=2.5u to=3.0u
meas tran fgmax max fgmove from=2.5u to=3.0u
if fgmax > fold
  let fold = fgmax
end

* transfer 8 times longer for the settled value
alterparam tp2=4u
reset
tran 1n 6.51u 0 1n
meas tran vfinal find v(out) at=6.5u
meas tran vmid find v(out) at=4.5u

* Junction leakage on vg (about 0.1 nA at ss_hot) ramps out through the long
* transfer, so the settled value follows that ramp back
let drift = (vfinal - vmid) / 2u
let vsettled = vfinal - drift * 3.5u

* last exit from the 0.1 % band
let band = 1.2m
let error = v(out) - (vfinal + drift * (time - 6.5u))
let outside = abs(error) - band
meas tran texit when outside=0 cross=last from=2.5u to=6.5u

* peak of the next ring inside the band, on the side opposite the exit
meas tran eexit find error at=texit
let side = eexit / abs(eexit)
let opposite = -side * error
meas tran ring max opposite from=$&texit to=6.5u
if ring < 0
  let ring = 0
end

let err = 100 * abs(tran1.vend - vsettled) / 1.2
let tsettle = (texit - 2.5u) * 1e9
let ring_ratio = ring / band
let idd_ua = -tran1.idd * 1e6
let fold_mv = 1000 * tran1.fold
echo "err_pct = $&err"
echo "tsettle_ns = $&tsettle"
echo "ring_ratio = $&ring_ratio"
echo "idd_ua = $&idd_ua"
echo "fold_move_mv = $&fold_mv"
.endc
.end
