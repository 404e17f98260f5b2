IMD3 and noise model
====================

The Python model in kowda/model.py computes both third-order intermodulation (IMD3) sidebands of the whole amplifier at RFOUT, against tone spacing and centre frequency, and the output noise floor beside them. It follows section II.A of "Control of IMD Asymmetry of CMOS Power Amplifier for Broadband Operation Using Wideband Signal" (IEEE Transactions on Microwave Theory and Techniques, vol. 61, no. 10). Every parameter comes from simulations that the bench runs itself at the corner being judged, on the extracted core with every other block a schematic. Nothing is carried between benches or runs.

Device equations
----------------

Each half of the power stage holds two nonlinear drain currents, the four CS devices in parallel and the four CG devices in parallel. Each is expanded about its bias point in two control voltages, as in equation (1) of the reference, with every cross term up to fifth order:

.. math::

   i_d = \sum_{a + b \le 5} G_{ab}\, u^a w^b

:math:`G_{10}` and :math:`G_{01}` are the transconductance :math:`G_m` and drain conductance :math:`G_d`, and :math:`G_{20}`, :math:`G_{11}` and :math:`G_{30}` are the reference's :math:`G_{m2}`, :math:`G_{md}` and :math:`G_{m3}`.

.. list-table::
   :header-rows: 1

   * - Device
     - u
     - w
     - Current drawn
     - Terms
   * - CS, nfet_01v8, 4 x 80/0.15 um
     - CS gate voltage
     - CS drain voltage
     - from the CS drains to the chip ground
     - degree 5 in u, 2 in w
   * - CG, nfet_g5v0d10v5, 4 x 640/0.5 um
     - CG gate minus CS drain
     - CG drain minus CS drain
     - from the CG drains into the CS drains
     - degree 5 in u, 3 in w

Every voltage is taken against the chip side of the VSS bonds (xb.vss_p), because the CS sources and both devices' bodies sit there, and that node carries the even-mode envelope current through 0.25 nH.

The polynomials give the equations below and the known answers of tests/test_model.py. The bench solves with the DC sweeps themselves instead, each interpolated by a bicubic spline over its own grid and continued along the slope at its edge, because the polynomials grow without bound outside the swept box. The CG devices also carry three nonlinear charges, at the gate, at the drain and at the CS drain node, each a function of the same u and w and tabulated over a 13 by 9 grid of the CG span.

Node formulation
----------------

The model works on one half's four nodes (CS gate, CS drain, CG gate, CG drain) and on RFOUT. The CS drain, which is the CG source, is a node of its own rather than part of a load impedance, because most of the asymmetry builds up there. Its even-mode impedance at the envelope frequency is the CG device's own source impedance, 3.7 ohm from 10 to 100 MHz at tt in the model's own .ac run. That leaves envelope voltage on the CS drains, which the CS device's cross terms mix back to f0. The CG gate enters through the CG device's u, so the trap and the VCG decoupling act on the result through the same network.

The two halves are taken as mirror images. An odd-order product is then differential and an even-order product common mode, so the network is read in the odd mode at odd-order frequencies (f0, the IMD3 products, 3f0 and 5f0) and in the even mode at even-order ones (the envelope, zero frequency, 2f0 and 4f0). The four CS drains of a half are separate nets. The model reads their mean and gives each cell a quarter of the half's current, which holds because the cells are identical.

Solution
--------

Every signal is held as a spectrum over the mixing frequencies :math:`k_1 f_1 + k_2 f_2` with :math:`|k_1| + |k_2| \le 5`. The generator's two tones drive the linear network, whose small-signal responses already hold every device's :math:`G_m`, :math:`G_d` and capacitances:

.. math::

   V_1(f) = H(f)\, E

The bench solves the whole network at large signal by harmonic balance. Each device's current and charges, less their value and slopes at the bias point, are evaluated from the node voltages over a 32 by 32 grid of the two tones' phases, and a 2-D FFT returns their spectra. A charge's current is :math:`j 2\pi f Q`. The node voltages must then satisfy

