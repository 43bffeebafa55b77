Design review
=============

This table carries every finding of the design review of the release 1 plan, every case of the second review of the plan that held, and every case of the reviews of the first and the re-centred VCO into the project. For each it gives the failing case, its severity, the fix, and what covers it now. A finding on a part that is not built yet names the row of ``signoff/pending`` that keeps it open.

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
     - The row ``varactor_sense`` on ``varactor_vco``: at a 0.5 V peak drive the large-signal capacitance rises at every step from -0.6 to +0.6 V, by at least 0.9, 0.7 and 1.3 fF at typical, slow and fast (``signoff run signoff/primitives.toml``, Saket primitives, Varactor). The replica was dropped with the re-centring: the gates are biased from a divider on ``vdd`` at 42/80 and 50/80 of the supply, because the rails leave no room for a threshold offset (Saket VCO, Circuit). On the extracted VCO the row ``tuning_sense`` is met at the three corners (``signoff run signoff/vco.toml``), and the five-point run shows every code falling at each step (``python3 characterise/tuning_curves.py``, Saket VCO, Tuning).
   * - 2
     - A 12 MHz code span covers the band at wcs (9.4 MHz code step) only where the band happens to fall, so the three corners pass or fail by chance.
     - serious
     - Each code spans the largest step plus 5 MHz (about 15 MHz) at every corner and crossing, and the stretch row ``code_overlap`` reports the shared range.
     - On the extracted VCO the stretch row ``code_overlap`` is met: neighbouring codes share 14.0, 13.1 and 15.9 MHz at typical, slow and fast (``overlap_margin_mhz`` 11.02, 10.11 and 12.86 MHz, ``signoff run signoff/vco.toml``), and at least 10.3 MHz at every one of the seven conditions (``python3 characterise/vco_capacitance.py``, Saket VCO, The seven conditions).
   * - 3
     - Swing was budgeted at the band centre, but the lowest code at slow has a 6.2 kohm tank, where 70 uA gives 0.48 to 0.58 V against 0.6 V.
     - serious
     - Budget at the lowest code: tail 82 uA at slow and 110 uA at typical, 125 uA in all.
     - The rppd reference and tail mirror (``vco_bias``) are sized on the schematic with the pair at its DC point. With the re-centred VCO's 40/48 um pair they give 110.2 uA at typical and 81.1 uA at slow, 1.1 % under the 82 uA minimum, which ``tests/test_vco_bias.py`` holds and ``tests/misses`` lists (``make build/benches/vco_bias.spice && python3 characterise/vco_bias.py``, Saket primitives, VCO bias start). On the extracted VCO at code 4 the supply current is 123.0 uA at typical (row ``core_current``, met), and the least swing over every code and both ends of the tuning range is 0.832 V at slow (row ``swing``, met, ``signoff run signoff/vco.toml``, Saket VCO).
   * - 4
     - A dead code still rings at microvolt level on the start kick, and its zero crossings count toward coverage.
     - serious
     - A point oscillates only at 0.3 V or more with a settled envelope, a code with any dead point is left out, and -100 is printed when no code qualifies.
     - ``benches/post/tuning.py`` counts a point only when its last 30 cycles agree with the 30 before within 5 % in amplitude and 0.05 % in frequency and its amplitude is 0.3 V or more. ``tests/test_tuning_post.py`` holds a point ringing down from the kick, a flat dead point, an unsettled growing point, each limit just inside and just past, and a grid where no code qualifies, which prints -100.
   * - 5
     - A guard-ring check that finds no gates passes trivially, and an outer substrate ring hides a missing inner ring.
     - moderate
     - The check fails on no gates, a gate count that differs from the schematic, an ambiguous top cell and a floating ring, and the ring that owns a gate must hold gates of one type only.
     - ``saket/checks/guard.py`` with the cases of ``tests/test_guard.py``, among them an outer ring with the inner NMOS ring removed. On the VCO block the fault ``missing_guard_ring`` leaves out the ring around the NMOS half of the pair while the outer ring stays, and the check run on the block reports the outer ring's hole holding gates of both types (``signoff run signoff/vco.toml``, faults).
   * - 6
     - A plain 3 pF Miller capacitor puts a right-half-plane zero at 8 MHz (27 degrees left), and gm1 is 225 uS, not 100 uS, which takes the margin below zero.
     - serious
     - rppd nulling resistor of about 1/gm2 with each Miller capacitor, Cc about 6.5 pF from the measured gm1, second pole at 2.5 times the unity gain.
     - Each Miller capacitor is a 68 by 68 um cap_cmim (6.95 pF) in series with a 4.0 kohm rppd nulling resistor, about 1/gm2 at gm2 near 230 uS, and gm1 is 180 uS at 6.2 uA a side on the schematic at typical (``python3 characterise/ota_hand.py``, Saket OTA, Circuit). On the extracted OTA the row ``phase_margin`` is met at all three corners, 71.5, 68.6 and 76.2 degrees at typical, slow and fast (``signoff run signoff/ota.toml``, Saket OTA, Specification). The fault ``shorted_nulling_resistor`` shorts both resistors and fails ``phase_margin``: the sign-off's fault run reads 27.6, 35.2 and 16.9 degrees at typical, slow and fast. The margin by hand from the second pole and the nulled zero, 75.5 degrees against 73.7 simulated at typical, is a test (Saket OTA, Hand checks).
   * - 7
     - A trnoise kick forces a 10 ps step for the whole run, 60 s of CPU a tuning point.
     - serious
     - Pulse kick in the tuning and osc benches, trnoise only in the phase-noise bench, 30 cycles for the frequency, each bench timed at slow.
     - The ``osc`` bench starts from a 1 ns current pulse and takes 72 s of CPU at slow on the extracted block, and the whole ``signoff run signoff/vco.toml`` took 18 min 34 s on two cores (Saket VCO, Run time). The tuning bench starts each point with a 0.1 ns pulse and no trnoise source; one point at slow takes about 30 s of CPU (Saket VCO, Run time).
   * - 8
     - A pair sized for 0.76 V of headroom (160/480 um) adds 0.70 pF, more than the on-chip budget, and the largest pair that fits leaves the tail 0.13 V at ss -20 C.
     - moderate
     - Pair and routing capacitance counted first, pair near 40/120 um, tail mirror saturated at 0.1 V, tail voltage printed at the slow-and-cold crossing.
     - ``cross_pair_vco`` was drawn at 40/120 um and is now 40/48 um, because the pair's capacitance at the fundamental (124 to 312 fF over the seven conditions, ``python3 characterise/vco_capacitance.py``) was the largest lever for the band. The ``cross`` bench prints its tail voltage, 0.169 V at slow with an ideal sink (``signoff run signoff/primitives.toml``). The bias study (``make build/benches/vco_bias.spice && python3 characterise/vco_bias.py``) finds that at ss 1.08 V -20 C the pair leaves the tail node 0.070 V with 63.2 uA, and 81.1 uA at slow against the 82 uA minimum (listed in ``tests/misses``); the slow-and-cold crossing with the oscillator running: 0.281 V mean and 0.221 V least on the tail node (``python3 characterise/crossings.py``, Saket VCO, Corners and crossings).
   * - 9
     - With outn(t) = outp(t + T/2) the differential output has no even harmonics, so the second-harmonic row passes for any symmetric core.
     - moderate
     - The row stays as specified. Only extraction and mismatch give it weight, and ``h2_single_dbc`` is printed beside it.
     - The ``osc`` bench prints both. On the extracted block ``h2_dbc`` is -85.9 dBc at worst over the corners and -68.2 dBc at worst over 10 mismatch samples, while ``h2_single_dbc`` is about -20 dBc (``signoff run signoff/vco.toml``, Saket VCO).
   * - 10
     - The slow corner moves the frequency up (386, 408 and 422 MHz lowest frequency at typical, slow and ss with bcs on a stand-in), so a 375 MHz bottom misses 402 MHz at a crossing.
     - serious
     - Range centred from simulated shifts, bottom near 362 MHz at typical, ss with bcs run as a crossing, the corner that catches the shorted switch recorded with its fault.
     - The range is centred from the extracted block's tuning at the three corners and the four crossings, ss with bcs passives among them: ``coverage_margin_mhz`` is at least 4.44 MHz at every one of the seven conditions (``python3 characterise/vco_capacitance.py``, Saket VCO, The seven conditions). The fault ``shorted_bank_switch`` was run over the whole tuning bench at the three corners: only fast catches it, at -1.78 MHz, while typical and slow keep 6.40 and 8.07 MHz on codes with ``b2`` set. The sign-off runs it at fast through the own row ``band_coverage_fast`` and catches it at -1.769 MHz (``signoff run signoff/vco.toml``, Saket VCO, Faults).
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
     - The timed run showed that the grid does not fit: on the first VCO, after the kick the varactor gates and their replica took up to 142 cycles to settle at fast, so a point needs 160 cycles and about 30 s of CPU (about 36 s on the re-centred VCO, whose gate means still drift by 0.01 % over the last 20 cycles at fast). Sign-off runs the eight codes at -0.6 and +0.6 V only, and ``python3 characterise/tuning_curves.py`` and ``python3 characterise/crossings.py`` run the five points at the three corners and the four crossings. The points were shortened to 120 cycles once the crossings study had measured every point's settling (118.0 cycles at the latest on the five points, 107.4 on the ends of the range that sign-off runs), and the shorted-switch fault runs the whole grid at fast only, its one catching corner (Saket VCO, Faults and Run time).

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
     - The start-up path is drawn: ``MPW`` holds ``vst`` high until ``vsense`` turns ``MNZ`` on, and ``MNU`` and ``MNV`` pull the first-stage outputs down meanwhile. The ``power_up`` bench ramps ``vdd`` from 0 V in 100 ns with every node at 0 V and the outputs fed back through 20 kohm and 40 pF, and the rows ``power_up_cm``, ``power_up_vod`` and ``power_up_settle`` hold it at every corner (``signoff run signoff/ota.toml``) and crossing (``python3 characterise/ota_crossings.py``). Every ramp, dip and dropout of ``python3 characterise/ota_start_up.py`` comes up with or without the path; the two cases that hold the inputs near 0 V do not come up either way (cases 54 and 55 below, Saket OTA, Power-up).
   * - 2
     - The crossings run only the shortest bench, which for the VCO is ``osc`` with one code and no frequency. A core whose lowest frequency is 370 MHz at typical reaches only 404 MHz at ss with bcs, and the crossing still counts as closed. The OTA's shortest bench shows the same gap.
     - Every bench that feeds a binding row runs at each crossing, ``tuning`` over all codes included.
     - For the VCO, ``python3 characterise/crossings.py --cycles 160 --compare 120`` runs ``tuning`` over the eight codes at five points, ``osc`` at the condition's supply and at 1.08 V, and ``osc_tune0`` at the three corners and the four crossings, and judges the rows: every binding row is met at every condition, with coverage at least 4.44 MHz (slow and cold) and swing at least 0.832 V (Saket VCO, Corners and crossings). For the OTA, ``python3 characterise/ota_crossings.py`` runs ``ac``, ``noise``, ``dc``, ``cmfb`` and ``power_up`` at the same seven conditions and judges every row: all are met, the smallest margin 3.0 degrees of ``phase_margin`` at passives against transistors (Saket OTA, Corners and crossings).
   * - 3
     - An off bank switch with its drain and source biased to vdd sees the tank swing through the series capacitor, about 1.32 + 0.4 V on a 1.2 V device at the fast corner, and no row looks at device voltages.
     - Off switches are biased near mid-supply, and the peak terminal voltages of every transistor are checked at the fast corner.
     - Covered by the rows ``bank_rail_excess`` and ``bank_rail_excess_small``, at most 0.1 V at every corner: 0.0009 V at worst (``signoff run signoff/primitives.toml``). In the VCO the rows ``rail_excess`` (``osc``) and ``rail_excess_tuning`` (``tuning``) hold every transistor terminal, the varactor gates included, to 0.1 V. Both are missed because of the varactor gates (case B4 below), and the bank's switch nodes stay inside the rails. ``python3 characterise/bank_old_bias.py`` runs the old bias (off nodes to ``vdd``) beside the product's at the fast corner: +0.369 V, drains at about 1.69 V, against 0.000 V (Saket primitives, The old bias).
   * - 4
     - Tail and mirror noise is common mode at the balanced operating point, so ``.noise`` does not rank it, and flicker is left out. With about 0.8 MHz/uA of frequency sensitivity, the 14 pA/rtHz of a tail and its mirror can break the -93 dBc/Hz limit at 150 kHz by several dB.
     - Tail, reference and varactor-bias noise with flicker is always included, from the simulated frequency sensitivity times the ``.noise`` density.
     - ``unbuilt:bench:phase_noise``
   * - 5
     - Cutting the common-mode loop at the sense node removes the pole of the sense resistors and the amplifier's input. With 200 kohm resistors and 100 fF the pole is at 16 MHz, and the bench reads 50 degrees where the loop has about 33.
     - The loop stays closed with a Tian probe at the sense node, and a common-mode step confirms it.
     - The ``cmfb`` bench puts the probe between the sense resistors and every gate on ``vsense`` and steps ``vcm`` by 20 mV; the row ``cm_phase_margin`` and the own row ``cm_step_agreement`` are met at every corner (``signoff run signoff/ota.toml``) and crossing (``python3 characterise/ota_crossings.py``), the least margin 50.9 degrees at fast (Saket OTA, Common-mode loop).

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
     - The varactor and the bank draw their bias lines as segments of at most 25 um, so the extracted netlists see the lines as they are. The bank reaches a code-0 Q of 56.3 to 58.4 (row ``bank_q``) with a 79.5 um switch, whose node capacitance lifts the off units' Q, at the cost of 178 fF at code 0. The varactor's small-signal Q is 9.8 to 25.8 at typical over the tuning range, about 69 to 83 kohm of differential parallel loss (Saket primitives, Varactor).
     - The VCO carries both loads. On the extracted block the rows ``startup`` and ``swing`` are met, the least swing over every code and tuning point being 0.763 V at slow (``signoff run signoff/vco.toml``, Saket VCO).
   * - B2
     - The kit's PSP cards give an inversion capacitance of 0.67 (PMOS) to 0.83 (NMOS) times 3.9 e0 / TOXO at the varactor's biases, so a Cox times W times L estimate is 21 % above the simulated varactor.
     - The hand check stays in and fails, listed in ``tests/misses``.
     - Nothing in the design depends on it, because the varactor is sized from simulation.
   * - B3
     - The tank capacitance under the oscillation's own swing is far above the small-signal one. At typical, code 4 and zero tuning, the chip presents 766 fF at the fundamental of a 1.12 V differential swing, against 570 fF from an AC run at the same bias and common mode (``python3 characterise/vco_hand.py``, on the schematic). The plan's budget counts small-signal values, so the band sits lower than planned: the extracted block runs at 365.2 MHz at typical and 388.1 MHz at slow at code 4 (``signoff run signoff/vco.toml``).
     - ``characterise/vco_hand.py`` measures both capacitances, and the frequency from the one at the fundamental agrees with the bench within 0.3 %. The check against the small-signal one stays in and fails, listed in ``tests/misses``.
     - ``python3 characterise/vco_capacitance.py`` splits the capacitance at the fundamental into the pair, the varactor, the bank and the wiring on the oscillating extracted block at all seven conditions, and its parts predict each point's frequency within 0.21 % (Saket VCO, Capacitance budget and the seven conditions). The tank was re-centred from those figures, and ``band_coverage`` is met at the three corners with 7.34 to 8.80 MHz (``signoff run signoff/vco.toml``).
   * - B4
     - The varactor gates swing with the tank about their replica biases, near 0.1 V (PMOS) and 1.0 V (NMOS), because the coupling MIM is five times the varactor. They go 0.24 to 0.57 V beyond the rails on the extracted block (0.57 V at fast), although no junction sits on a gate. The oxide sees the gate against ``tune_p`` or ``tune_n``, so with ``tune_p`` at 0.9 V a PMOS gate at -0.57 V would stand 1.47 V from its channel, above the 1.32 V of the fast supply. That swing was measured at zero tuning only.
     - For a while the osc bench printed the gates apart as ``gate_excess_v`` under a stretch row, and ``rail_excess`` covered every other terminal. That narrowed the project's own row, and it is whole again: ``osc`` and ``tuning`` both print ``rail_excess_v`` over every net on a transistor terminal, the gates included, and a test holds the osc bench's list to the schematic's nets. The rows ``rail_excess`` and ``rail_excess_tuning`` are missed, at 0.571 V and 0.687 V at fast (``signoff run signoff/vco.toml``).
     - The gates are biased near mid-supply from a divider on ``vdd`` and coupled at 1.5 times their oxide, and ``rail_excess``, ``rail_excess_tuning`` and ``rail_excess_tune0`` are met with 0.076, 0.077 and 0.069 V at worst (``signoff run signoff/vco.toml``). The oxide voltage is not printed as a figure of its own (case 34).
   * - B5
     - Raising ``en`` with the supply up takes the bank's on-switch nodes over 0.1 V below ground at slow and cold, tuning inputs at 0 V (run not kept).
     - The datasheet names the rail figures' supply-ramp power-up.
     - No row covers it.

