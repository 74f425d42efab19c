* out and vg of one integrator through reset and its release
* out starts startoff above vdd - 0.25 V, and after the release at 3 us it sits left from vg.
Vdd vdd 0 {vdd}
Vvg xdut.vg 0 PWL(0 1.203 2.01u 1.203 2.1u 1.223)
Vout out 0 PWL(0 {vdd - 0.25 + startoff} 2.01u {vdd - 0.25 + startoff} 2.2u 1.203 3.01u 1.203
+ 3.1u {1.223 + left})
