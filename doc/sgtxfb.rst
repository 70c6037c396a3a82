Source-gate transformer feedback
================================

Each input half drives the gate of M1 through a tapped spiral whose tap sits at VSS. The gate winding runs from LA to the tap and the source winding from LB to the tap, and LB is the source of M1. The two ends swing in anti-phase, so the source moves against the gate and the feedback sets the real part of the input admittance without a resistor. Eq. (1) of "A Transformer-Feedback Based Wideband IF Amplifier and Mixer for a Heterodyne 60 GHz Receiver in 40 nm CMOS" (Section III) gives that admittance for unity coupling, with L the source winding and n the turns ratio::

    Yin = 1/(s L n^2) + (n+1)^2 s Cgs / n^2 + (n+1) gm / n^2

lucidband/sgtxfb.py holds this line as ``printed`` and derives the admittance of the half circuit at any coupling in two independent ways.

Half circuit and sign convention
--------------------------------

The half circuit has the gate winding L_a, the source winding L_b and their mutual inductance M = k sqrt(L_a L_b). M1 is a current gm (v_g - v_s) from the drain, at AC ground, to the source, with Cgs between gate and source.

We take each winding current as flowing from its end into the winding toward the tap. With this convention k is negative when the windings are in anti-phase, which is the sign lucidband/spiral.py reports (xfmr1 reads k = -0.51 in the model at DC). A positive k would mean the source follows the gate, and the feedback would then take conductance away from the input.

Derivations
-----------

- ``derive_sympy`` writes the two winding equations and Kirchhoff's current law at the gate and at the source, and solves them with sympy for the winding currents, v_s and the input current, with v_g given. No inductance matrix is inverted, so the result stays valid at k = -1, where that matrix is singular. sympy stalls when sqrt(L_a) sqrt(L_b) is a generator of the system, so the root is a plain symbol until the solution is found.
- ``derive_lcapy`` builds the same circuit as an lcapy netlist with two inductors, the coupling element K, Cgs and a VCCS, and reads the admittance as the current of a test source at the gate. lcapy dots the first node of each inductor, so both windings are written end first and K takes k unchanged. lcapy's VCCS drives its current out of the first node, the reverse of SPICE, so the netlist line is ``Gm S 0 G S g_m``.
- lcapy's default solver (DM) returns terms of the form 0/0 for this netlist, and its ``admittance`` method, which builds its own circuits with that solver, fails the same way. We set the LU solver on the circuit before the first analysis.

The sympy derivation takes about 0.4 s and the lcapy one about 1.7 s, most of it lcapy's import, so neither test is marked slow.

tests/test_sgtxfb.py holds the following.

- The two derivations differ by exactly zero after sympy simplification.
- With k = -1 and L_a = n^2 L_b, each reduces exactly to eq. (1) with L = L_b.
- With the winding sense swapped (k = +1, n = 2, gm = 27 mS) Re{Yin} is -6.75 mS against 20.25 mS for the anti-phase sense. The difference is 2 gm / n, so a swapped dot or a reversed VCCS cannot pass.
- At the xfmr1 point below, both derivations and the closed form of the next section agree within 1e-9 with a numpy solve of the same element equations.
- Inputs that are missing, not finite, text, negative where a positive value is needed, or a coupling past ``|k| = 1`` raise LucidbandError. The limits themselves (k = ±1, Cgs = 0, gm = 0) are accepted.

Turns ratio below unity coupling
--------------------------------

sqrt(L_a / L_b) is the voltage ratio of the windings only at ``|k| = 1``. Two coupled inductors are exactly an ideal transformer of ratio L_a / M, with L_a across the gate side and the leakage L_b (1 - k^2) in series with the source side. Rewriting the derived admittance on this model gives, with ``m = L_a / |M| = sqrt(L_a / L_b) / |k|``::

    Yin = 1/(s L_a) + [(m+1)^2 s Cgs / m^2 + (m+1) gm / m^2] / (1 + s L_b (1 - k^2) (s Cgs + gm))

for the anti-phase sense. This form is exact, and the tests hold it to both derivations symbolically. The ratio that sets Re{Yin} is therefore m, the open-circuit voltage of the gate winding over that of the source winding, and the leakage acts as source degeneration of M1. ``effective_ratio`` and ``leakage`` return m and L_b (1 - k^2), and ``lossless`` evaluates the line above for either sense.

Without the leakage, Re{Yin} would be (m+1) gm / m^2. For small leakage the degeneration raises this by a fraction (m+2) w^2 L_b (1 - k^2) Cgs, with a second-order term (2m+3) x^2 - y^2, where x = w^2 L_b (1 - k^2) Cgs and y = w L_b (1 - k^2) gm. At 0.5 GHz the test finds the error of the first-order estimate equal to that second-order term within 1%. At 5.5 GHz y is 0.48, so the expansion no longer applies and we keep the degeneration whole.

