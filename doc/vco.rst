Saket VCO
=========

The VCO is a push-pull LC oscillator for the 402-405 MHz implant band, rebuilt at 1.2 V from the reference paper (section II.B). The tank is the off-chip 0603CS-R18 inductor between ``outp`` and ``outn``, through two bond wires and two bond pads, in parallel with the capacitance on the chip. A complementary cross-coupled pair supplies the negative resistance. The chip holds the pair, its tail bias, a differential MOS varactor and a 3-bit switched-capacitor bank, all drawn from Saket's primitives on sg13_lv_nmos and sg13_lv_pmos. The inductor, the bond wires and the pads are not drawn; the testbenches take them from ``benches/board.spice``.

This datasheet covers start-up, supply current and the waveform at one bank code, and the tuning of all eight codes over the tuning range. The tuning range sits about 5 % below the band, so the band is covered at the slow corner only, and the varactor gates swing beyond the rails (see Open items).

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

``en`` gates only the reference branch. There is no switch in series with the core, because a fourth stacked device does not fit in 1.08 V. With ``en`` low the tail leaks 0.16 uA at typical (Saket primitives, VCO bias start). No ideal element is inside the block.

Layout
------

``blocks/vco.py`` draws the block, and ``make`` writes ``build/gds/vco.gds``. The tank is mirror-symmetric about a vertical axis, with ``outp`` on its left and ``outn`` on its right. The bank lies on the axis, turned so that its ``outp`` and ``outn`` buses face the two sides. The pair sits above it, and the varactor above the pair with its capacitors facing it. Two TopMetal1 trunks, 2 um wide, carry ``outp`` and ``outn`` from the bottom edge over the bank into the varactor's capacitor plates, and meet the pair through five via stacks a side. The tail bias stands on end right of the bank. A p-tap ring on ``vss`` surrounds the block. Every MOS also sits in its own guard ring, and every rppd line in a p ring of its own, which the guard-ring check holds with its block option (``tests/test_vco_layout.py``). The block measures 223.6 um by 239.0 um (53,443 um2, against the 70,000 um2 of the reference paper's core).

.. image:: pictures/vco.png
   :width: 60%

The extraction gives 91.7 fF of wiring on ``outp`` and 92.4 fF on ``outn``, most of it inside the varactor and the bank.

Start-up and waveform
---------------------

