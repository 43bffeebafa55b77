Saket OTA
=========

The OTA is the fully differential amplifier of the transmitter's PLL loop filter. It is a two-stage Miller amplifier at 1.2 V: an NMOS cross-quad input pair with PMOS loads, PMOS common-source second stages with NMOS current sources, and a cap_cmim Miller capacitor with an rppd nulling resistor on each side. The output common mode is sensed by two rppd resistors and compared with ``vcm`` by a small error amplifier, which sets the gate of the first stage's loads. Every bias comes from one rppd resistor from ``vdd`` through a row of NMOS mirrors with dummies. Its outputs drive ``tune_p`` and ``tune_n`` of the VCO.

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
   * - ``inp``, ``inn``
     - input
     - differential input, common mode 0.6 V
   * - ``outp``, ``outn``
     - output
     - differential output, common mode held at ``vcm``, each 0.3 to 0.9 V; rated for 2 pF on each output and 1 Mohm across them, the load of the VCO's tuning inputs (at most 1.65 pF each and at least 2.5 Gohm across them, Saket VCO, Tuning-input load)
   * - ``vcm``
     - input
     - the 0.6 V common-mode reference, which you take from the chip's reference block; it drives one gate of the error amplifier and draws no DC current

Every port is labelled on Metal4 at the block's edge: ``inp``, ``outp``, ``vdd`` and ``vcm`` on the left, ``inn``, ``outn`` and ``vss`` on the right.

Circuit
-------

The schematic is ``xschem/ota.sch``, written by ``python3 xschem/ota_sch.py`` from the sizes in ``blocks/ota_sizes.py``, which the layout reads too. Currents are those of the ``ac`` bench's operating point at typical on the schematic (``python3 characterise/ota_hand.py``).

.. list-table::
   :header-rows: 1

   * - part
     - devices
     - size
     - current
   * - input pair
     - ``MIA`` (``inp``), ``MIB`` (``inn``), NMOS cross-quad in two rows
     - 160/2 um each, 16 fingers of 10 um
     - 6.20 uA each
   * - first-stage loads
     - ``MPP``, ``MPQ``, PMOS, gates on the error amplifier's output ``vcmfb``
     - 6/4 um
     - 6.20 uA each
   * - second stage
     - ``MPA`` (drives ``outp``), ``MPB`` (drives ``outn``), PMOS common source
     - 24/0.5 um, 8 fingers
     - 13.13 uA each
   * - second-stage current sources
     - ``MNL``, ``MNM``, NMOS
     - 24/4 um
     - 13.13 uA each
   * - compensation
     - cap_cmim, top plate on the nulling resistor, bottom plate on the output, in series with an rppd nulling resistor from the first-stage output
     - 68 by 68 um (6.95 pF at 37 C), two segments of 1 by 7.5 um (4.0 kohm, about 1/gm2 with gm2 near 230 uS)
     -
   * - common-mode sense
     - two rppd resistors from the outputs to ``vsense``
     - 200 kohm each, 20 segments of 0.5 by 19.385 um
     -
   * - error amplifier
     - ``MEA`` (``vsense``), ``MEB`` (``vcm``), NMOS cross-quad; diode loads ``MPD`` (``vcmfb``) and ``MPF``; tail ``MNE``
     - 8/1 um each; loads 2/4 um; tail 8/4 um
     - 2.08 and 1.90 uA; tail 3.99 uA
   * - bias
     - rppd reference from ``vdd`` into the diode ``MNR``, which mirrors into the input pair's tail ``MNT``, the error amplifier's tail ``MNE`` and the second-stage current sources
     - 230 kohm, 23 segments of 0.5 by 19.385 um; ``MNR`` 8/4 um, ``MNT`` 24/4 um
     - 3.94 uA; tail 12.40 uA
   * - start-up
     - ``MPW`` pulls ``vst`` up; ``MNZ``, gate on ``vsense``, pulls it down once the output common mode rises; ``MNU`` and ``MNV``, gates on ``vst``, pull the first-stage outputs down while it is high
     - ``MPW`` 0.5/30 um; ``MNZ`` 1/1 um; ``MNU``, ``MNV`` 8/4 um
     - 0.54 uA in ``MPW`` and ``MNZ``; ``MNU`` and ``MNV`` off

