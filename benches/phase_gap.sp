* phase_gap: non-overlap and early-phase lead of nonoverlap alone, fast and low-power clock

* supply
Vdd vdd 0 {vdd}

* four fast cycles with mode high, then mode falls and the clock slows to 125 kHz. The
* two sources are switched at 4.5 us, where both are low, so the clock has no glitch.
Vfast fast 0 PULSE(0 {vdd} 0.5u 2n 2n 498n 1u)
Vslow slow 0 PULSE(0 {vdd} 6u 2n 2n 3.998u 8u)
Bclk clk_src 0 V = time < 4.5u ? v(fast) : v(slow)
Rclk clk_src clk 200
Vmode mode_src 0 PWL(0 {vdd} 5u {vdd} 5.002u 0)
Rmode mode_src mode 200
Vrst rst_src 0 0
Rrst rst_src rst 200
Vpd pd_src 0 0
Rpd pd_src pd 200

xdut vdd 0 clk mode rst pd p1 p1b p1e p1eb p2 p2b p2e p2eb modeq modeqb sr srb off offb nonoverlap

* switch gates, one device per switch with a finger per tgate unit
Vsig sig 0 1.2
xs1n sig p1 sig 0 sg13_hv_nmos w=3.6u l=0.45u ng=12 m=1
xs1p sig p1b sig vdd sg13_hv_pmos w=12u l=0.4u ng=12 m=1
xs3n sig p2 sig 0 sg13_hv_nmos w=3.6u l=0.45u ng=12 m=1
xs3p sig p2b sig vdd sg13_hv_pmos w=12u l=0.4u ng=12 m=1
xs2n sig p1e sig 0 sg13_hv_nmos w=1.2u l=0.45u ng=4 m=1
xs2p sig p1eb sig vdd sg13_hv_pmos w=4u l=0.4u ng=4 m=1
xs4n sig p2e sig 0 sg13_hv_nmos w=3.6u l=0.45u ng=12 m=1
xs4p sig p2eb sig vdd sg13_hv_pmos w=12u l=0.4u ng=12 m=1
xs4dn sig p2eb sig 0 sg13_hv_nmos w=2.1u l=0.45u ng=7 m=1
xs4dp sig p2e sig vdd sg13_hv_pmos w=7u l=0.4u ng=7 m=1
xsrn sig sr sig 0 sg13_hv_nmos w=0.9u l=0.45u ng=3 m=1
xsrp sig srb sig vdd sg13_hv_pmos w=3u l=0.4u ng=3 m=1

* phase lines across the switch array, as estimated for the integrator
Cw_p1 p1 0 50f
Cw_p1b p1b 0 50f
Cw_p1e p1e 0 30f
Cw_p1eb p1eb 0 30f
Cw_p2 p2 0 50f
Cw_p2b p2b 0 50f
Cw_p2e p2e 0 50f
Cw_p2eb p2eb 0 50f
Cw_sr sr 0 20f
Cw_srb srb 0 20f

* mode latched high, reset latch open, wake count full
.ic v(xdut.sl)=0 v(xdut.rq)=0 v(xdut.ws1)=0 v(xdut.ws2)=0 v(xdut.ws3)=0 v(xdut.ws4)=0

.control
set num_threads=1
save v(vdd) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb)
tran 0.5n 14.3u 0 2n

meas tran vsup find v(vdd) at=1u
let half = vsup / 2
let low = vsup / 10
let high = vsup * 9 / 10
let off = vector(4)
let on = vector(4)
let gaps = vector(4)
let leads = vector(8)
let edge_ns = 0