Review of the first VCO
-----------------------

The first VCO was measured on a clean clone: its decks were rerun on the extracted block at every corner and at the slow-and-cold crossing, and the guard-ring check was given a random draw of ring defects cut into the block. A fresh reading of the revised plan, the requirements and the first VCO's files added cases 23 to 27, and a rerun at 40 points a cycle case 28.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - failing case
     - fix
     - covered by, or pending row
   * - 19
     - ``rail_excess`` was split so that the varactor gates fell under a stretch row, and CI stayed green while the gates went 0.57 V beyond the rails at fast.
     - The row counts every transistor terminal again and stands in the pending list until the gates stay inside the rails.
     - ``osc`` and ``tuning`` print ``rail_excess_v`` over every net on a transistor terminal, the gates included. ``tests/test_osc.py`` holds the osc bench's list to the schematic's nets, and the tuning runner reads its list from the netlist that it simulates. With the gates biased near mid-supply from a divider on ``vdd`` and coupled at 1.5 times their oxide capacitance, the rows are met: 0.076 V (``osc``), 0.077 V (``tuning``) and 0.069 V (``osc_tune0``) at worst (``signoff run signoff/vco.toml``), and at most 0.077 V over the seven conditions (``python3 characterise/vco_capacitance.py``). The oxide voltage is not printed (case 34).
   * - 20
     - The extracted block spans about 343 to 400 MHz at typical and 340 to 388 MHz at fast, so no code reaches 405 MHz there.
     - The tank is re-centred from the large-signal capacitance of each part at each corner.
     - Re-centred in three recorded attempts (Saket VCO, Centring attempts). ``coverage_margin_mhz`` is 7.34, 7.98 and 8.80 MHz at typical, slow and fast (``signoff run signoff/vco.toml``) and at least 4.44 MHz at the seven conditions (``python3 characterise/vco_capacitance.py``).
   * - 21
     - At 20 points a cycle the bench reads about 0.4 % low, half the band.
     - The tuning bench's frequency is compared at one point with a run at four times the points a cycle, within 0.05 %.
     - The post script corrects each window for the trapezoidal rule's phase error, step by step. On the re-centred VCO, at typical, code 4 and zero tuning, the bench reads 406.119 MHz at 30 points a cycle against 405.689 MHz at 120, +0.106 %, which misses the 0.05 %; 40 points a cycle would read +0.050 % but take a third longer (``python3 characterise/tuning_accuracy.py``, Saket VCO, Frequency accuracy). The first VCO read +0.029 % at 30 points. Open, in the datasheet's open items.
   * - 22
     - The guard check passed 7 of 24 ring defects drawn on the block, all in rings that own no gate.
     - Every rppd body inside a closed, tied p ring, and the block's outermost ring closed, tied and around every device.
     - ``saket/checks/guard.py`` holds each rppd body to a p ring of its own, tied to a ground name with no gate in its hole, and with ``--block`` holds the outermost ring closed, tied, around every MOS gate, rppd body and MIM plate, and the innermost ring of none. ``tests/test_guard.py::test_vco_ring_defect_is_caught`` cuts the seven survivors into a copy of the built block, and the check reports each. The check as it stood at commit 197f082 passed all seven on the same copies. The VCO's fault ``missing_guard_ring`` and ``tests/test_vco_layout.py`` run the check on the block with ``--block``.
   * - 23
     - The replica senses the tuning common mode through 50 kohm across the OTA's outputs, and the VCO's biases follow the tuning inputs while the OTA starts from 0 V.
     - Every VCO bias comes from its own supply, the tuning inputs load the OTA with at least 1 Mohm, and ``osc`` runs once with the tuning inputs at 0 V.
     - The replica and its two 25 kohm sense lines are gone. The gate biases and ``vmid`` come from a divider on ``vdd``. ``python3 characterise/tuning_load.py`` gives at least 2,501 Mohm across the inputs at DC and bounds each input's capacitance at 1,653 fF (Saket VCO, Tuning-input load). The bench ``osc_tune0`` runs start-up with both inputs at 0 V under the own row ``rail_excess_tune0``: 0.069 V at worst (``signoff run signoff/vco.toml``). The OTA's ``ac`` and ``dc`` benches carry 2 pF on each output and 1 Mohm across the outputs, heavier than the VCO's inputs, and every row of ``signoff run signoff/ota.toml`` but ``cm_phase_margin`` is met with it: the outputs hold 0.6 V apart with ``swing_gain`` at least 48.7 dB and the common mode inside 0.601 to 0.608 V over the 30 mismatch samples (Saket OTA, Specification). The OTA's ``power_up`` bench prints when its outputs' common mode enters the window: 398 to 846 ns from the start of a 100 ns supply ramp at the seven conditions (``python3 characterise/ota_crossings.py``, Saket OTA, Power-up).
   * - 24
     - The least top and the greatest bottom can come from any of the seven conditions, not only from the fast corner.
     - The range is centred on the least top and the greatest bottom over the three corners and the four crossings.
     - ``python3 characterise/vco_capacitance.py`` runs the tuning grid's ends at all seven conditions. The least top is the fast corner's (422.5 MHz) and the greatest bottom that of ss with bcs passives (397.4 MHz), and each condition's coverage margin is at least 4.44 MHz (Saket VCO, The seven conditions). The five-point grid and ``osc`` at the crossings are run by ``python3 characterise/crossings.py``, and every binding row is met there (Saket VCO, Corners and crossings).
   * - 25
     - At slow the lowest codes carry only about 0.25 V of swing to a gate, so a mid-supply gate bias leaves the PMOS varactor hardly inverting in the lower half of the range.
     - Bias and coupling chosen from large-signal curves at both extremes of swing, and each code's span printed.
     - Taps and coupling were chosen from tuning grids at both extremes of swing (slow and cold, the least; fast, the greatest) on the schematic and then on the extracted block (Saket VCO, Centring attempts). The tuning bench prints each code's span; at slow and cold the least span is 15.8 MHz and neighbouring codes share at least 10.3 MHz. A threshold-tracking offset did not fit the rails, and the replica was dropped (Saket VCO, Circuit).
   * - 26
     - An ``.ic`` on the tank without ``uic`` drives the inductor's DC path with the held difference, and with ``uic`` every bias node starts at 0 V.
     - Each point starts from the solved operating point with a 0.1 ns pulse of about 0.4 pC, and counts as settled only when its last 30 cycles agree with the 30 before.
     - ``benches/tuning.py`` writes no ``.ic`` and no ``uic`` and kicks the tank with 4 mA for 0.1 ns (``tests/test_tuning_bench.py``); ``benches/post/tuning.py`` applies the settling test (``tests/test_tuning_post.py``). Every point of the five-point grid settles within 118.0 cycles at the three corners and the four crossings, the ends of the range within 107.4, and the bench runs 120 (``python3 characterise/crossings.py``, Saket VCO, Corners and crossings).
   * - 27
     - Once centred, a stuck b2 is caught at fast and typical, not at slow, and a short of one of b2's four slices may not be caught.
     - The patch shorts every slice, the whole tuning bench runs under it, and a single-slice short is a second case.
     - ``shorted_bank_switch`` run over the whole tuning bench at the three corners: caught at fast only (-1.78 MHz), not at typical (6.40 MHz) nor slow (8.07 MHz), because with ``b2`` held in typical and slow still cover the band on codes 4 to 7. The four slices share their switch nodes, so ``shorted_bank_slice`` joins the same nodes and is caught at fast too (-1.769 MHz); it runs with ``--release`` only. Both in ``signoff run signoff/vco.toml`` through ``band_coverage_fast`` (Saket VCO, Faults). Shorts of ``b0`` or ``b1`` are not seen at any corner, which the datasheet states.
   * - 28
     - Neighbouring codes share only 3.1 to 4.7 MHz at slow and cold and 3.5 to 4.0 MHz at fast.
     - Every neighbouring pair shares at least 5 MHz at every corner and crossing.
     - The stretch row ``code_overlap`` is met: 11.02, 10.11 and 12.86 MHz at typical, slow and fast (``signoff run signoff/vco.toml``), and ``overlap_margin_mhz`` is at least 7.29 MHz at the seven conditions (``python3 characterise/vco_capacitance.py``).

