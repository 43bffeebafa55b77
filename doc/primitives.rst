Saket primitives
================

Saket draws every device from its own generators in klayout.db on sg13_lv_nmos and sg13_lv_pmos. Layer numbers come from the kit's layer properties file (``sg13g2.lyp``, checked against the stream map ``sg13g2.map`` for the metals) and rule values from the kit's DRC rule table (``sg13g2_tech_default.json``), both read when ``saket.tech`` is imported. No rule value is typed in Saket, so a generator follows the kit when the kit changes.

Each generator returns a ``Drawn`` record: the klayout.db cell, its ports (net name to metal shapes) and its devices. A generator never places pins. The gallery or block cell that uses it labels the ports on metal in its own top cell with ``saket.route.label``.

MOS transistors
---------------

``saket.devices.mos(layout, name, kind, w, l, fingers, dummies=1, crossed=None, tracks=None)`` draws a row of fingers on one Activ. The sources are shared, and every drain is shared by the two fingers on its sides, so a device is built from finger pairs.

.. list-table::
   :header-rows: 1

   * - argument
     - meaning
   * - ``kind``
     - ``nmos`` or ``pmos`` (or the model names sg13_lv_nmos and sg13_lv_pmos)
   * - ``w``, ``l``
     - finger width and gate length in um, on the 5 nm grid; ``l`` at least Gat.a1 (NMOS) or Gat.a2 (PMOS), ``w`` at least one contact with its Activ enclosure (Cnt.a and Cnt.c)
   * - ``fingers``
     - a count for a single device ``A``, or one letter a finger, such as ``AABBBBAA``; the two fingers around a drain must be the same device
   * - ``dummies``
     - dummy fingers at each end; their gate, source and drain are on the source net, so they are off
   * - ``crossed``
     - one of exactly two devices, or ``None`` for straight tracks. The named device's tracks change places with the other's at the middle source of the row and cross on Metal3, while the other's step across on Metal2. Each track port is then a left and a right piece, and the finger count must be a multiple of 4
   * - ``tracks``
     - the row's devices once each, in the order of their tracks from the row upwards (for example ``RTELUVM``), or ``None`` for the order in which they first appear. Use it to give the nets of a differential pair of devices like neighbours

Unless the tracks are crossed, the routing is fixed by the generator:

.. list-table::
   :header-rows: 1

   * - port
     - shape
   * - ``s``
     - Metal1 bus below the row, joined to every source column
   * - ``X.d``
     - Metal2 track over the row for the drains of device X
   * - ``X.g``
     - Metal2 track above the row; each finger pair's gates are joined by a poly bridge over their drain and contacted once

A PMOS row gets its pSD and an NWell around its Activ. ``saket.devices.tap`` draws a p tap (with pSD) or an n tap with a contact row and Metal1. A wrong argument raises ``ValueError`` naming the argument and, where it applies, the rule: for example ``l: 0.125 um is below 0.13 um, rule Gat.a1``. Infinity, NaN and ``True`` are not sizes, and a length beyond the layout's coordinate range (2147483.647 um at 1 nm a unit) is refused before anything is drawn. So is a name that the layout already holds, for the cell and for each child cell that a generator makes (``NAME_row``, ``NAME_ring`` and so on), because KLayout would otherwise rename the new cell. An unknown kit, such as ``nokit``, raises ``KitError``.

``mos`` runs three steps, which you can also call one at a time. ``mos_place`` takes the same arguments, checks them and draws the devices only (Activ, poly, contacts, gate heads, dummies and implants), and returns a ``Row`` that holds the cell, the region centres and the track heights that it chose. ``mos_route(row)`` draws the metal: the Metal1 strips, the Via1 cuts, the source bus and the Metal2 tracks, with the Metal3 crossing of a crossed row. A row is routed once. ``mos_ports(row)`` returns the ``Drawn`` record that ``mos`` returns. The three steps draw exactly what ``mos`` drew before it was split, which ``tests/test_mos_steps.py`` checks on five rows against digests of every layer.

Guard ring
----------

``saket.primitives.guard_ring.guard_ring(layout, name, inner, kind, gap=0.5)`` wraps a drawn cell in a closed tap ring with contacts all round and a Metal1 ring over it. Use kind ``p`` (p taps in the substrate) around NMOS and kind ``n`` (n taps in an NWell that covers the ring and its hole) around PMOS. The gap is measured from the inner cell's extent to the ring's Activ. Its least value follows the rules (Act.b, M1.e and Gat.d, with pSD.j for a p ring and NW.d for an n ring): 0.33 um for a p ring and 0.31 um for an n ring. The ring's Metal1 is the port ``ring``.

Cross-coupled pair
------------------

``saket.primitives.cross_pair.cross_pair(layout, name, n_width=40, p_width=120, length=0.13, n_finger=2, p_finger=6)`` draws the complementary negative-resistance core of the VCO: an NMOS pair to ``tail`` and a PMOS pair to ``vdd``, each half in its own ring. Widths are per device. Both halves use the same finger count per device, and the finger pairs of the two devices are placed ABBA along each row, so each device's pairs share a centroid. One dummy finger ends each row.

The routing of ``outn`` follows that of ``outp`` piece for piece, so that both sides of the tank see the same capacitance. In each row the two drain tracks change places at the middle source, and so do the two gate tracks, so every port runs on the lower track over one half of the row and on the upper track over the other half. Device A's tracks cross on Metal3 in the NMOS row and device B's in the PMOS row, which gives each port two of the four Metal3 crossings. Each strap is fed only from the track pieces on its own side, and both straps have the same length. The drain strips, their vias and the gate contacts stay where the ABBA placement puts them, and the mirror maps those onto the same device rather than onto the other one. An exact mirror of the whole wiring would therefore need a placement without a common centroid.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - connection
   * - ``outp``
     - Metal3 strap at the left
     - drains of NMOS A and PMOS A, gates of NMOS B and PMOS B
   * - ``outn``
     - Metal3 strap at the right
     - drains of NMOS B and PMOS B, gates of NMOS A and PMOS A
   * - ``tail``
     - Metal2 below the NMOS ring
     - NMOS sources
   * - ``vdd``
     - Metal1 of the PMOS ring
     - PMOS sources and the n taps
   * - ``vss``
     - Metal1 of the NMOS ring
     - the p taps

Bias resistor
-------------

``saket.primitives.bias_resistor.bias_resistor(layout, name, value, w=1.0, longest=25.0, space=1.0, dummies=1, gap=0.8, temp=37.0)`` draws an rppd resistor of ``value`` ohm as equal straight segments in series, with a dummy segment at each end and a p-tap ring around them. Each segment is drawn by ``saket.devices.rppd(layout, name, w, l)``: a PolyRes body of w by l um under SalBlock, a poly head with a row of contacts at each end (Rppd.c from the SalBlock), and pSD and EXTBlock over the whole. Magic extracts the body between the SalBlock edges, so its l is the drawn l exactly.

The segment count is the least that keeps every segment at most ``longest`` um long, and the length comes from the kit's rppd model, read from its model files by ``saket.models``:

.. code-block:: text

   R = 260 ohm/sq * l / (w + 0.012 um) * (1 + tc1 dT + tc2 dT^2) + 2 * 35 ohm um / w * (1 + tc1rc dT)

The width grows by 6 nm in the kit's subcircuit and by 6 nm more in the model card, tc1 is 170 ppm/K, tc1rc is -950 ppm/K and dT is counted from 27 C. Lengths are rounded to the 5 nm grid. By default the value holds at 37 C, the typical corner. A value that would need segments shorter than Rppd.e (0.5 um) raises ``ValueError``, so choose a narrower ``w`` or a smaller ``longest``. The spacing between bodies must be at least Sal.b plus both SalBlock overlaps (0.82 um).

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - connection
   * - ``a``
     - Metal1 over the bottom contacts of the first segment
     - one end
   * - ``b``
     - Metal1 over the last segment's free contacts
     - the other end
   * - ``vss``
     - Metal1 of the ring
     - the p taps, the resistor's body terminal and both ends of each dummy

The schematics list every segment as an ``rppd`` instance with its body terminal on ``vss``, and the dummies as instances with all three terminals on ``vss``.

Resistor value
~~~~~~~~~~~~~~

The testbench ``benches/resistor.sch`` puts 0.1 V across each gallery resistor and prints its resistance. The post script ``benches/post/resistor.py`` compares it with the value given to the generator (``RESISTORS`` in ``blocks/gallery.py``) and prints ``error_pct`` for each cell. It exits with an error on a missing run log, a missing or garbled value, or a resistance that is not positive. The row ``resistor_value`` holds the error to 2 % at the typical corner. The figures below were printed by ``signoff run signoff/primitives.toml`` on the extracted netlists.

.. list-table::
   :header-rows: 1

   * - cell
     - value asked
     - measured at typical
     - error
   * - ``bias_resistor_50k``
     - 50 kohm
     - 49999.5 ohm
     - 0.0010 %
   * - ``bias_resistor_5k``
     - 5 kohm
     - 5000.1 ohm
     - 0.0014 %

