* bias test
.subckt bias iref vcasc en vcc vdd vss
R1 vdd iref 10k
R2 vdd vcasc 10k
.ends bias
