* model_ota: open-loop response, input admittance and slewing of the op amp, for the settling model

.include model_setup.spice

* supply and bench current
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Vmodeq modeq 0 {vdd*fast}
Vmodeqb modeqb 0 {vdd*(1-fast)}

xbias vdd 0 ibias modeq modeqb 0 vdd vbp vbpc vbn vbnc vabp vabn vbpx bias_dist
xota vdd 0 inp inn out modeq modeqb 0 vdd vbp vbpc vbn vbnc vabp vabn ota

* The loop is closed at DC only: Rfb and Cfb hold srv, so out sits at 1.2 V + Vset.
* Vstim drives inn above srv.
Vinp inp 0 1.2
Vset out fb 0
Rfb fb srv 1g
Cfb srv 0 1
Vstim inn srv DC 0 AC 1 PULSE(0 -0.5 100n 1n 1n 10u 20u)
Cload out 0 2p

.control
set num_threads=1

* input-referred noise at inn
noise v(out) vstim dec 20 1k 1g
setplot noise1
wrdata noise_in inoise_spectrum

* open-loop gain and input current under two loads
foreach load 2p 3p
  alter cload = $load
  ac dec 40 0.1 1g
  wrdata ac_$load v(out) i(vstim)
end

* slewing: inn steps 0.5 V down with out starting at 0.6 V. Cfb drops to 1 pF, because 1 F
* stalls the first time step, and srv still moves under 10 mV in the run.
alter vset = -0.6
alter cload = 2.7p
alter cfb = 1p
tran 0.2n 3u 0 0.2n
wrdata slew v(out)
.endc
.end