The error is the rounding of the lengths to the grid. ``tests/test_resistor.py`` compares the formula with an ngspice operating point of one rppd at three widths, temperatures and resistor corners (within 0.02 %), and runs the post script on synthetic run outputs in ``tests/cases/resistor/`` just inside and just past the limit on both sides.

MIM capacitor
-------------

``saket.devices.mim(layout, name, value)`` draws one square cap_cmim of a capacitance in F, or ``mim(layout, name, w=..., l=...)`` one of a given size in um. The MIM plate starts at (0, 0). Metal5 encloses it by Mim.c as the bottom plate, and a Vmim array at the kit cells' pitch (0.42 um cuts, 0.84 um apart, Mim.d from the plate's edge) joins the top plate on TopMetal1, which is never narrower than TM1.a. ``saket.devices.mim_size(value)`` gives the size that ``mim`` would draw, for the schematic.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - terminal
   * - ``top``
     - TopMetal1
     - the model's first terminal (PLUS)
   * - ``bottom``
     - Metal5
     - the model's second terminal (MINUS)

The size comes from ``saket.models.cmim_capacitance``, which reads the area term of each capacitor corner (1.5 fF/um2 at typ, 0.9 and 1.1 times that at bcs and wcs) and the 40 aF/um edge term and temperature terms of the kit's ``cmim_core`` model. A 72 fF capacitor is 6.875 um square. ``tests/test_mim.py`` compares the formula with an ngspice AC run of one cap_cmim at three sizes, corners and temperatures (within 0.01 %). Put the bottom plate on the node with the larger capacitance to ground, because the Metal5 plate carries the substrate capacitance. To take the top plate down, ``saket.route.top_via`` draws a TopVia1 with its Metal5 and TopMetal1 pads; keep it 1.17 um from the MIM and any Via4 0.81 um from it.

Current mirror
--------------

``saket.primitives.mirror.mirror(layout, name, kind, w, l, ratio, units=1, style="centroid", dummies=1)`` draws a 1:ratio current mirror as one row of fingers from ``mos``, inside its own guard ring. The reference device A is diode-connected, and the output device B shares its gate. A unit is one finger pair around a shared drain, so A has ``units`` pairs and B has ``ratio * units`` pairs of the same finger.

.. list-table::
   :header-rows: 1

   * - argument
     - meaning
   * - ``kind``
     - ``nmos`` (in a p ring) or ``pmos`` (in an n ring)
   * - ``w``, ``l``
     - finger width and gate length in um, with the limits of ``mos``
   * - ``ratio``
     - output current over reference current, a whole number of at least 1
   * - ``units``
     - finger pairs of the reference device, at least 1
   * - ``style``
     - ``centroid`` or ``interdigitated``
   * - ``dummies``
     - dummy fingers at each end of the row, at least 1

With ``centroid`` the reference pairs are gathered in the middle of the row and the output pairs are split evenly on both sides. The row then reads the same from both ends, so both devices share a centroid: ``BBABB`` for 1:4 with one unit, ``BBBBAABBBB`` with two. If both devices would have an odd number of pairs, no symmetric row exists and the generator raises ``ValueError`` naming ``units``. With ``interdigitated`` each reference pair sits in the middle of its own group of output pairs (``BBABBBBABB`` for 1:4 with two units), which spreads the reference along the whole row.

A Metal3 strap at each end of the row joins the reference drain track to both gate tracks through Via2. The source bus is joined to the lower side of the ring, which is tied to the supply that you label.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - connection
   * - ``in``
     - Metal3 straps at both ends, and the Metal2 tracks ``A.d``, ``A.g`` and ``B.g``
     - reference drain and the common gate
   * - ``out``
     - Metal2 track ``B.d``
     - output drain
   * - ``vss`` (NMOS) or ``vdd`` (PMOS)
     - Metal1 of the ring
     - sources, dummies and the ring's taps

The gallery holds four 1:4 mirrors with one dummy finger at each end. Their schematics in ``xschem/`` list the dummies as their own device.

.. list-table::
   :header-rows: 1

   * - cell
     - finger W/L (um)
     - units and style
     - reference current in the bench
     - area (um2)
   * - ``mirror_n_small``
     - 2/3
     - 1, centroid
     - 30 uA
     - 236.6
   * - ``mirror_n_large``
     - 2/4
     - 2, interdigitated
     - 50 uA
     - 547.2
   * - ``mirror_p_small``
     - 4/2
     - 1, centroid
     - 10 uA
     - 245.1
   * - ``mirror_p_large``
     - 4/3
     - 2, centroid
     - 16 uA
     - 600.7

.. image:: pictures/mirror_n_small.png
   :width: 90%
.. image:: pictures/mirror_p_large.png
   :width: 100%

A simple mirror errs by the output conductance of B times the difference between the output's drain voltage (held at 0.6 V) and the reference's own gate-source voltage. Each reference current is chosen so that the gate-source voltage is close to 0.6 V at typical, so the slow and fast corners move the error to either side of a small value. The long gates keep the output conductance low, and the areas are set by the kit's mismatch model, which draws for each extracted finger a threshold spread of 3.9 mV (NMOS) or 2.2 mV (PMOS) divided by the square root of its gate area in um2.

Mirror ratio
~~~~~~~~~~~~

The testbench ``benches/mirror.sch`` holds the four mirrors. Each reference is fed from an ideal current source through a 0 V source that measures it, and each output is held at 0.6 V by a voltage source, for the PMOS mirrors as well. The bench prints both currents of each mirror, and ``benches/post/mirror.py`` prints ``ratio_error_pct``, the absolute error of Iout / (4 Iin) in percent, once per mirror, with the signed error beside it. The row ``mirror_ratio`` asks at most 2 % at every corner, and ``mirror_ratio_mismatch`` at most 3 % in every one of 30 mismatch samples at typical.

The signed errors below were printed by ``signoff run signoff/primitives.toml`` on the netlists that Magic extracted from the layouts. Note that this extraction carries capacitance only, so these DC figures equal the schematic's and leave out the drop along the source bus.

.. list-table::
   :header-rows: 1

   * - corner
     - ``mirror_n_small`` (%)
     - ``mirror_n_large`` (%)
     - ``mirror_p_small`` (%)
     - ``mirror_p_large`` (%)
   * - typical (tt, 1.2 V, 37 C)
     - +0.16
     - -0.02
     - +0.07
     - -0.03
   * - slow (ss, 1.08 V, 85 C)
     - -0.65
     - -0.74
     - -0.65
     - -0.58
   * - fast (ff, 1.32 V, -20 C)
     - +1.20
     - +0.91
     - +0.80
     - +0.51
   * - 30 samples at typical, mean
     - +0.32
     - +0.03
     - +0.01
     - -0.02
   * - 30 samples at typical, sigma
     - 0.63
     - 0.36
     - 0.57
     - 0.25
   * - 30 samples at typical, largest magnitude
     - +1.53
     - +0.83
     - +1.28
     - -0.52

The error is positive at the fast corner, where the lower threshold leaves the reference's drain below the output's, and negative at the slow corner. ``tests/test_mirror.py`` runs the schematic bench at typical and compares each error with the output conductance times the drain-voltage difference over the output current. For ``mirror_n_small`` the operating point gives gds of 16.0 uS, a difference of 12.2 mV and 120.2 uA, so 0.162 % against the bench's 0.163 %.

Differential pair
-----------------

``saket.primitives.diff_pair.diff_pair(layout, name, kind, width, length, finger, dummies=1, strap=0.4)`` draws an NMOS or PMOS differential pair as a cross-quad inside its own guard ring. Device A has its gate on ``inp`` and its drain on ``dp``, device B its gate on ``inn`` and its drain on ``dn``, and both sources are on ``tail``. Each device is split into fingers of one width that are placed in two rows. The upper row holds finger pairs in ABBA order, repeated, and the lower row is the same row mirrored about the source bus between them, with A and B swapped (BAAB). Every column therefore holds one finger pair of A above one of B or the other way round, and both devices have the same centroid in x and in y. A linear gradient of threshold voltage along either axis then shifts both devices alike.

.. list-table::
   :header-rows: 1

   * - argument
     - meaning
   * - ``kind``
     - ``nmos`` (in a p ring tied to ``vss``) or ``pmos`` (in an n ring tied to ``vdd``)
   * - ``width``
     - width of each device in um, a multiple of 8 fingers, because each device has two ABBA finger pairs in each row
   * - ``length``
     - gate length in um, at least Gat.a1 (NMOS) or Gat.a2 (PMOS)
   * - ``finger``
     - width of one finger in um, at least Cnt.a plus twice Cnt.c
   * - ``dummies``
     - dummy fingers at each end of both rows, at least 1, on the tail net
   * - ``strap``
     - width of the Metal3 straps in um, at least a Via2's Metal3 landing

