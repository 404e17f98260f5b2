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

Node formulation
----------------

The model works on one half's four nodes (CS gate, CS drain, CG gate, CG drain) and on RFOUT. The CS drain, which is the CG source, is a node of its own rather than part of a load impedance, because most of the asymmetry builds up there. Its even-mode impedance at the envelope frequency is the CG device's own source impedance, 3.7 ohm from 10 to 100 MHz at tt in the model's own .ac run. That leaves envelope voltage on the CS drains, which the CS device's cross terms mix back to f0. The CG gate enters through the CG device's u, so the trap and the VCG decoupling act on the result through the same network.

The two halves are taken as mirror images. An odd-order product is then differential and an even-order product common mode, so the network is read in the odd mode at odd-order frequencies (f0, the IMD3 products, 3f0 and 5f0) and in the even mode at even-order ones (the envelope, zero frequency, 2f0 and 4f0). The four CS drains of a half are separate nets. The model reads their mean and gives each cell a quarter of the half's current, which holds because the cells are identical.

Solution
--------

The nonlinear-current method solves the network order by order. Every signal is held as a spectrum over the mixing frequencies :math:`k_1 f_1 + k_2 f_2` with :math:`|k_1| + |k_2| \le 5`. At first order, the generator's two tones drive the linear network, whose small-signal responses already hold every device's :math:`G_m` and :math:`G_d`:

.. math::

   V_1(f) = H(f)\, E

At each order n from 2 to 5, the terms of degree 2 and up give each device a nonlinear current from the voltages of lower orders only, and the network returns that current's voltages:

.. math::

   I_n = \sum_{a + b \ge 2} G_{ab} \left[u^a w^b\right]_n, \qquad
   V_n(f_k) = \sum_{\text{CS, CG}} Z^{\text{mode}(n)}(f_k)\, I_n(f_k)

:math:`Z(f)` is the column of node voltages for a unit current at a device's port, and :math:`H(f)` that for a unit generator voltage. A negative frequency takes the complex conjugate. The sidebands and the tones are read at RFOUT from the sum over orders, in dBc against the neighbouring tone, and the asymmetry is upper minus lower.

For one device whose drain sees no first-order swing, with only :math:`G_{m2}`, :math:`G_{md}` and :math:`G_{m3}`, the third order reduces to equations (2) and (3) of the reference. Its :math:`Z_L` is there the drain voltage per unit of current drawn:

.. math::

   V_{d3}(2\omega_2 - \omega_1) \propto \tfrac{1}{2} G_{m2} G_{md} Z_L(\omega_2 - \omega_1) + \tfrac{1}{4} G_{m2} G_{md} Z_L(2\omega_c) + \tfrac{3}{4} G_{m3}

and the lower sideband takes :math:`Z_L(\omega_1 - \omega_2)`, the conjugate. tests/test_model.py holds the model to these equations, to the textbook IMD3 of a memoryless cubic, :math:`\tfrac{3}{4} a_3 A^2 / a_1`, and to the fifth-order term of a quintic.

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
     - .ac of the board and the whole circuit, one run for the generator and one for each device port and mode, with 1 A shared by the four cells of each half, signed by mode
     - benches/model_ac.spice
   * - :math:`G_{ab}` of the CS devices
     - .dc of one half of pa_array, CS gate and drain swept, each CG drain tied to its source
     - benches/model_cs.spice
   * - :math:`G_{ab}` of the CG devices
     - .dc of one half of pa_array, CS drain and CG drain swept, CS and CG gates at their bias
     - benches/model_cg.spice
   * - Output noise density
     - .noise of the board and the whole circuit at 1.85 GHz
     - benches/model_ac.spice

Every mixing product of the plan lies on a 2.5 MHz grid, so one linear .ac sweep from 2.5 MHz to 10.25 GHz holds each of them exactly. The zero-frequency response is read at 100 kHz, since .ac needs a frequency above zero.

The constant and the slopes of each polynomial come from a cubic over the 40 sweep points nearest the bias, so its linear part is the same small-signal device that the .ac network holds. The terms of degree 2 and up are then fitted by least squares over the whole sweep. A Taylor expansion at the bias alone cannot follow the devices at 3 dB back-off, where the CG drain swings into triode at the peaks of the two-tone envelope. The sweep spans the swing of each control voltage at the compared drive, 1.5 times the swing of u and exactly the swing of w, and stops where the device's drain-source voltage reaches zero. The first fit spans the first-order swing at the starting drive. The model is solved there, and the second and final fit spans the swing that the model itself then shows, envelope and harmonics included.

Drive
-----

The model is solved at the drive that the transistor two-tone uses, found the same way. A CW bisection on the transistors gives OP1dB, and the model's own tone power is then set so that its total output of both tones is OP1dB minus 3 dB, within 0.01 dB. The sweep over spacing and centre frequency keeps that same total output at every point.