Review of the re-centring
-------------------------

Before the re-centred VCO was signed off, a fresh reading of the plan, the specification's limits and a one-page account of the change (coupling 1.5, gate taps on a divider, 50 kohm lines, the new sizes, the mirrored tank) gave cases 29 to 36. The account then quoted the tuning grid's ends at four of the seven conditions on a layout that was not final.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - failing case
     - fix
     - covered by, or pending row
   * - 29
     - Coverage was quoted at four conditions and at the tuning grid's ends only, so ``sense_ok`` and each code's true extremes were not shown, and a late wiring change could take a third of a 4.5 MHz margin.
     - Run the tuning grid on the final extracted block at every corner and crossing, and the five points at the corners.
     - ``python3 characterise/vco_capacitance.py`` ran the grid's ends at all seven conditions on the final block: coverage at least 4.44 MHz, shared range at least 10.3 MHz, sense kept (Saket VCO, The seven conditions). ``python3 characterise/tuning_curves.py`` ran the five points at the three corners (Saket VCO, Tuning). ``python3 characterise/crossings.py`` runs the five points at all seven conditions: coverage at least 4.44 MHz, shared range at least 7.24 MHz, sense kept at every step (Saket VCO, Corners and crossings).
   * - 30
     - ``osc`` was not run, and the divider's taps (about 240 kohm each) behind 1 pF gates settle in a time near the 1 us start-up limit.
     - Run ``osc`` at the corners and with the tuning inputs at 0 V.
     - Start-up is 77.5 to 96.4 ns at the corners and 96.3 to 98.7 ns over the ten mismatch samples, and 78.2 to 98.5 ns with the tuning inputs at 0 V (``signoff run signoff/vco.toml``). At the four crossings start-up at 1.08 V is 83.0 to 100.5 ns, and the rail excess with the tuning inputs at 0 V 31.6 to 66.2 mV (``python3 characterise/crossings.py``).
   * - 31
     - The PMOS of the pair shrank from 120 to 48 um, which lowers the tail's headroom and the start-up loop gain and can raise the second harmonic.
     - Print the tail voltage and the pair's conductance, and run start-up and the second harmonic with mismatch.
     - The pair bench gives 928 uS of negative conductance at slow, against the 300 uS that the row asks, with the tail at 0.169 V (0.21 V with the 120 um PMOS). The second harmonic is -68.4 dBc at worst over the mismatch samples (``signoff run signoff/primitives.toml``, ``signoff run signoff/vco.toml``). On the extracted VCO oscillating at slow and cold the tail node averages 0.281 V and falls to 0.221 V over a cycle; its lowest values over the seven conditions are 0.097 V at ss with bcs passives and 0.105 V at fast, at the trough of its ripple (``python3 characterise/crossings.py``, Saket VCO, Corners and crossings).
   * - 32
     - Threshold tracking is given up, so each C-V transition moves with the threshold over the corners, and a small drive may not reach it.
     - Show where the transitions fall at the corners, and compare with a tracked bias clipped to the rails.
     - At a 0.5 V peak drive the varactor cell rises by only 0.7 to 1.3 fF per step below 0 V and by up to 54 fF above it (Saket primitives, Varactor). The tuning curves fall at every step at every corner (Saket VCO, Tuning). A run at a smaller drive and a tracked bias clipped to the rails were not run.
   * - 33
     - The coupling of 1.5 and the 50 kohm lines depart from the plan's five times and high-value lines; the lines load the tank, and each tuning input carries larger varactors.
     - Measure the varactor's loss and each tuning input's capacitance, and time a tuning point.
     - The varactor's Q is 20 to 43 (65 to 79 kohm differential at typical, Saket primitives, Varactor), and each tuning input is bounded at 1,653 fF (Saket VCO, Tuning-input load). Every tuning point settles within the bench's 120 cycles at the seven conditions (``python3 characterise/crossings.py``).
   * - 34
     - Rail excess was quoted at the tuning ends only, and the row bounds terminals against the rails, not the gate-to-channel voltage of a varactor.
     - Print the rail excess at every tuning point, and the peak oxide voltage of every varactor and switch.
     - The five-point runs give a ``rail_excess_v`` of at most 0.077 V (Saket VCO, Tuning). The oxide voltage is not printed yet; with ``tune_n`` at 0 V and an NMOS gate at 50/80 of 1.32 V plus its swing, up to about 1.4 V may fall across the NMOS varactor's oxide. Open, in the datasheet's open items.
   * - 35
     - Every bias is a fixed fraction of ``vdd`` from one undecoupled divider, so supply pushing, the second-harmonic ripple on the taps and the taps' noise are unknown, and the divider is not gated by ``en``.
     - Measure pushing and tap ripple, and gate the divider or state the standby current.
     - Not measured. The divider draws 1.2 uA with ``en`` low, stated in the datasheet. The taps' noise enters the phase-noise bench: ``unbuilt:bench:phase_noise``.
   * - 36
     - The account did not say whether the whole bank was scaled, so the steps, the bank's Q and the shorted-switch fault were in doubt.
     - Run the bank's rows at the new size and the shorted-switch fault over the whole tuning bench.
     - All three MIMs scaled with ``lsb`` at 83.3 fF and the trims kept: steps within 1.0 % of their mean and a least Q of 66.6 (``signoff run signoff/primitives.toml``, Saket primitives, Capacitor bank). The fault runs over the whole tuning bench and is caught at fast (Saket VCO, Faults).

