Saket VCO
=========

The VCO is a push-pull LC oscillator for the 402-405 MHz implant band, rebuilt at 1.2 V from the reference paper (section II.B). The tank is the off-chip 0603CS-R18 inductor between ``outp`` and ``outn``, through two bond wires and two bond pads, in parallel with the capacitance on the chip. A complementary cross-coupled pair supplies the negative resistance. The chip holds the pair, its tail bias, a differential MOS varactor and a 3-bit switched-capacitor bank, all drawn from Saket's primitives on sg13_lv_nmos and sg13_lv_pmos. The inductor, the bond wires and the pads are not drawn; the testbenches take them from ``benches/board.spice``.

This datasheet covers start-up, supply current and the waveform at one bank code, the tuning of all eight codes over the tuning range at the three signed-off corners and the four crossings, the planted faults, the effect of wire resistance, the tank's capacitance at the fundamental part by part, and the load that the tuning inputs put on the loop filter.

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
     - differential tuning from the loop-filter OTA, common mode 0.6 V, each 0.3 to 0.9 V; no DC path (2.5 Gohm differential at DC at slow) and at most 1.65 pF each (see Tuning-input load)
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
     - NMOS pair of 40 um (20 fingers of 2 um) to the tail and PMOS pair of 48 um (20 fingers of 2.4 um) to ``vdd``, L 0.13 um, each half in its own guard ring
   * - ``x2``
     - ``vco_bias``
     - tail mirror of ratio 9 (4 and 36 fingers of 7.5/3 um) fed from a 79.5 kohm rppd reference; ``en`` gates the reference through a PMOS switch and pulls the mirror gate down when low
   * - ``x3``
     - ``varactor_vco``
     - inversion-mode PMOS varactors on ``tune_p`` and NMOS varactors on ``tune_n``, 38 fingers of 2/0.5 um each, each gate coupled to its tank node through a cap_cmim of 1.5 times its oxide capacitance and biased through a 50 kohm line from an rppd divider on ``vdd``; the divider's half-supply tap is ``vmid``
   * - ``x4``
     - ``cap_bank_vco``
     - three binary units of series cap_cmim pairs with an NMOS switch, LSB step 21.5 fF; off switches are biased from ``vmid``, so no terminal leaves the rails

Every bias of the VCO comes from its own supply. The varactor's gates sit at 42/80 (PMOS) and 50/80 (NMOS) of ``vdd``, and ``vmid`` at 40/80, all taps of one divider of 80 equal rppd segments. Nothing is biased from the tuning inputs, which start at 0 V while the loop filter charges. The taps are set so that each gate's swing stays inside the rails. At the fast corner a gate swings about 1.2 V peak to peak, because a depleted varactor passes about 90 % of its tank node's swing even at a coupling of 1.5, so the gates' means must sit near the middle of the supply. A gate a threshold away from the tuning common mode, as in the first VCO, does not fit. The varactors therefore tune through the part of each cycle in which the swing carries them across their threshold, and the tuning curves below, taken at both extremes of swing, are what set the taps and the coupling.

``en`` gates only the reference branch. There is no switch in series with the core, because a fourth stacked device does not fit in 1.08 V. With ``en`` low the tail leaks 0.16 uA at typical (Saket primitives, VCO bias start), and the divider draws 1.2 uA, because it is not gated (see Open items). No ideal element is inside the block.

Layout
------