.. math::

   V(f_k) = H(f_k)\, E + \sum_{\text{ports}} Z^{\text{mode}(k)}(f_k)\, I_{\text{nl}}(f_k)

which Newton's method solves from :math:`V_1`, with a Jacobian built from the spectra of each law's slopes along the waveform. A step is halved while it makes the residual grow, and the solve fails after 40 steps. It stops when the residual at RFOUT is below :math:`10^{-4}` of the weaker IMD3 sideband. Damped relaxation, with or without Anderson mixing, settles for the currents alone but diverges once the CG charges are added, because their currents rise with frequency.

:math:`Z(f)` is the column of node voltages for a unit current at a port, and :math:`H(f)` that for a unit generator voltage. A negative frequency takes the complex conjugate. The CG gate charge is drawn through its own port (cgg, from the CG gate into the CS drain), and each charge current returns through the body to ground. The sidebands and the tones are read at RFOUT in dBc against the neighbouring tone, and the asymmetry is upper minus lower.

kowda/model.py also keeps the nonlinear-current method, which solves the network order by order with the polynomials. At each order n from 2 to 5, the terms of degree 2 and up give each device a nonlinear current from the voltages of lower orders only, and the network returns that current's voltages:

.. math::

   I_n = \sum_{a + b \ge 2} G_{ab} \left[u^a w^b\right]_n, \qquad
   V_n(f_k) = \sum_{\text{CS, CG}} Z^{\text{mode}(n)}(f_k)\, I_n(f_k)

At small drive both solutions agree, and the tests hold them to each other.

For one device whose drain sees no first-order swing, with only :math:`G_{m2}`, :math:`G_{md}` and :math:`G_{m3}`, the third order reduces to equations (2) and (3) of the reference. Its :math:`Z_L` is there the drain voltage per unit of current drawn:

.. math::

   V_{d3}(2\omega_2 - \omega_1) \propto \tfrac{1}{2} G_{m2} G_{md} Z_L(\omega_2 - \omega_1) + \tfrac{1}{4} G_{m2} G_{md} Z_L(2\omega_c) + \tfrac{3}{4} G_{m3}

and the lower sideband takes :math:`Z_L(\omega_1 - \omega_2)`, the conjugate. tests/test_model.py holds the model to these equations, to the textbook IMD3 of a memoryless cubic, :math:`\tfrac{3}{4} a_3 A^2 / a_1`, with equal sidebands in both solutions, and to the fifth-order term of a quintic. A linear device must give no IMD3 in the harmonic-balance solution, and a charge :math:`a_2 u^2` must give exactly :math:`j 2\pi f a_2 (A/2)^2` at :math:`2 f_1`.

Parameters
----------

The bench (``python -m benches.model``, run by signoff as the command bench model) runs every deck through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the extracted pa_array is the one simulated.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Simulation
     - Deck
   * - OP1dB
     - CW transient bisection at 1.85 GHz, by the two-tone bench's own functions
     - benches/twotone.spice
   * - :math:`H(f)` and :math:`Z(f)` in both modes, bias point
     - .ac of the board and the whole circuit, one run for the generator and one for each port (CS, CG, CG gate) and mode, with 1 A shared by the four cells of each half, signed by mode
     - benches/model_ac.spice
   * - :math:`G_{ab}` of the CS devices
     - .dc of one half of pa_array, CS gate and drain swept, each CG drain tied to its source
     - benches/model_cs.spice
   * - :math:`G_{ab}` of the CG devices
     - .dc of one half of pa_array, CS drain and CG drain swept, CS and CG gates at their bias
     - benches/model_cg.spice
   * - CG charges
     - .ac at 10 MHz at each point of a 13 by 9 grid of the CG span, driving the CS drain and then the CG drain, reading the current of every terminal
     - benches/model_cg.spice
   * - Output noise density
     - .noise of the board and the whole circuit at 1.85 GHz
     - benches/model_ac.spice

