Design review
=============

This table carries every finding of the design review of the release 1 plan, and every case of the second review of the plan that held, into the project. For each it gives the failing case, its severity, the fix, and what covers it now. A finding on a part that is not built yet names the row of ``signoff/pending`` that keeps it open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - With the varactor gates on the tank, whose common mode runs from 0.61 V (ss, -20 C) to 0.95 V (ff, 1.32 V), the PMOS varactor never inverts over the 0.3 to 0.9 V tuning range and the sense reverses at ss.
     - serious
     - Gates coupled through cap_cmim and biased from a replica that tracks the tuning common mode and the threshold voltage.
     - The row ``varactor_sense`` on ``varactor_vco``, whose gates are coupled through cap_cmim and biased from the replica: the large-signal capacitance rises at every step from -0.6 to +0.6 V, by at least 7.4, 9.1 and 5.6 fF at typical, slow and fast (``signoff run signoff/primitives.toml``, doc/primitives.rst, Varactor). The VCO's own sense row needs the VCO: ``vco:spec:tuning_sense``.
   * - 2
     - A 12 MHz code span covers the band at wcs (9.4 MHz code step) only where the band happens to fall, so the three corners pass or fail by chance.
     - serious
     - Each code spans the largest step plus 5 MHz (about 15 MHz) at every corner and crossing, and the stretch row ``code_overlap`` reports the shared range.
     - The bank and the varactor are drawn at the budget's sizes. On the extracted cells the code step is 36.0, 40.9 and 31.2 fF at typical, slow and fast, and the varactor's span 66.4, 63.3 and 68.9 fF, so the span is at least 1.5 code steps at each corner (``signoff run signoff/primitives.toml``). The frequency margins need the VCO and the tuning bench, and the span at ss -20 C, where it is smallest, needs the crossing: ``vco:spec:band_coverage``, ``unbuilt:study:crossings``.
   * - 3
     - Swing was budgeted at the band centre, but the lowest code at slow has a 6.2 kohm tank, where 70 uA gives 0.48 to 0.58 V against 0.6 V.
     - serious
     - Budget at the lowest code: tail 82 uA at slow and 110 uA at typical, 125 uA in all.
     - The rppd reference and tail mirror (``vco_bias``) are sized on the schematic with the pair at its DC point: 112.1 uA at typical and 82.8 uA at slow (``python3 characterise/vco_bias.py``, doc/primitives.rst, VCO bias start), and ``tests/test_vco_bias.py`` holds the slow minimum. On the extracted VCO at code 4 the supply current is 123.5 uA at typical (row ``core_current``, met) and the swing 0.777 V at slow (``signoff run signoff/vco.toml``, doc/vco.rst). The swing over every code needs the tuning bench: ``vco:spec:swing``.
   * - 4
     - A dead code still rings at microvolt level on the start kick, and its zero crossings count toward coverage.
     - serious
     - A point oscillates only at 0.3 V or more with a settled envelope, a code with any dead point is left out, and -100 is printed when no code qualifies.
     - Not built yet: the tuning bench, ``vco:spec:band_coverage``.
   * - 5
     - A guard-ring check that finds no gates passes trivially, and an outer substrate ring hides a missing inner ring.
     - moderate
     - The check fails on no gates, a gate count that differs from the schematic, an ambiguous top cell and a floating ring, and the ring that owns a gate must hold gates of one type only.
     - ``saket/checks/guard.py`` with the cases of ``tests/test_guard.py``, among them an outer ring with the inner NMOS ring removed. On the VCO block the fault ``missing_guard_ring`` leaves out the ring around the NMOS half of the pair while the outer ring stays, and the check run on the block reports the outer ring's hole holding gates of both types (``signoff run signoff/vco.toml``, faults).
   * - 6
     - A plain 3 pF Miller capacitor puts a right-half-plane zero at 8 MHz (27 degrees left), and gm1 is 225 uS, not 100 uS, which takes the margin below zero.
     - serious
     - rppd nulling resistor of about 1/gm2 with each Miller capacitor, Cc about 6.5 pF from the measured gm1, second pole at 2.5 times the unity gain.
     - Not built yet: ``ota:spec:phase_margin``, ``unbuilt:block:ota``.
   * - 7
     - A trnoise kick forces a 10 ps step for the whole run, 60 s of CPU a tuning point.
     - serious
     - Pulse kick in the tuning and osc benches, trnoise only in the phase-noise bench, 30 cycles for the frequency, each bench timed at slow.
     - The ``osc`` bench starts from a 1 ns current pulse and takes 72 s of CPU at slow on the extracted block, and the whole ``signoff run signoff/vco.toml`` took 18 min 34 s on two cores (doc/vco.rst, Run time). The tuning bench is not built: ``vco:spec:band_coverage``.
   * - 8
     - A pair sized for 0.76 V of headroom (160/480 um) adds 0.70 pF, more than the on-chip budget, and the largest pair that fits leaves the tail 0.13 V at ss -20 C.
     - moderate
     - Pair and routing capacitance counted first, pair near 40/120 um, tail mirror saturated at 0.1 V, tail voltage printed at the slow-and-cold crossing.
     - ``cross_pair_vco`` is drawn at 40/120 um and the ``cross`` bench prints its tail voltage (0.21 V at slow with an ideal sink, ``signoff run signoff/primitives.toml``). The bias study (``python3 characterise/vco_bias.py``) finds that the tail keeps 83 % of its current at 0.1 V at typical, and that at ss 1.08 V -20 C the pair leaves the tail node 0.095 V with 67.8 uA, so the slow-and-cold case is still open: ``unbuilt:study:crossings``.
   * - 9
     - With outn(t) = outp(t + T/2) the differential output has no even harmonics, so the second-harmonic row passes for any symmetric core.
     - moderate
     - The row stays as specified. Only extraction and mismatch give it weight, and ``h2_single_dbc`` is printed beside it.
     - The ``osc`` bench prints both. On the extracted block ``h2_dbc`` is -85.9 dBc at worst over the corners and -68.2 dBc at worst over 10 mismatch samples, while ``h2_single_dbc`` is about -20 dBc (``signoff run signoff/vco.toml``, doc/vco.rst).
   * - 10
     - The slow corner moves the frequency up (386, 408 and 422 MHz lowest frequency at typical, slow and ss with bcs on a stand-in), so a 375 MHz bottom misses 402 MHz at a crossing.
     - serious
     - Range centred from simulated shifts, bottom near 362 MHz at typical, ss with bcs run as a crossing, the corner that catches the shorted switch recorded with its fault.
     - The extracted VCO shows the same shift at code 4: 365.2 MHz at typical and 388.1 MHz at slow (``signoff run signoff/vco.toml``). The range is not centred yet: ``vco:spec:band_coverage``, ``unbuilt:fault:shorted_bank_switch``, ``unbuilt:study:crossings``, and case B3 below.
   * - 11
     - A 5 us trnoise transient took 150 to 615 s of CPU, past the 2-minute limit of one run.
     - serious
     - The phase-noise bench's time is measured and set in its configuration, and the CI total is timed on 2 cores.
     - Not built yet: ``unbuilt:bench:phase_noise``.
   * - 12
     - 2,000 cycles resolve no offset below about 200 kHz and miss flicker upconversion, so a spectrum cannot give the 150 kHz figure.
     - serious
     - ``pn_150k_dbc`` from the growth of period jitter in the 1/f^2 region, tested on a synthetic waveform, compared with Leeson's formula at 1 MHz.
     - Not built yet: ``unbuilt:bench:phase_noise``.
   * - 13
     - The tuning grid (8 codes, 5 points, 3 corners) is about 80 CPU-minutes before extraction, and the shorted-switch fault repeats it.
     - serious
     - Tuning runs start near the final amplitude, the fault runs only the codes it touches, and the full grid moves to ``characterise/`` if the timed run shows it does not fit.
     - Not built yet: ``vco:spec:band_coverage``, ``unbuilt:fault:shorted_bank_switch``.

