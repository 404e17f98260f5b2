* input balun
.subckt balun_in RFIN CT INP INN VSS

* windings
* coupling is 0.8 from the primary to the whole secondary and 0.6 between the secondary halves.
* series resistors give each winding a Q of 11 at 1.85 GHz.
Lp RFIN p1 2.727n
Rp p1 VSS 2.88
Ls1 INP s1 2.596n
Rs1 s1 centre 2.74
Ls2 centre s2 2.596n
Rs2 s2 INN 2.74
Kps1 Lp Ls1 0.7155
Kps2 Lp Ls2 0.7155
Ks12 Ls1 Ls2 0.6

* centre tap feed
* the gates must see a resistive even-mode source above 5 GHz, or the two-port K falls below 1 near 7.6 GHz.
* no dc current flows here.
XRct1 centre CT VSS sky130_fd_pr__res_high_po w=5.73 l=1 $ two in parallel, 65 ohm
XRct2 centre CT VSS sky130_fd_pr__res_high_po w=5.73 l=1

* tuning
* The gates carry no tuning capacitor of their own. The drawn input rail and gate_short load them, and an
* inductive node at the gates lowers the IMD3 asymmetry, at the cost of input match.
XCp1 RFIN VSS sky130_fd_pr__cap_mim_m3_1 w=21.32 l=21.32 $ 1.84 pF with XCp2, tuned below the match for a more inductive gate node
XCp2 RFIN VSS sky130_fd_pr__cap_mim_m3_1 w=21.32 l=21.32
.ends balun_in