Every mixing product of the plan lies on a 2.5 MHz grid, so one linear .ac sweep from 2.5 MHz to 10.25 GHz holds each of them exactly. The zero-frequency response is read at 100 kHz, since .ac needs a frequency above zero.

The constant and the slopes of each polynomial come from a cubic over the 40 sweep points nearest the bias, so its linear part is the same small-signal device that the .ac network holds. The terms of degree 2 and up are then fitted by least squares over the whole sweep. A Taylor expansion at the bias alone cannot follow the devices at 3 dB back-off, where the CG drain swings into triode at the peaks of the two-tone envelope. The sweep spans the swing of each control voltage at the compared drive, 1.5 times the swing of u and exactly the swing of w, and stops where the device's drain-source voltage reaches zero. The first fit spans the first-order swing at the starting drive. The model is solved there, and the second and final fit spans the swing that the model itself then shows, envelope and harmonics included.

Each capacitance is the imaginary part of a terminal current over :math:`2\pi` times 10 MHz. In (u, w), :math:`\partial Q / \partial u = -C_S - C_D` and :math:`\partial Q / \partial w = C_D`, where :math:`C_S` and :math:`C_D` are taken against the CS drain and the CG drain voltages. The charge is found over the grid by least squares on these slopes, since measured capacitances need not be exactly conservative. The capacitances step where the drain-source voltage crosses zero, which a polynomial in w cannot follow, so the charges are kept as tables only.

The bench sets OPENBLAS_NUM_THREADS to 1 before NumPy loads, because a threaded solve of the Newton steps was about 40 times slower on the shared cores.

Drive
-----

The model is solved at the drive that the transistor two-tone uses, found the same way. A CW bisection on the transistors gives OP1dB, and the model's own tone power is then set so that its total output of both tones is OP1dB minus 3 dB, within 0.01 dB. The sweep over spacing and centre frequency keeps that same total output at every point.

Noise
-----

The .noise run gives the output noise density at RFOUT at 1.85 GHz. It runs on the sparse solver, because ngspice's KLU breaks .noise, and the bench fails if the log shows KLU. It also fails unless the res_high_po resistors (the rbody and rhead elements of each instance) contribute noise, since a silent poly resistor means a broken run. The noise floor is the density's power into the 50 ohm load, and the dynamic range is the weaker tone at 3 dB back-off over the noise in a 1 MHz bandwidth.

Figures
-------

Every figure in this section except the sweep was made on the design of commit 07733d4, before the gate short, the core's wider source paths, the trap bonds' coupling across the halves, the drain reference of cs_bias on VCG and the networks retuned for the drawn core. The model rows of the README's results table come from the later signoff run named there (0.47, 0.64 and 0.31 dB of modelled asymmetry at tt, ss_cold and ff_hot, within 0.12 dB of the transistors). The runs below have not been repeated on the present design, except ``make sweep``, which was run again at commit 174e03b with the networks retuned for the drawn core (Sweep, below).

Bench figures
~~~~~~~~~~~~~

The figures are model figures, with parameters taken from the extracted core. The tone power, IMD3 and asymmetry rows come from the model half of the model_check runs in the next table, which run the whole model bench. The OP1dB, noise and dynamic-range rows come from earlier runs of ``signoff sim signoff/kowda.toml model --corner CORNER``, made before the harmonic-balance solve, whose decks it does not change apart from the CG gate port.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - OP1dB at the output, transistor CW search (op1db_out_dbm)
     - 15.42 dBm
     - 14.60 dBm
     - 16.01 dBm
   * - Tone power at the input for 3 dB back-off (p_tone_in_dbm)
     - -6.35 dBm
     - -7.65 dBm
     - -5.21 dBm
   * - Lower IMD3 (imd3_lower_dbc)
     - -26.88 dBc
     - -27.21 dBc
     - -27.09 dBc
   * - Upper IMD3 (imd3_upper_dbc)
     - -25.55 dBc
     - -25.95 dBc
     - -25.85 dBc
   * - Upper minus lower (asym_signed_db)
     - 1.33 dB
     - 1.26 dB
     - 1.24 dB
   * - Largest magnitude, 10 to 50 MHz spacing across 1.4 to 2.0 GHz (asym_sweep_max_db)
     - 1.34 dB
     - 1.42 dB
     - 1.28 dB
   * - Output noise floor at 1.85 GHz (noise_floor_dbm_hz)
     - -154.49 dBm/Hz
     - -154.90 dBm/Hz
     - -154.40 dBm/Hz
   * - Share of the output noise power from res_high_po (noise_poly_share_pct)
     - 19.6 %
     - 18.8 %
     - 21.0 %
   * - Weaker tone over the noise in 1 MHz (dynamic_range_db)
     - 103.89 dB
     - 103.43 dB
     - 104.37 dB