Both rows are one cell from ``mos`` with crossed tracks, placed upright and mirrored, so the two rows carry the same wiring. In each row the drain tracks change places at the middle source and so do the gate tracks. Because the rows swap A and B, each device crosses once on Metal3 and once on Metal2, and each of its nets runs over both tracks of both rows. A's straps stand at the left of the rows and B's at the right, at the same distances, with the drains inside the gates. The sources of both rows share one Metal1 bus, which carries a Metal2 bar joined to it by a row of Via1.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - connection
   * - ``inp``, ``inn``
     - Metal3 straps, left and right
     - gates of A and B
   * - ``dp``, ``dn``
     - Metal3 straps, left and right, inside the gate straps
     - drains of A and B
   * - ``tail``
     - Metal2 bar over the Metal1 source bus
     - sources of both devices and the dummies
   * - ``vss`` (NMOS) or ``vdd`` (PMOS)
     - Metal1 of the ring
     - substrate or well

A width that is not a multiple of 8 fingers is refused with ``ValueError`` naming ``width``, and a finger or length below its rule names ``finger`` or ``length`` and the rule.

The gallery holds two sizes. ``diff_pair_ota`` is the OTA's input pair, and ``diff_pair_small`` is a small PMOS pair that a user can take for a second stage or a comparator. The areas below are those that ``signoff run signoff/primitives.toml`` printed.

.. list-table::
   :header-rows: 1

   * - cell
     - device W/L (um)
     - fingers
     - gate area a device (um2)
     - area (um2)
   * - ``diff_pair_ota``
     - NMOS 160/2
     - 16 of 10 um a device, 4 dummies
     - 320
     - 1179.1
   * - ``diff_pair_small``
     - PMOS 16/1
     - 8 of 2 um a device, 4 dummies
     - 16
     - 186.4

.. image:: pictures/diff_pair_ota.png
   :width: 90%
.. image:: pictures/diff_pair_small.png
   :width: 70%

The extracted wiring capacitance of each net, summed over its coupling to every other net, is 33.495 fF on ``dp`` and 33.494 fF on ``dn``, and 77.175 fF on ``inp`` and 77.179 fF on ``inn``, for ``diff_pair_ota``. For ``diff_pair_small`` the drains carry 9.741 and 9.734 fF and both gates 13.779 fF. These figures were printed by ``tests/test_diff_pair.py``, which holds each pair of nets within 0.5 %.

At 8 uA a device and typical, the OTA pair's gm is 226.8 uS (gm/Id 28.3), so it runs in weak inversion as the OTA's budget assumes. The slow and fast corners give 196.6 and 275.9 uS. The small PMOS pair gives 116.8 uS (gm/Id 14.6) at typical. These figures were printed by ``tests/test_diff_pair.py`` (``test_operating_point``) on the schematic bench.

Pair offset
~~~~~~~~~~~

The testbench ``benches/pair.sch`` holds both pairs. Each tail is an ideal 16 uA source, the drains are held by fixed sources (0.7 V for the NMOS pair and 0.3 V for the PMOS pair), and the gates sit at 0.6 V and 0.4 V of common mode. One source sets the gate difference ``inp - inn`` of both pairs, split evenly about each common mode. A DC sweep from -60 to +60 mV in 0.2 mV steps finds where the two drain currents cross, and the bench prints that difference and the drain current there. ``benches/post/pair.py`` checks that each device carries 8 uA within 1 % at the crossing and prints ``offset_mv`` for ``diff_pair_ota`` and ``offset_small_mv`` for ``diff_pair_small``. The offset is the gate difference ``inp - inn`` that makes the drain currents equal. An offset beyond 60 mV either way finds no crossing, so the run gives no value and the row fails.

The locked row ``pair_offset`` holds the OTA pair's offset within 5 mV either way, as mean plus and minus three sigma over 30 mismatch samples at typical. The project's row ``pair_offset_small`` holds the small pair to the same limit. ``signoff run signoff/primitives.toml`` printed, on the extracted cells:

.. list-table::
   :header-rows: 1

   * - row
     - mean minus 3 sigma (mV)
     - mean plus 3 sigma (mV)
   * - ``pair_offset`` (``diff_pair_ota``)
     - -0.980
     - +1.046
   * - ``pair_offset_small`` (``diff_pair_small``)
     - -2.642
     - +2.358

The fault ``undersized_input_pair`` in ``signoff/primitives.toml`` shrinks the OTA pair to 8/0.13 um a device in schematic and layout alike (a deliberate test bug in ``tests/faults/``). Its gate area of 1.04 um2 raises three sigma to -16.4 and +13.4 mV in the fault run of ``signoff run signoff/primitives.toml``, and ``pair_offset`` fails as it must.

The kit's mismatch model gives each finger a threshold spread of 3.9 mV (NMOS) or 2.2 mV (PMOS) divided by the square root of its gate area in um2, so Pelgrom's law predicts an offset sigma of sqrt(2) times that coefficient over the square root of one device's gate area. ``python3 characterise/pair_pelgrom.py`` runs the same 30 seeds as the sign-off on the extracted cells and compares. ``tests/test_diff_pair.py`` runs the same comparison on every test run and asks agreement within 30 %.

.. include:: pair_pelgrom_table.rst

The sample sigmas lie 9.5 % and 7.1 % above Pelgrom's law, which is inside the spread that 30 samples give (about 13 % for one sigma). The mobility and size terms of the model add little at these areas.

Gradient
~~~~~~~~

``python3 characterise/pair_gradient.py`` gives every finger of the extracted pair a threshold shift proportional to its position, 1 mV per 10 um along x and then along y, by a voltage source in series with the finger's gate that raises the magnitude of its threshold. The finger positions come from the generator and are checked against the gates of the GDS. The same positions are then split side by side (AABB) along the gradient: A takes the left half of both rows for the x gradient and the lower row for the y gradient. The AABB offset is also worked by hand as the difference of the two devices' mean shifts, with the opposite sense for the PMOS pair.

.. include:: pair_gradient_table.rst

The cross-quad cancels both gradients to within the simulator's precision, because over the two rows each device holds one finger at every x position, and half of its fingers in each row. A linear gradient along a diagonal is the sum of the two, so it cancels as well. The study runs no gradient of higher order. The hand figures equal the simulated AABB offsets to 0.1 uV.

Capacitor bank
--------------

``saket.primitives.cap_bank.cap_bank(layout, name, lsb, trim=(1.0, 1.0, 1.0), finger=5.3, fingers=15, line_segments=8, line_length=25.0, line_width=0.5, order=(2, 1, 2, 0, 2, 1, 2))`` draws the VCO's 3-bit switched-capacitor bank. A unit is two cap_cmim capacitors in series between ``outp`` and ``outn``, with their top plates on the outputs and their bottom plates on the switch nodes ``dpN`` and ``dnN``. An sg13_lv_nmos switch joins the two nodes, and its gate is the bit itself. Bit 0 has one unit, bit 1 two and bit 2 four, and the units of one bit share their two nodes.

Each node is biased through an rppd line from the bit's inverter, whose output is ``biasN``. The inverter's NMOS source is ``vss`` and its PMOS source is ``vmid``, so the nodes sit at ground when the bit is 1 (the switch is on) and at ``vmid`` when it is 0. An off switch then has its gate at 0 V and its drain and source swinging about 0.6 V, which keeps every terminal inside the rails at full tank swing. The PMOS body is on ``vdd``. Every MOS sits in its own guard ring, a p ring on ``vss`` for NMOS and an n ring on ``vdd`` for PMOS, and each bias line has the p ring of ``bias_resistor``.

.. list-table::
   :header-rows: 1

   * - argument
     - meaning
   * - ``lsb``
     - value in F of each MIM of a bit-2 unit, at 37 C and the typical corner; the MIMs are square (``mim_size``)
   * - ``trim``
     - factors on ``lsb`` for the MIMs of bits 0, 1 and 2
   * - ``finger``, ``fingers``
     - switch finger width in um and an odd finger count, at L 0.13 um; an odd count gives drain and source the same diffusion
   * - ``line_segments``, ``line_length``, ``line_width``
     - each bias line as rppd segments in series, at most 25 um long and at least 0.5 um wide (Rppd.a)
   * - ``order``
     - the bit of each unit along the row; bits 0, 1 and 2 must appear 1, 2 and 4 times, and the row must read the same from both ends

The differential step of one unit is its capacitance with the switch on less that with it off, so it is less than ``lsb / 2`` by the share that the switch nodes' own capacitance keeps when the switch is off. That share is not the same for every bit, because bit 0's single unit carries a whole pair of lines and node buses, while bit 2's four units share theirs. The trims make up for it. The gallery's trims were set from the bench on the extracted netlists at typical for an ``lsb`` of 119 fF, and kept when the VCO's bank was cut to 83.3 fF, where they still give steps within 0.8 % of their mean. You should set them the same way for a new size.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - connection
   * - ``outp``, ``outn``
     - TopMetal1 buses above and below the MIM rows
     - MIM top plates, the tank nodes
   * - ``b0``, ``b1``, ``b2``
     - Metal4 buses above the switch row
     - switch gates and inverter inputs, CMOS levels, ``b2`` the most significant
   * - ``vmid``
     - Metal4 line through the inverters
     - PMOS sources of the inverters, 0.6 V
   * - ``vdd``
     - Metal4 line through the inverters
     - n rings and PMOS bodies
   * - ``vss``
     - Metal4 line through the switch row, and three shield lines below it
     - p rings, NMOS sources and bodies, the bias lines' rings and dummies

