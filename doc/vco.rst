Saket VCO
=========

The VCO is a push-pull LC oscillator for the 402-405 MHz implant band, rebuilt at 1.2 V from the reference paper (section II.B). The tank is the off-chip 0603CS-R18 inductor between ``outp`` and ``outn``, through two bond wires and two bond pads, in parallel with the capacitance on the chip. A complementary cross-coupled pair supplies the negative resistance. The chip holds the pair, its tail bias, a differential MOS varactor and a 3-bit switched-capacitor bank, all drawn from Saket's primitives on sg13_lv_nmos and sg13_lv_pmos. The inductor, the bond wires and the pads are not drawn; the testbenches take them from ``benches/board.spice``.

This datasheet is a first edition. It covers start-up, supply current and the waveform at one bank code. The tuning range, band coverage and swing over all codes are not measured yet (see Open items).

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V nominal, 1.08 to 1.32 V
   * - ``outp``, ``outn``
     - inout
     - tank nodes, to the bond pads and the off-chip inductor (TopMetal1, bottom edge)
   * - ``tune_p``, ``tune_n``
     - input
     - differential tuning from the loop-filter OTA, common mode 0.6 V, each 0.3 to 0.9 V
   * - ``b0``, ``b1``, ``b2``
     - input
     - bank code, CMOS levels, ``b2`` the most significant; a 1 switches a unit in and lowers the frequency
   * - ``en``
     - input
     - power-up, active high; low turns the tail current off

Circuit
-------

The schematic is ``xschem/vco.sch``. It holds four cells, each signed off alone in the primitive gallery or drawn for this block.

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - what it does
   * - ``x1``
     - ``cross_pair_vco``
     - NMOS pair of 40 um (20 fingers of 2 um) to the tail and PMOS pair of 120 um (20 fingers of 6 um) to ``vdd``, L 0.13 um, each half in its own guard ring
   * - ``x2``
     - ``vco_bias``
     - tail mirror of ratio 9 (4 and 36 fingers of 7.5/3 um) fed from a 79.5 kohm rppd reference; ``en`` gates the reference through a PMOS switch and pulls the mirror gate down when low
   * - ``x3``
     - ``varactor_vco``
     - inversion-mode PMOS varactors on ``tune_p`` and NMOS varactors on ``tune_n``, each gate coupled to its tank node through a cap_cmim of five times its oxide capacitance and biased from a replica; the replica's common-mode tap is ``vmid``
   * - ``x4``
     - ``cap_bank_vco``
     - three binary units of series cap_cmim pairs with an NMOS switch, LSB step 36 fF; off switches are biased from ``vmid``, so no terminal leaves the rails

``en`` gates only the reference branch. There is no switch in series with the core, because a fourth stacked device does not fit in 1.08 V. With ``en`` low the tail leaks 0.16 uA at typical (doc/primitives.rst, VCO bias start). No ideal element is inside the block.

Layout
------

``blocks/vco.py`` draws the block, and ``make`` writes ``build/gds/vco.gds``. The tank is mirror-symmetric about a vertical axis, with ``outp`` on its left and ``outn`` on its right. The bank lies on the axis, turned so that its ``outp`` and ``outn`` buses face the two sides. The pair sits above it, and the varactor above the pair with its capacitors facing it. Two TopMetal1 trunks, 2 um wide, carry ``outp`` and ``outn`` from the bottom edge over the bank into the varactor's capacitor plates, and meet the pair through five via stacks a side. The tail bias stands on end right of the bank. A p-tap ring on ``vss`` surrounds the block, and every MOS also sits in its own guard ring. The block measures 223.6 um by 239.0 um (53,443 um2, against the 70,000 um2 of the reference paper's core).

.. image:: pictures/vco.png
   :width: 60%

The extraction gives 91.7 fF of wiring on ``outp`` and 92.4 fF on ``outn``, most of it inside the varactor and the bank.

Performance
-----------