The modelled asymmetry meets its 1.5 dB row at every corner. The stretch row of 1 dB from 10 to 50 MHz spacing is missed at every corner, with the largest value always at 50 MHz (1.8 GHz at tt, 1.7 GHz at ss_cold, 1.9 GHz at ff_hot). The asymmetry grows nearly in proportion to the spacing. It is 0.30 dB or less at 10 MHz anywhere in the band, and up to 2.63 dB at 100 MHz (1.7 GHz at ss_cold). The bench writes every point of its plan to model_grid.csv in its run folder.

Against the transistors
~~~~~~~~~~~~~~~~~~~~~~~

Each column is one run of ``signoff sim signoff/kowda.toml model_check --corner CORNER``, which runs the model and the transistor two-tone on the extracted core at the same corner, from one CW search. The agreement row allows 1 dB.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Model, upper minus lower
     - 1.330 dB
     - 1.260 dB
     - 1.241 dB
   * - Transistors, upper minus lower
     - 1.268 dB
     - 1.207 dB
     - 1.160 dB
   * - Model minus transistors (asym_error_signed_db)
     - 0.062 dB
     - 0.052 dB
     - 0.081 dB
   * - Model, lower and upper IMD3
     - -26.88, -25.55 dBc
     - -27.21, -25.95 dBc
     - -27.09, -25.85 dBc
   * - Transistors, lower and upper IMD3
     - -27.14, -25.87 dBc
     - -27.71, -26.50 dBc
     - -27.22, -26.06 dBc
   * - Tone power at the input, model and transistors
     - -6.35, -6.22 dBm
     - -7.65, -7.52 dBm
     - -5.21, -5.08 dBm

On the extracted core the asymmetry agrees within 0.1 dB, and the model places the upper sideband above the lower at every corner, as the transistors do. The IMD3 level now agrees within 0.6 dB at every corner. With the order-by-order solve and the polynomials it was 2 dB low at tt and about 5 dB low at the two extremes, because the level depended on how far the CG drain's polynomial reached into triode.

Trap fault
~~~~~~~~~~

The circuit fault trap_bond_unit (tests/faults/trap_bond_unit.patch) writes every trap down-bond as 4.5 nH in place of 0.45 nH, so the trap resonates far below 2f0. It is the circuit fault that moves the model's figures. It was applied to a scratch copy of the project, and the model and model_check benches were run there with ``signoff sim`` at each corner, on the extracted core, with the harmonic-balance solve. The baselines are from the signoff run of signoff/kowda.toml tabled in doc/results/kowda.csv.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Model, upper minus lower, baseline and fault
     - 1.330, 1.377 dB
     - 1.260, 1.305 dB
     - 1.241, 1.289 dB
   * - Transistors, upper minus lower, baseline and fault
     - 1.268, 1.394 dB
     - 1.207, 1.274 dB
     - 1.160, 1.346 dB
   * - Model, largest magnitude from 10 to 50 MHz, baseline and fault
     - 1.340, 1.426 dB
     - 1.415, 1.616 dB
     - 1.279, 1.300 dB
   * - Model, lower and upper IMD3 under the fault
     - -26.76, -25.38 dBc
     - -27.05, -25.74 dBc
     - -26.91, -25.62 dBc
   * - Transistors, lower and upper IMD3 under the fault
     - -26.95, -25.56 dBc
     - -27.70, -26.42 dBc
     - -26.91, -25.57 dBc