The units stand in a row, one column each, with the ``outp`` MIM above the switch and the ``outn`` MIM below it. The interleaved order puts the centroid of every bit on the middle of the row, and each column is a mirror image about the switch row, so the two tank nodes see the same capacitance. The node buses run on Metal4 only as far as their furthest unit, and they alternate with quiet lines (the gate buses above the row, ``vss`` shields below it), because buses side by side coupled the bits and made the step of bit 0 depend on bit 1 by about 3 fF. The lines and inverters stand to the left of the row, bit 0 nearest.

The bias lines are drawn as short segments on purpose. At 403.5 MHz a line of rppd 0.5 um wide has about 508 ohm/um and 95 aF/um, a characteristic impedance near 46 kohm, so a long line looks from the switch node like about 65 kohm in parallel with its own capacitance, whatever its length. The kit's rppd model lumps each segment's capacitance at its two ends, and a single segment hundreds of um long would hide that. The generator therefore refuses segments longer than 25 um, so that the extracted netlist sees the line as it is. Eight segments of 25 um (about 103 kohm at DC) gave the highest code-0 Q in the sizing runs, against 11.8 for five and 13.8 for twelve at the second attempt's size.

The gallery holds two sizes. Their schematics are written by ``xschem/make_banks.py`` from ``BANKS`` in ``blocks/gallery.py``, so that the MIM sides and line lengths are those that the generator draws.

.. list-table::
   :header-rows: 1

   * - cell
     - MIM sides, bits 0, 1, 2 (um)
     - switch
     - step at typical
     - area (um2)
   * - ``cap_bank_vco``
     - 7.545, 7.485, 7.4
     - 15 fingers of 5.3 um (79.5 um)
     - 21.5 fF
     - 10883
   * - ``cap_bank_small``
     - 7.12, 7.055, 6.965
     - 15 fingers of 5.3 um (79.5 um)
     - 18.0 fF
     - 10883

The picture of ``cap_bank_vco`` is drawn by ``doc/pictures.py`` (``make pictures``). The bias lines stand at the left, with the inverters between them, and the units to the right.

.. image:: pictures/cap_bank_vco.png
   :width: 100%

Bank bench
~~~~~~~~~~

The testbench ``benches/bank.sch`` holds both cells. The bits come from ideal sources at 0 V or ``vdd``, ``vmid`` from an ideal 0.6 V source, and each bank is driven across ``outp`` and ``outn`` about a common mode of 0.6 V. For each code an AC run at 403.5 MHz gives the differential admittance Y, and the bench prints the capacitance Im Y / omega in fF and the Q, Im Y / Re Y (``c_vco_N``, ``q_vco_N``, ``c_small_N``, ``q_small_N``). A transient of 20 cycles at 1.0 V peak differential follows at code 0 (every switch off) and code 7 (every switch on). It prints ``excess_vco_N`` and ``excess_small_N``, the furthest that any switch node, inverter output, gate or ``vmid`` goes above ``vdd`` or below ground. The gates sit on a rail, so the figure is never below 0, and the rows still carry a lower limit of -1.2 V so that a lone upper limit never meets a negative figure.

``benches/post/bank.py`` prints the figures below. The VCO size takes the plain names, which the rows judge, and the small size the names with ``small``.

.. list-table::
   :header-rows: 1

   * - figure (VCO, small)
     - meaning
     - row
   * - ``step_error_pct``, ``step_error_pct_small``
     - largest departure of the seven code steps from their mean, in %
     - ``bank_step`` (locked) and ``bank_step_small``, at most 5 % at typical
   * - ``q_min``, ``q_min_small``
     - least Q over the eight codes, which falls at code 0
     - ``bank_q``, at least 50 at every corner (VCO size only)
   * - ``rail_excess_v``, ``rail_excess_v_small``
     - greatest excess over codes 0 and 7, in V
     - ``bank_rail_excess`` and ``bank_rail_excess_small``, from -1.2 to 0.1 V at every corner
   * - ``rp_kohm_N``, ``rp_small_kohm_N``
     - differential parallel resistance Q / (omega C) at code N, for the VCO's tank budget
     - none
   * - ``step_ff``, ``step_small_ff``
     - mean code step in fF
     - none

The post script exits with an error on a missing run log, a missing or garbled figure, a mean step that is not positive, or a code whose capacitance or Q is not positive.

The figures below were printed by ``signoff run signoff/primitives.toml`` on the netlists that Magic extracted from the layouts (capacitance only).

.. list-table::
   :header-rows: 1

   * - corner
     - cell
     - mean step (fF)
     - step error (%)
     - least Q
     - excess (V)
     - code 0 (fF)
     - code 7 (fF)
   * - typical (tt, 1.2 V, 37 C)
     - ``cap_bank_vco``
     - 21.52
     - 0.80
     - 67.3
     - 0.0003
     - 151.6
     - 302.3
   * - typical (tt, 1.2 V, 37 C)
     - ``cap_bank_small``
     - 18.01
     - 0.56
     - 71.5
     - 0.0002
     - 142.8
     - 268.9
   * - slow (ss, 1.08 V, 85 C)
     - ``cap_bank_vco``
     - 24.61
     - 0.66
     - 68.1
     - 0.0006
     - 159.1
     - 331.4
   * - slow (ss, 1.08 V, 85 C)
     - ``cap_bank_small``
     - 20.65
     - 0.55
     - 72.1
     - 0.0006
     - 150.2
     - 294.8
   * - fast (ff, 1.32 V, -20 C)
     - ``cap_bank_vco``
     - 18.50
     - 1.00
     - 66.6
     - 0.0000
     - 143.6
     - 273.1
   * - fast (ff, 1.32 V, -20 C)
     - ``cap_bank_small``
     - 15.45
     - 1.09
     - 71.0
     - 0.0000
     - 134.9
     - 243.0

The capacitance, Q and parallel resistance of ``cap_bank_vco`` at each code:

.. list-table::
   :header-rows: 1

   * - code
     - typical C (fF)
     - typical Q
     - typical Rp (kohm)
     - slow C (fF)
     - slow Q
     - slow Rp (kohm)
     - fast C (fF)
     - fast Q
     - fast Rp (kohm)
   * - 0
     - 151.6
     - 67.3
     - 175
     - 159.1
     - 68.1
     - 169
     - 143.6
     - 66.6
     - 183
   * - 1
     - 173.2
     - 110.3
     - 251
     - 183.8
     - 111.4
     - 239
     - 162.1
     - 108.6
     - 264
   * - 2
     - 194.9
     - 123.5
     - 250
     - 208.6
     - 124.0
     - 234
     - 180.8
     - 121.6
     - 265
   * - 3
     - 216.4
     - 241.4
     - 440
     - 233.3
     - 234.2
     - 396
     - 199.2
     - 241.1
     - 477
   * - 4
     - 238.0
     - 148.5
     - 246
     - 257.8
     - 147.2
     - 225
     - 217.9
     - 146.4
     - 265
   * - 5
     - 259.4
     - 280.1
     - 426
     - 282.3
     - 264.0
     - 369
     - 236.2
     - 283.8
     - 474
   * - 6
     - 280.9
     - 300.7
     - 422
     - 306.9
     - 278.6
     - 358
     - 254.8
     - 307.9
     - 477
   * - 7
     - 302.3
     - 1165.6
     - 1521
     - 331.4
     - 787.0
     - 937
     - 273.1
     - 1574.2
     - 2273

Every switch node stays inside the rails. At code 7 the on nodes sit at ground and swing by less than a millivolt below it, which is the small positive excess. The Q is lowest at code 0, where every unit is off, and the parallel resistance is lowest there too.

``tests/test_bank.py`` checks the generator's argument errors and runs the post script on synthetic run logs in ``tests/cases/bank/``: just inside and just past each limit, the worst step, Q and excess picked with unequal values in either order, and a missing log, a missing figure, a garbled number and falling steps, which must fail. It also runs the schematic bench at code 7 at typical and compares the capacitance with 1.5 fF/um2 over the drawn MIM plates, two in series a unit (295.2 fF against 291.0 fF for ``cap_bank_vco``, 262.2 fF against 258.2 fF for ``cap_bank_small``), and runs the guard-ring check on both cells against their schematics.

The old bias
~~~~~~~~~~~~

An earlier plan biased the nodes of an off switch to ``vdd``. ``characterise/bank_old_bias.py`` runs that bias beside the product's at the fast corner (ff, 1.32 V, -20 C, bcs passives), from a patched copy of the ``cap_bank_vco`` schematic netlist in which the inverters' PMOS sources are on ``vdd``. It drives both with 1.0 V peak differential for 20 cycles at each code. To remake the figures, run ``make build/netlists/cap_bank_vco.spice && python3 characterise/bank_old_bias.py``.

