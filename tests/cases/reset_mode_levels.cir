* out and vg of the two integrators through a release on a mode change
* Sr opens at 13 us (up) and 19 us (down), or never when upstays or downstays is 1. out
* follows vg until then, sits leftup or leftdown from the new vg after it, and steps by 0.6 V
* in the first transfer.
Vdd vdd 0 {vdd}
Vsr_up xup.sr 0 PWL(0 0 1u 0 1.01u {vdd} 13u {vdd} 13.01u {vdd * upstays})
Vvg_up xup.vg 0 PWL(0 1.202 13u 1.202 13.05u 1.21)
Vout_up out_up 0 PWL(0 1.202 13u 1.202 13.05u {1.21 + leftup} 13.51u {1.21 + leftup}
+ 13.6u {1.81 + leftup})
Vsr_down xdown.sr 0 PWL(0 0 1u 0 1.01u {vdd} 19u {vdd} 19.01u {vdd * downstays})
Vvg_down xdown.vg 0 PWL(0 1.197 19u 1.197 19.05u 1.19)
Vout_down out_down 0 PWL(0 1.197 19u 1.197 19.05u {1.19 + leftdown} 23.01u {1.19 + leftdown}
+ 23.1u {1.79 + leftdown})