The loads mirror ``MPD`` at 3 to 1, so the common-mode loop holds the first stage at about 6 uA a side. When the outputs rise, ``vsense`` rises, ``MPD`` takes more current, ``vcmfb`` falls, the loads pass more current, the first-stage outputs rise and the second stage lowers the outputs. The start-up path was drawn for a supply ramp with every node at 0 V, where the input pair is off: while ``vsense`` is low, ``MPW`` holds ``vst`` high and ``MNU`` and ``MNV`` pull the first-stage outputs down, which turns the second stage on. At 0.6 V of output common mode ``vst`` sits at 4.4 mV. In every power-up run so far the OTA comes up as well without the path, and the path stays until the runs that the review asked for are made (see Power-up). ``MNZ`` is kept small because its gate loads ``vsense``, whose pole with the two 200 kohm sense resistors lies inside the common-mode loop. On the first layout (commit 4a74bbf), where it was an 8/4 um device in the bias row with a gate track the row's length, the loop's margin by injection read 42.7 degrees at typical and 32.3 at fast.

All MOS devices are sg13_lv_nmos and sg13_lv_pmos. Each row has one dummy finger at each end on the row's source net, and each pair has four dummy fingers on its tail.

Layout
------

.. image:: pictures/ota.png

You draw the block with ``python3 blocks/ota.py`` or ``make build/gds/ota.gds``. ``blocks/ota.py`` builds it from Saket's primitives. Cells are placed in tiers about a vertical axis with ``saket.place.Tier``, each pair of side cells the mirror image of the other, and joined through one horizontal channel of Metal4 tracks by Metal3 risers with ``saket.channel.Channel`` (Saket primitives, Placing and joining a block).

.. list-table::
   :header-rows: 1

   * - tier
     - cells, axis outwards
   * - above the channel, nearest
     - PMOS load row ``PQPDFQPQ`` (one letter a finger pair) between the start-up sensor ``MNZ`` on the left and the error amplifier's pair on the right
   * - above, second
     - second-stage row ``ABBABAAB``, whose two devices' tracks cross at its middle, the nulling resistors, then the reference resistor on the left and the start-up pull-up on the right
   * - above, third
     - the two Miller capacitors
   * - below the channel, nearest
     - input pair between the two sense resistors
   * - below, second
     - NMOS bias row ``ULMLTRTETMLMV``

Each MOS row, each pair and each resistor sits in its own guard ring, a p tap ring in the substrate for NMOS and rppd, an n tap ring in an NWell for PMOS, and the block is wrapped in an outer p ring tied to ``vss``. The differential devices of each row mirror about its middle with their partners. Each row's Metal2 tracks are ordered so that the first-stage outputs have like neighbours (``tracks`` of ``saket.devices.mos``), and each net of one half shares its channel track with its partner. ``python3 characterise/ota_coupling.py`` sets each coupling of one half in the extraction beside its mirror. The first-stage outputs couple to their own outputs by 31.5 and 31.6 fF and to ``vcmfb`` by 20.4 and 19.6 fF, and the inputs to the outputs by 8.2 and 8.3 fF. Three couplings stay uneven, each to a node that carries no differential signal: ``outp`` to the error amplifier's tail (28.1 against 0.3 fF), ``d1n`` to ``vx`` (18.4 against 0.3 fF) and ``outp`` to ``vdd`` (13.4 against 8.8 fF). ``tests/test_ota_layout.py`` runs the guard-ring check, and checks the labels and the placement of the side cells. The block measures 143.1 by 156.3 um.