Second review
-------------

The second review read the plan and the specification without simulating. Each case below held for the plan as written. Where the part is not built yet, the case's rule stands in the reason of the named row of ``signoff/pending``, where the part's issue will find it. Where it is built, the last column names what covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - failing case
     - rule for the part
     - pending row or cover
   * - 1
     - In a loop filter that feeds the outputs back to the inputs, a supply ramp with every node at 0 V leaves the NMOS input pair off, the first-stage outputs at vdd and the second stage off. The common-mode loop can only turn the loads off, so the outputs can stay at 0 V, while every bench starts from a solved operating point and passes.
     - A start-up path pulls the first-stage outputs down while the output common mode is low, and a supply-ramp bench from 0 V with output-to-input feedback runs at every corner and crossing.
     - ``unbuilt:block:ota``
   * - 2
     - The crossings run only the shortest bench, which for the VCO is ``osc`` with one code and no frequency. A core whose lowest frequency is 370 MHz at typical reaches only 404 MHz at ss with bcs, and the crossing still counts as closed. The OTA's shortest bench shows the same gap.
     - Every bench that feeds a binding row runs at each crossing, ``tuning`` over all codes included.
     - ``unbuilt:study:crossings``
   * - 3
     - An off bank switch with its drain and source biased to vdd sees the tank swing through the series capacitor, about 1.32 + 0.4 V on a 1.2 V device at the fast corner, and no row looks at device voltages.
     - Off switches are biased near mid-supply, and the peak terminal voltages of every transistor are checked at the fast corner.
     - Covered by the rows ``bank_rail_excess`` and ``bank_rail_excess_small``, at most 0.1 V at every corner: 0.0009 V at worst (``signoff run signoff/primitives.toml``). In the VCO the row ``rail_excess`` holds every transistor terminal other than the varactor gates to 0.1 V: 0.078 V at worst, at fast (``signoff run signoff/vco.toml``). The varactor gates are case B4 below. ``python3 characterise/bank_old_bias.py`` runs the old bias (off nodes to ``vdd``) beside the product's at the fast corner: +0.369 V, drains at about 1.69 V, against 0.000 V (doc/primitives.rst, The old bias).
   * - 4
     - Tail and mirror noise is common mode at the balanced operating point, so ``.noise`` does not rank it, and flicker is left out. With about 0.8 MHz/uA of frequency sensitivity, the 14 pA/rtHz of a tail and its mirror can break the -93 dBc/Hz limit at 150 kHz by several dB.
     - Tail, reference and varactor-bias noise with flicker is always included, from the simulated frequency sensitivity times the ``.noise`` density.
     - ``unbuilt:bench:phase_noise``
   * - 5
     - Cutting the common-mode loop at the sense node removes the pole of the sense resistors and the amplifier's input. With 200 kohm resistors and 100 fF the pole is at 16 MHz, and the bench reads 50 degrees where the loop has about 33.
     - The loop stays closed with a Tian probe at the sense node, and a common-mode step confirms it.
     - ``ota:spec:cm_phase_margin``

