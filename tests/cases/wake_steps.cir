* out through power-down and wake-up
* out is 1.8 V until pd rises at 1 us, then held at 1.2 V with Sr closed until trelease, or
* for good when stays is 1. The first transfer from tfirst steps by -0.6 V plus errfirst, the
* second from tsecond by 1.2 V plus errsecond, and out droops 0.3 mV between them.
Vdd vdd 0 {vdd}
Vsr xdut.sr 0 PWL(0 0 1u 0 1.01u {vdd} {trelease} {vdd} {trelease + 10n} {vdd * stays})
Vout out 0 PWL(0 1.8 1u 1.8 1.2u 1.2 {tfirst + 10n} 1.2 {tfirst + 100n} {0.6 + errfirst}
+ {tsecond - 500n} {0.6 + errfirst} {tsecond - 100n} {0.5997 + errfirst}
+ {tsecond + 10n} {0.5997 + errfirst} {tsecond + 100n} {1.7997 + errfirst + errsecond})
