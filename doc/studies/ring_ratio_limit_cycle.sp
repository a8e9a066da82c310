* ring-down ratio of a tank that settles into a limit cycle
.param lt=8.8n
.param ct={1/(pow(2*3.14159265*4.25e9,2)*lt)}
.param tau=2.2n
.param g1={2*ct/tau}
.param amp=0.3
.param g3={4*g1/(3*amp*amp)}
.param kick=0.01

* TANK WITH A SATURATING NEGATIVE CONDUCTANCE
* The conductance is -g1 for small swings and zero at a 0.3 V amplitude,
* so a small kick grows with tau = 2.2 ns and settles into a limit cycle.
L1 x 0 {lt}
C1 x 0 {ct}
Bneg x 0 I = -{g1}*v(x) + {g3}*v(x)*v(x)*v(x)

.ic v(x)={kick}

.control
* SMALL KICK
tran 2p 45n uic
meas tran early_pp pp v(x) from=14n to=16n
meas tran late_pp pp v(x) from=39n to=41n
let ratio_small_kick = late_pp / early_pp
print ratio_small_kick

* LARGE KICK
alterparam kick=0.6
reset
tran 2p 45n uic
meas tran early_pp pp v(x) from=14n to=16n
meas tran late_pp pp v(x) from=39n to=41n
let ratio_large_kick = late_pp / early_pp
print ratio_large_kick
.endc
.end