Noise
-----

The .noise run gives the output noise density at RFOUT at 1.85 GHz. It runs on the sparse solver, because ngspice's KLU breaks .noise, and the bench fails if the log shows KLU. It also fails unless the res_high_po resistors (the rbody and rhead elements of each instance) contribute noise, since a silent poly resistor means a broken run. The noise floor is the density's power into the 50 ohm load, and the dynamic range is the weaker tone at 3 dB back-off over the noise in a 1 MHz bandwidth.

Figures
-------

Bench figures
~~~~~~~~~~~~~

Each column is one run of ``signoff sim signoff/kowda.toml model --corner CORNER`` from the project root. The figures are model figures, with parameters taken from the extracted core.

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
     - -6.33 dBm
     - -7.79 dBm
     - -5.32 dBm
   * - Lower IMD3 (imd3_lower_dbc)
     - -29.07 dBc
     - -32.61 dBc
     - -32.09 dBc
   * - Upper IMD3 (imd3_upper_dbc)
     - -27.78 dBc
     - -31.35 dBc
     - -30.84 dBc
   * - Upper minus lower (asym_signed_db)
     - 1.29 dB
     - 1.26 dB
     - 1.25 dB
   * - Largest magnitude, 10 to 50 MHz spacing across 1.4 to 2.0 GHz (asym_sweep_max_db)
     - 1.31 dB
     - 1.67 dB
     - 1.29 dB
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

The modelled asymmetry meets its 1.5 dB row at every corner. The stretch row of 1 dB from 10 to 50 MHz spacing is missed at every corner, with the largest value always at 50 MHz (1.8 GHz at tt, 1.6 GHz at ss_cold, 1.9 GHz at ff_hot). The asymmetry grows nearly in proportion to the spacing. It is 0.35 dB or less at 10 MHz anywhere in the band, and up to 3.1 dB at 100 MHz (1.6 GHz at ss_cold). The bench writes every point of its plan to model_grid.csv in its run folder.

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
     - 1.286 dB
     - 1.262 dB
     - 1.254 dB
   * - Transistors, upper minus lower
     - 1.268 dB
     - 1.207 dB
     - 1.160 dB
   * - Model minus transistors (asym_error_signed_db)
     - 0.018 dB
     - 0.055 dB
     - 0.094 dB
   * - Model, lower and upper IMD3
     - -29.07, -27.78 dBc
     - -32.61, -31.35 dBc
     - -32.09, -30.84 dBc
   * - Transistors, lower and upper IMD3
     - -27.14, -25.87 dBc
     - -27.71, -26.50 dBc
     - -27.22, -26.06 dBc
   * - Tone power at the input, model and transistors
     - -6.33, -6.22 dBm
     - -7.79, -7.52 dBm
     - -5.32, -5.08 dBm

On the extracted core the asymmetry agrees closely, and the model places the upper sideband above the lower at every corner, as the transistors do. The IMD3 level itself is low in the model, by 2 dB at tt and about 5 dB at the two extremes. The level depends on how far the CG drain's polynomial reaches into triode, and the asymmetry does not. A scratch refit of the sweeps of an earlier tt run over 80 to 100% of their spans moved the asymmetry by less than 0.1 dB and the lower sideband by up to 6 dB.

Trap fault
~~~~~~~~~~

The circuit fault trap_bond_unit (tests/faults/trap_bond_unit.patch) writes every trap down-bond as 4.5 nH in place of 0.45 nH, so the trap resonates far below 2f0. It was applied to a scratch copy of the project, and the model and twotone benches were run there with ``signoff sim`` at each corner, on the extracted core. The baseline columns are the model_check runs above.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Model, upper minus lower, baseline and fault
     - 1.29, 1.33 dB
     - 1.26, 1.22 dB
     - 1.25, 1.31 dB
   * - Transistors, upper minus lower, baseline and fault
     - 1.27, 1.39 dB
     - 1.21, 1.27 dB
     - 1.16, 1.35 dB
   * - Model, largest magnitude from 10 to 50 MHz, baseline and fault
     - 1.31, 1.38 dB
     - 1.67, 1.51 dB
     - 1.29, 1.32 dB
   * - Model, lower and upper IMD3 under the fault
     - -29.37, -28.04 dBc
     - -31.97, -30.76 dBc
     - -32.73, -31.42 dBc

Under the fault the model stays within 0.07 dB of the transistors, and both move by 0.2 dB or less. No model row fails, so the fault is caught by the CG gate impedance row at 2f0 and not by a model row.

Sweep
~~~~~

``make sweep`` (studies/sweep/run.py) runs the model bench and the transistor two-tone at tt on copies of the project under build/sweep, with the trap in place and with it removed by the trap study's patch (studies/trap/removed.patch). The two-tone takes its spacing from KOWDA_SPACING_HZ, and its window grows to a whole number of periods of the tones' common grid. Its output is doc/results/sweep.csv, and one run took about 23 minutes on the shared 8 cores. The table gives the upper minus lower IMD3 at 1.85 GHz from the run recorded there. The transistor columns are schematic, since the no-trap patch changes the schematic cell.