Review of the re-centred VCO
----------------------------

The re-centred VCO was signed off on a clean clone and its tuning curve read between the bench's points, which gave case 37. A fresh reading of the plan, the measured datasheet and the next three pieces of work gave cases 38 to 42.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - failing case
     - fix
     - covered by, or pending row
   * - 37
     - Code 7 at slow and cold moves by about 0.7 MHz/V below -0.15 V and 25 MHz/V above +0.15 V, so each code's span counts a third of the tuning voltage that barely moves it, and no row looks at the gain.
     - The tuning gain at the lock point is a datasheet figure at every condition, held within 3 to 1 over the band with the lock point inside plus and minus 0.3 V.
     - ``unbuilt:study:tuning_gain``
   * - 38
     - The VCO's sign-off took about 33 minutes on 2 cores; the shorted-switch fault over three corners, 40 points a cycle and phase noise together would need at least 65.
     - A timed phase-noise run before the bench joins; savings only from the faults' corners, the tuning points' measured settling, the trnoise step and parallel records.
     - The fault runs at its one catching corner, the tuning points are 120 cycles, the length of their measured settling, and ``osc`` is 200 cycles once case 39 was in place. ``signoff run signoff/vco.toml`` pinned to 2 cores passed in 1,803 s with both bank faults, and in ``.ci/run`` of commit 601282f, with the slice fault left to ``--release``, the VCO's specification runs and faults took 29.4 minutes (Saket VCO, Run time). The phase-noise run: ``unbuilt:bench:phase_noise``.
   * - 39
     - A dead oscillator printed the run's length as ``settle_ns``, which only the 440 cycles kept above 1000 ns, and a start-up inside the final window was judged against an average that held its own growth.
     - ``settle_ns`` is above the limit whatever the run's length when the final amplitude is under 0.3 V or the settling point falls inside the final window; only then may the run be shortened.
     - ``benches/post/osc.py`` prints 100,000 ns in both cases. ``tests/test_osc.py`` holds a dead run and a start-up 30 ns inside the final window on a run of the bench's own length, both read as 100,000 ns, beside one 30 ns before it, read as it is. With the run at 200 cycles ``undersized_pair`` fails ``startup`` at all three corners with 100,000 ns (``signoff run signoff/vco.toml``, Saket VCO, Start-up and waveform).
   * - 40
     - The phase-noise bench runs code 4 at zero tuning, which at slow misses the band, so the varactor-bias term is judged at the wrong gain.
     - Phase noise at each corner's band-select code and its 403.5 MHz tuning voltage.
     - ``unbuilt:bench:phase_noise``
   * - 41
     - Fed the bench's own excess noise factor, Leeson's formula returns the bench's figure, so a lost factor of 2 passes.
     - F from the ``.noise`` run, Leeson's formula with P from the fundamental over Rp against the trnoise transient alone, and each bias term by (K i_n)^2/(2 fm^2).
     - ``unbuilt:bench:phase_noise``
   * - 42
     - Loading ``cmfb`` with the VCO's inputs beside the 2 pF judges the loop at up to 3.65 pF, and gm over the output capacitance misreads its unity gain by 1.8 to 3.3 times.
     - ``cmfb`` loaded as ``ac``, and its unity gain checked against gm_cm/(2 pi Cc).
     - ``cmfb`` carries the ``ac`` bench's load and DC feedback. ``tests/test_ota_hand.py`` runs it on the schematic at typical: 1.324 MHz against 1.441 MHz by hand over Cc, and 4.94 MHz over the output's 2.03 pF, which is not judged (Saket OTA, Hand checks).

