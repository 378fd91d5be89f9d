Boost rail
==========

``gate_boost`` pumps the rail ``vboost`` that feeds the short string for start-up code 15 of the ladder, so the start level can rise above a 1.14 V supply. It is a two-phase cross-coupled voltage doubler. The kit NAND ``xgate`` lets ``clk`` through while ``en`` is high, and ``xphase1`` (buffer) and ``xphase2`` (inverter) drive the bottom plates of the two flying capacitors in antiphase. The top plates ``fly1`` and ``fly2`` swing between vdd and twice vdd. The thick-oxide NMOS pair refills the low plate from vdd and the thick-oxide PMOS pair passes the high plate to ``vboost``, each gated by the opposite plate. The PMOS wells sit on ``vboost``.

While ``en`` is low the clock stops with ``phase1`` high and ``phase2`` low, and ``Mhold`` ties ``vboost`` to vdd. Its gate ``hold`` comes from a latch level shifter in the ``vboost`` domain, which pulls it to vss while ``en`` is low and to ``vboost`` while ``en`` is high. The wells, the latch and the switch gates of the ``vboost`` domain therefore stay defined when the pump is off.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - in
     - 125 MHz reference clock, vdd level
   * - ``en``
     - in
     - pump on when high, vdd level
   * - ``vboost``
     - out
     - pumped rail, held at vdd while ``en`` is low
   * - ``vdd``
     - supply
     - 1.2 V
   * - ``vss``
     - supply
     - ground

Devices
-------

Every MOS device of the pump and the hold switch is thick oxide. The kit cells stay in the vdd domain.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - ``xgate``
     - sg13g2_nand2_1
     - drives two cell inputs only
   * - ``xphase1``, ``xphase2``
     - sg13g2_buf_2, sg13g2_inv_2
     - phase edges of 0.1 to 0.3 ns on 0.86 pF
   * - ``xenb``
     - sg13g2_inv_1
     - drives one shifter gate
   * - ``Cfly1``, ``Cfly2``
     - cap_cmim 24 µm × 24 µm, 0.86 pF
     - rise at ss within half the budget
   * - ``Mn1``, ``Mn2``
     - sg13_hv_nmos 8 µm / 0.45 µm, 2 fingers
     - refill a plate within a half cycle
   * - ``Mp1``, ``Mp2``
     - sg13_hv_pmos 12 µm / 0.45 µm, 2 fingers
     - 1.5 times the NMOS for the weaker holes
   * - ``Mhold``
     - sg13_hv_pmos 40 µm / 0.45 µm, 8 fingers
     - under 10 mV drop at 10 µA at ss, 125 °C
   * - ``Mshift1``, ``Mshift2``
     - sg13_hv_nmos 1 µm / 0.6 µm
     - overpower the latch at 1.14 V of gate drive, see all of ``vboost``
   * - ``Mlatch1``, ``Mlatch2``
     - sg13_hv_pmos 0.3 µm / 1.2 µm
     - weak, so the pull-downs win
   * - ``Cres``
     - cap_cmim 18 µm × 18 µm, 0.49 pF
     - about halves the ripple with the 0.5 pF load

The pump devices see about vdd between drain, source and gate, so they use the shortest thick-oxide length of 0.45 µm. The shifter sees all of ``vboost`` between drain and source and uses 0.6 µm and more. The schematic also carries wire and bottom-plate estimates of 10 fF on ``fly1``, ``fly2`` and ``vboost`` and 5 fF on each phase.

Wider pump switches do not help. With 20 µm plates, widening the NMOS from 10 to 16 µm and the PMOS from 16 to 24 µm lowered the level at ss and -40 °C from 2.07 to 1.96 V and slowed the rise from 171 to 203 ns (scratch deck). That points to their capacitance on the flying nodes, which divides the plate swing.

Figures
-------

The check ``benches/checks/boost.py`` runs the schematic netlist for 0.5 µs at every corner of ``benches/checks/run.py``. ``clk`` is an ideal 125 MHz pulse with 50 ps edges, ``en`` rises at 50 ns in 50 ps, and ``vboost`` is loaded with 10 µA and 0.5 pF. Run it with ``python3 benches/checks/boost.py --out DIR --jobs 2`` after ``make netlist``. It exits nonzero on any failure or unreadable result.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
     - Measured as
   * - Rise
     - at most 250 ns
     - time after ``en`` rises until ``vboost`` stays above 90% of its step to the settled level
   * - Level
     - 1.8 to 2.4 V
     - mean over the last 100 ns, which must agree with the 100 ns before within 10 mV
   * - Power
     - at most 0.2 mW
     - mean power from vdd over the last 100 ns, load included
   * - Thick-oxide stress
     - at most 3.0 V
     - largest gate-source, gate-drain, drain-source and gate-bulk voltage of any thick-oxide device over the whole run
   * - Thin-oxide stress
     - at most 1.6 V
     - largest voltage across any terminal pair of any device in the kit cells
   * - Off level
     - within 10 mV
     - ``vboost`` minus vdd at its largest from 20 to 50 ns, with ``en`` low
   * - Off clock
     - at most 50 mV
     - peak-to-peak swing of ``phase1`` and ``phase2`` from 20 to 50 ns

