* ota: folded-cascode op amp with class-AB output and switched Miller network
.subckt ota vdd vss inp inn out modeq modeqb off offb vbp vbpc vbn vbnc vabp vabn

* input stage
xfc vdd vss inp inn gp gn hp hn vbp vbpc vbn vbnc fg fh fc_stage

* output stage and floating class-AB sources
xab vdd vss gp gn hp hn out vabp vabn off offb ab_output

* compensation
xcc vdd vss gp gn out modeq modeqb miller_net

.ends ota
