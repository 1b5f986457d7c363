.. written by build/venv/bin/python -m edtile.views.datasheet --table build/tables/pfal_cells.csv --traces build/char/traces --out build/datasheets

pfal_and2 datasheet
===================

``pfal_and2`` is a PFAL AND gate for one phase of the four-phase power clocks. It evaluates Y = A & B in dual rail, and Y_N carries the complement of Y. Its function network (NMOS A and B in series from PC to Y, and NMOS A_N and B_N in parallel from PC to Y_N) lifts one rail with PC, and a cross-coupled latch (two PMOS from PC, two NMOS to VSS) completes and holds the swing.

The cell holds 8 transistors (2 ``sg13_hv_pmos`` and 6 ``sg13_hv_nmos``, L = 0.45 um) and is 15 sites of ``pal3v3`` wide (7.2 x 6.72 um).

Function
--------

.. list-table::
   :header-rows: 1

   * - A
     - A_N
     - B
     - B_N
     - Y
     - Y_N
   * - 0
     - 1
     - 0
     - 1
     - 0
     - 1
   * - 0
     - 1
     - 1
     - 0
     - 0
     - 1
   * - 1
     - 0
     - 0
     - 1
     - 0
     - 1
   * - 1
     - 0
     - 1
     - 0
     - 1
     - 0

The outputs are valid in hold, when a cell on the next phase evaluates them.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 14 12 62

   * - Name
     - Direction
     - Use
     - Description
   * - A
     - INPUT
     - SIGNAL
     - true rail of input A
   * - A_N
     - INPUT
     - SIGNAL
     - complement rail of input A
   * - B
     - INPUT
     - SIGNAL
     - true rail of input B
   * - B_N
     - INPUT
     - SIGNAL
     - complement rail of input B
   * - PC
     - INOUT
     - POWER
     - power clock of the cell's phase, which supplies the cell and biases its NWell and PMOS bulks
   * - Y
     - OUTPUT
     - SIGNAL
     - true rail of the output
   * - Y_N
     - OUTPUT
     - SIGNAL
     - complement rail of the output
   * - VDD
     - INOUT
     - POWER
     - row supply rail, which no device of the cell uses
   * - VSS
     - INOUT
     - GROUND
     - ground of the NMOS latch and bulks, and of the substrate tie

Protocol
--------

The cell is placed on one phase PCk and takes its inputs from cells on PC(k-1). Each power clock is a trapezoid in four equal quarters of its period T, and PCk lags PC0 by k T/4. The inputs must follow the table below, as the outputs of a PFAL cell on the previous phase do.

.. list-table::
   :header-rows: 1

   * - Phase of PCk
     - PCk
     - Inputs (A, A_N, B, B_N)
     - Outputs (Y and Y_N)
   * - evaluate
     - rises from 0 V to the amplitude
     - valid, each pair complementary
     - one rail follows PC up, the other stays low
   * - hold
     - high
     - fall to 00
     - held by the latch
   * - recover
     - falls to 0 V
     - 00
     - the high rail follows PC down to the residue
   * - wait
     - low
     - valid again (the next word)
     - residue on the old high rail, both rails undriven

A pair that is not complementary while PC rises leaves the latch undecided, and the Verilog model then gives x on both outputs. Every output must meet the stated swing, whose limits are listed beside the measured levels below.

Measured figures
----------------

The cell was measured on its extracted netlist on PC1 of four-phase power clocks, with ramps of T/4. Its inputs are shaped as the outputs of a stage on PC0 (00 in every recover), and its outputs drive an extracted ``pfal_buf`` on PC2 and 2 fF of wiring on each rail. The input pattern is a word sequence in which every input word follows every other. The figures come from the characterisation run of ``make char``, in ``build/char/typ_3p3V_25C/pfal_and2/vectors`` and ``build/char/slow_3p0V_125C/pfal_and2/vectors``, and are rounded to three significant digits.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 12

   * - Figure
     - Unit
     - typ_3p3V_25C
     - slow_3p0V_125C
     - Limit
   * - Process
     -
     - tt
     - ss
     -
   * - Supply and PC amplitude
     - V
     - 3.30
     - 3.00
     -
   * - Temperature
     - C
     - 25.0
     - 125
     -
   * - PC period T
     - ns
     - 100
     - 100
     -
   * - Highest 0 at the end of hold
     - V
     - 6.02e-05
     - 8.52e-05
     - at most 0.5
   * - Lowest 1 at the end of hold
     - share of amplitude
     - 1.00
     - 1.00
     - at least 0.9
   * - Residue at the end of recover
     - V
     - 0.382
     - 0.336
     - at most 0.5
   * - Latency, PC to the rising rail at half amplitude
     - ns
     - 0.0609
     - 0.106
     -
   * - Peak PC current
     - uA
     - 2.57
     - 2.08
     -
   * - RMS PC current
     - uA
     - 1.04
     - 0.936
     -
   * - PC energy per cycle
     - fJ
     - 6.16
     - 5.20
     -
   * - VDD energy per cycle, window rule
     - fJ
     - 0
     - 0
     -
   * - VDD energy per cycle, instant by instant
     - fJ
     - 4.08
     - 3.38
     -
   * - Input energy per cycle
     - fJ
     - -11.1
     - -8.65
     -
   * - Output energy per cycle
     - fJ
     - 6.66
     - 5.21
     -
   * - Heat per cycle
     - fJ
     - 1.73
     - 1.76
     -

