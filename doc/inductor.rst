Off-chip tank inductor
======================

The VCO's tank inductor is the off-chip 0603CS-R18 of the reference paper (section II.A). It sits between the tank ports ``outp`` and ``outn`` through one bond wire on each side, and each port sees its bond pad's capacitance to ground. ``benches/board.spice`` holds a model of this path for the VCO's benches to include. The benches themselves are not built yet.

The model
---------

The inductor follows figure 1 of the reference paper. A series branch of L, R2 and Rvar lies in parallel with a second branch of C1 in series with R1. Rvar rises with the square root of frequency (Rvar = k sqrt(f)), the form of the winding's skin effect. Only the figure's text survives in the paper's copy, and the tank budget of the Saket architecture (section "Tank budget") pairs C1 with R1, which confirms this reading.

.. list-table::
   :header-rows: 1

   * - element
     - value
     - parameter in ``board.spice``
   * - L
     - 179 nH, times ``ind_scale``
     - ``l``
   * - R2
     - 50 mohm
     - ``r2``
   * - Rvar
     - k sqrt(f), k = 3.87e-4 ohm per root hertz (7.74 ohm at 400 MHz)
     - ``k``
   * - C1
     - 61 fF
     - ``c1``
   * - R1
     - 33 ohm
     - ``r1``
   * - added series loss
     - ``ind_rloss`` ohm, in the L branch
     - none, from the corner
   * - bond wire, each side
     - 1 nH
     - ``bond``
   * - pad, each tank port to ground (reference paper, section III)
     - 250 fF
     - ``pad``

The bond wires and pads are ideal. They add reactance but no loss, so every loss in the path is the inductor's own.

``board.spice`` is an include file with two subcircuits:

.. list-table::
   :header-rows: 1

   * - subcircuit
     - ports
     - holds
   * - ``ind_0603cs_r18``
     - ``p n``
     - the inductor alone
   * - ``board_tank``
     - ``outp outn vss``
     - pad, bond wire, inductor, bond wire, pad, as the VCO sees it between its tank ports

Both take a parameter ``freq`` (default 403.5 MHz, the carrier) at which Rvar is evaluated. A transient cannot follow a resistor that depends on frequency, so Rvar is fixed at ``freq`` for the whole run. Set ``freq`` on the instance when you simulate far from the carrier.

A deck must define ``ind_scale`` and ``ind_rloss`` as global parameters before it instantiates either subcircuit:

.. code-block:: spice

   .param ind_scale=1.0
   .param ind_rloss=0.0
   .include benches/board.spice
   xtank outp outn 0 board_tank

``board.spice`` gives them no default, to avoid a run that quietly uses typical values. Without them, ngspice 45 prints ``Undefined parameter [ind_scale]`` and ``ERROR: fatal error in ngspice`` and exits with status 1, which ``saket.sim.run`` reports as a ``SimulationError``. Note that ngspice only checks the parameters when an instance is expanded. A deck that includes the file but uses neither subcircuit runs without them.

Q by hand
---------

``saket.inductor`` computes the model's impedance with complex arithmetic, with Rvar taken at the same frequency:

.. code-block:: text

   Z = (R2 + Rvar + ind_rloss + j w ind_scale L) || (R1 + 1 / (j w C1))
   Q = Im(Z) / Re(Z)

At 400 MHz and typical values, w L is 449.88 ohm and R2 + Rvar is 7.79 ohm. The series formula w L / R, which leaves out the C1 branch, gives 57.75. C1 brings the inductor towards its self-resonance (w^2 L C1 is 0.069), which lowers this to 53.77, and the loss in R1 takes off about another 2 %. The full expression gives Z = 9.168 + j483.18 ohm and Q = 52.70. These values are printed by ``python3 characterise/inductor_q.py``, which calls ``saket.inductor``.

The element values are typed once in ``saket.inductor.VALUES``. A test reads the ``.param`` lines of ``board.spice`` and fails when the two differ.

Q by the AC run
---------------