The level window is this cell's reading of "about 2 V". Drain-bulk and source-bulk voltages of the thick-oxide devices are printed as ``junction_v`` and not held. The ripple is printed with no limit.

Every corner passes (``benches/checks/boost.py``, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise
     - Level
     - Ripple
     - Power
     - Thick
     - Thin
     - Junction
     - Off level
   * - tt
     - 67 ns
     - 2.257 V
     - 17.8 mV
     - 51 µW
     - 2.32 V
     - 1.28 V
     - 2.32 V
     - -4.1 mV
   * - ss
     - 123 ns
     - 2.122 V
     - 14.7 mV
     - 46 µW
     - 2.19 V
     - 1.22 V
     - 2.19 V
     - -5.7 mV
   * - ff
     - 44 ns
     - 2.367 V
     - 21.9 mV
     - 57 µW
     - 2.42 V
     - 1.34 V
     - 2.42 V
     - -2.9 mV
   * - ss_cold
     - 111 ns
     - 2.138 V
     - 12.4 mV
     - 45 µW
     - 2.22 V
     - 1.25 V
     - 2.22 V
     - -5.3 mV
   * - ff_hot_low
     - 71 ns
     - 2.122 V
     - 18.9 mV
     - 49 µW
     - 2.17 V
     - 1.20 V
     - 2.17 V
     - -4.2 mV
   * - ss_bcs
     - 123 ns
     - 2.103 V
     - 16.4 mV
     - 46 µW
     - 2.17 V
     - 1.22 V
     - 2.17 V
     - -5.7 mV
   * - ff_wcs
     - 43 ns
     - 2.389 V
     - 19.6 mV
     - 58 µW
     - 2.44 V
     - 1.34 V
     - 2.44 V
     - -2.9 mV
   * - tt_cold
     - 54 ns
     - 2.380 V
     - 19.1 mV
     - 56 µW
     - 2.44 V
     - 1.35 V
     - 2.44 V
     - -3.4 mV
   * - tt_hot
     - 87 ns
     - 2.127 V
     - 16.9 mV
     - 48 µW
     - 2.19 V
     - 1.21 V
     - 2.19 V
     - -4.8 mV

The rail settles near twice vdd less about 0.13 V, so it follows the supply. At ff and at tt with -40 °C it sits within 20 mV of the top of the level window, and with a lighter load it would rise toward 2.5 V. The thick-oxide worst is the gate-bulk voltage of ``Mn2`` (a plate at twice vdd over a grounded well), and the same voltage appears drain-bulk on ``Mn1``. The thin-oxide worst is in ``xphase1`` at all but one corner, because the plates push its output about 80 mV beyond the rails. Of the power, twice the load current from vdd (24 µW at 1.2 V) is the load's share. A run with a 6 ps step limit at ss and ff gave the same figures within 0.5%.

With en low
-----------

The clock stops at the phase drivers. Their outputs move by less than 2.1 mV, although ``clk`` still couples about 80 mV into ``gated`` through the NAND. ``Mhold`` holds ``vboost`` 2.9 to 5.7 mV below vdd with the 10 µA load. When ``en`` falls after the pump has settled, ``vboost`` returns to within 10 mV of vdd in 5 ns at ff and 12 ns at ss (scratch deck from the check with ``en`` falling at 300 ns, schematic).

That falling edge of ``en`` kicks two released nodes below vss. The node between the NMOS of ``xgate`` goes to -0.34 V, which puts 1.56 V across its upper NMOS at ff, and ``shift`` goes to -0.50 V, which puts 2.83 V across ``Mlatch1`` at ff (2.51 V at ss). Both are within the limits but with little margin, and the check does not run this edge. Halving the width of ``Mshift1`` and ``Mshift2`` only moved ``Mlatch1`` to 2.81 V, because the drain junction already clamps the node, so they were kept.

Design notes
------------

The first sizing used 12 µm × 12 µm flying capacitors with 2 µm NMOS and 4 µm PMOS. The NMOS could not refill a plate within a half cycle, the low plate sank to 0.6 V and the rail crept to 2.05 V in 170 ns at tt. Larger plates and wider switches fixed it, up to the sizes above.

With a 20 ps step limit ngspice stopped on a clock edge between 132 and 228 ns with "timestep too small" at ss, ff and ff with 125 °C, and at tt with the first sizes. Limits of 12, 15 and 17 ps ran through at every corner tried, so the check uses 12 ps, which does not divide the 4 ns half period.

The first off-clock figure included ``gated`` and read 76 mV at tt, which was coupling from ``clk`` through the NAND and not a clock. The check now reads the phase nodes that drive the plates.
