* output balun
.subckt balun_out OUTP OUTN CT RFOUT VSS

* windings
* coupling is 0.8 from the whole primary to the secondary and 0.6 between the primary halves.
* series resistors give each winding a Q of 11 at 1.85 GHz.
* the drawn core puts about 0.5 pF on each drain, so the primary alone resonates it and lowers the load.
Lp1 OUTP p1 3.6n
Rp1 p1 CT 3.80
Lp2 CT p2 3.6n
Rp2 p2 OUTN 3.80
Ls RFOUT s1 4.508n
Rs s1 VSS 4.76
Kp1s Lp1 Ls 0.7155
Kp2s Lp2 Ls 0.7155
Kp12 Lp1 Lp2 0.6

* tuning
XCs RFOUT VSS sky130_fd_pr__cap_mim_m3_1 w=10.76 l=10.76 $ 0.24 pF, with the pad and the 0.5 nH bond
.ends balun_out