Specification
-------------

The rows are judged on the netlist that Magic extracts from the layout with wiring capacitance, at the three corners of the specification, with 2 pF on each output and 1 Mohm across them. The figures are from ``signoff run signoff/ota.toml``, which you can rerun as it stands.

.. include:: ota_table.rst

The last four rows are the project's own, in ``signoff/ota.toml``: the common-mode step's agreement with the probe's margin, and the power-up's end and settling (see Common-mode loop and Power-up). ``output_cm`` and ``output_cm_mismatch`` judge each of the five output levels of the ``dc`` bench (-0.6, -0.3, 0, +0.3 and +0.6 V between the outputs), the latter over the 30 mismatch samples at typical, so the worst sample at each level is held to the window. ``swing_gain`` is the lesser of the gains at +0.6 and -0.6 V. ``supply_current`` is judged at typical only, as the specification states.

.. image:: pictures/ota_bode.png

The Bode plot is drawn from the same run's ``ac`` tables (``python3 characterise/ota_bode.py``).

Benches
-------

.. list-table::
   :header-rows: 1

   * - bench
     - what it does
     - figures
   * - ``ac``
     - one differential source split evenly about 0.6 V; each output holds the opposite input at DC through 1 GH, shorted to the common mode at AC through 1 F, so the loop is open above a few uHz; 1 Hz to 1 GHz at 50 points a decade
     - ``gain_db`` at 1 Hz, ``ugb_mhz`` where the gain falls through 0 dB, ``pm_deg`` there
   * - ``noise``
     - the ``ac`` bench's drive and load, ``.noise`` referred to the one differential source
     - ``vin_nv`` at 100 kHz
   * - ``dc``
     - a sweep of the input difference from -6 to +6 mV in 4 uV steps, with the 1 Mohm load
     - ``vocm_v`` at each of the five output levels, ``gain_at_swing_db`` from a line fitted over 20 mV of output either side of +0.6 and -0.6 V, ``supply_ua`` at zero output

   * - ``cmfb``
     - the ``ac`` bench's drive, load and DC feedback; a Tian probe between the sense resistors' node and every gate on ``vsense`` (a voltage source in series, a current source into the resistors' side), put into the extracted netlist by ``benches/cmfb.py``; one AC run driven by each source, 10 Hz to 1 GHz; then a transient in which ``vcm`` steps by 20 mV
     - ``pm_deg`` and ``ugf_mhz`` of the loop gain T = (Tv Ti - 1)/(Tv + Ti + 2), ``loop_gain_db`` at 10 Hz, ``inject_pm_deg`` and ``inject_ugf_mhz`` of the voltage ratio Tv alone for comparison, ``step_overshoot_pct``, ``step_pm_deg`` (the margin of a second-order loop with that overshoot) and ``step_error_deg``, its distance from ``pm_deg``
   * - ``power_up``
     - ``vdd`` and ``vcm`` ramp from 0 V in 100 ns, every node starting at 0 V (``uic``); each output feeds the opposite input through 20 kohm and 40 pF in series, as the loop filter's network, with no other path to the inputs; 2 pF on each output and 1 Mohm across; 3.1 us
     - ``vocm_v`` and ``vod_v`` at the end, ``cm_settle_ns`` from the start of the ramp to the last entry of the common mode into the ``output_cm`` window, or 100,000 when it ends outside or enters less than 1 us before the end

The post scripts (``benches/post/ac.py``, ``noise.py``, ``dc.py``, ``cmfb.py``, ``power_up.py``) refuse a table that is missing, garbled or short, a gain that never crosses 0 dB, a phase that does not start near 0 degrees (an inverted sense), a level that the output does not cross once, a negative slope or supply current, a reference step that is not 20 mV, an output that does not follow it or has not settled, a supply that does not start at 0 V and a common mode already in the window at the start. ``tests/test_ota_post.py``, ``tests/test_cmfb.py`` and ``tests/test_power_up.py`` run them on tables worked by hand, from ``tests/cases/ota_make_cases.py`` and ``tests/cases/ota_cm_make_cases.py``. ``tests/test_cmfb.py`` also runs the probe's two AC runs on a loop of ideal elements whose loop gain is known by hand, and the loop gain agrees within 1 % from 100 Hz to 100 MHz, while the voltage ratio alone reads 1.68 times the loop gain at DC.

Hand checks
-----------

``tests/test_ota_hand.py`` runs the ``ac``, ``noise`` and ``cmfb`` benches at typical on the schematic and compares them with the operating point (``python3 characterise/ota_hand.py``).

.. list-table::
   :header-rows: 1

   * - figure
     - by hand
     - simulated
     - bound
   * - DC gain
     - 54.76 dB, each stage's gm over the conductance at its output, with the sense resistor and half of the 1 Mohm load on each output
     - 54.76 dB
     - 3 dB
   * - unity gain
     - 4.131 MHz, gm1 / (2 pi Cc)
     - 3.725 MHz
     - 20 %
   * - phase margin
     - 75.5 deg, the second pole gm2 / (2 pi 2 pF) and the zero 1 / (2 pi Cc (1/gm2 - Rz)) at the simulated unity gain
     - 73.7 deg
     - 5 deg
   * - thermal input noise at 10 MHz
     - 12.22 nV/rtHz, 8kT gamma / gm1 with the loads' share, gamma half the pair's slope factor n = Id / (gm Ut)
     - 11.41 nV/rtHz
     - 2 dB
   * - thermal input noise at 1 MHz
     - 12.22 nV/rtHz
     - 11.43 nV/rtHz
     - 2 dB
   * - common-mode unity gain
     - 1.441 MHz, gm_cm / (2 pi Cc), with gm_cm = (gm of the error amplifier's ``vsense`` half / 2) / (gm + gds of ``MPD`` + gds of that half) x gm of a load, 62.9 uS (the gds terms lower it by 16 %)
     - 1.324 MHz
     - 30 %

The common-mode loop integrates on the Miller capacitors, so gm_cm over the output's 2.03 pF, which the script prints for the record, reads 4.94 MHz, 3.7 times the simulated figure (Design review, case 42).

The simulated thermal part is the channel noise of the pair and the first-stage loads, which ngspice reports apart from their flicker noise, referred to the input by the same run's gain. The whole input-referred noise is 14.63 nV/rtHz at 1 MHz and 53.00 nV/rtHz at 10 MHz. Above the unity gain the second-stage devices, the nulling resistors and the current sources dominate it, referred through a gain below one.

Common-mode loop
----------------

The common-mode loop runs from ``vsense`` through the error amplifier, the first-stage loads and both stages back to the outputs and the sense resistors. The ``cmfb`` bench keeps it closed and measures it with Tian's probe at ``vsense``: ``benches/cmfb.py`` moves every gate on ``vsense`` (the error amplifier's and the start-up sensor's, nine in the extraction) behind a voltage source in series, and puts a current source into the sense resistors' side, so the pole of the resistors and the gates stays in the loop. One AC run drives the voltage source and one the current source, and the post script combines the voltage ratio Tv and the current ratio Ti as T = (Tv Ti - 1)/(Tv + Ti + 2). A transient then steps ``vcm`` by 20 mV, which commands a 20 mV step of the common mode of both outputs. The reference is stepped rather than the outputs themselves because that needs no source inside the block, and it gives the same closed loop apart from the sense node's pole, which then lies in the feedback path. The overshoot of the outputs' common mode is read as the damping of a second-order loop, whose phase margin must lie within 10 degrees of the probe's (own row ``cm_step_agreement``).

.. image:: pictures/ota_cm_loop.png

.. image:: pictures/ota_cm_step.png

The pictures are drawn from the sign-off run's ``cmfb`` tables (``python3 characterise/ota_pictures.py``). In that run the loop's margin is 57.5 degrees at typical, 64.3 at slow and 50.9 at fast, at 1.290, 0.792 and 2.052 MHz, against the limit of 45 degrees, and the step's overshoot of 10.3, 2.1 and 17.9 % reads as 58.3, 68.9 and 50.2 degrees. The four crossings are in Corners and crossings below. The voltage ratio alone (``inject_pm_deg``), which the earlier study by injection used, reads 1.3 to 2.5 degrees more than the loop gain at the seven conditions, within the few degrees that its estimate gave.

Power-up
--------

The ``power_up`` bench starts with every node at 0 V and ramps ``vdd`` and ``vcm`` together in 100 ns. Each output feeds the opposite input through 20 kohm and 40 pF in series, the network of an active PI loop filter with its zero at 199 kHz. These values are taken here, since the PLL's filter is not designed yet. The charge pump is left off, so the inputs follow the outputs through the empty capacitors. The own rows hold the outputs' common mode at the end inside the ``output_cm`` window (``power_up_cm``), their difference within 0.1 V (``power_up_vod``, which a latch with one output at each rail would fail), and the common mode's last entry into the window within 1 us of the start of the ramp (``power_up_settle``, the VCO's start-up time).

.. image:: pictures/ota_power_up.png

The picture is the slowest of the sign-off run's three corners, slow, inside the window from 663 ns; of the seven conditions fast and hot at low supply is the slowest, at 846 ns (see Corners and crossings) (``python3 characterise/ota_pictures.py``). At the three corners the common mode enters the window for good 552, 663 and 516 ns after the start of the ramp.

``python3 characterise/ota_start_up.py`` runs the bench's deck with ten supply and reference cases at the three corners and the four crossings, on the extracted block as drawn and again with ``MNU`` and ``MNV`` deleted from the netlist. Each cell gives the time in ns from the start of the run at which the common mode enters the window for good, as drawn and then without the path, or the value at which it ends outside the window.

.. include:: ota_start_up_table.rst

- The ramp 100 times slower than the bench's (10 us) comes up at every condition, inside the window 9.1 to 10.2 us after the start; ``vcm`` reaches 0.57 V at 9.5 us.
- Without the path the OTA comes up in every case that comes up with it: at most 47 ns later than with it where the supply's and reference's edges last 100 ns or less (the reference held at 0 V for 2 us), at most 2 ns later in the 10 us ramp and 2.1 us later in the 1 ms ramp (fast and hot at low supply); in most cases at the same time or earlier, by up to 102 ns. In a ramp the error amplifier's ``vsense`` half stays off while the outputs are low, so ``MPD`` carries almost nothing, the loads stay off and the first-stage outputs never rise; the second stage turns on as soon as the supply passes its threshold. Where the supply first reaches 0.4 V the first-stage outputs stand at 0.010 to 0.123 V in every ramp, with or without the path. With the path ``vst`` stays under 0.1 V in the ramps of 100 ns or less, the dip and the dropout, and reaches 0.25 V in the 10 us ramp, 0.27 V in the 1 ms ramp and 0.29 V with ``vcm`` held at 0 V, so the path hardly acts (the study prints both figures for each run).
- Two cases do not come up, with or without the path alike: the inputs held at 0 V by the charge pump through 1 kohm for 100 us, and the outputs forced low at the operating point with the inputs leaking to ground. In both the inputs stay near 0 V, below the input pair's threshold and far from the input common mode of 0.6 V. The first stage then has no current to pull its outputs down, and the outputs' common mode stays at 0.36 to 0.53 V, mostly above the sensor's threshold, so the start-up path does not act either. The PLL's charge pump must keep the inputs' common mode near 0.6 V; no row covers this.
- No run shows a case that needs the path, so the planted fault ``missing_start_up_path`` is not caught (see Faults). The review of the proposal to remove the path (Design review, cases 54 to 61) found that the runs do not cover mismatch, plateaus of the supply, longer dropouts or other loop filters, so the path stays as drawn until those runs are made.

Corners and crossings
---------------------

``python3 characterise/ota_crossings.py`` runs every bench that feeds a row (``ac``, ``noise``, ``dc``, ``cmfb`` and ``power_up``) on the extracted block at the three corners and the four crossings, and judges every row. The mismatch row and ``area`` are left out, and ``supply_current`` is judged at typical only.

.. include:: ota_crossings_table.rst

Every row is met at every condition. The smallest margins are 3.0 degrees of ``phase_margin`` at passives against transistors (63.0 against 60), 3.9 degrees of ``cm_step_agreement`` there (6.1 against 10), 5.9 degrees of ``cm_phase_margin`` at fast (50.9 against 45) and 154 ns of ``power_up_settle`` at fast and hot at low supply (846 against 1000 ns). The run on the extraction of this layout took 67 s on four cores.

Faults
------

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - caught by
   * - ``missing_guard_ring``
     - the guard ring around the NMOS bias row left out, the outer ring kept
     - the guard-ring check reports NMOS and PMOS gates in the outer ring's hole
   * - ``shorted_nulling_resistor``
     - both nulling resistors shorted by a Metal1 bar, the Miller capacitors' top plates on the first-stage outputs in the schematic
     - ``phase_margin`` fails at every corner; the sign-off's fault run reads 27.6, 35.2 and 16.9 degrees at typical, slow and fast on the extracted block
   * - ``swapped_error_inputs``
     - the error amplifier's two inputs swapped in the schematic and the layout, so that the common-mode loop's feedback is positive
     - ``power_up_cm`` fails at every corner; on the schematic the outputs' common mode ends at 1.195, 1.073 and 1.315 V at typical, slow and fast (``tests/test_ota_start_up.py``)
   * - ``missing_start_up_path``
     - ``MPW``, ``MNZ``, ``MNU`` and ``MNV`` removed from the schematic and the layout
     - not caught: ``power_up`` is met without the path at every corner, on the schematic (``tests/test_ota_start_up.py``, a listed miss) and on the layout drawn without it (``signoff sim signoff/ota.toml power_up`` at each corner on a copy with the patch applied, 541, 647 and 506 ns, after ``signoff run signoff/ota.toml --only drc,lvs`` passed on that copy); the entry runs only with ``--release``

Not met yet
-----------

- The stretch row ``area`` is missed: 22,365 um2 against 20,000. The two Miller capacitors take 9,600 um2 with their plates and set the block's width of 143 um, and with their pins they stand 77 um tall. The rest would have to fit in 63 um of height, where the tiers below the capacitors take 80 um.
- The planted fault ``missing_start_up_path`` is not caught, and ``tests/misses`` lists it (see Power-up).
- The power-up has not been run with mismatch samples, with plateaus of the supply, with dropouts longer than 200 ns, with ``vcm`` later than 2 us or with other loop filter values (Design review, cases 56 and 57).
- With its inputs held near 0 V the OTA does not bring its outputs' common mode into the window, with or without the start-up path; the charge pump of the next release must hold the inputs' common mode (see Power-up).

Run time
--------

``signoff run signoff/ota.toml`` pinned to two cores (``taskset -c 2,3``) took 163 s and ended in SIGNOFF PASS, against a budget of 10 minutes: 141 s of specification runs and 21 s for the three faults that run in CI (the run of the layout described here, whose figures fill the tables above). The ``cmfb`` bench's two AC runs and transient take about 15 s a corner, ``power_up`` a few seconds, and the 33 runs of the ``dc`` bench, three corners and 30 mismatch samples, most of the rest. ``missing_start_up_path`` runs only with ``--release``.