Review of the OTA core
----------------------

The first OTA layout (commit 4a74bbf) was read against its issue and simulated by injection, noise contributions and extracted coupling, which gave cases 43 to 48.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - failing case
     - fix
     - covered by, or pending row
   * - 43
     - The start-up sensor ``MNZ`` was an 8/4 um device in the bias row, with 32 um2 of gate and a full-length gate track on ``vsense`` behind 100 kohm. Voltage injection at the error amplifier's gates on the extracted block gave a common-mode margin of 42.7 degrees at typical and 32.3 at fast, against 45 (``python3 characterise/ota_cm_loop.py --netlist`` on that layout's extraction), while ``signoff/pending`` said only that the bench was missing.
     - ``MNZ`` drawn as a 1/1 um device in its own ring, and the measured margin written into the pending row and the datasheet until the ``cmfb`` bench exists.
     - Injection on the extracted block of commit 8b87dcb (``python3 characterise/ota_cm_loop.py``, a study since replaced by the ``cmfb`` bench): 52.7 degrees at fast, 58.8 at typical, 65.3 at slow, at least 60.4 at the four crossings. The row itself is met by the ``cmfb`` bench with its Tian probe: 50.9 degrees at fast, 57.5 at typical, 64.3 at slow (Saket OTA, Common-mode loop).
   * - 44
     - The hand check of the thermal noise at 10 MHz compared the whole input-referred noise, which above the unity gain is the second stage's, so it missed by 12.7 dB and was parked as a known miss.
     - The thermal part taken from ngspice's per-device channel noise of the pair and the loads, referred by the same run's gain.
     - ``tests/test_ota_hand.py``: 11.41 nV/rtHz simulated against 12.22 by hand at 10 MHz (Saket OTA, Hand checks).
   * - 45
     - The channel router skipped any Metal3 obstacle whose bounding box touched a strap, reserved 0.3 um where a via stack draws a 0.38 um pad, and never looked at Metal2 beside a stack.
     - Obstacles skipped only where their metal touches the pin, the stack's pad width reserved, and stacks kept clear of the cell's Metal2.
     - ``tests/test_channel.py``.
   * - 46
     - Cells were mirrored but tracks were not: the extraction of the first layout coupled ``d1p`` to ``outp`` by 34.2 fF and ``d1n`` to ``outn`` by 1.3 fF, and ``inp`` to ``outp`` by 8.45 fF against 0.38 fF (``python3 characterise/ota_coupling.py --netlist`` on that extraction).
     - Partner nets share one channel track, each row's tracks ordered so that the first-stage outputs have like neighbours, and the second-stage row's two tracks crossed at its middle.
     - ``python3 characterise/ota_coupling.py`` on the current layout: 31.5 and 31.6 fF, 8.2 and 8.3 fF (Saket OTA, Layout). ``outp`` still couples 28.1 fF to the error amplifier's tail and ``d1n`` 18.4 fF to ``vx``, each against 0.3 fF in the other half.
   * - 47
     - The fault patches applied only with fuzz, so the test that they apply could not see a hunk land in the wrong place; three were stale.
     - Patches refreshed and the test run with ``--fuzz=0``.
     - ``tests/test_faults.py``.
   * - 48
     - The test of the three ``mos`` steps compared ``mos`` with itself, since ``mos`` now runs the steps.
     - Digests of five rows drawn by ``mos`` before the split, written by ``tests/cases/mos_reference.py`` from commit bfbe238, against ``mos`` and the steps.
     - ``tests/test_mos_steps.py``.

