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

The loads mirror ``MPD`` at 3 to 1, so the common-mode loop holds the first stage at about 6 uA a side. When the outputs rise, ``vsense`` rises, ``MPD`` takes more current, ``vcmfb`` falls, the loads pass more current, the first-stage outputs rise and the second stage lowers the outputs. With every node at 0 V the input pair is off and the loads cannot start the first stage, so ``vst`` stays high and ``MNU`` and ``MNV`` pull the first-stage outputs down, which turns the second stage on. At 0.6 V of output common mode ``vst`` sits at 4.4 mV. ``MNZ`` is kept small because its gate loads ``vsense``, whose pole with the two 200 kohm sense resistors lies inside the common-mode loop. On the first layout (commit 4a74bbf), where it was an 8/4 um device in the bias row with a gate track the row's length, the loop's margin read 42.7 degrees at typical and 32.3 at fast (``python3 characterise/ota_cm_loop.py --netlist`` on that layout's extraction), against 58.8 and 52.7 now. The supply-ramp bench that shows the start-up at every corner is not built yet (see Not met yet).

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

``output_cm`` and ``output_cm_mismatch`` judge each of the five output levels of the ``dc`` bench (-0.6, -0.3, 0, +0.3 and +0.6 V between the outputs), the latter over the 30 mismatch samples at typical. ``swing_gain`` is the lesser of the gains at +0.6 and -0.6 V. ``supply_current`` is judged at typical only, as the specification states.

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

The post scripts (``benches/post/ac.py``, ``noise.py``, ``dc.py``) refuse a table that is missing, garbled or short, a gain that never crosses 0 dB, a phase that does not start near 0 degrees (an inverted sense), a level that the output does not cross once, and a negative slope or supply current. ``tests/test_ota_post.py`` runs them on tables worked by hand, from ``tests/cases/ota_make_cases.py``.

Hand checks
-----------

``tests/test_ota_hand.py`` runs the ``ac`` and ``noise`` benches at typical on the schematic and compares them with the operating point (``python3 characterise/ota_hand.py``).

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

The simulated thermal part is the channel noise of the pair and the first-stage loads, which ngspice reports apart from their flicker noise, referred to the input by the same run's gain. The whole input-referred noise is 14.63 nV/rtHz at 1 MHz and 53.00 nV/rtHz at 10 MHz. Above the unity gain the second-stage devices, the nulling resistors and the current sources dominate it, referred through a gain below one.

Common-mode loop
----------------

The common-mode loop runs from ``vsense`` through the error amplifier, the first-stage loads and both stages back to the outputs and the sense resistors. Until the ``cmfb`` bench exists, ``python3 characterise/ota_cm_loop.py`` measures it on the netlist that ``signoff extract`` writes, loaded as the ``ac`` bench is, with a voltage source injected in series with the error amplifier's ``vsense`` gates. An injection errs by about the ratio of the source impedance to the load impedance at its point. Here that is the sense resistors' 100 kohm against the capacitance of the amplifier's 8 um2 gate, about one tenth at 2 MHz by an estimate that was worked out and not simulated, so the margins below may be a few degrees off. The ``ac`` post script reads the unity gain and the margin from the loop gain.

.. list-table::
   :header-rows: 1

   * - condition
     - unity gain (MHz)
     - phase margin (deg)
     - loop gain at 1 Hz (dB)
   * - typical
     - 1.274
     - 58.8
     - 75.0
   * - slow
     - 0.782
     - 65.3
     - 71.8
   * - fast
     - 2.013
     - 52.7
     - 77.4
   * - slow and cold (ss, -20 C, 1.08 V)
     - 1.080
     - 62.1
     - 80.4
   * - fast and hot at low supply (ff, 85 C, 1.08 V)
     - 1.040
     - 63.3
     - 59.4
   * - ss with bcs passives (85 C, 1.08 V)
     - 0.966
     - 63.5
     - 70.4
   * - ff with wcs passives (-20 C, 1.32 V)
     - 1.500
     - 60.4
     - 78.3

The limit of ``cm_phase_margin`` is 45 degrees. These figures are not the row's, because the row asks for the loop kept closed with a Tian probe and a common-mode step to confirm it.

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

Not met yet
-----------

- ``cm_phase_margin`` is not measured by its own bench, the ``cmfb`` bench with the loop kept closed and a Tian probe at the sense node, which is not built. The row stands in ``signoff/pending`` with the margins of the injection (see Common-mode loop).
- The ``power_up`` bench, which ramps ``vdd`` from 0 V with the outputs fed back to the inputs, is not built. The start-up path is drawn, but its working is not judged by any row yet (``unbuilt:block:ota``).
- The crossings (slow and cold, fast and hot at low supply, and passives against transistors both ways) have not been run for the OTA (``unbuilt:study:crossings``).
- The stretch row ``area`` is missed: 22,365 um2 against 20,000. The two Miller capacitors take 9,600 um2 with their plates and set the block's width of 143 um, and with their pins they stand 77 um tall. The rest would have to fit in 63 um of height, where the tiers below the capacitors take 80 um.

Run time
--------

``signoff run signoff/ota.toml`` pinned to two cores (``taskset -c 4,5``) took 110 s, both faults included, against a budget of 10 minutes (the run of the layout described here). The 33 runs of the ``dc`` bench, three corners and 30 mismatch samples, take most of it.