* clk falls at 2 us and 10 us, and rises at 2.5 us and 14 us
foreach fast 1 0
  if $fast = 1
    set tag = fast
    set fall = 2u
    set rise = 2.5u
    set first = 0
  else
    set tag = lp
    set fall = 10u
    set rise = 14u
    set first = 1
  end

  * p1 opens, p2 closes
  meas tran p1_off when v(p1)=$&half fall=1 td=$fall
  meas tran p1b_off when v(p1b)=$&half rise=1 td=$fall
  meas tran p1e_off when v(p1e)=$&half fall=1 td=$fall
  meas tran p1eb_off when v(p1eb)=$&half rise=1 td=$fall
  meas tran p2_on when v(p2)=$&half rise=1 td=$fall
  meas tran p2b_on when v(p2b)=$&half fall=1 td=$fall
  meas tran p2e_on when v(p2e)=$&half rise=1 td=$fall
  meas tran p2eb_on when v(p2eb)=$&half fall=1 td=$fall
  let off[0] = p1_off
  let off[1] = p1b_off
  let off[2] = p1e_off
  let off[3] = p1eb_off
  let on[0] = p2_on
  let on[1] = p2b_on
  let on[2] = p2e_on
  let on[3] = p2eb_on
  let gap12 = (vecmin(on) - vecmax(off)) * 1e9

  * p2 opens, p1 closes
  meas tran p2_off when v(p2)=$&half fall=1 td=$rise
  meas tran p2b_off when v(p2b)=$&half rise=1 td=$rise
  meas tran p2e_off when v(p2e)=$&half fall=1 td=$rise
  meas tran p2eb_off when v(p2eb)=$&half rise=1 td=$rise
  meas tran p1_on when v(p1)=$&half rise=1 td=$rise
  meas tran p1b_on when v(p1b)=$&half fall=1 td=$rise
  meas tran p1e_on when v(p1e)=$&half rise=1 td=$rise
  meas tran p1eb_on when v(p1eb)=$&half fall=1 td=$rise
  let off[0] = p2_off
  let off[1] = p2b_off
  let off[2] = p2e_off
  let off[3] = p2eb_off
  let on[0] = p1_on
  let on[1] = p1b_on
  let on[2] = p1e_on
  let on[3] = p1eb_on
  let gap21 = (vecmin(on) - vecmax(off)) * 1e9
  echo "gap12_{$tag}_ns = $&gap12"
  echo "gap21_{$tag}_ns = $&gap21"
  let gaps[$first] = gap12
  let gaps[$first + 2] = gap21

  * a lead is positive when p1e or p2e moves first
  let lead_p1_on = (p1_on - p1e_on) * 1e9
  let lead_p1_off = (p1_off - p1e_off) * 1e9
  let lead_p2_on = (p2_on - p2e_on) * 1e9
  let lead_p2_off = (p2_off - p2e_off) * 1e9
  echo "lead_p1_on_{$tag}_ns = $&lead_p1_on"
  echo "lead_p1_off_{$tag}_ns = $&lead_p1_off"
  echo "lead_p2_on_{$tag}_ns = $&lead_p2_on"
  echo "lead_p2_off_{$tag}_ns = $&lead_p2_off"
  let leads[$first] = lead_p1_on
  let leads[$first + 2] = lead_p1_off
  let leads[$first + 4] = lead_p2_on
  let leads[$first + 6] = lead_p2_off

  * slowest 10-90 % edge of the eight lines
  let slowest = 0
  foreach line p1 p1e p2b p2eb
    meas tran t_high when v($line)=$&high fall=1 td=$fall
    meas tran t_low when v($line)=$&low fall=1 td=$fall
    let width = t_low - t_high
    if width > slowest
      let slowest = width
    end
    meas tran t_low when v($line)=$&low rise=1 td=$rise
    meas tran t_high when v($line)=$&high rise=1 td=$rise
    let width = t_high - t_low
    if width > slowest
      let slowest = width
    end
  end
  foreach line p1b p1eb p2 p2e
    meas tran t_low when v($line)=$&low rise=1 td=$fall
    meas tran t_high when v($line)=$&high rise=1 td=$fall
    let width = t_high - t_low
    if width > slowest
      let slowest = width
    end
    meas tran t_high when v($line)=$&high fall=1 td=$rise
    meas tran t_low when v($line)=$&low fall=1 td=$rise
    let width = t_low - t_high
    if width > slowest
      let slowest = width
    end
  end
  let edge = slowest * 1e9
  echo "edge_{$tag}_ns = $&edge"
  if edge > edge_ns
    let edge_ns = edge
  end

  * charge transfer needs S3 and S4 both closed
  let window = (p2e_off - p2_on) * 1e9
  echo "window_{$tag}_ns = $&window"
end

let gap_ns = vecmin(gaps)
let lead_ns = vecmin(leads)
echo "gap_ns = $&gap_ns"
echo "lead_ns = $&lead_ns"
echo "edge_ns = $&edge_ns"
.endc
.end