``blocks/vco.py`` draws the block, and ``make`` writes ``build/gds/vco.gds``. The tank is mirror-symmetric about a vertical axis, with ``outp`` on its left and ``outn`` on its right. The bank lies on the axis, turned so that its ``outp`` and ``outn`` buses face the two sides. The pair sits above it, and the varactor above the pair with its capacitors facing it. The varactor's four devices stand in mirrored order, PMOS and NMOS on the ``outp`` side and NMOS and PMOS on the ``outn`` side. Two TopMetal1 trunks, 2 um wide, carry ``outp`` and ``outn`` from the bottom edge over the bank into the varactor's capacitor plates, and meet the pair through five via stacks a side. The tail bias stands on end right of the bank. A p-tap ring on ``vss`` surrounds the block. Every MOS also sits in its own guard ring, and every rppd line in a p ring of its own, which the guard-ring check holds with its block option (``tests/test_vco_layout.py``). The block measures 214.6 um by 235.9 um (50,632 um2, against the 70,000 um2 of the reference paper's core).

The wires that leave the tank towards the tail bias on the right are mirrored on the left: the ``vdd`` and ``vmid`` bars under the bank, the tail wire under the pair and the ``vdd`` strap over it. Each mirror image runs at least 5 um past the ``outp`` trunk, and the ``vdd`` strap runs its whole length.

.. image:: pictures/vco.png
   :width: 60%

``python3 characterise/vco_capacitance.py`` prints the extracted wiring on each tank node, every capacitor of Magic's netlist on the node whatever its other end: 81.559 fF on ``outp`` and 81.753 fF on ``outn``, 0.194 fF apart. ``tests/test_vco_layout.py`` holds the two within 0.2 fF. Before the mirrored ``vdd`` strap they were 0.209 fF apart, and the first VCO's 0.7 fF. What is left comes from the varactor's bias channel (the gate lines couple 0.18 fF more to ``outn`` on the NMOS side and 0.16 fF more to ``outp`` on the PMOS side) and from the tail and supply wiring on the way to the bias.

Start-up and waveform
---------------------

The figures below come from ``signoff run signoff/vco.toml`` (a run of this revision's sources pinned to two cores, see Run time) on the extracted block (Magic's netlist with wiring capacitance), with the ``osc`` testbench (``benches/osc.sch``). The testbench ramps ``vdd`` from 0 to its value in 20 ns with ``en`` tied to it, sets code 4 (``b2`` high) and zero tuning voltage about 0.6 V, and starts the oscillation with a 1 ns current pulse of 60 nA across the tank at the end of the ramp, about the tank's own noise charge. It runs 200 cycles of 403.5 MHz at 20 points a cycle, and ``benches/post/osc.py`` measures the waveform:

- ``settle_ns`` is the time from the start of the ramp to the first cycle after which every cycle's differential peak stays within 10 % of the final amplitude (the mean of the last 100 cycles). An oscillator whose final amplitude is under 0.3 V counts as not started. A run that does not start, or whose settling point falls inside the last 100 cycles, reads 100,000 ns, far above the 1000 ns limit whatever the run's length, so a late start-up reads as failing. A start-up inside the limit but later than about 250 ns would therefore fail this bench, and none comes near it.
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
     - 86.6
     - 1.060
     - 403.39
     - 122.5
     - -71.7
     - -24.3
     - 0.068
   * - typical at 1.08 V
     - 88.1
     - 0.965
     - 411.35
     - 105.7
     - -72.5
     - -26.4
     - 0.060
   * - slow (ss, 1.08 V, 85 C, wcs, inductor Q 21.4)
     - 96.4
     - 0.851
     - 420.50
     - 97.4
     - -71.5
     - -33.5
     - 0.039
   * - fast (ff, 1.32 V, -20 C, bcs)
     - 77.5
     - 1.214
     - 393.59
     - 155.9
     - -73.0
     - -21.1
     - 0.076
   * - fast at 1.08 V
     - 84.7
     - 0.994
     - 408.67
     - 118.7
     - -74.4
     - -24.0
     - 0.063

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - status
   * - ``startup``, at 1.08 V at every corner
     - at most 1000 ns
     - 96.4 ns (slow)
     - met
   * - ``startup_mismatch``, 10 samples at slow
     - at most 1000 ns
     - 98.7 ns (96.2 to 98.7)
     - met
   * - ``core_current``, typical
     - at most 150 uA
     - 122.5 uA
     - met
   * - ``second_harmonic`` (stretch)
     - at most -36 dBc
     - -71.5 dBc (slow)
     - met
   * - ``second_harmonic_mismatch`` (stretch), 10 samples at typical
     - at most -36 dBc
     - -68.5 dBc (-78.3 to -68.5)
     - met
   * - ``area`` (stretch)
     - at most 70,000 um2
     - 50,632 um2
     - met
   * - ``rail_excess`` (Saket's own row), power-up by a supply ramp with ``en`` tied to ``vdd``
     - at most 0.1 V
     - 0.076 V (fast)
     - met
   * - ``rail_excess_tune0`` (Saket's own row), ``osc`` with both tuning inputs at 0 V
     - at most 0.1 V
     - 0.068 V (fast)
     - met

The supply current at fast, 155.9 uA, is above 150 uA, but the specification sets the core current at the typical corner only. A symmetric core has no even harmonic in its differential output, so ``h2_dbc`` is small without mismatch, and only the layout and the mismatch samples give it weight. The single-ended second harmonic is -21 to -34 dBc.

The run was 440 cycles long before ``settle_ns`` read late start-ups as failing, because only that length kept a dead oscillator's reading (the run's length) above 1000 ns. The 200-cycle run was checked against the 440-cycle waveforms of the clean-clone ``.ci/run`` of commit 463505d, cut at 200 cycles and measured by the new post script (a scratch script, not kept): ``settle_ns`` agrees within one cycle at every corner and sample, the amplitude within 0.5 %, the supply current within 1.3 uA and the second harmonic within 1.6 dB, and the frequency reads 0.2 to 0.8 MHz higher, because the varactor gates' means are still relaxing. No row takes the frequency of ``osc``.

The bench ``osc_tune0`` is ``osc`` with both tuning inputs held at 0 V from the start, as the loop filter's outputs are before they charge. The Makefile writes its deck from ``build/benches/osc.spice``. It gives a ``rail_excess_v`` of 0.067, 0.038 and 0.068 V at typical, slow and fast, start-up in 83.1, 98.5 and 78.2 ns, and 389.9, 401.9 and 382.5 MHz at code 4 with the varactors at their largest capacitance. With the first VCO the same run put the varactor gates 0.676 V and the other terminals 0.123 V beyond the rails at fast, because the bank's off bias and the gate biases followed the tuning inputs down (Design review, case 23). Each gate now swings about a fixed fraction of ``vdd``, and after a supply ramp with ``en`` tied to ``vdd`` no terminal leaves the rails by more than 0.076 V. In single tuning points at fast that printed every net (schematic runs while sizing, not kept), the largest excursion in the settled waveform was a tank node's own peak, about 0.075 V above ``vdd``, and the gates came next. Raising ``en`` with the supply already up takes the bank's on-switch nodes further below ground than the supply ramp does. As the tail current turns on, the tank's common mode falls, and the bank's cap_cmim units couple that step onto nodes held at ground only through their rppd bias lines. At slow and cold with both tuning inputs at 0 V they go more than 0.1 V below ground, which fails the 0.1 V limit of Saket's own row ``rail_excess`` (a run of the extracted block at code 6 with the board's tank and ``en`` driven through an sg13g2_buf_1 cell, not kept).

Tuning
------

The ``tuning`` testbench measures the eight bank codes over the tuning range on the extracted block. ``benches/tuning.py`` writes one deck for each code and differential tuning voltage ``tune_p - tune_n`` about a 0.6 V common mode, and runs the decks in parallel, one ngspice thread and one folder each, as many at a time as the run has cores. Any ngspice error at any point fails the run. Each point holds the supply and the bank bits at their levels, solves the operating point, and is started 1 ns later by a current pulse of 4 mA for 0.1 ns across the tank (0.4 pC). No initial condition is used. The run is 120 cycles of 403.5 MHz long with a largest step of a thirtieth of a cycle. ``benches/post/tuning.py`` then reads each point's waveform:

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

The sign-off runs the eight codes at -0.6 and +0.6 V, the ends of the tuning range, at the three corners. A grid with the 0 V point as well does not fit the VCO's time budget (see Run time), so ``python3 characterise/tuning_curves.py`` runs the whole grid of five points (-0.6, -0.3, 0, +0.3 and +0.6 V) outside CI, at the same corners, with the same runner and post script. It wrote the curves and the spans below, with 160-cycle points, the bench's length until it was cut to 120 (see Run time).

.. image:: pictures/tuning_typical.png
   :width: 60%

.. image:: pictures/tuning_slow.png
   :width: 60%

.. image:: pictures/tuning_fast.png
   :width: 60%

Each code's range and span (in parentheses), and the grid's figures, from ``python3 characterise/tuning_curves.py``:

.. include:: vco_tuning_table.rst

Every point of the five-point grid oscillates and settles within 160 cycles, and every code falls monotonically at every corner. Each corner covers the band on more than one code: at typical codes 2 to 5 (code 3 from 394.7 to 416.3 MHz), at slow codes 5 to 7 (code 7 from 388.7 to 407.1 MHz), and at fast codes 0 to 3 (code 0 from 397.7 to 422.5 MHz). The spans are 18.4 to 25.5 MHz and fall with the code, because the bank's capacitance dilutes the varactor's. Neighbouring codes share at least 13.1 MHz, against the 5 MHz that the plan asks. At the ends of the range the five-point run and the sign-off's two-point run agree to the last printed digit.

The rows as ``signoff run signoff/vco.toml`` judged them on the two-point grid of 120-cycle points (the run of Run time):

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
     - 7.24 MHz
     - 7.89 MHz
     - 8.72 MHz
     - met
   * - ``band_coverage_fast`` (Saket's own row, see Faults)
     - at least 0 MHz
     -
     -
     - 8.72 MHz
     - met
   * - ``swing``
     - at least 0.6 V
     - 1.033 V
     - 0.832 V
     - 1.164 V
     - met
   * - ``tuning_sense``
     - at least 1
     - 1
     - 1
     - 1
     - met
   * - ``code_overlap`` (stretch)
     - at least 0 MHz
     - 10.94 MHz
     - 10.02 MHz
     - 12.80 MHz
     - met
   * - ``rail_excess_tuning`` (Saket's own row)
     - at most 0.1 V
     - 0.070 V
     - 0.045 V
     - 0.077 V
     - met

The 160-cycle runs that the bench made before it was shortened gave coverage margins of 7.34, 7.98 and 8.80 MHz. At every point the 120-cycle reading lies within 0.11 MHz of the 160-cycle one (the 160-cycle waveforms of the clean-clone ``.ci/run`` of commit 463505d, cut at 120 cycles), and within 0.17 MHz over the five points at the seven conditions (Corners and crossings), because the varactor gates' means still relax slowly, and all of them settle (see Run time for the length).

``rail_excess_tuning`` is the rail row of ``osc`` written again for the tuning grid, because a row in the sign-off configuration takes the figure of one testbench.

Faults
------

``signoff run signoff/vco.toml`` plants three faults, and a fourth with ``--release``. Each is a patch in ``tests/faults/`` applied to a copy of the project, and each must fail its item.

.. list-table::
   :header-rows: 1

   * - fault
     - what the patch does
     - what fails
   * - ``undersized_pair``
     - shrinks each device of the cross-coupled pair to two fingers of 0.3 um, in the schematic and the layout
     - ``startup``: the core does not start
   * - ``missing_guard_ring``
     - leaves out the guard ring around the NMOS half of the pair, while the block's outer ring stays
     - the guard-ring check, run on the block, which finds the NMOS gates in the outer ring's hole
   * - ``shorted_bank_switch``
     - joins drain and source of each of the four slices of the bank's ``b2`` switch, by a Metal3 run in the layout and by merging the switch nodes ``dn2`` and ``dp2`` in the schematic, so the ``b2`` units stay in whatever ``b2`` is
     - ``band_coverage_fast``
   * - ``shorted_bank_slice``
     - the same for one of the four slices, run only with ``--release``
     - ``band_coverage_fast``

With ``b2`` held in, codes 0 to 3 run as codes 4 to 7. Typical and slow still cover the band on codes 4 to 7, so only fast, which covers it on codes 0 to 3, loses it. The whole tuning bench was run under ``shorted_bank_switch`` at the three corners (``signoff sim signoff/vco.toml tuning`` on a copy with the patch applied, with 160-cycle points):

.. list-table::
   :header-rows: 1

   * - corner
     - ``coverage_margin_mhz`` without the fault
     - with the fault
     - code that covers the band
   * - typical
     - 7.34
     - 6.40
     - 4 (390.5 to 411.4 MHz)
   * - slow
     - 7.98
     - 8.07
     - 6 (394.0 to 413.2 MHz)
   * - fast
     - 8.80
     - -1.78, caught
     - none; codes 0 and 4 reach 403.1 and 403.2 MHz

The sign-off therefore runs the two bank faults at the fast corner alone, through the project's own row ``band_coverage_fast``, which is ``band_coverage`` restricted to that corner. ``band_coverage`` itself still holds every corner. This keeps each bank fault to 16 tuning points.

The four slices of ``b2`` share their switch nodes, so a short across one slice joins the nodes of all four and holds the whole unit in, as the short across every slice does. In the timed sign-off (see Run time) ``shorted_bank_switch`` read -1.769 MHz and ``shorted_bank_slice`` -1.769 MHz at fast, both caught. Because the slice's short gives the switch the same two joined nodes, its run repeats the first fault's, so the configuration runs it only with ``--release`` (``release = true``), which keeps the sign-off within its 30 minutes. The bench cannot see a short in the ``b0`` or the ``b1`` switch at any corner: with ``b0`` held in, only the odd codes remain, and with ``b1`` held in, codes 2, 3, 6 and 7, and at every corner one of these covers the band. By the five-point table above, the odd codes cover it with code 3 at typical, codes 5 and 7 at slow and codes 1 and 3 at fast, and codes 2, 3, 6 and 7 with codes 2 and 3 at typical and at fast and codes 6 and 7 at slow. A short in ``b2`` is not seen at typical or slow. Nothing in the sign-off looks at the bank's code steps inside the VCO, so these shorts pass it.

Capacitance budget and the seven conditions
-------------------------------------------

``python3 characterise/vco_capacitance.py`` splits the chip's capacitance at the fundamental into its parts, on the oscillating extracted block. It runs the tuning bench's points (the eight codes at -0.6 and +0.6 V) with a 0 V source between each tank node and each part: the cross-coupled pair, the varactor, the bank and Magic's wiring capacitors. A part's differential capacitance is Im(I1 / V1) / omega, where V1 is the fundamental of ``outp - outn`` over the last 20 cycles and I1 that of half the difference of the part's two currents. The parts add up to the chip. With the pads (125 fF across the tank), the winding (61 fF) and the coil with its two bond wires, they predict each point's resonance, and the study compares it with the frequency that the tuning bench's post script reads at that point. It runs the three signed-off corners and the four crossings of the plan.

.. list-table::
   :header-rows: 1

   * - crossing
     - MOS
     - supply
     - temperature
     - rppd, cap_cmim
     - inductor
   * - slow and cold
     - ss
     - 1.08 V
     - -20 C
     - wcs
     - +2 %, 12 ohm loss
   * - fast and hot at low supply
     - ff
     - 1.08 V
     - 85 C
     - bcs
     - -2 %
   * - passives against transistors
     - ss
     - 1.08 V
     - 85 C
     - bcs
     - -2 %
   * - transistors against passives
     - ff
     - 1.32 V
     - -20 C
     - wcs
     - +2 %, 12 ohm loss

The first table gives each part's differential capacitance at the fundamental, the pair's and the wiring's as the range over the sixteen points, the varactor's as the mean over the eight codes at each end of the tuning range, and the bank's as the mean of the two ends at each code. The second gives the tuning bench's own figures at each condition, from the same runs.

.. include:: vco_capacitance_table.rst

At every point of every condition the predicted resonance agrees with the bench within 0.21 %, against the 1 % asked. ``tests/test_vco_studies.py`` checks the study's arithmetic on waveforms worked by hand: ideal capacitors across a sine come back within 0.2 %, a loss on one part stays out of its capacitance, currents taken with the wrong sense read negative, and the resonance formula agrees with 1 / (2 pi sqrt(L C)) for 181 nH and 856 fF.

The pair is the part that moves with the condition. Its capacitance at the fundamental runs from 124 fF at slow and cold to 312 fF at fast, because under a larger swing the devices spend more of each cycle in the triode region, with their whole gate capacitance. That spread, 188 fF, is most of the spread of the frequency over the conditions. The varactor spans 71 to 111 fF between the ends of the tuning range, least at slow and cold, where the swing that reaches its gates is smallest. The bank's step is 18 to 24 fF, and its code-0 capacitance 138 to 154 fF. The wiring is 49 to 52 fF across the tank, about 82 fF on each node.

Every condition covers the band with at least 4.44 MHz to spare (slow and cold), and neighbouring codes share at least 10.3 MHz, so the coverage would hold with 7 MHz wherever the band fell. The least top is the fast corner's, 422.5 MHz, and the greatest bottom that of ss with bcs passives, 397.4 MHz. The window is therefore not centred: it clears the band by 14.5 MHz at the top and by 1.6 MHz at the bottom, on the 399 MHz that a 3 MHz margin asks. Every code of every condition kept ``sense_ok`` at 1 on these two points, every swing is at least 0.832 V, and no terminal goes beyond the rails by more than 0.077 V. These runs took the ends of the tuning range only, with 160-cycle points. The five-point grid and ``osc`` at every condition are in Corners and crossings below.

Corners and crossings
---------------------

``python3 characterise/crossings.py`` runs every testbench that feeds a binding row at the three corners and the four crossings, on the extracted block: ``tuning`` over the eight codes at the five points from -0.6 to +0.6 V, ``osc`` at the condition's supply and at 1.08 V (where ``startup`` is judged), and ``osc_tune0``. It uses the runner of ``characterise/vco_capacitance.py``, one folder and one ngspice thread a run, with the benches' own decks and post scripts, and judges each figure against the rows of ``signoff/vco.limits.toml`` and ``signoff/vco.toml``. Rows with mismatch samples, rows limited to another corner (``core_current``, ``band_coverage_fast``) and rows of benches not yet built are left out. It also writes the tail node beside the ``osc`` waveform and gives its mean and least value over the last 100 cycles.

The table below comes from ``python3 characterise/crossings.py --cycles 160 --compare 120``, with 160-cycle tuning points, whose waveforms also give the settling of every point:

.. include:: vco_crossings_table.rst

Every binding row is met at all seven conditions, and so are the stretch rows ``code_overlap`` and ``second_harmonic``. No crossing needs a corner of its own. The least coverage margin is 4.44 MHz at slow and cold, the least swing 0.832 V at slow, and the largest rail excess 0.077 V at fast. Every code falls at every step of the five points at every condition. Start-up at 1.08 V takes 83.0 to 100.5 ns.

At slow and cold the tail node sits at 0.281 V on average over a cycle and falls to 0.221 V at its lowest, above the 0.1 V that the tail mirror is sized for. Its lowest values come at passives against transistors, 0.097 V, and at fast, 0.105 V, each at the trough of the tail's ripple at twice the frequency. The mean there is 0.217 and 0.341 V.

The latest point to settle is fast, code 0 at +0.3 V, after 118.0 cycles; the ends of the range that the sign-off runs settle within 107.4 cycles at every condition. Read from the first 120 cycles of the same waveforms, every figure of the table above stays met, and each point's frequency lies within 0.17 MHz of its 160-cycle reading. The sign-off's 120-cycle points leave about 12 cycles of margin on their own points, and 2 cycles on the slowest of the five-point grid.

Wire resistance
---------------

The sign-off in CI simulates Magic's extraction with wiring capacitance only. ``signoff run signoff/vco.toml -D extraction=rc`` runs the same configuration on the extraction with wire resistance as well, in which the kit's Magic rules give each via cut 9 ohm (Via1 to Via4) and Metal1 110 mohm a square. ``python3 characterise/vco_rc.py --by-net`` compares the two netlists point by point at typical and slow: codes 0 and 7 at -0.6, 0 and +0.6 V (120-cycle tuning points), ``osc`` at the corner's supply and at 1.08 V, and the tank's Q from an AC run of the block with the cross-coupled pair taken out. It then keeps the resistors of one group of nets at a time, with the others set to 1 mohm. It wrote the tables below:

.. include:: vco_rc_table.rst

Resistance raises every frequency, by 17 to 22 MHz at typical and 5 to 7 MHz at slow, against the 0.5 MHz that the plan allows before the VCO must be signed off with it, and changes the swing by up to -4.8 % (slow, code 7 at +0.6 V) against 2 %. Most of it comes from the supply. The pair's PMOS sources and the varactors' n-wells reach the ``vdd`` port through 110 to 150 ohm, because the feed runs through single-cut via stacks, 0.5 um straps and the tail bias's Metal1 rail; those resistors alone move code 7 at +0.6 V by 12.5 MHz. The tank wiring (45 to 67 ohm from the port to the pair's devices) gives 5.4 MHz, and the varactor gates' wiring 2.2 MHz. The chip's own capacitance hardly changes (476.4 against 475.9 fF at typical, code 7, without the pair), while its conductance rises from 16 to 27 uS, which takes the tank's Q from 40.4 to 33.9. The frequency therefore moves through the pair, whose large-signal capacitance depends on what its sources and gates see, and not through the passives. Even with every resistor set to 1 mohm the netlist with resistance reads 0.6 MHz above the one without, because its capacitors are spread over the pieces of each net.

``signoff run signoff/vco.toml -D extraction=rc`` on this revision's sources, pinned to two cores, took 2,519 s (42 minutes), 2,057 s of it in the specification runs. Every binding row is met at the three corners, with ``band_coverage`` at 8.05, 7.22 and 4.06 MHz at typical, slow and fast, the least swing 0.792 V at slow, start-up within 103.7 ns, and the rail rows at up to 0.093 V (``osc``) and 0.096 V (``tuning``) at fast, against 0.076 and 0.077 V without resistance. The fast corner moves most, by 27 to 35 MHz, so it covers the band on code 7 alone, and ``shorted_bank_switch`` is no longer caught there: the fault leaves 4.23 MHz. ``python3 characterise/crossings.py`` on the netlist with resistance (the ``--netlist`` and ``--runs`` options) finds band coverage missed at passives against transistors, -8.63 MHz against 4.56 MHz without resistance, where no code reaches down to 402 MHz. The other three crossings keep every binding row with resistance: coverage is 3.66 MHz at slow and cold, 4.46 MHz at fast and hot at low supply and 8.92 MHz at transistors against passives.

The VCO is therefore not signed off with wire resistance. The run does not fit the sign-off's 30 minutes, and it misses a row at a crossing and a fault. CI keeps the capacitance-only extraction. The variant ``extraction=rc`` adds passives against transistors as a corner of its own, and its misses stand in ``signoff/pending`` as ``vco-rc:spec:band_coverage`` and ``vco-rc:faults:shorted_bank_switch``, so no release is cut while they hold. The variant's run on this revision's sources, on four cores, ends in SIGNOFF OPEN after 1,644 s, with ``band_coverage`` at -8.66 MHz at ``ss_bcs`` and the fault not caught. Mending them means a supply feed with multi-cut vias and wider metal to the pair and the varactors, lower-resistance via stacks on the tank, and then a re-centring on the extraction with resistance.

Centring attempts
-----------------

Each attempt below was judged by the tuning bench's runner and post script at the three corners and the four crossings, on the extracted block, at the ends of the tuning range. Attempts 1 and 2 ran from a scratch script around ``benches/tuning.py`` that is not kept in the repository; attempt 3 is the product, and its figures are those of ``python3 characterise/vco_capacitance.py`` above. Before them the taps and the coupling were chosen in schematic runs with a fixed stand-in for the wiring (not kept): at a coupling of 5 or 1.5, gate taps at 0.15 and 0.85 of ``vdd`` left the PMOS gates 0.3 to 0.4 V below ground at fast, and taps near 0.5 and 0.6 of ``vdd`` held every gate within 0.1 V.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - least ``coverage_margin_mhz``
     - least ``overlap_margin_mhz``
     - least swing (V)
     - greatest rail excess (V)
   * - 1
     - coupling 1.5, gate taps on a divider, 50 kohm lines; varactors of 30 fingers of 2/0.5 um, pair 40/60 um, bank ``lsb`` 119 fF
     - 2.61 (slow)
     - -0.48 (slow and cold)
     - 0.796 (slow)
     - 0.095 (fast)
   * - 2
     - varactors of 38 fingers, pair 40/48 um, bank ``lsb`` 83.3 fF
     - 4.51 (slow and cold)
     - 7.30 (slow and cold)
     - 0.832 (slow)
     - 0.077 (fast)
   * - 3, kept
     - the divider drawn with the exact segment counts (attempts 1 and 2 had drawn 29 and 39 segments for the top and bottom parts), and the tank's wires mirrored
     - 4.44 (slow and cold)
     - 7.29 (slow and cold)
     - 0.832 (slow)
     - 0.077 (fast)

Each attempt's figures at every condition:

.. list-table::
   :header-rows: 1

   * - condition
     - attempt 1: range (MHz), coverage, overlap (MHz)
     - attempt 2
     - attempt 3
   * - typical
     - 356.5 to 427.3, 3.26, 3.02
     - 376.8 to 435.6, 7.27, 11.03
     - 376.8 to 435.5, 7.34, 11.02
   * - slow
     - 367.8 to 450.2, 2.61, 1.55
     - 388.8 to 455.6, 7.92, 10.11
     - 388.7 to 455.5, 7.98, 10.11
   * - fast
     - 352.6 to 414.1, 7.63, 5.31
     - 370.6 to 422.6, 8.72, 12.88
     - 370.5 to 422.5, 8.80, 12.87
   * - slow and cold
     - 371.9 to 453.6, 3.47, -0.48
     - 393.7 to 458.7, 4.51, 7.30
     - 393.7 to 458.6, 4.44, 7.29
   * - fast and hot at low supply
     - 359.9 to 426.0, 5.77, 6.48
     - 378.1 to 435.0, 9.38, 15.31
     - 378.1 to 434.9, 9.33, 15.34
   * - passives against transistors
     - 377.2 to 445.7, 5.44, 3.22
     - 397.4 to 453.5, 4.59, 11.35
     - 397.4 to 453.9, 4.56, 11.34
   * - transistors against passives
     - 350.2 to 423.9, 7.74, 3.50
     - 369.2 to 430.8, 8.75, 11.81
     - 369.2 to 430.7, 8.82, 11.80

Attempt 1 covered the band everywhere but shared too little between neighbouring codes at slow and cold, where the swing reaching the gates is smallest and the code step at the top of the range largest. Attempt 2 grew the varactors by a quarter and cut the bank's units by 30 %, which widened each code's span and narrowed its step, and cut the PMOS of the pair further, which raised the whole range. Attempt 3 changed no size. A fourth attempt that widens the PMOS of the pair a little would lower the fast corner's top more than the bottom of ss with bcs passives, which would centre the window better; it was not run.

Tuning-input load
-----------------

The tuning inputs drive only the varactors' channels, their dummies and the wiring, so the loop filter's OTA sees no DC path. ``python3 characterise/tuning_load.py`` loads the extracted block at the three signed-off corners. It takes the differential resistance from two operating points with ``tune_p - tune_n`` at +0.05 and -0.05 V, and the capacitance of each input from an AC run at 100 kHz with the other input held, at -0.6, 0 and +0.6 V. The operating point does not oscillate, so its varactors sit nearer depletion than under the swing. The capacitance that an inverted channel can add is at most its oxide capacitance, 1,332 fF for the two PMOS varactors on ``tune_p`` and 1,171 fF for the two NMOS varactors on ``tune_n``, so the study bounds each input by its least capacitance at a corner plus that oxide capacitance.

.. list-table::
   :header-rows: 1

   * - corner
     - differential resistance (Mohm)
     - ``tune_p`` at -0.6, 0, +0.6 V (fF)
     - ``tune_n`` at -0.6, 0, +0.6 V (fF)
   * - typical
     - 32,400
     - 304, 320, 356
     - 359, 375, 986
   * - slow
     - 2,501
     - 321, 339, 488
     - 370, 386, 799
   * - fast
     - 14,100
     - 289, 303, 320
     - 349, 375, 1,093

.. list-table::
   :header-rows: 1

   * - figure
     - asked
     - reached
   * - differential resistance at DC
     - at least 1 Mohm
     - 2,501 Mohm (slow)
   * - capacitance of each input
     - at most 2 pF
     - at most 1,653 fF on ``tune_p`` and 1,541 fF on ``tune_n`` (the bound)

``tests/test_vco_studies.py`` runs the study's deck with 1 pF and 2 pF to ground and 10 Mohm across the inputs in place of the VCO, and reads them back within 0.1 %. That test found a factor of 2 in the first draft of the resistance formula. The first VCO sensed the tuning common mode through two 25 kohm rppd lines, 50 kohm across the inputs.

Frequency accuracy
------------------

The trapezoidal rule advances a sine of angular frequency w by 2 atan(w h / 2) in a step h, less than w h, so a simulated oscillator runs slow by about (w h)^2 / 12, 0.37 % at 30 points a cycle of 403.5 MHz. The post script solves, window by window, for the frequency whose trapezoidal phase over the window's own time steps makes up the 30 cycles. ngspice shortens some steps, and the correction follows them. What the correction leaves is smaller and of another kind: at 30 points a cycle the amplitude also reads about 0.5 % low, and the large-signal capacitance falls with it (Design review, case B3).

``python3 characterise/tuning_accuracy.py`` runs the bench's deck at typical, code 4 and zero tuning on the extracted block, at the bench's points a cycle and at four times as many, and compares the two readings. With ``--per-cycle`` it takes another step for the bench:

.. list-table::
   :header-rows: 1

   * - points a cycle
     - corrected (MHz)
     - read from the crossings (MHz)
     - amplitude (V)
     - against four times the points
   * - 20
     - 406.455
     - 403.142
     - 1.060
     - +0.182 %
   * - 30 (the bench)
     - 406.119
     - 404.633
     - 1.069
     - +0.106 %
   * - 40
     - 405.882
     - 405.041
     - 1.072
     - +0.050 %
   * - 120, 160 and 80
     - 405.689, 405.680 and 405.718
     - 405.595, 405.627 and 405.507
     - 1.075
     -

At 30 points a cycle the bench reads 0.106 % above the finer run, where the plan asks 0.05 %, and the uncorrected readings differ by 0.24 %. The first VCO read 0.029 % high at the same step. The re-centred VCO's frequency depends more on its swing, because its varactors tune only through the part of each cycle that carries them across their threshold, so the amplitude that the coarse step reads low moves the frequency further. At 40 points a cycle the bench would meet 0.05 %, but its tuning runs would take a third longer, about 4 more minutes of the VCO's sign-off on two cores, which already takes about its 30-minute budget (see Run time). The step is left at 30, and the 0.43 MHz that it reads high is a tenth of the least coverage margin (Open items).

Hand checks
-----------

``characterise/vco_hand.py`` checks the frequency and the amplitude that the ``osc`` post script reports against the tank by hand. It runs the ``osc`` testbench on the schematic netlist with an ammeter in the pair's tail and two in the tank ports, measures the waveform with ``benches/post/osc.py``, and then runs an AC analysis of the chip with the tank nodes held at the oscillation's mean common mode. ``tests/test_vco_hand.py`` runs it in CI. The figures below are from ``make build/benches/osc.spice && python3 characterise/vco_hand.py``.

.. list-table::
   :header-rows: 1

   * - check
     - testbench
     - by hand
     - difference
   * - frequency at typical, 1 / (2 pi sqrt(L C)) with L of 179 nH and two 1 nH bond wires, C the chip's capacitance at the fundamental of the oscillation (576.2 fF) plus the pads' 125 fF and the winding's 61 fF
     - 426.4 MHz
     - 428.5 MHz
     - -0.5 %
   * - the same with the chip's small-signal capacitance from the AC run (426.4 fF)
     - 426.4 MHz
     - 478.0 MHz
     - -10.8 %, missed
   * - amplitude at slow, 4/pi times the tail current (86.4 uA) times the tank's parallel resistance (10.45 kohm from the inductor's series loss, the varactor and the bank, without the pair)
     - 0.877 V peak
     - 1.149 V
     - -23.7 %, missed
   * - the same against the fundamental of the waveform
     - 0.907 V
     - 1.149 V
     - -21.0 %, missed

The frequency check asked for was the one against the small-signal capacitance, within 3 %, and it misses by 11 %. Under a 1.1 V swing the pair and the varactors spend much of each cycle at higher capacitance than at the balanced bias, so the capacitance at the fundamental is 35 % above the small-signal one. The check against the capacitance measured at the fundamental catches a factor of 2 or a wrong edge in the frequency, and it agrees within 0.5 %. The capacitance budget above makes the same comparison part by part on the extracted block at every condition.

The amplitude check asked for is held at the slow corner, because at typical the swing is limited by the supply and not by the tail current (1.1 V against 2.5 V from the formula). At slow the waveform's peak is 24 % under the formula and its fundamental 21 % under it, because the pair does not steer the whole tail current at this swing. The first VCO's fundamental was 18 % under, within the 20 % asked. All three misses stay in ``tests/misses``.

Run time
--------

The extracted block has 361 MOS fingers and 189 rppd segments. The configuration sets ngspice's KLU solver, which factors this matrix about 60 times faster than the default one. ``python3 characterise/tuning_curves.py`` ran its 40 points a corner, eight at a time on the machine's eight cores, in 1,422 s, 1,444 s and 1,485 s of CPU at typical, slow and fast, about 36 s a point.

Until the benches were shortened, ``.ci/run`` on a clean clone of commit 5b5d7cb, pinned to two cores of another machine, spent 2,642 s on the VCO's specification runs, and on a clean clone of 463505d on this machine 2,033 s. The shorted-switch fault over the whole tuning grid at three corners would have added about 14 minutes. The time was found in the benches, with no corner, code, sample or tuning point dropped:

- ``osc`` runs 200 cycles instead of 440, which is allowed because ``settle_ns`` now reads 100,000 ns for a dead start or one that settles inside the last 100 cycles, however short the run (``tests/test_osc.py`` holds both on a run of the bench's own length). ``undersized_pair`` is caught at all three corners, where the 440-cycle run let it start at fast and 1.08 V in 406 ns.
- A tuning point runs 120 cycles instead of 160, the length of its measured settling. Over the five points at the three corners and the four crossings the latest point settles (its last 30 cycles agreeing with the 30 before, and every longer run agreeing too) after 118.0 cycles, at fast, code 0 and +0.3 V, and the ends of the range that sign-off runs settle within 107.4 cycles (``python3 characterise/crossings.py``, see Corners and crossings).
- The bank faults run at their one catching corner, through ``band_coverage_fast``, and the slice's short, which repeats the switch's, only with ``--release``.

``signoff run signoff/vco.toml`` on this revision's sources, with ``shorted_bank_slice`` still run in every sign-off, pinned to two cores with ``taskset -c 0,1`` while the crossings ran on other cores, passed in 1,803 s (30.1 minutes): 1,267 s of specification runs and 536 s of faults, the two bank faults sharing the two cores for 475 and 449 s. With ``shorted_bank_slice`` left to ``--release``, ``.ci/run`` on a clean clone of commit 601282f, pinned to two cores with an empty ``HOME``, spent 1,423 s on the VCO's specification runs and 340 s on its faults, 29.4 minutes against the budget of 30, with its DRC alongside, and passed in 34 min 7 s against 60. The two runs differ by 12 % in their specification time on the same machine, so the margin under 30 minutes is small. A tuning point took 29 to 33 s of CPU at 120 cycles in that run, and an ``osc`` run 31 s of ngspice's analysis time at 200 cycles (``python3 characterise/vco_rc.py``, capacitance only).

The tuning grid in sign-off has the ends of the tuning range only, 16 points a corner, and leaves out the points at -0.3, 0 and +0.3 V, which ``python3 characterise/tuning_curves.py`` and ``python3 characterise/crossings.py`` run. Note that ``tuning_sense`` in sign-off therefore only compares the two ends of each code, and the monotonic fall between them is shown by the five-point runs. The bench takes 30 points a cycle, which reads 0.106 % high (see Frequency accuracy).

Open items
----------

- The bench's frequency at 30 points a cycle reads 0.106 % above a run at 120 points (see Frequency accuracy), against the 0.05 % that the plan asks. That is 0.43 MHz, a tenth of the least coverage margin.
- The window over the seven conditions is not centred: it clears the band by 14.5 MHz at the top (fast) and by 1.6 MHz at the bottom (ss with bcs passives). The coverage margin is still at least 4.44 MHz at every condition.
- With wire resistance in the extraction every frequency rises by 5 to 35 MHz, band coverage is missed at passives against transistors and the shorted-switch fault is not caught at fast (see Wire resistance): ``vco-rc:spec:band_coverage`` and ``vco-rc:faults:shorted_bank_switch``.
- The bench cannot see a short in the ``b0`` or ``b1`` switch, nor one in ``b2`` at typical or slow (see Faults).
- The rail rows bound every terminal against the rails, but the voltage across a varactor's oxide is not printed. With ``tune_n`` at 0 V and an NMOS gate at 50/80 of 1.32 V plus its swing, up to about 1.4 V can fall across the NMOS varactor's oxide.
- The gate biases are fixed fractions of ``vdd`` from an undecoupled divider, so supply pushing and the ripple on the taps are not measured, and the divider draws 1.2 uA while ``en`` is low (Design review, case 35).
- The phase-noise testbench is not built, and the tuning gain at the lock point is not measured. Each has its row in ``signoff/pending``.
- The two hand checks above miss their tolerance, for the reasons given there.