.. list-table::
   :header-rows: 1

   * - bias of an off switch
     - excess at code 0
     - greatest excess over the eight codes
   * - ``vmid`` (the product)
     - -0.251 V
     - 0.000 V
   * - ``vdd`` (the old bias)
     - +0.369 V
     - +0.369 V

With the old bias an off switch's drain and source rise to about 1.69 V on a 1.2 V device, at every code that leaves a bit off.

Code-0 Q
~~~~~~~~

An off unit is a MIM in series with its node, and the node is held by the bias line (about 65 kohm, whatever its length) in parallel with its own capacitance to ground. The bias scheme is fixed by the VCO's architecture. With the small switch of the first plan the node capacitance was low, so most of the unit's current ran through the line, and the Q of the bank at code 0 was about 2.5, far below the 50 that the row asks. The Q of an off unit rises with the node capacitance, and sharing one pair of lines among a bit's units gives each unit of bit 2 a quarter of a line. Four attempts were made, each with the MIMs sized for a 36 fF step. Attempts 1 and 2 are schematic runs of one unit or one bit at a time, with ideal sources in place of the inverters, made during sizing and not kept in the repository. Attempts 3 and 4 are the gallery cell at that size, on the schematic and on the extracted netlist.

.. list-table::
   :header-rows: 1

   * - attempt
     - switch
     - bias lines
     - code-0 Q, typical
     - code-0 capacitance
     - outcome
   * - 1
     - 10 um
     - a pair for every unit
     - 2.6 (slow 2.6)
     - 38 fF
     - missed
   * - 2
     - 40 um
     - a pair for each bit
     - 13.6 (slow 14.2)
     - 70 fF
     - missed
   * - 3
     - 159 um (15 by 10.6 um)
     - a pair for each bit
     - 67.8 on the schematic, 128 extracted
     - 187 fF on the schematic, 270 fF extracted
     - met, with the largest code-0 capacitance
   * - 4, kept
     - 79.5 um (15 by 5.3 um)
     - a pair for each bit
     - 57.3 extracted (slow 58.4, fast 56.3)
     - 178 fF extracted
     - met at every corner

The extracted layout adds node capacitance (the Metal5 plates, buses and jumpers), which raises the Q above the schematic's. Attempt 4 is kept because it meets the row with 92 fF less fixed capacitance than attempt 3. The re-centred VCO keeps its switches and lines and cuts the MIMs to an ``lsb`` of 83.3 fF, which gives a step of 21.5 fF, a code-0 capacitance of 151.6 fF and a code-0 Q of 67.3 at typical (the table above). The smaller MIM raises the Q, because the node capacitance now carries a larger share of the unit.

Placing and joining a block
---------------------------

``saket.place.Tier(parent, cells, gap)`` places drawn cells in rows about a vertical axis at ``x = 0``. Each call of ``place(y, above, slots)`` puts one row with its cells' lower edges at ``y`` (``above=True``) or their upper edges at ``y``. The first slot is the name of a cell centred on the axis, or ``None``. Each further slot is a pair ``(left, right)`` of names, placed outwards with ``gap`` between cells, and the right cell is drawn as the mirror image of its own cell, so a pair of equal cells is symmetric about the axis. Either side of a pair may be ``None``. ``Tier.top`` and ``Tier.bottom`` give the extent of the last row placed above and below, for the next row.

``saket.channel.Channel(cell, bottom, tracks, edges)`` joins the placed cells through one horizontal channel of Metal4 tracks, 0.3 um wide at a 0.6 um pitch, from ``y = bottom`` up. Each ``Pin(net, kind, box)`` names where a net leaves a cell:

.. list-table::
   :header-rows: 1

   * - kind
     - shape, and where the riser leaves it
   * - ``track``
     - a horizontal Metal2 track of a MOS row, by a Via2 anywhere along it
   * - ``metal1``
     - a Metal1 shape such as a ring side, by a via stack anywhere along it
   * - ``pad``
     - a Metal1 pad such as a resistor head, by a via stack at its centre
   * - ``riser``
     - a vertical Metal3 strap such as a pair's, carried straight on at its own width
   * - ``bar``
     - a horizontal Metal3 shape, anywhere along it

``draw()`` runs a 0.3 um Metal3 riser from each pin straight to its net's track. It chooses each riser's x nearest the pin's preferred x at which the riser keeps 0.3 um from every Metal3 shape already in the cell and from every other riser, over its whole length to the far side of the channel, so a riser never meets another one. Nets whose spans do not overlap share a track, and ``partners`` (``{"outp": "outn"}``, say) always put a net of one half on its partner's track, so that both halves see the same neighbours. ``edges`` stretches a net's span to the block's edge, for its port. Risers cross Metal1 and Metal2 freely. The via stack of a ``metal1`` or ``pad`` pin puts a Metal2 pad of the least area on the pin, and its riser's x is kept clear of the cell's Metal2 there. A pin that cannot be placed, a net with a single pin and no edge, partners whose spans overlap, and a channel that needs more tracks than it holds raise ``ValueError``. ``blocks/ota.py`` is the worked example.

Gallery
-------

``blocks/gallery.py`` draws each primitive alone with its own ports, and ``signoff/primitives.toml`` signs them off through the kit's DRC, LVS with device sizes and extraction. Each cell has a schematic and symbol in ``xschem/``, and the schematics list the dummy fingers as their own devices. The pictures are drawn by ``doc/pictures.py`` (``make pictures``).

.. list-table::
   :header-rows: 1

   * - cell
     - contents
     - area (um2)
   * - ``guard_ring_n``
     - NMOS, 4 fingers of 1/0.13 um, in a p ring (ports d, g, s, vss)
     - 20.8
   * - ``guard_ring_p``
     - PMOS, 4 fingers of 2/0.13 um, in an n ring (ports d, g, s, vdd)
     - 33.8
   * - ``cross_pair_vco``
     - pair of 40/48 um at L 0.13 um, 20 fingers a device, the size of the re-centred VCO
     - 346.0
   * - ``cross_pair_small``
     - pair of 8/24 um at L 0.13 um, 8 fingers a device
     - 174.0
   * - ``bias_resistor_50k``
     - 50 kohm rppd, eight segments of 1/24.015 um and two dummies (ports a, b, vss)
     - 621.9
   * - ``bias_resistor_5k``
     - 5 kohm rppd, two segments of 2/19.045 um and two dummies (ports a, b, vss)
     - 329.3
   * - ``mirror_n_small``, ``mirror_n_large``
     - 1:4 NMOS mirrors (ports in, out, vss), see Current mirror
     - 236.6, 547.2
   * - ``mirror_p_small``, ``mirror_p_large``
     - 1:4 PMOS mirrors (ports in, out, vdd), see Current mirror
     - 245.1, 600.7
   * - ``cap_bank_vco``, ``cap_bank_small``
     - 3-bit capacitor banks of 21.5 fF and 18 fF steps (ports outp, outn, b0, b1, b2, vmid, vdd, vss), see Capacitor bank
     - 10883, 10883
   * - ``varactor_vco``, ``varactor_small``
     - MOS varactors biased from their own divider on vdd (ports outp, outn, tune_p, tune_n, vmid, vdd, vss), see Varactor
     - 16441, 12788
   * - ``diff_pair_ota``, ``diff_pair_small``
     - cross-quad pairs, NMOS 160/2 um and PMOS 16/1 um a device (ports inp, inn, dp, dn, tail, and vss or vdd), see Differential pair
     - 1179.1, 186.4

The areas are those that ``signoff run signoff/primitives.toml`` printed for the drawn cells.

``tests/test_gallery.py`` draws every gallery cell and checks that each port's label and pin shape lie on the 5 nm grid. It also compares the cell with its text snapshot in ``tests/cases/gallery/``: the bounding box, each port with its layer, label point and pin shape, the gates by type and drawn size, the rppd bodies and MIM plates, and the merged area of every layer. A change that moves any of these fails the test until the snapshot is written again with ``python3 tests/gallery_snapshot.py --write CELL``, so a change to a cell must be meant. The snapshots were first written here and found the ``in`` labels of the four mirrors 2.5 nm off the grid, at the centre of a strap of odd height. ``saket.route.label`` now puts a label at the grid point just below and left of its shape's centre.

.. image:: pictures/guard_ring_n.png
   :width: 45%
.. image:: pictures/guard_ring_p.png
   :width: 45%
.. image:: pictures/cross_pair_vco.png
   :width: 90%
.. image:: pictures/cross_pair_small.png
   :width: 60%
.. image:: pictures/bias_resistor_50k.png
   :width: 60%
.. image:: pictures/bias_resistor_5k.png
   :width: 40%
.. image:: pictures/mirror_n_large.png
   :width: 100%
.. image:: pictures/mirror_p_small.png
   :width: 90%
.. image:: pictures/cap_bank_small.png
   :width: 100%

Pair conductance
----------------