Under the fault the model's asymmetry rises by about 0.05 dB at every corner, where the transistors' rises by 0.07 to 0.19 dB, so the model follows the direction of the change and a quarter to three quarters of its size, as it does for the trap study below. Model and transistors stay within 0.06 dB of each other. Neither reaches the 1.5 dB of model_asym, so the fault is caught by the CG gate impedance row at 2f0 and not by a model row. On the extracted core the trap is worth little asymmetry at 50 MHz spacing: with every trap bond written 0.45u, which leaves the traps open at 2f0, the two-tone gave 1.43 dB at tt (mismatch worst 1.45 dB) and 1.36 dB at ss_cold, and the model 1.36 dB at tt. No slip of the trap can therefore fail model_asym. Other slips were tried with the first model, solved order by order, in scratch copies at tt: a 1.06 kohm CG rail, a divider tap one unit low, the output balun returned to VSS, its two tuning capacitors sized as each other, and its primary or secondary winding resistance written ten times too large. Each left the model at 1.07 to 1.35 dB, and none was repeated with the harmonic-balance solve.

Sweep
~~~~~

``make sweep`` (studies/sweep/run.py) runs the model bench and the transistor two-tone at tt on copies of the project under build/sweep, with the trap in place and with it removed by the trap study's patch (studies/trap/removed.patch). The two-tone takes its spacing from KOWDA_SPACING_HZ, and its window grows to a whole number of periods of the tones' common grid. Its output is doc/results/sweep.csv. The table below, written by doc/tables.py from that file, gives the upper minus lower IMD3 at 1.85 GHz from the run at commit 174e03b, which holds the output balun, input balun and CG tap retuned for the drawn core. It took about 80 minutes on 8 cores shared with the trap study and the crossings. The transistor columns are schematic, since the no-trap patch changes the schematic cell.

.. sweep: generated by doc/tables.py from doc/results/sweep.csv

.. list-table::
   :header-rows: 1

   * - Spacing
     - Model, extracted
     - Model, schematic
     - Transistors, schematic
     - Model, schematic, no trap
     - Transistors, schematic, no trap
   * - 10 MHz
     - 0.10 dB
     - 0.03 dB
     - 0.02 dB
     - 0.10 dB
     - 0.10 dB
   * - 25 MHz
     - 0.24 dB
     - 0.05 dB
     - 0.03 dB
     - 0.23 dB
     - 0.22 dB
   * - 50 MHz
     - 0.47 dB
     - 0.10 dB
     - 0.05 dB
     - 0.45 dB
     - 0.42 dB
   * - 100 MHz
     - 0.93 dB
     - 0.25 dB
     - not run
     - 0.92 dB
     - not run

.. end sweep

On this design the model follows the schematic transistors within 0.05 dB at every spacing that both ran, with the trap and without it, so it stays within the 0.3 dB that the model is held to here at tt. The input balun's tuning now offsets most of the devices' own asymmetry on the schematic as well, so the trap in place leaves about 0.05 dB at 50 MHz, and removing it raises the asymmetry to about 0.4 dB in both. On the design of commit 07733d4 the same sweep gave 0.73 dB from the transistors and 0.90 dB from the model at 50 MHz with the trap, and 1.41 and 1.21 dB without it. The first model, solved order by order with the polynomials, gave 0.26, 0.64 and 1.26 dB with the trap and 0.27, 0.65 and 1.29 dB without it at 10, 25 and 50 MHz on that design, so it hardly moved.

Following the trap
~~~~~~~~~~~~~~~~~~

