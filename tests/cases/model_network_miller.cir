* Miller capacitor banks as plain capacitors
.subckt miller_fast a b
c1 a b 1.6p
.ends miller_fast

.subckt miller_lp a b
c1 a b 1.5p
.ends miller_lp