The figures below come from ``signoff run signoff/vco.toml`` on the extracted block (Magic's netlist with wiring capacitance), with the ``osc`` testbench (``benches/osc.sch``). The testbench ramps ``vdd`` from 0 to its value in 20 ns with ``en`` tied to it, sets code 4 (``b2`` high) and zero tuning voltage about 0.6 V, and starts the oscillation with a 1 ns current pulse of 60 nA across the tank at the end of the ramp, about the tank's own noise charge. It runs 440 cycles of 403.5 MHz at 20 points a cycle, and ``benches/post/osc.py`` measures the waveform:

- ``settle_ns`` is the time from the start of the ramp to the first cycle after which every cycle's differential peak stays within 10 % of the final amplitude (the mean of the last 100 cycles). An oscillator whose final amplitude is under 0.3 V counts as not started, and its ``settle_ns`` is the run's length, 1090 ns.
- ``amp_vpk`` is that final differential peak amplitude, ``freq_mhz`` the frequency over the last 100 cycles, and ``supply_ua`` the mean ``vdd`` current over them.
- ``h2_dbc`` is the differential second harmonic against the fundamental, and ``h2_single_dbc`` the second harmonic of ``outp`` alone against the same fundamental, for the power amplifier of the next release.
- ``rail_excess_v`` is the furthest that any transistor terminal, the four varactor gates included, goes above ``vdd`` or below ground over the whole run. The bench takes the greatest and least of 24 nets at each time step, every net on a transistor terminal but the supplies, and ``tests/test_osc.py`` checks that list against the schematic netlist.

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
   * - typical (tt, 1.2 V, 37 C)
     - 94.3
     - 1.086
     - 365.16
     - 123.5
     - -87.5
     - -20.5
     - 0.459
   * - typical at 1.08 V
     - 100.6
     - 0.976
     - 371.90
     - 106.4
     - -84.1
     - -21.6
     - 0.390
   * - slow (ss, 1.08 V, 85 C, wcs, inductor Q 21.4)
     - 98.9
     - 0.777
     - 388.07
     - 99.4
     - -85.9
     - -28.1
     - 0.245
   * - fast (ff, 1.32 V, -20 C, bcs)
     - 82.3
     - 1.273
     - 358.72
     - 154.4
     - -88.9
     - -18.6
     - 0.571
   * - fast at 1.08 V
     - 92.2
     - 1.029
     - 370.50
     - 117.1
     - -85.2
     - -20.2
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
     - 0.571 V (fast)
     - missed

The supply current at fast, 154.4 uA, is above 150 uA, but the specification sets the core current at the typical corner only. A symmetric core has no even harmonic in its differential output, so ``h2_dbc`` is small without mismatch, and only the layout and the mismatch samples give it weight. The single-ended second harmonic is about -20 dBc.

While the row left the varactor gates out, it gave 0.078 V at fast for every other terminal (``signoff run signoff/vco.toml`` on the same block, before the gates were counted). The gates swing about their replica biases, near 0.1 V (PMOS) and 1.0 V (NMOS), with most of the tank swing, because each is coupled to the tank through a MIM of five times its capacitance, so the row is missed at every corner (Design review, case B4).

Tuning
------

The ``tuning`` testbench measures the eight bank codes over the tuning range on the extracted block. ``benches/tuning.py`` writes one deck for each code and differential tuning voltage ``tune_p - tune_n`` about a 0.6 V common mode, and runs the decks in parallel, one ngspice thread and one folder each, as many at a time as the run has cores. Any ngspice error at any point fails the run. Each point holds the supply and the bank bits at their levels, solves the operating point, and is started 1 ns later by a current pulse of 4 mA for 0.1 ns across the tank (0.4 pC). No initial condition is used. The run is 160 cycles of 403.5 MHz long with a largest step of a thirtieth of a cycle. ``benches/post/tuning.py`` then reads each point's waveform:

- A point is settled when the mean differential peak of its last 30 cycles agrees with that of the 30 before within 5 %, and their frequencies agree within 0.05 %. It oscillates when it is settled at 0.3 V or more.
- The frequency is read over the last 30 cycles from the zero crossings of ``outp - outn``, and corrected for the phase error of the trapezoidal integration (see Frequency accuracy).
- ``rail_excess_v`` is taken over every net on a transistor terminal, as in ``osc``. The runner finds the nets in the netlist that it simulates.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``coverage_margin_mhz``
     - over the codes that oscillate at every tuning point, the greatest of min(402 - f_low, f_high - 405), where f_low and f_high are the code's least and greatest frequency; -100 when no code qualifies
   * - ``overlap_margin_mhz``
     - for each pair of codes neighbouring in frequency, their shared frequency range less the 3 MHz band, least over the pairs; -100 unless every code oscillates at every point
   * - ``swing_min_vpk``
     - least differential peak amplitude over every code and tuning point
   * - ``sense_ok``
     - 1 when the frequency of every code falls at each step up in ``tune_p - tune_n``, else 0
   * - ``rail_excess_v``
     - furthest that any transistor terminal goes above ``vdd`` or below ground, over every point
   * - ``codeN_fmin_mhz``, ``codeN_fmax_mhz``, ``codeN_span_mhz``
     - least and greatest frequency of code N and their difference, 0 for a code that does not oscillate at every point

The sign-off runs the eight codes at -0.6 and +0.6 V, the ends of the tuning range, at the three corners. A grid with the 0 V point as well does not fit the VCO's time budget (see Run time), so ``python3 characterise/tuning_curves.py`` runs the whole grid of five points (-0.6, -0.3, 0, +0.3 and +0.6 V) outside CI, at the same corners, with the same runner and post script. It wrote the curves and the spans below. At the ends of the range the two runs agree to the last printed digit.

.. image:: pictures/tuning_typical.png
   :width: 60%

.. image:: pictures/tuning_slow.png
   :width: 60%

.. image:: pictures/tuning_fast.png
   :width: 60%

Each code's range and span (in parentheses), and the grid's figures, from ``python3 characterise/tuning_curves.py``:

.. include:: vco_tuning_table.rst

Every point of the five-point grid oscillates and settles within 160 cycles, and every code falls monotonically at every corner. The slow corner covers the band on code 2, which runs from 400.6 to 413.8 MHz, with 1.40 MHz to spare. At typical the highest code, code 0, tops out at 402.3 MHz, and at fast at 389.9 MHz, so the band is not reached there. The spans are 7.3 to 15.4 MHz and fall with the code, because the bank's capacitance dilutes the varactor's. The narrowest shared range of neighbouring codes is 1.6 MHz at typical, 2.7 MHz at slow and 2.5 MHz at fast, under the 5 MHz that the plan asks for.

The rows as ``signoff run signoff/vco.toml`` judged them on the two-point grid:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - typical
     - slow
     - fast
     - status
   * - ``band_coverage``
     - at least 0 MHz
     - -2.69 MHz
     - 1.40 MHz
     - -15.05 MHz
     - missed
   * - ``swing``
     - at least 0.6 V
     - 1.091 V
     - 0.763 V
     - 1.278 V
     - met
   * - ``tuning_sense``
     - at least 1
     - 1
     - 1
     - 1
     - met
   * - ``code_overlap`` (stretch)
     - at least 0 MHz
     - -1.44 MHz
     - -0.29 MHz
     - -0.51 MHz
     - missed
   * - ``rail_excess_tuning`` (Saket's own row)
     - at most 0.1 V
     - 0.558 V
     - 0.320 V
     - 0.687 V
     - missed

``rail_excess_tuning`` is the rail row of ``osc`` written again for the tuning grid, because a row in the sign-off configuration takes the figure of one testbench.

Frequency accuracy
------------------

The trapezoidal rule advances a sine of angular frequency w by 2 atan(w h / 2) in a step h, less than w h, so a simulated oscillator runs slow by about (w h)^2 / 12, 0.37 % at 30 points a cycle of 403.5 MHz. The post script solves, window by window, for the frequency whose trapezoidal phase over the window's own time steps makes up the 30 cycles. ngspice shortens some steps, and the correction follows them. What the correction leaves is smaller and of another kind: at 30 points a cycle the amplitude also reads about 0.5 % low, and the large-signal capacitance falls with it (Design review, case B3).

``python3 characterise/tuning_accuracy.py`` runs the bench's deck at typical, code 4 and zero tuning at 30 and at 120 points a cycle on the extracted block, and compares the two readings:

.. list-table::
   :header-rows: 1

   * - points a cycle
     - corrected (MHz)
     - read from the crossings (MHz)
     - amplitude (V)
   * - 30 (the bench)
     - 366.983
     - 365.886
     - 1.096
   * - 120
     - 366.878
     - 366.808
     - 1.101

The bench reads 0.029 % above the finer run, within the 0.05 % asked, where the uncorrected readings differ by 0.25 %. At 20 points a cycle the bench would read 0.074 % high (see Run time).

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

Each run below was timed with ``/usr/bin/time`` in one ngspice thread. The extracted block has 361 MOS fingers and 189 rppd segments. The configuration sets ngspice's KLU solver, which factors this matrix about 60 times faster than the default one (36 s against 6 s of wall time for 40 cycles in a trial run).

.. list-table::
   :header-rows: 1

   * - run
     - CPU time
   * - ``osc`` at slow, one run of 440 cycles at 20 points a cycle
     - 72 s
   * - one tuning point at slow (code 7, +0.6 V), 160 cycles at 30 points a cycle
     - 30.4 s
   * - ``tuning`` at typical, 16 points
     - 497 s
   * - ``tuning`` at slow, 16 points
     - 492 s
   * - ``tuning`` at fast, 16 points
     - 542 s
   * - ``python3 characterise/tuning_curves.py``, 40 points at typical, slow and fast, six at a time
     - 1,297 s, 1,190 s and 1,301 s

The tuning points were timed on the decks that ``signoff run signoff/vco.toml`` wrote, each corner with ``python3 benches/tuning.py`` pinned to two cores. The whole ``signoff run signoff/vco.toml``, pinned to two cores with ``taskset -c 0,1``, took 29 min 29 s of wall time and 3,328 s of user time, against a budget of 30 minutes. The specification runs took 1,668 s, the faults 100 s, and DRC 560 s while the specification runs shared its cores. In ``.ci/run`` on a clean clone, pinned the same way with an empty ``HOME``, the VCO's specification runs took 1,675 s and its faults 96 s, and the whole of ``.ci/run`` took 33 min 11 s against its budget of 60 minutes. A later clean-clone ``.ci/run`` of the same tree, with only the runner's removal of old waveforms added, took 34 min 25 s, with 1,748 s of specification runs and 104 s of faults for the VCO, about 31 minutes in all. A clean-clone ``.ci/run`` of the guard check's block option (commit 70f21ae) took 32 min 53 s, with 1,665 s of specification runs and 104 s of faults for the VCO. The VCO's 30-minute budget is therefore held in some runs and missed by about a minute in others.

The budget is held by two cuts. The ``osc`` run is 440 cycles long, which keeps a dead oscillator's ``settle_ns`` above the 1000 ns limit, and takes 20 points a cycle. The tuning grid in sign-off has the ends of the tuning range only, 16 points a corner, and leaves out the points at -0.3, 0 and +0.3 V, which ``python3 characterise/tuning_curves.py`` runs. With the 0 V point the grid would have taken about 2,300 s of CPU and the VCO's sign-off about 34 minutes. Note that ``tuning_sense`` in sign-off therefore only compares the two ends of each code, and the monotonic fall between them is shown by the five-point run.

The cut was made because the points could not be shortened. After the kick the varactor gates and the replica that biases them take up to 142 cycles to settle within the 0.05 % in frequency at fast (code 3 at +0.6 V), and 122 cycles at typical (code 2 at 0 V), so the run has 160. Two levers were tried in trial runs of single points, which were not kept. A kick of 0.7 or 1.0 pC settled the fast points no sooner, and at slow the larger kick pushed the PMOS gates a further 0.15 V below ground. A gate bias line of 100 kohm in place of 200 kohm settled them about 10 % sooner, because the replica's own output node relaxes with the gates. The gate bias and its replica are chosen again with the re-centring of the tank.

The bench takes 30 points a cycle because 20 do not hold the frequency. ``python3 characterise/tuning_accuracy.py --per-cycle 20`` gives 367.155 MHz against 366.882 MHz at 80 points a cycle, 0.074 % high.

Open items
----------

- The tuning range sits about 5 % low. ``band_coverage`` is met at slow only and missed by 2.69 MHz at typical and 15.05 MHz at fast, because the capacitance under the swing is a third above the small-signal budget of the plan (Design review, case B3). Neighbouring codes share as little as 1.6 MHz against the 5 MHz of the plan. The bank and varactor must be re-centred from large-signal figures, with wider spans.
- The varactor gates swing up to 0.69 V beyond the rails, so ``rail_excess`` (0.571 V in ``osc``) and ``rail_excess_tuning`` (0.687 V) are missed. No junction is involved, but the PMOS varactor's oxide sees the gate against ``tune_p`` (Design review, case B4). The oxide voltage is not printed as a figure.
- ``rail_excess_tuning`` stands in ``signoff/pending`` with a reason that starts with 'tool:', because the sign-off configuration takes one testbench's figure a row and the locked pending list names ``rail_excess`` alone.
- The shorted-switch fault, the crossings (slow and cold among them, where the tail node has the least room) and the phase-noise testbench are not built. Each has its row in ``signoff/pending``.
- The two hand checks above miss their tolerance, for the reasons given there.