Currents and energies are taken over the steady-state window of the run and given per cycle. The levels are judged on every word but the first.

- PC energy is signed, so the energy that the power clock takes back in recover is credited to the cell.
- VDD energy is given by the window rule first and instant by instant second. The window rule integrates VDD over the whole window and counts the result once if it is positive, because the rail absorbs displacement charge that the well hands back later. The instant figure counts only the instants at which VDD delivers and is an upper bound.
- Input energy is signed and is negative where the cell hands energy back to the stage that drives it.
- Output energy is what the load hands into the cell through Y and Y_N, signed.
- Heat is the sum of the PC, VDD, input and output energy, with VDD taken as its signed window integral.

With every input held at 1 from cycle to cycle (the ``constant`` run beside each of the runs above), the cell gives the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - typ_3p3V_25C
     - slow_3p0V_125C
   * - Peak PC current
     - uA
     - 1.84
     - 1.60
   * - PC energy per cycle
     - fJ
     - 6.32
     - 5.28
   * - Heat per cycle
     - fJ
     - 1.40
     - 1.50

Load on the power clock
-----------------------

The cell loads its phase with the charge that PC delivers into it every cycle. The charge counts only the instants at which PC delivers and includes the extracted wiring on PC, the NWell junction and the charge into the output load. It depends on the data, so it is given for the switching input of the runs above and for the constant input (every input held at 1), each with its effective capacitance (the charge divided by the amplitude). A power-clock generator must deliver the sum of the charge per cycle over every cell on its phase.

The last three rows give the part of the load that does not depend on the data. It is contained in both charges and both effective capacitances and must not be added to them. The wiring is the extracted capacitance on PC, which includes 0.369 fF from PC to VDD. The junction is the kit's ``dsub_2kv_mod`` diode (cj = 99.77 aF/um2, vj = 0.4547 V, m = 0.5, no sidewall term) over the cell's NWell that holds a well tie (21.168 um2), and its figure is its charge from 0 V to the amplitude, divided by the amplitude.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - typ_3p3V_25C
     - slow_3p0V_125C
   * - PC charge per cycle, switching input
     - fC
     - 40.5
     - 36.3
   * - Effective PC capacitance, switching input
     - fF
     - 12.3
     - 12.1
   * - PC charge per cycle, constant input
     - fC
     - 39.8
     - 35.6
   * - Effective PC capacitance, constant input
     - fF
     - 12.1
     - 11.9
   * - PC wiring capacitance
     - fF
     - 1.74
     - 1.74
   * - NWell junction capacitance
     - fF
     - 1.09
     - 1.12
   * - Part that does not depend on the data
     - fF
     - 2.83
     - 2.86

Input capacitance
-----------------

The input capacitance of a pin is the charge that its driver delivers during the pin's rising ramp, divided by the amplitude. The driving stage must supply it in its own evaluate.

.. list-table::
   :header-rows: 1

   * - Pin
     - Unit
     - typ_3p3V_25C
     - slow_3p0V_125C
   * - A
     - fF
     - 1.82
     - 1.77
   * - A_N
     - fF
     - 1.45
     - 1.39
   * - B
     - fF
     - 1.77
     - 1.73
   * - B_N
     - fF
     - 1.51
     - 1.45

Maximum rate
------------

The maximum PC rate of ``pfal_and2`` is 50.0 MHz. It is the least of the rates at the corners below and is set at typ_3p3V_25C. This rate holds for the load of the measured figures, one extracted ``pfal_buf`` on the next phase and 2 fF of wiring on each rail. A rail that drives more is left with a higher residue, so its rate is lower, and ``pal_chain4`` fails the stated residue on its inner nets at T = 20 ns at ``typ_3p3V_25C``, with every word right.

The maximum PC rate at a corner is 1 over the shortest period of the rate search (100, 50, 40, 30, 20, 15, 10, 7, 5, 3, 2 ns) at which the cell gives the right word and meets the stated swing, at that period and at every longer one. The search runs the periods longest first and stops at the first missed period, and the table gives the first way in which the cell misses there. At T = 100 ns the search takes the runs above, and at every shorter period it runs a word sequence in which every input word follows every other. The rate runs sit beside the runs above, with the period in the folder name (such as ``build/char/typ_3p3V_25C/pfal_and2/vectors_t20ns``). Every other figure of this datasheet is taken at T = 100 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - typ_3p3V_25C
     - slow_3p0V_125C
   * - Maximum PC rate
     - MHz
     - 50.0
     - 66.7
   * - Shortest period met
     - ns
     - 20.0
     - 15.0
   * - First period missed
     - ns
     - 15.0
     - 10.0
   * - Miss at that period
     -
     - residue 0.522 V is above 0.50 V
     - residue 0.552 V is above 0.50 V
   * - Word sequence below T
     -
     - vectors
     - vectors

One cycle
---------

.. figure:: pfal_and2.svg
   :alt: PC, Y, Y_N and the PC current of pfal_and2 over one cycle

   One cycle of ``pfal_and2`` at typ_3p3V_25C (cycle 15, word 11), from the characterisation run of ``make char`` in ``build/char/typ_3p3V_25C/pfal_and2/vectors``. The upper panel shows PC, Y and Y_N in volts and the lower panel the current that PC delivers in uA. The ramps are shaded.
