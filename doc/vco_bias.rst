VCO bias start
==============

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
-----

.. list-table::
   :header-rows: 1

   * - device
     - size
     - reason
   * - reference resistor ``R1`` to ``R13``
     - rppd, 13 equal segments of 1.0 um by 24 um, b = 0, body on ``vss``, 81.6 kohm at typical
     - sets the reference current (11.8 uA at typical) and is chosen from the slow-corner minimum
   * - reference ``MNR`` and tail ``MNT``
     - sg13_lv_nmos, fingers of 15 um by 3 um, 2 and 18 fingers (ratio 9)
     - weak inversion for headroom, long L for the slow-to-typical ratio
   * - mirror dummies ``MND``
     - one 15 um by 3 um finger at each end of the row, gate, source and drain on ``vss``
     - matching of the end fingers
   * - supply switch ``MPS``
     - sg13_lv_pmos, 4 um by 0.13 um
     - about 6 mV drop at the reference current
   * - inverter ``MPI``, ``MNI`` and gate pull-down ``MNO``
     - 1 um, 0.5 um and 1 um by 0.13 um
     - logic only

The mirror is run deep in weak inversion so that its gate sits near 0.24 V. That helps in two ways. The tail keeps its current down to a low drain voltage, which the pair needs because it leaves the tail only about 0.22 V at the slow corner. And a low gate voltage leaves most of the supply across the resistor, so the reference current falls less when the supply drops to 1.08 V. The ratio of 9 keeps the reference near 12 uA, so the core and reference together draw about 125 uA at typical.

The reference alone falls to 0.79 of its typical value at the slow corner. The supply loses 10 %, and the resistor at wcs and 85 C is about 11 % higher. The tail falls further, to 0.74 of typical, because the kit's NMOS shows a strong drain-voltage dependence even in weak inversion. At typical the tail node sits at 0.36 V, well above the reference device's 0.24 V, which lifts the tail current. At slow the two are nearly equal. Note that 110 uA at typical and 82 uA at slow therefore cannot both hold with this mirror. The resistor is set for the slow minimum with about 2 % margin, and the typical tail comes out at 112.6 uA, with a supply current of 124.4 uA.

Results
-------

The table was made by ``characterise/vco_bias.py``, which runs the ``vco_bias`` testbench (``benches/vco_bias.sch``) at each condition. To remake it, run ``make build/benches/vco_bias.spice`` and then ``python3 characterise/vco_bias.py``. The testbench loads the tail with ``cross_pair_vco``, its outputs joined through 0.1 ohm for the inductor's DC path, and runs an operating point. A second copy of the cell has its tail held at 0.1 V. The last column is the operating point again with ``en`` low. The slow-and-cold row uses wcs passives, as at the slow corner.

.. include:: vco_bias_table.rst

The slow corner meets the 82 uA minimum. Its supply current is a little above the 90 uA of the budget, because the tail runs 2 % above its minimum.

You should note three limits of this bias:

- With 0.1 V across it the tail keeps 83 % of its current at typical and 87 % at slow. The drop is mostly the device's drain-voltage dependence, but the model's saturation voltage is 0.14 V at typical and 0.15 V at slow, so 0.1 V is at the edge of saturation. At the slow corner the tail would carry 73 uA at 0.1 V.
- At the slow-and-cold crossing the pair leaves the tail node only 0.094 V, below the 0.1 V that the budget allows for, and the tail carries 68.8 uA.
- With ``en`` low the wide tail device still leaks 0.25 uA at typical and 0.5 uA at slow, because its threshold voltage in the model is only about 0.18 V.

The bias start-up time is not measured by this testbench. The reference current has to charge about 900 um2 of mirror gate, and a sizing run (below) put the time to 90 % of the tail current near 200 ns at slow. The VCO's ``osc`` testbench will show it with the oscillator.

Sizing attempts
---------------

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
   * - chosen
     - 15 um by 3 um fingers, 2 and 18
     - 0.74
     - met with the resistor set for the slow corner; an even finger count suits the ``mos`` generator, whose drains are shared by finger pairs