The trap study's patch (studies/trap/removed.patch) removes the trap from the schematic cell. ``signoff sim signoff/kowda.toml model --corner tt --schematic`` was run on a scratch copy of the project and on a second copy with that patch applied. The transistor figures at 3 dB back-off are those of the sweep above, and the ones against drive come from two-tone transients of the same schematics at tt.

.. list-table::
   :header-rows: 1

   * - Upper minus lower at 1.85 GHz, 50 MHz spacing, tt, schematic
     - Trap in place
     - Trap removed
   * - Transistors
     - 0.73 dB
     - 1.41 dB
   * - Model, harmonic balance with the CG charges
     - 0.90 dB
     - 1.21 dB
   * - Model, harmonic balance with the currents alone
     - 1.04 dB
     - 1.19 dB
   * - Model, order by order with the polynomials
     - 1.26 dB
     - 1.29 dB
   * - Model, lower and upper IMD3, with the CG charges
     - -27.48, -26.58 dBc
     - -26.82, -25.61 dBc

The model now follows the trap in the right direction, with about half of the transistors' change. Most of the change comes from the CG charges. At the transistors' own drive (-5.48 dBm a tone with the trap, -5.30 dBm without), the solved node voltages agree with the transient's in magnitude to within 30% and in phase to within 10 degrees at f0, at both IMD3 products, at 2f0 and at the envelope, on the CS gate, the CS drain, the CG gate, the CG drain and RFOUT. The exception is the envelope on the CG gate, which is below 0.3 mV in both. Without the charges, the 2f0 voltage on the CG drain was half the transistors' and the IMD3 voltage on the CS drain twice theirs.

The model does not yet follow the transistors' dependence on drive. Offline re-solves of the runs above give, for the model with the charges against the transistors' two-tone transients:

.. list-table::
   :header-rows: 1

   * - Tone power
     - -15 dBm
     - -10 dBm
     - -7.5 dBm
     - -5.5 dBm
   * - Transistors, trap in place
     - 0.80 dB
     - 1.02 dB
     - 0.86 dB
     - 0.72 dB
   * - Model, trap in place
     - -1.00 dB
     - 1.20 dB
     - 0.93 dB
     - 0.90 dB
   * - Transistors, trap removed
     - 0.74 dB
     - 1.29 dB
     - 1.45 dB
     - 1.41 dB
   * - Model, trap removed
     - -0.93 dB
     - 1.44 dB
     - 1.37 dB
     - 1.24 dB

At -15 dBm the model's IMD3 is near -64 dBc and its sign of asymmetry is reversed. There the charges' curvature at the bias point sets the result, and a 13 by 9 grid over the whole large-signal span resolves it poorly. The model is judged at 3 dB back-off only, where the grid is adequate.

Across the band, the modelled asymmetry on the extracted core at tt, from the model_grid.csv of the model_check run above, is:

.. list-table::
   :header-rows: 1

   * - Spacing
     - 1.4 GHz
     - 1.5 GHz
     - 1.6 GHz
     - 1.7 GHz
     - 1.8 GHz
     - 1.85 GHz
     - 1.9 GHz
     - 2.0 GHz
   * - 10 MHz
     - -0.05 dB
     - 0.03 dB
     - 0.14 dB
     - 0.24 dB
     - 0.28 dB
     - 0.27 dB
     - 0.26 dB
     - 0.20 dB
   * - 25 MHz
     - -0.13 dB
     - 0.05 dB
     - 0.33 dB
     - 0.58 dB
     - 0.68 dB
     - 0.67 dB
     - 0.64 dB
     - 0.49 dB
   * - 50 MHz
     - -0.24 dB
     - 0.11 dB
     - 0.65 dB
     - 1.14 dB
     - 1.34 dB
     - 1.33 dB
     - 1.26 dB
     - 0.98 dB
   * - 100 MHz
     - -0.29 dB
     - 0.31 dB
     - 1.24 dB
     - 2.12 dB
     - 2.53 dB
     - 2.53 dB
     - 2.41 dB
     - 1.91 dB
