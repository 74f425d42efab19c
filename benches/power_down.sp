* power_down: supply current with pd high and the clock running, in each mode

* supply and bench current, which stays on vdd
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u

* the fast clock, the faster of the two
Vclk clk_src 0 PULSE(0 {vdd} 1u 2n 2n 498n 1u)
Rclk clk_src clk 200
.param modeq=1
Vmode mode_src 0 {vdd*modeq}
Rmode mode_src mode 200
Vrst rst_src 0 0
Rrst rst_src rst 200
* one p1 edge latches the mode before pd rises
Vpd pd_src 0 PWL(0 0 1.6u 0 1.602u {vdd})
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

* With pd high from the start the operating point has no solution, because most
* nodes of the op amp and the bias float then, so pd rises in the transient. The mode latch
* starts in the state that the mode pin asks for: with the extracted cells the operating
* point found no solution at ss_cold in low power otherwise.
.ic v(out)=0.6 v(xdut.vg)=1.2 v(xdut.xphase.sl)={vdd*(1-modeq)} v(xdut.xphase.rq)=0 v(xdut.xphase.ws1)=0 v(xdut.xphase.ws2)=0 v(xdut.xphase.ws3)=0 v(xdut.xphase.ws4)=0

.control
set num_threads=1
save i(vdd) v(vdd) v(ibias) v(xdut.modeq) v(xdut.p1) v(xdut.p2)
let worst = 0
let pin = 0
let latched = 1
while latched >= 0
  alterparam modeq = $&latched
  reset
  tran 2n 6u 0 2n

  * both phases open and the mode kept
  meas tran p1max max v(xdut.p1) from=1.8u to=6u
  meas tran p2max max v(xdut.p2) from=1.8u to=6u
  meas tran modeq_end find v(xdut.modeq) at=5.99u
  meas tran vsup find v(vdd) at=5.99u
  if p1max > 0.1 or p2max > 0.1
    echo "error: a phase closes in power-down ($&p1max V, $&p2max V)"
    quit 1
  end
  if abs(modeq_end - vsup * latched) > 0.1
    echo "error: the mode latch lost its state in power-down ($&modeq_end V)"
    quit 1
  end

  * two clock periods, once the bias lines have discharged
  meas tran idd avg i(vdd) from=3.99u to=5.99u
  meas tran vpin find v(ibias) at=5.99u
  let idd_na = -idd * 1e9
  let drop = 1000 * abs(vsup - vpin)
  echo "power-down current, modeq $&latched: $&idd_na nA, ibias $&drop mV from vdd"
  if idd_na > worst
    let worst = idd_na
  end
  if drop > pin
    let pin = drop
  end
  let latched = latched - 1
end
let idd_pd_ua = worst / 1000
echo "idd_pd_ua = $&idd_pd_ua"
echo "ibias_drop_mv = $&pin"
.endc
.end
