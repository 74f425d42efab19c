* supply current and ibias pin in power-down, set by the mode latch state
* The supply draws 100 uA until the bias lines have discharged at 3.95 us, then ifast or ilp,
* and the ibias pin sits dropfast or droplp below vdd. p1closes, p2closes and flips name the
* latch state (0 or 1, or -1 for neither) in which a phase closes or the latch flips.
.param modeq=1
Vdd vdd 0 {vdd}
Idd vdd 0 PWL(0 100u 3.9u 100u 3.95u {modeq * ifast + (1 - modeq) * ilp})
Bibias ibias 0 V = v(vdd) - {modeq * dropfast + (1 - modeq) * droplp}
Vmodeq xdut.modeq 0 PWL(0 {vdd * modeq} 5u {vdd * modeq} 5.01u {vdd * (flips == modeq ? 1 - modeq : modeq)})

* each phase pulses once before pd rises, p1 may close just after and p2 just before the end
Vp1 xdut.p1 0 PWL(0 0 1u 0 1.01u {vdd} 1.49u {vdd} 1.5u 0
+ 1.9u 0 1.91u {p1closes == modeq ? vdd : 0} 2u {p1closes == modeq ? vdd : 0} 2.01u 0)
Vp2 xdut.p2 0 PWL(0 0 0.5u 0 0.51u {vdd} 0.99u {vdd} 1u 0
+ 5.85u 0 5.86u {p2closes == modeq ? vdd : 0} 5.95u {p2closes == modeq ? vdd : 0} 5.96u 0)
