unequal pi attenuator, generates pi_attenuator.s2p with ngspice -b pi_attenuator.cir
* S11 = -1/7, S22 = -1/28 and S21 = S12 = 3/7 in 50 ohm, so K = 2.75 and |delta| = 5/28
vp1 in 0 dc 0 ac 1 portnum 1 z0 50
r1 in 0 75
r2 in out 37.5
r3 out 0 150
vp2 out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
sp lin 60 0.1g 6g
* wrs2p needs the reference resistance as a vector
let Rbase = 50
wrs2p pi_attenuator.s2p
.endc
.end