The testbench ``benches/cross.sch`` holds both pairs with an ideal tail sink (100 uA for the VCO size, 40 uA for the small one), forces ``outp`` and ``outn`` equal at DC with a test source, and reads the admittance into that port at 1 kHz. The negative differential conductance is ``(gmn + gmp - gdsn - gdsp) / 2``. The row ``pair_conductance`` asks at least 300 uS of the VCO size at every corner, which is a start-up loop gain of 3 in the 10 kohm tank that the VCO budget gives at its lowest code. The figures below were printed by ``signoff run signoff/primitives.toml`` on the netlists that Magic extracted from the layouts.

.. list-table::
   :header-rows: 1

   * - corner
     - 40/48 um, 50 uA a side (uS)
     - tail voltage (V)
     - 8/24 um, 20 uA a side (uS)
     - tail voltage (V)
   * - typical (tt, 1.2 V, 37 C)
     - 976
     - 0.33
     - 366
     - 0.30
   * - slow (ss, 1.08 V, 85 C)
     - 928
     - 0.17
     - 348
     - 0.14
   * - fast (ff, 1.32 V, -20 C)
     - 1072
     - 0.48
     - 399
     - 0.45

At typical, the operating point of the schematic (printed by ``tests/test_cross_bench.py``) gives gm of 1091 uS and gds of 85 uS for each NMOS, and 995 uS and 48 uS for each PMOS, so the formula gives 976 uS, as the bench does. ``tests/test_cross_bench.py`` makes that comparison on every run and also checks the sign with a 1 kohm resistor in place of the pair. Note that gm/Id is about 22 /V for the NMOS and 20 /V for the PMOS, so the VCO pair runs in moderate inversion at this current.

Port capacitance
----------------

The testbench ``benches/cross.sch`` holds a second copy of each pair for the capacitance of its ports. Both ports of the copy are held by their own sources at the DC level that the first copy settles at, and its tail is held at AC ground by 1 uF, because the tail is a virtual ground for the tank's differential swing. The bench drives ``outp`` with 1 V at 403.5 MHz while ``outn`` is held, then the other way round, and prints Im(Y)/omega of each port. The figure is the port's whole capacitance as the tank sees it: wiring, drain junctions, gates and overlaps, to ground, the supplies, the tail and the other port. The row ``pair_cap_mismatch`` holds ``cap_mismatch_vco_ff``, outp less outn, within 1 fF either way at every corner, and the stretch row ``pair_cap_mismatch_small`` does the same for the small pair. The figures below were printed by ``signoff run signoff/primitives.toml`` on the netlists that Magic extracted from the layouts.

.. list-table::
   :header-rows: 1

   * - corner
     - 40/48 um, outp and outn (fF)
     - mismatch (fF)
     - 8/24 um, outp and outn (fF)
     - mismatch (fF)
   * - typical (tt, 1.2 V, 37 C)
     - 179.00, 179.17
     - -0.17
     - 65.40, 65.62
     - -0.22
   * - slow (ss, 1.08 V, 85 C)
     - 177.44, 177.61
     - -0.17
     - 64.78, 65.00
     - -0.22
   * - fast (ff, 1.32 V, -20 C)
     - 181.69, 181.86
     - -0.17
     - 66.39, 66.61
     - -0.22

The mismatch does not move with the corner, because every finger is extracted with the same junction areas and only the wiring differs between the ports. With straight tracks, which put ``outp`` on the lower drain track and the upper gate track over the whole of both rows, the same bench (``signoff sim signoff/primitives.toml cross``) gave 284.64 fF against 281.99 fF (+2.65 fF) for the VCO pair and 66.31 fF against 64.47 fF (+1.84 fF) for the small one at typical. The extracted wiring alone was then 57.3 fF on ``outp`` and 54.7 fF on ``outn``, against 56.0 fF and 56.2 fF with crossed tracks.

``tests/test_cross_bench.py`` runs the bench on the schematic at typical and compares the ``outp`` figure of the VCO pair with a transient run that ramps the port by 10 mV up and down in 1 ns each, with ``outn`` held. The difference of the currents at the same voltage gives the capacitance with the conductance taken out: 140.1 fF, against 140.2 fF from the bench. A second test puts known capacitors in place of the pair, in both orders, and checks the sign of the mismatch.

Guard-ring check
----------------

``python3 -m saket.checks.guard GDS --schematic NETLIST [--top CELL] [--block]`` reads a layout and the SPICE netlist of the same cell. A gate is GatPoly over Activ. It is an NMOS gate outside NWell and pSD, and a PMOS gate inside both. An rppd body is a merged PolyRes polygon, and a MIM plate a merged MIM polygon. A closed ring is a merged tap polygon with a hole (p taps are Activ with pSD outside NWell, n taps Activ without pSD inside NWell), so a cut in a ring's Activ or pSD of any width, one grid step included, opens it. Each gate and each rppd body belongs to the innermost ring whose hole contains it whole. The check reports:

* a gate in no closed ring, which is what a ring with a gap gives, and a gate that meets tap diffusion;
* a gate of neither type, or in a ring of the wrong tap type;
* a ring that owns a gate and holds gates of both types anywhere in its hole, so an outer substrate ring does not hide a missing inner ring;
* an rppd body in no closed ring, which is what a gap in its ring or a body that crosses the ring gives;
* an rppd body whose ring is an n ring or also holds a gate in its hole. Resistors need a p ring of their own, because a transistor's ring or the block's outer ring would otherwise hide a missing or open resistor ring;
* a ring that owns a gate or an rppd body, or the block's outer ring, whose net carries no label (floating), or a label that is not a ground name (``--ground``, default ``vss``) for a p ring or a supply name (``--supply``, default ``vdd``) for an n ring;
* with ``--block``: no closed ring at all, an outermost closed ring (the one with the largest hole) that leaves out a MOS gate, an rppd body or a MIM plate of the block, or an outer ring that is the innermost ring of any gate or rppd body, because every device of a block needs its own ring inside the outer ring. Block sign-off uses the option: the VCO's ``missing_guard_ring`` fault and ``tests/test_vco_layout.py`` run the check on the block with it. A gallery cell has no outer ring and is checked without it;
* no gate and no rppd body at all, or a count of gates, rppd bodies or MIM plates that differs from the schematic's. Each finger is one gate, and the schematic's count is ng times m summed through its subcircuits (list dummy fingers as devices); each rppd and cap_cmim counts m (list dummy resistors as devices).

The check does not hold:

* the ties beyond their labels: a ring counts as tied when a label of a ground or supply name sits on the metal of its net, through Cont and the stack up to Metal5, whatever that net meets elsewhere. LVS sees the rest;
* any device other than MOS gates, rppd bodies and MIM plates, or any other resistor (rsil, rhigh): such a device is neither ringed nor counted, and the outer-ring rule does not look for it;
* a ring's width, its contact density or its distance from the devices, which the kit's DRC judges;
* a ring that owns nothing: only the innermost ring around each device, and with ``--block`` the outermost ring, are judged, so an open or floating ring around no device passes.
* without ``--block``, an inner ring that is missing while an outer p ring holds only NMOS gates and the resistors' own rings, or an outer n ring only PMOS gates: the outer ring then stands in for the missing one. Run the check on a block with ``--block``.

A missing or unreadable file, a schematic without MOS or rppd devices and a layout with several top cells and no ``--top`` end the check with ``GUARD ERROR`` (exit 2). Findings end it with ``GUARD FAIL`` (exit 1), and a clean layout with ``GUARD PASS`` (exit 0). ``tests/test_guard.py`` runs the check over every gallery cell, the bias resistors included, against its xschem netlist, over drawn cases for each finding, and over the built VCO block with seven ring defects cut into copies of it: the survivors of the review's draw of ring defects on the block (Saket design review, finding 22), each reported with the ring that now owns its devices.

VCO bias start
--------------

The cross-coupled pair of the VCO sinks its current into an NMOS mirror. The mirror's diode-connected reference device takes its current from ``vdd`` through an rppd resistor, so the tail current follows the supply less the reference device's gate voltage, over the resistor. The cell is ``vco_bias`` (``xschem/vco_bias.sch``), drawn with kit devices only.

``en`` gates the reference branch, and there is no switch in series with the core. An inverter makes ``en_b``. A PMOS switch between ``vdd`` and the top of the resistor is driven by ``en_b``, and an NMOS pulls the mirror gate to ``vss`` while ``en`` is low, so the tail is off and the core draws only leakage.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V nominal
   * - ``en``
     - input
     - power-up, active high
   * - ``tail``
     - output
     - tail current sink, to the ``tail`` port of ``cross_pair_vco``

Sizes
~~~~~

.. list-table::
   :header-rows: 1

   * - device
     - size
     - reason
   * - reference resistor ``R1`` to ``R13``
     - rppd, 13 equal segments of 1.0 um by 23.5 um, b = 0, body on ``vss``, 79.5 kohm at 37 C by the kit's model
     - sets the reference current (11.8 uA at typical) and is chosen from the slow-corner minimum
   * - reference ``MNR`` and tail ``MNT``
     - sg13_lv_nmos, fingers of 7.5 um by 3 um, 4 and 36 fingers (ratio 9), drawn by the mirror generator in its ``centroid`` style with two reference pairs
     - weak inversion for headroom, long L for the slow-to-typical ratio
   * - mirror dummies ``MND``
     - one 7.5 um by 3 um finger at each end of the row, gate, source and drain on ``vss``
     - matching of the end fingers
   * - supply switch ``MPS``
     - sg13_lv_pmos, 4 um by 0.13 um
     - about 6 mV drop at the reference current
   * - inverter ``MPI``, ``MNI`` and gate pull-down ``MNO``
     - 1 um, 0.5 um and 1 um by 0.13 um
     - logic only