``saket.inductor.ac_deck`` writes an ngspice deck that includes ``board.spice``, drives 1 A of AC current into ``ind_0603cs_r18`` at 400 MHz (with ``freq`` set to 400 MHz) and into ``board_tank`` between its ports at 403.5 MHz, and prints the real and imaginary impedance, Q, and the tank's parallel resistance. ``python3 characterise/inductor_q.py`` runs it at the three sign-off corners, with ``ind_scale`` and ``ind_rloss`` read from the VCO's locked limits, and writes the tables below into ``doc/inductor_table.rst``. It exits with status 1 if the hand and ngspice values of Q differ by more than 1 % at any corner.

.. include:: inductor_table.rst

The two agree to about 1e-5 %, the rounding of ngspice's printed values. Rp is the equivalent parallel resistance 1 / Re(1 / Z) at 403.5 MHz.

Why the model gives 53 and the paper 23
---------------------------------------

The reference paper (section II.A) states a Q of 23 at 400 MHz for the 0603CS-R18, but its own model values give 52.7. The paper's second inductor, the 0603CS-R12, shows a gap of the same kind. Its stated values give 52.1 at 400 MHz against the 32 that the paper quotes. The paper prints its k as 2.70 * 10^4, and 2.70e-4 is used here, because a positive exponent would give megohms of series resistance.

At ``ind_scale`` 1.02 the L branch needs 10.59 ohm added to the model's own 7.79 ohm to reach Q 23, which is 2.4 times the model's series loss. Losses that the model leaves out (for example the board, the solder joints or the measurement fixture) could account for the gap, but nothing in the paper shows which. The project therefore holds the design to both values. The typical and fast corners use the model as it stands, and the slow corner adds a 12 ohm series loss, which brings Q down to 21.4, a little below the paper's 23 (see below).

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - ``ind_scale``
     - ``ind_rloss``
     - Q at 400 MHz
   * - typical
     - 1.0
     - 0 ohm
     - 52.70
   * - slow
     - 1.02
     - 12.0 ohm
     - 21.38
   * - fast
     - 0.98
     - 0 ohm
     - 51.77

The locked slow corner does not give Q 23. With ``ind_scale`` at 1.02, ``saket.inductor.rloss_for_quality`` finds that 10.59 ohm gives Q 23.00, whereas the locked 12.0 ohm gives 21.38, about 7 % lower. The series formula without the C1 branch gives 23.19 at 12.0 ohm, so 12.0 ohm is what that formula suggests. The slow corner is therefore somewhat harsher than Q 23, which errs to the safe side for start-up and swing. The test ``test_slow_corner_quality_near_23``, which holds the slow corner's Q within 1 of 23, fails for this reason and is listed in ``tests/misses``. The locked limits describe the slow corner's loss the same way, as lowering Q to about 21, below the paper's 23. Bringing it to 23 would take ``ind_rloss`` of 10.6 ohm there.

Tank parallel resistance
------------------------

The current and swing budget of the Saket architecture (section "Current, swing and start-up budget") takes 24 kohm for the inductor alone at typical and 10.6 kohm at slow. These equal Q times w L with L at its nominal 179 nH (52.7 times 453.8 ohm is 23.9 kohm, and 23 times 1.02 times 453.8 ohm is 10.6 kohm). The model's own 1 / Re(1 / Z) is higher, because C1 raises the reactance by about 7.5 % at 403.5 MHz:

.. list-table::
   :header-rows: 1

   * - corner
     - budget, inductor alone
     - model, inductor alone
     - model, board path with bond wires
   * - typical
     - 24 kohm
     - 25.79 kohm
     - 26.33 kohm
   * - slow (locked, ``ind_rloss`` 12.0 ohm)
     - 10.6 kohm
     - 10.74 kohm
     - 10.96 kohm

The budget's figures are thus 1 to 9 % below what the model gives, so they are on the safe side. The bond wires raise Rp by about 2 % more, because they add reactance without loss. Real bond wires and pads do have some loss, which the model does not include, so the figures without the bond wires are the ones to budget with.

Running the study
-----------------

.. code-block:: sh

   python3 characterise/inductor_q.py          # AC runs at the three corners, rewrites doc/inductor_table.rst
   python3 -m pytest -q tests/test_inductor.py # hand against ngspice, board.spice against the table

Each AC run takes well under a second. The tests run ngspice at the typical and slow corners and also check that a garbled or missing line of ngspice output, a deck without the corner parameters and a missing ``board.spice`` each fail.