Review of the start-up path
---------------------------

The ``power_up`` bench found that the OTA comes up without its start-up path at every corner and crossing, so the path's removal was proposed. Before any change a fresh reading of the plan, the specification's limits and a one-page account of the runs gave cases 54 to 61. The path stays, and the proposal was not carried out. The runs that answer the cases are from ``python3 characterise/ota_start_up.py``, which runs ten power-up cases at the three corners and the four crossings on the extracted block, once as drawn and once with the path's two pull-downs deleted from the netlist (Saket OTA, Power-up).

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - failing case
     - fix
     - covered by, or pending row
   * - 54
     - The account said that the loads turn off and the input pair's leakage then pulls the first-stage outputs down. Worked by hand, about 2 nA into 6.5 pF takes about 1.6 ms for 0.5 V, so something else brought the outputs up in under 1 us.
     - Trace the recovery and name what moves ``d1p`` and ``d1n``.
     - In the 1 ms ramp without the path the first-stage outputs stand at 0.013 to 0.039 V where the supply reaches 0.4 V over the seven conditions, and at 0.018 to 0.123 V in every ramp (the study prints it for each run). In a scratch run of that ramp at slow and cold, not kept, ``vcmfb`` followed ``vdd``: with ``vcm`` rising with the supply and the outputs low, the error amplifier's ``vsense`` half is off, ``MPD`` carries almost nothing, and the loads never pull the first stage up. The pair's leakage only has to hold a node that never rose, and the second stage turns on as soon as ``vdd`` passes its threshold. The ramp enters the window at 943 us, where ``vcm`` itself reaches it.
   * - 55
     - With ``uic`` every capacitor starts empty, so in a 100 ns ramp the Miller capacitors push the outputs up and the floating inputs follow them through the empty 40 pF; the bench may pass for that reason alone. A latch forced at the operating point and released was not run, nor the inputs held at 0 V by the charge pump.
     - Force the latch at the operating point and release it; hold the inputs at 0 V through the charge pump and release them.
     - The 1 ms and 10 us ramps come up without the path as the 100 ns ramp does. Two cases do not come up, with or without the path alike: the outputs forced low by 50 uA at the operating point with the inputs leaking to ground through 1 Gohm, released at 1 us, end at 0.41 to 0.53 V after 50 us; the inputs held at 0 V through 1 kohm for 100 us and released end at 0.36 to 0.47 V 10 us later. In both the inputs sit near 0 V, outside the input common mode of 0.6 V, the input pair is off, and the path's pull-downs change the end by at most 0.1 V, mostly by under 0.01 V. The PLL must keep the inputs' common mode near 0.6 V: no row covers it, and the datasheet names it (Saket OTA, Power-up).
   * - 56
     - Conditions left out: ramps up to 1 ms, plateaus of the supply at 0.6 and 0.8 V, dropouts of 10 us and 1 ms, ``vcm`` late by up to 1 ms, and the loop filter over its range.
     - Run them.
     - Run: ramps of 1 ns, 100 ns, 10 us and 1 ms; ``vcm`` before the supply and 2 us late; a dip to 0.4 V for 1 us; a dropout to 0 V for 200 ns. Not run: the plateaus, the longer dropouts, ``vcm`` later than 2 us, and other loop filter values.
   * - 57
     - The escape rests on off-currents, the models' least trusted part, and no mismatch sample was run; a latch with one output at each rail leaves the common mode in the window.
     - Mismatch samples of the power-up; the outputs' difference judged.
     - The ``power_up`` bench prints ``vod_v``, held within 0.1 V by the own row ``power_up_vod``. The power-up has not been run with mismatch samples.
   * - 58
     - With the missing path a miss, no planted fault fails ``power_up``.
     - A planted fault that must fail it.
     - ``swapped_error_inputs`` swaps the error amplifier's inputs in the schematic and the layout, so the common-mode loop's feedback is positive, and fails ``power_up_cm`` at every corner, at 1.07 to 1.32 V (``tests/test_ota_start_up.py`` on the schematic; the sign-off's fault run on the extracted block).
   * - 59
     - Settling timed from the start of the ramp cannot be met by a 10 us ramp and means nothing when ``vcm`` is late.
     - Time settling from the later of the supply and the reference reaching their levels.
     - Not done: ``cm_settle_ns`` stays timed from the start of the ramp, the definition that the row was written with. The 10 us ramp and the late ``vcm`` are study cases outside the rows; the datasheet's table gives their entry times from the start of the run, and the text beside it names when the supply or the reference arrives.
   * - 60
     - Removing ``MNZ`` moves the sense node's pole by about 10 %, so ``cmfb`` would need rerunning.
     - Rerun ``cmfb`` after any layout change.
     - Not needed: the path stays as drawn.
   * - 61
     - If loading ``vsense`` is the concern, the trigger could read ``vcmfb`` from a small replica of the loads.
     - Weigh it before a removal.
     - Not done, since the path stays.
