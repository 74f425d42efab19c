* cap_ratio: Cs over Cint of the extracted array, from the charge that vref moves onto vg in one cycle

* supply, and the switches set for the transfer phase (S3, S4 closed)
Vdd vdd 0 {vdd}
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp1e p1e 0 0
Vp1eb p1eb 0 {vdd}
Vp2 p2 0 {vdd}
Vp2b p2b 0 0
Vp2e p2e 0 {vdd}
Vp2eb p2eb 0 0
Vsr sr 0 0
Vsrb srb 0 {vdd}

Vcm vcm 0 1.2
Vin vin 0 1.2
Vref vref 0 DC 1.2 AC 1
Vbpx vbpx 0 1.4

xnet vdd 0 vin vref vcm vg out p1 p1b p1e p1eb p2 p2b p2e p2eb sr srb vbpx sc_network

* ideal op amp holds vg at vcm. Rdc sets vg at DC, and at 100 kHz its share of the real part
* is (1 / (2 pi f Rdc Cint))^2, under 1e-6, as is that of the switches' RC.
Eamp out 0 vcm vg 1e6
Rdc out vg 1g
.nodeset v(vg)=1.2 v(out)=1.2

.control
set num_threads=1
op
let supply = v(vdd)
set top = "$&supply"

* transfer: S3 and S4 closed
ac lin 1 100k 100k
let transfer = real(-v(out) / v(vref))
set transfer = "$&transfer"

* sample: S3 closed, S4 open and S2 holding the top plate. What still reaches vg couples from
* the bottom plate past Cs; it returns in the next phase, so it is not part of the cycle's gain.
alter vp2e = 0
alter vp2eb = $top
alter vp1e = $top
alter vp1eb = 0
ac lin 1 100k 100k
let coupled = real(-v(out) / v(vref))

let ratio = $transfer - coupled
let err = 100 * (ratio / 0.5 - 1)
echo "coupled = $&coupled"
echo "ratio = $&ratio"
echo "err_pct = $&err"
.endc
.end