Figures at the xfmr1 point
--------------------------

The point is the xfmr1 model at DC (L_a = 2.66 nH, L_b = 0.69 nH, k = -0.51) with gm = 27 mS and Cgs = 130 fF at 5.5 GHz. The bench on the extracted cell reads k = -0.56 at 5.5 GHz, which these figures do not use.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - n = sqrt(L_a / L_b)
     - 1.963
   * - ``m = L_a / |M|``, the ratio that sets Re{Yin}
     - 3.850
   * - Leakage L_b (1 - k^2)
     - 0.511 nH
   * - Yin, derived
     - 10.73 - j8.69 mS
   * - Re{Yin}, eq. (1) with n = 1.963 and L = L_b
     - 20.76 mS
   * - Re{Yin}, eq. (1) with m and no leakage
     - 8.83 mS
   * - Re{Yin}, first-order degeneration
     - 12.93 mS
   * - Re{Yin} with the sense swapped (k = +0.51)
     - -3.36 mS

Eq. (1) read with n = sqrt(L_a / L_b) overstates the input conductance of this transformer by a factor of 1.93. The ratio m alone gives 18% less than the derived value, because the Cgs current through the leakage adds conductance at this frequency.

General form
------------

The sizer carries the half circuit as drawn, not the reduced one above. ``sgtxfb.admittance`` solves its nodal equations at every frequency, vectorised in numpy, with these parts:

- the transformer as the spiral model's admittance over LA and LB against the tap (lucidband/spiral.py ``Model.port_admittance``), which holds the coupling with its sign, the winding resistances with their skin-effect ladders at the corner's temperature and rmetal, and the capacitances to the substrate and between turns;
- M1 with gm, gmb, gds, Cgs, Cgd, Csb and Cdb from the device table of the corner at the planned current and cascode node, its body at VSS;
- the cascode with gm + gmb, gds and its capacitances, its gate at AC ground, and the drain load;
- the input capacitor, Cb with its series resistor, and the bias resistor, each as the impedance that the kit's cap_cmim or rppd model gives at the corner (lucidband/passives.py);
- the source wiring resistance that the sizer states for the core, and the core's wiring capacitors where a netlist gives them.

A series part that is left out becomes a short and a shunt part an open, so the same solver gives the reduced circuit. tests/test_sgtxfb.py holds the general form with every extra part left out to ``derive_sympy`` within 1e-9 at k = -0.999, -0.51, -0.2 and +0.51, checks that each part moves the result, and holds the input capacitor and the bias resistor to their closed forms. doc/stage1_input.rst holds the general form of stage 1 to ngspice on the extracted cells.

Lumped Lange coupler
--------------------

The quadrature LO of the next release uses the lumped Lange coupler of the same reference (Section IV-B). Its eq. (2) is printed as L = Z0 / (f sqrt(1 - K^2)), which lacks 2 pi. lucidband/lange.py computes L = Z0 / (2 pi f sqrt(1 - K^2)), so 50 ohm, 12 GHz and K = 0.707 give 0.938 nH, within 1% of the 940 pH the reference reports, while the printed form gives 5.89 nH. It refuses K at or beyond 0 and 1 and a port impedance or frequency at or below zero.

The reference prints no capacitor values. We take them from the even and odd modes of the coupled windings. Each mode is a pi section (L(1 + K) with Cg for the even mode, L(1 - K) with Cg + 2 Cm for the odd one) that acts as a quarter-wave line at f when its inductance and capacitance resonate there. Match and isolation need the product of the two mode impedances to equal Z0^2, which gives the L above, Cg = 1 / (w^2 L (1 + K)) and Cm = K / (w^2 L (1 - K^2)).

benches/lange.sp is an ngspice testbench of the coupler with ideal coupled inductors. tests/test_lange.py runs it with the restored and with the printed L, each with the capacitors that these equations give for it. The table gives what those runs print.

.. list-table::
   :header-rows: 1

   * - At 12 GHz
     - Restored, L = 0.938 nH
     - Printed, L = 5.89 nH
   * - through (dB)
     - -3.009
     - -7.95
   * - coupled (dB)
     - -3.012
     - -18.11
   * - isolated (dB)
     - below -140, the numerical floor
     - -11.40
   * - return loss (dB)
     - above 140
     - 1.24
   * - coupled over through (degrees)
     - 90.0
     - 90.0

With the printed L both modes still resonate at 12 GHz, so the phase stays at 90 degrees, but their impedances are 2 pi too high and the two outputs differ by 10 dB.