The mirror is run deep in weak inversion so that its gate sits near 0.24 V. That helps in two ways. The tail keeps its current down to a low drain voltage, which the pair needs because it leaves the tail only about 0.22 V at the slow corner. And a low gate voltage leaves most of the supply across the resistor, so the reference current falls less when the supply drops to 1.08 V. The ratio of 9 keeps the reference near 12 uA, so the core and reference together draw about 125 uA at typical.

The reference alone falls to 0.79 of its typical value at the slow corner. The supply loses 10 %, and the resistor at wcs and 85 C is about 11 % higher. The tail falls further, to 0.74 of typical, because the kit's NMOS shows a strong drain-voltage dependence even in weak inversion. At typical the tail node sits at 0.36 V, well above the reference device's 0.24 V, which lifts the tail current. At slow the two are nearly equal. Note that 110 uA at typical and 82 uA at slow therefore cannot both hold with this mirror. The resistor is set for the slow minimum with about 1 % margin, and the typical tail comes out at 112.1 uA, with a supply current of 123.9 uA.

Results
~~~~~~~

The table was made by ``characterise/vco_bias.py``, which runs the ``vco_bias`` testbench (``benches/vco_bias.sch``) at each condition. To remake it, run ``make build/benches/vco_bias.spice`` and then ``python3 characterise/vco_bias.py``. The testbench loads the tail with ``cross_pair_vco``, its outputs joined through 0.1 ohm for the inductor's DC path, and runs an operating point. A second copy of the cell has its tail held at 0.1 V. The last column is the operating point again with ``en`` low. The slow-and-cold row uses wcs passives, as at the slow corner.

.. include:: vco_bias_table.rst

With the 40/48 um pair of the re-centred VCO the slow corner gives 81.1 uA and misses the 82 uA minimum by 1.1 %: the narrower PMOS needs more gate-source voltage, which lowers the tank's common mode and leaves the tail node 0.187 V instead of 0.224 V, and the tail's drain-voltage dependence takes the rest. With the 40/120 um pair the same bench gave 82.8 uA. The VCO's own swing row is met at slow with 0.832 V at its least (Saket VCO), so the miss is one of the budget, and ``tests/test_vco_bias.py::test_slow_corner_holds_tail`` stands in ``tests/misses``. The plan's remedy, a reference whose current does not fall with the supply, is not built.

The layout of ``vco_bias`` comes with the VCO block. The mirror generator's ``centroid`` style has no symmetric row for one reference pair and nine output pairs, so the mirror is drawn with two reference pairs and eighteen output pairs of 7.5 um fingers. The same total width in narrower fingers gave 81.4 uA at slow with the 24 um resistor segments, so the segments were shortened to 23.5 um.

You should note three limits of this bias:

- With 0.1 V across it the tail keeps 83 % of its current at typical and 87 % at slow. The drop is mostly the device's drain-voltage dependence, but the model's saturation voltage is 0.14 V at typical and 0.15 V at slow, so 0.1 V is at the edge of saturation. At the slow corner the tail would carry 72 uA at 0.1 V.
- At the slow-and-cold crossing the pair leaves the tail node only 0.070 V, below the 0.1 V that the budget allows for, and the tail carries 63.2 uA.
- With ``en`` low the wide tail device still leaks 0.16 uA at typical and 0.32 uA at slow, because its threshold voltage in the model is only about 0.18 V.

The bias start-up time is not measured by this testbench. The reference current has to charge about 900 um2 of mirror gate, and a sizing run (below) put the time to 90 % of the tail current near 200 ns at slow. The VCO's ``osc`` testbench will show it with the oscillator.

Sizing attempts
~~~~~~~~~~~~~~~

The slow minimum was the binding target. Each attempt below was judged by the ratio of the slow-corner tail current to the typical one, which must reach 82/110 = 0.745. The figures come from operating-point runs of the same circuit during sizing, with fingers 10 um wide, and those runs are not kept in the repository.

.. list-table::
   :header-rows: 1

   * - attempt
     - mirror
     - slow / typical
     - outcome
   * - 1
     - 2 um by 1 um fingers, 2 and 18
     - 0.70
     - missed; gate near 0.39 V, so too little of the supply was across the resistor
   * - 2
     - 10 um by 1 um fingers, 3 and 27
     - 0.71
     - missed; the lower gate voltage raised the reference's own ratio to 0.79, but the tail's drain-voltage dependence took it back
   * - 3
     - 10 um by 4 um fingers, 4 and 36
     - 0.75
     - met, but its 1600 um2 of gate took about 350 ns at slow to bring the tail to 90 % of its current after ``vdd`` and ``en`` ramped up in 20 ns, against about 200 ns for the chosen size
   * - chosen first
     - 15 um by 3 um fingers, 2 and 18
     - 0.74
     - met with the resistor set for the slow corner, but the mirror generator cannot draw one reference pair among nine output pairs symmetrically
   * - drawn
     - 7.5 um by 3 um fingers, 4 and 36, resistor segments 23.5 um
     - 0.74
     - met with the 40/120 um pair (82.8 uA at slow); with the 40/48 um pair 81.1 uA, missed (the table above)

Varactor
--------

``saket.primitives.varactor.varactor(layout, name, w, l, fingers, ratio=1.5, line=50e3, line_width=0.5, dummies=1)`` draws the tuning varactor of the VCO tank with its own bias. Each tank side has an inversion-mode PMOS varactor (drain and source on ``tune_p``, body on ``vdd``) and an NMOS one (drain and source on ``tune_n``, body on ``vss``). Each gate is coupled to its tank terminal through a cap_cmim, top plate on the tank side, and biased through an rppd line from a tap of a divider on ``vdd``. Both varactors invert further, and the capacitance rises, as ``tune_p - tune_n`` rises.

The divider is 80 equal rppd segments of 24/0.5 um from ``vdd`` to ``vss``, about 980 kohm, which draw 1.2 uA at typical. ``bias_n`` sits 30 segments below ``vdd`` (50/80 of the supply), ``bias_p`` 8 segments lower (42/80) and ``vmid`` 2 below that (40/80). ``vmid`` is a port, because the bank's off switches take their half-supply bias from it. Nothing in the cell is biased from ``tune_p`` or ``tune_n``, which carry only the varactors' channels and dummies.

The taps are set by the rails and not by the thresholds. In the VCO a depleted varactor passes about 90 % of its tank node's swing to its gate, even at a coupling of 1.5, so at the fast corner each gate swings about 1.2 V peak to peak. The gates must stay within 0.1 V of the rails (``rail_excess``), so the PMOS gate's mean cannot sit much below half the supply and the NMOS gate's not much above five eighths of it. A replica that put each gate a threshold away from the 0.6 V tuning common mode, as the first VCO did, would bias the PMOS gate near 0.1 V, where its swing reaches 0.5 V below ground. With the gates near mid-supply the varactors tune through the part of each cycle in which the swing carries them across their threshold, so the tuning depends on the swing. The VCO's tuning curves (Saket VCO) are therefore the varactor's figures that count, and the bench below, at 0.5 V peak, only shows the sense.

.. list-table::
   :header-rows: 1

   * - argument
     - meaning
   * - ``w``, ``l``
     - finger width and gate length of the four varactors in um, with the limits of ``mos``
   * - ``fingers``
     - fingers of each varactor, an even number of at least 2
   * - ``ratio``
     - coupling cap_cmim over the gate's oxide capacitance (3.9 e0 / TOXO times W times L), at least 1
   * - ``line``, ``line_width``
     - gate bias line in ohm (at least 50 kohm) and its rppd width in um
   * - ``dummies``
     - dummy fingers at each end of every MOS row, on the row's source net

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - connection
   * - ``outp``, ``outn``
     - TopMetal1 strap across the two top plates of a side
     - tank terminals
   * - ``tune_p``, ``tune_n``
     - Metal4 trunk
     - drains and sources of the PMOS and of the NMOS varactors
   * - ``vmid``
     - Metal4 trunk
     - the divider's tap at half the supply, an output for the bank's off bias
   * - ``vdd``
     - Metal4 trunk
     - n rings of the PMOS devices and the top of the divider
   * - ``vss``
     - Metal4 trunk
     - p rings of the NMOS devices, every resistor ring and the bottom of the divider