.. list-table::
   :header-rows: 1

   * - Spacing
     - Model, extracted
     - Model, schematic
     - Transistors, schematic
     - Model, schematic, no trap
     - Transistors, schematic, no trap
   * - 10 MHz
     - 0.26 dB
     - 0.26 dB
     - 0.15 dB
     - 0.27 dB
     - 0.29 dB
   * - 25 MHz
     - 0.65 dB
     - 0.64 dB
     - 0.38 dB
     - 0.65 dB
     - 0.72 dB
   * - 50 MHz
     - 1.29 dB
     - 1.26 dB
     - 0.73 dB
     - 1.29 dB
     - 1.41 dB
   * - 100 MHz
     - 2.45 dB
     - 2.43 dB
     - not run
     - 2.48 dB
     - not run

Both the model and the transistors show the asymmetry growing in proportion to the spacing. Without the trap, the model agrees with the schematic transistors within 0.12 dB at every spacing. With the trap, the schematic transistors fall to about half of that, while the model hardly moves, so on the schematic the model reads 0.53 dB high at 50 MHz. The model holds no nonlinear capacitance or charge, and the trap's effect on the transistors may act through them. That has not been tested. The close agreement on the extracted core, whose transistors show 1.27 dB with the trap in place, therefore does not show that the model follows the trap. The model_agreement row is met on the extracted core, where it is judged.

Limits of the model
~~~~~~~~~~~~~~~~~~~

A second look at the model (offline re-solves of the bench's own tables and sweeps at tt, and two-tone transients of the schematic with the CG gate, the CS drains, the CG drains and RFOUT probed) found where its asymmetry comes from:

- With every even-mode response set to zero, so that no envelope or 2f0 path is left, the model still gives 1.24 dB with and without the trap. Flattening the 2f0 responses moves it by 0.04 to 0.11 dB, and a real envelope response by 0.01 dB. The model's asymmetry is therefore the slope of the output network across the tones and their products: the transfer from the CG port to RFOUT rises from 6.63 to 7.23 V/A between 1.80 and 1.90 GHz, and a CG cubic alone gives 1.19 dB.
- The transistors' asymmetry depends on drive, and the trap matters only at high drive. With the trap it is 0.80, 1.02, 0.86 and 0.72 dB at -15, -10, -7.5 and -5.5 dBm a tone, and without it 0.74, 1.29, 1.45 and 1.41 dB. The model gives 1.24 to 1.31 dB throughout.
- The trap cuts the 2f0 voltage on the transistors' CS drains by 2.7 times, with a turn of about 90 degrees, and the model's by only 1.3 times. The even-mode transfer to the CG gate at 3.7 GHz does fall with the trap in the model's network (11.0 against 18.4 V/A from the CS port), so the path is present. In the transistors the 2f0 sources themselves change with the trap, and the f0 voltage at the CG gate changes too (5.5 mV at 160 degrees against 7.1 mV at 122 degrees), which a network taken at the bias point cannot show.
- A nonlinear charge for the CG devices, fitted from their capacitances over a grid of bias points, left the model at 1.35 and 1.32 dB with and without the trap on the schematic, and moved the IMD3 level further from the transistors, so it was not kept.
- The fit of the CG current is sensitive to its span. Refits over parts of its own sweep move the IMD3 level between -29 and -38 dBc and the asymmetry between 1.0 and 1.6 dB.

The model therefore reproduces the asymmetry that the network's slope and the devices' third order give, and not the large-signal mechanism by which the trap lowers it. The agreement of about 1.25 dB with the extracted core, and with the schematic without the trap, is close to coincidental, and no circuit fault so far moves the model past its 1.5 dB row.

Across the band, the modelled asymmetry on the extracted core at tt is:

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
     - 0.05 dB
     - 0.18 dB
     - 0.26 dB
     - 0.26 dB
     - 0.27 dB
     - 0.26 dB
     - 0.25 dB
     - 0.19 dB
   * - 25 MHz
     - 0.11 dB
     - 0.43 dB
     - 0.63 dB
     - 0.65 dB
     - 0.66 dB
     - 0.65 dB
     - 0.61 dB
     - 0.47 dB
   * - 50 MHz
     - 0.21 dB
     - 0.85 dB
     - 1.25 dB
     - 1.28 dB
     - 1.31 dB
     - 1.29 dB
     - 1.21 dB
     - 0.94 dB
   * - 100 MHz
     - 0.54 dB
     - 1.69 dB
     - 2.39 dB
     - 2.44 dB
     - 2.49 dB
     - 2.45 dB
     - 2.32 dB
     - 1.83 dB