The figures below come from ``signoff run signoff/vco.toml`` on the extracted block (Magic's netlist with wiring capacitance), with the ``osc`` testbench (``benches/osc.sch``). The testbench ramps ``vdd`` from 0 to its value in 20 ns with ``en`` tied to it, sets code 4 (``b2`` high) and zero tuning voltage about 0.6 V, and starts the oscillation with a 1 ns current pulse of 60 nA across the tank at the end of the ramp, about the tank's own noise charge. It runs 440 cycles of 403.5 MHz at 20 points a cycle, and ``benches/post/osc.py`` measures the waveform:

- ``settle_ns`` is the time from the start of the ramp to the first cycle after which every cycle's differential peak stays within 10 % of the final amplitude (the mean of the last 100 cycles). An oscillator whose final amplitude is under 0.3 V counts as not started, and its ``settle_ns`` is the run's length, 1090 ns.
- ``amp_vpk`` is that final differential peak amplitude, ``freq_mhz`` the frequency over the last 100 cycles, and ``supply_ua`` the mean ``vdd`` current over them.
- ``h2_dbc`` is the differential second harmonic against the fundamental, and ``h2_single_dbc`` the second harmonic of ``outp`` alone against the same fundamental, for the power amplifier of the next release.
- ``rail_excess_v`` is the furthest that any transistor terminal other than a varactor gate goes above ``vdd`` or below ground over the whole run, and ``gate_excess_v`` the same for the four varactor gates.

.. list-table::
   :header-rows: 1

   * - corner
     - settle_ns (ns)
     - amp_vpk (V)
     - freq_mhz (MHz)
     - supply_ua (uA)
     - h2_dbc (dBc)
     - h2_single_dbc (dBc)
     - rail_excess_v (V)
     - gate_excess_v (V)
   * - typical (tt, 1.2 V, 37 C)
     - 94.3
     - 1.086
     - 365.16
     - 123.5
     - -87.5
     - -20.5
     - 0.062
     - 0.459
   * - typical at 1.08 V
     - 100.6
     - 0.976
     - 371.90
     - 106.4
     - -84.1
     - -21.6
     - 0.051
     - 0.390
   * - slow (ss, 1.08 V, 85 C, wcs, inductor Q 23)
     - 98.9
     - 0.777
     - 388.07
     - 99.4
     - -85.9
     - -28.1
     - 0.034
     - 0.245
   * - fast (ff, 1.32 V, -20 C, bcs)
     - 82.3
     - 1.273
     - 358.72
     - 154.4
     - -88.9
     - -18.6
     - 0.078
     - 0.571
   * - fast at 1.08 V
     - 92.2
     - 1.029
     - 370.50
     - 117.1
     - -85.2
     - -20.2
     - 0.056
     - 0.420

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - status
   * - ``startup``, at 1.08 V at every corner
     - at most 1000 ns
     - 100.6 ns (typical at 1.08 V)
     - met
   * - ``startup_mismatch``, 10 samples at slow
     - at most 1000 ns
     - 99.0 ns (98.9 to 99.0)
     - met
   * - ``core_current``, typical
     - at most 150 uA
     - 123.5 uA
     - met
   * - ``second_harmonic`` (stretch)
     - at most -36 dBc
     - -85.9 dBc (slow)
     - met
   * - ``second_harmonic_mismatch`` (stretch), 10 samples at typical
     - at most -36 dBc
     - -68.2 dBc (-86.4 to -68.2)
     - met
   * - ``area`` (stretch)
     - at most 70,000 um2
     - 53,443 um2
     - met
   * - ``rail_excess`` (Saket's own row)
     - at most 0.1 V
     - 0.078 V (fast)
     - met
   * - ``varactor_gate_excess`` (Saket's own, stretch)
     - at most 0.1 V
     - 0.571 V (fast)
     - missed

The supply current at fast, 154.4 uA, is above 150 uA, but the specification sets the core current at the typical corner only. A symmetric core has no even harmonic in its differential output, so ``h2_dbc`` is small without mismatch, and only the layout and the mismatch samples give it weight. The single-ended second harmonic is about -20 dBc.

At code 4 the frequency lies 37 MHz under the band at typical, 43 MHz under it at fast and 14 MHz under it at slow. The tuning testbench of the next issue will show where the eight codes fall, and Open items gives the reason.

Hand checks
-----------

``characterise/vco_hand.py`` checks the frequency and the amplitude that the ``osc`` post script reports against the tank by hand. It runs the ``osc`` testbench on the schematic netlist with an ammeter in the pair's tail and two in the tank ports, measures the waveform with ``benches/post/osc.py``, and then runs an AC analysis of the chip with the tank nodes held at the oscillation's mean common mode. ``tests/test_vco_hand.py`` runs it in CI. The figures below are from ``make build/benches/osc.spice && python3 characterise/vco_hand.py``.

.. list-table::
   :header-rows: 1

   * - check
     - testbench
     - by hand
     - difference
   * - frequency at typical, 1 / (2 pi sqrt(L C)) with L of 179 nH and two 1 nH bond wires, C the chip's capacitance at the fundamental of the oscillation (765.8 fF) plus the pads' 125 fF and the winding's 61 fF
     - 382.2 MHz
     - 383.4 MHz
     - -0.3 %
   * - the same with the chip's small-signal capacitance from the AC run (569.7 fF)
     - 382.2 MHz
     - 430.3 MHz
     - -11.2 %, missed
   * - amplitude at slow, 4/pi times the tail current (88.6 uA) times the tank's parallel resistance (9.07 kohm from the inductor's series loss, the varactor and the bank, without the pair)
     - 0.800 V peak
     - 1.023 V
     - -21.8 %, missed
   * - the same against the fundamental of the waveform
     - 0.841 V
     - 1.023 V
     - -17.8 %

The frequency check asked for was the one against the small-signal capacitance, within 3 %, and it misses by 11 %. Under a 1.12 V swing the pair and the varactors spend much of each cycle at higher capacitance than at the balanced bias, so the capacitance at the fundamental is 34 % above the small-signal one. The check against the capacitance measured at the fundamental catches a factor of 2 or a wrong edge in the frequency, and it agrees within 0.3 %.

The amplitude check asked for is held at the slow corner, because at typical the swing is limited by the supply and not by the tail current (1.12 V against 2.2 V from the formula). At slow the waveform's peak is 22 % under the formula and its fundamental 18 % under it, because the pair does not steer the whole tail current at this swing. Both misses stay in ``tests/misses``.

Run time
--------

The ``osc`` testbench at the slow corner on the extracted block took 72 s of CPU (68.8 s user and 3.6 s system) in one ngspice thread, measured with ``/usr/bin/time`` on the deck that ``signoff run signoff/vco.toml`` wrote. The extracted block has 361 MOS fingers and 189 rppd segments. The configuration sets ngspice's KLU solver, which factors this matrix about 60 times faster than the default one (36 s against 6 s of wall time for 40 cycles in a trial run).

The whole ``signoff run signoff/vco.toml``, pinned to two cores with ``taskset -c 0,1``, took 18 min 34 s of wall time (2,063 s of user time): 82 s of DRC, 981 s of specification runs (26 runs of ``osc``, among them 10 mismatch samples at slow and 10 at typical) and 131 s for the two faults. In ``.ci/run`` on a clean clone, pinned the same way, the same parts took 76 s, 899 s and 112 s, and the whole of ``.ci/run`` took 20 min 46 s. The budget for the VCO is 20 minutes, so the margin is small. Two choices keep it: the run is 440 cycles long, which keeps a dead oscillator's ``settle_ns`` above the 1000 ns limit, and it takes 20 points a cycle, which reads the frequency 0.4 % low against 32 points and saves a third of the time.

Open items
----------

- The tuning testbench is not built, so ``band_coverage``, ``swing`` and ``tuning_sense`` are not measured. At code 4 the band lies 37 MHz above the typical frequency, because the capacitance under the swing is 34 % above the small-signal budget of the plan. The bank and varactor must be re-centred from large-signal figures (doc/design_review.rst, case B3).
- The varactor gates swing 0.24 to 0.57 V beyond the rails. No junction is involved, but at the tuning extremes the PMOS varactor's oxide would see up to about 1.47 V (doc/design_review.rst, case B4). The stretch row ``varactor_gate_excess`` is missed.
- The shorted-switch fault, the crossings (slow and cold among them, where the tail node has the least room) and the phase-noise testbench are not built. Each has its row in ``signoff/pending``.
- The two hand checks above miss their tolerance, for the reasons given there.