Every MOS sits in its own guard ring. The varactors stand in one row in mirrored order, PMOS and NMOS on the ``outp`` side and NMOS and PMOS on the ``outn`` side, so that both tank terminals see the same structure. The capacitors are placed above their varactors, and each bottom plate comes down on Metal5 to the varactor's gate. The four gate lines and the four parts of the divider are ``bias_resistor`` cells in a row below a channel of Metal4 trunks, one per net. The varactor row reaches the trunks with Metal3 risers from above and the resistor row with Metal5 risers from below, so the two never cross on one layer. No part of the divider is a single segment, because the two ends of one segment share a column and their risers would meet. The inner nets carry the names of the schematics: ``gate_pp``, ``gate_pn``, ``gate_np``, ``gate_nn``, ``bias_p`` and ``bias_n``.

The schematics ``xschem/varactor_vco.sch`` and ``xschem/varactor_small.sch`` are generated by ``python3 xschem/varactor_sch.py`` from the sizes in ``blocks/gallery.py`` and the resistor and capacitor sizing functions, and list every rppd segment and every dummy.

.. list-table::
   :header-rows: 1

   * - cell
     - each varactor
     - coupling cap_cmim (PMOS, NMOS)
     - area (um2)
   * - ``varactor_vco``
     - 38 fingers of 2.0/0.5 um
     - 25.75 um and 24.145 um square
     - 16441
   * - ``varactor_small``
     - 8 fingers of 1.25/0.5 um
     - 9.305 um and 8.725 um square
     - 12788

Most of the area is the row of resistors, which is the same in both cells and 210 um long.

.. image:: pictures/varactor_vco.png
   :width: 100%
.. image:: pictures/varactor_small.png
   :width: 100%

Capacitance against tuning
~~~~~~~~~~~~~~~~~~~~~~~~~~

The testbench ``benches/varactor.sch`` holds both cells. ``tune_p`` and ``tune_n`` come from ideal sources at a 0.6 V common mode, and two sources drive each cell's ``outp`` and ``outn`` at 0.6 V plus and minus 0.25 V at 403.5 MHz, a differential drive of 0.5 V peak. For each of -0.6, -0.3, 0, +0.3 and +0.6 V of ``tune_p - tune_n`` the bench runs a transient of 12 cycles at a fixed step of 1/50 cycle. The differential capacitance is the quadrature part of the fundamental differential current over the last 6 cycles, divided by omega times 0.5 V, printed as ``c_m06`` to ``c_p06`` (and ``c_m06_small`` and so on). The post script ``benches/post/varactor.py`` prints ``least_step_ff``, the least rise between neighbouring points, and ``span_ff``, the capacitance at +0.6 V less that at -0.6 V, with ``_small`` names for the small cell. The row ``varactor_sense`` asks a least step of 0.5 fF of ``varactor_vco`` at every corner.

The figures below were printed by ``signoff run signoff/primitives.toml`` on the netlists that Magic extracted from the layouts. The whole run took 55 s on the machine's shared cores.

.. list-table:: ``varactor_vco``, large-signal differential capacitance (fF)
   :header-rows: 1

   * - corner
     - -0.6 V
     - -0.3 V
     - 0
     - +0.3 V
     - +0.6 V
     - span
     - least step
   * - typical (tt, 1.2 V, 37 C)
     - 132.7
     - 133.6
     - 138.4
     - 165.8
     - 219.7
     - 87.0
     - 0.9
   * - slow (ss, 1.08 V, 85 C)
     - 133.9
     - 134.6
     - 136.0
     - 152.4
     - 211.8
     - 77.9
     - 0.7
   * - fast (ff, 1.32 V, -20 C)
     - 131.4
     - 132.7
     - 147.6
     - 187.2
     - 221.7
     - 90.3
     - 1.3

.. list-table:: ``varactor_small``, large-signal differential capacitance (fF)
   :header-rows: 1

   * - corner
     - -0.6 V
     - -0.3 V
     - 0
     - +0.3 V
     - +0.6 V
     - span
     - least step
   * - typical
     - 23.7
     - 23.8
     - 24.3
     - 27.6
     - 34.1
     - 10.4
     - 0.1
   * - slow
     - 23.9
     - 24.0
     - 24.1
     - 25.9
     - 33.3
     - 9.3
     - 0.1
   * - fast
     - 23.4
     - 23.6
     - 25.2
     - 30.1
     - 34.1
     - 10.7
     - 0.1

At this drive the span of the VCO size is 87.0 fF at typical, 77.9 fF at slow and 90.3 fF at fast, but most of it lies above 0 V. Below 0 V the gates do not reach their thresholds at 0.25 V a side, so the capacitance rises by only 0.7 to 1.3 fF per step there, just above the 0.5 fF that the row asks. In the VCO each gate swings two to four times as far, and the codes tune over the whole range (Saket VCO, Tuning). The small cell rises by only 0.1 fF per step below 0 V, and no row is set on it.

Note that a short run does not reach the bias's own steady state. A gate line of 50 kohm with the divider's tap behind it, against about 1 pF of coupling capacitance, settles in about 0.3 us, and with a swing the gate's mean can drift by a few millivolts from its DC value over that time. The bench started from the DC operating point, so its figures hold for that gate charge.

The run length follows the flow budget of 2 minutes of CPU per ngspice run. At the slow corner, 20 cycles at a step of 1/100 cycle took 269 s of CPU on the extracted netlists, and 12 cycles at 1/50 took 81 s, with every capacitance within 0.25 fF of the longer run.

Divider taps
~~~~~~~~~~~~

The bench prints the divider's taps at zero differential tuning. Both cells give the same values to within 6 uV, and each tap is its fraction of the corner's supply.

.. list-table::
   :header-rows: 1

   * - corner
     - ``bias_p`` (V)
     - ``bias_n`` (V)
     - ``vmid`` (V)
   * - typical
     - 0.630
     - 0.750
     - 0.600
   * - slow
     - 0.567
     - 0.675
     - 0.540
   * - fast
     - 0.693
     - 0.825
     - 0.660

Quality factor
~~~~~~~~~~~~~~

The bench also runs a small-signal AC analysis at 403.5 MHz at every point and prints the differential Q (``q_m06`` to ``q_p06``) and capacitance (``cs_m06`` to ``cs_p06``).

.. list-table:: ``varactor_vco``, differential Q at 403.5 MHz
   :header-rows: 1

   * - corner
     - -0.6 V
     - -0.3 V
     - 0
     - +0.3 V
     - +0.6 V
   * - typical (tt, 1.2 V, 37 C)
     - 21.6
     - 21.8
     - 22.0
     - 27.6
     - 42.7
   * - slow
     - 23.3
     - 23.5
     - 23.7
     - 24.6
     - 43.1
   * - fast
     - 19.9
     - 20.1
     - 20.7
     - 36.0
     - 42.3

``varactor_small`` gives 4.3 at -0.6 V to 7.3 at +0.6 V at typical.

The loss is the gate bias line. The rppd model lumps each segment's body capacitance at its two ends, and a line of 0.5 um width has about 508 ohm/um and 95 aF/um, so at 403.5 MHz it is an RC line with a characteristic impedance near 46 kohm that decays within about 130 um. Seen from the gate, a line much longer than that looks like about 65 kohm in parallel with its own capacitance, whatever its DC value. The 50 kohm lines are drawn as 4 segments of 24.3 um, so the extracted netlist sees the line as it is. A single straight segment of the same length would hide this in the lumped model. In sizing runs of the first varactor on the schematic (not kept in the repository), an ideal 200 kohm resistor in place of each line gave Q from 14 to 60, and a line four times as long gave the same Q as the drawn one.

At typical the loss is a differential parallel resistance of 65 kohm at -0.6 V to 79 kohm at +0.6 V (Q over omega times the small-signal capacitance of 132.2 and 213.1 fF). It lowers the inductor's own 24 kohm to about 18 kohm before the bank is added, and the tank budget asks 12 kohm with the bank at Q 50 and the varactors, so the varactor takes most of the room that the budget leaves. A higher-resistance line (a narrower or higher-sheet resistor) would raise the characteristic impedance, and so the Q, roughly with the square root of its resistance per length.

Checks by hand
~~~~~~~~~~~~~~

``tests/test_varactor.py`` runs the bench at typical with an ideal 64 fF and 32 fF capacitor in place of the cells. The measure reads 64.20 fF and 32.10 fF at every point, within 0.3 %. The same file compares the small-signal capacitance with the oxide capacitance from TOXO and EPSROXO of the kit's PSP cards (17.5 fF/um2 for the PMOS and 15.4 fF/um2 for the NMOS) times W times L, in series with the coupling capacitors. With the gates near mid-supply the varactors do not invert within the tuning range at a small signal, so the test stretches the tuning inputs to twice the range, ``tune_p`` at 1.2 V and ``tune_n`` at 0 V. On the schematic ``varactor_vco`` then gives 301.8 fF against 375.5 fF by hand, a ratio of 0.80, which misses the 10 % tolerance. The kit's PSP model gives an inversion capacitance of only 0.67 (PMOS) to 0.83 (NMOS) of that oxide value at these biases, and the test is listed in ``tests/misses``. ``test_divider_taps`` checks that the segment counts put ``bias_n``, ``bias_p`` and ``vmid`` at 50/80, 42/80 and 40/80 of the supply, and ``test_ports_and_devices`` that the drawn cell has those counts. The guard-ring check passes on both cells against their schematics.