Found while building
--------------------

These cases were found while the parts were built and measured. Each one is carried to the part that must answer it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - case
     - what was done
     - what stays open
   * - B1
     - An rppd line 0.5 um wide has about 508 ohm/um and 95 aF/um, a characteristic impedance near 46 kohm at 403.5 MHz. A bias line of many short segments therefore looks from its node like about 65 kohm in parallel with its own capacitance, whatever its DC value. The kit's model lumps each segment's capacitance at its two ends, so one long straight segment would hide this.
     - The varactor and the bank draw their bias lines as segments of at most 25 um, so the extracted netlists see the lines as they are. The bank reaches a code-0 Q of 56.3 to 58.4 (row ``bank_q``) with a 79.5 um switch, whose node capacitance lifts the off units' Q, at the cost of 178 fF at code 0. The varactor's small-signal Q is 9.8 to 25.8 at typical over the tuning range, about 69 to 83 kohm of differential parallel loss (doc/primitives.rst, Varactor).
     - The VCO's tank budget must carry both loads: the reasons of ``vco:spec:startup`` and ``vco:spec:swing`` name them.
   * - B2
     - The kit's PSP cards give an inversion capacitance of 0.67 (PMOS) to 0.83 (NMOS) times 3.9 e0 / TOXO at the varactor's biases, so a Cox times W times L estimate is 21 % above the simulated varactor.
     - The hand check stays in and fails, listed in ``tests/misses``.
     - Nothing in the design depends on it, because the varactor is sized from simulation.
   * - B3
     - The tank capacitance under the oscillation's own swing is far above the small-signal one. At typical, code 4 and zero tuning, the chip presents 766 fF at the fundamental of a 1.12 V differential swing, against 570 fF from an AC run at the same bias and common mode (``python3 characterise/vco_hand.py``, on the schematic). The plan's budget counts small-signal values, so the band sits lower than planned: the extracted block runs at 365.2 MHz at typical and 388.1 MHz at slow at code 4 (``signoff run signoff/vco.toml``).
     - ``characterise/vco_hand.py`` measures both capacitances, and the frequency from the one at the fundamental agrees with the bench within 0.3 %. The check against the small-signal one stays in and fails, listed in ``tests/misses``.
     - The bank and varactor must be re-centred from large-signal figures in the tuning issue: ``vco:spec:band_coverage`` names it.
   * - B4
     - The varactor gates swing with the tank about their replica biases, near 0.1 V (PMOS) and 1.0 V (NMOS), because the coupling MIM is five times the varactor. They go 0.24 to 0.57 V beyond the rails on the extracted block (0.57 V at fast), although no junction sits on a gate. The oxide sees the gate against ``tune_p`` or ``tune_n``, so with ``tune_p`` at 0.9 V a PMOS gate at -0.57 V would stand 1.47 V from its channel, above the 1.32 V of the fast supply. That swing was measured at zero tuning only.
     - The osc bench prints the gates apart as ``gate_excess_v``, under a stretch row at 0.1 V, and ``rail_excess_v`` covers every other transistor terminal under a binding row at 0.1 V (0.078 V at worst, at fast).
     - The oxide voltage over the tuning range is not measured yet. It belongs to the tuning bench, and a smaller coupling ratio or a gate bias nearer mid-supply would trade tuning span for it.
