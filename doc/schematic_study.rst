Schematic study of the PFAL cells
=================================

The schematic study runs the hand-written schematics of ``pfal_buf`` and ``pfal_and2`` in ngspice at both locked corners, before any layout exists. It shows what the PMOS bulk on the power clock is worth against a bulk on VDD (Design review of the edtile plan, finding R1), and it is where the width ratio of the function NMOS to the latch NMOS was chosen. It also runs ``pfal_xor2`` and ``pfal_mux2`` at their committed sizes with the bulk on PC. The study reads the device sizes from the X lines of the schematics in ``cells/spice/`` on every run, so it always runs the committed schematics.

The committed sizes are the outcome of the study. Every device has L = 0.45 um and one finger.

.. list-table::
   :header-rows: 1

   * - Devices
     - ``pfal_buf``
     - ``pfal_and2``
     - W (um)
   * - Function NMOS
     - XF1, XF2
     - XFA, XFB, XFAN, XFBN
     - 0.5
   * - Latch NMOS
     - XN1, XN2
     - XN1, XN2
     - 0.5
   * - PMOS (bulk on PC)
     - XP1, XP2
     - XP1, XP2
     - 0.6

The function-to-latch width ratio is therefore 1. The reasons are given in `Choice of the ratio`_ below.

Running the study
-----------------

.. list-table::
   :header-rows: 1

   * - Command
     - Runs
     - Tables
   * - ``build/venv/bin/python -m edtile.studies.schematic --out build/studies/schematic --jobs N`` (``make studies``)
     - 34 ngspice runs, 44 s to 49 s of wall time in two runs with ``--jobs 2`` on two cores (``taskset -c 0,1``)
     - both corner tables, the ratio sweep at ``typ_3p3V_25C`` and T = 100 ns, the NMOS thresholds
   * - the same with ``--sweep``
     - 94 ngspice runs, 75 s with ``--jobs 3`` on three cores (``taskset -c 2,3,4``)
     - in addition the ratio sweep at ``slow_3p0V_125C`` and at T = 10 ns and 2 ns at both corners

The study writes ``results.csv`` (one row per case of ``pfal_buf``, and for each gate one per input vector and data pattern) and ``report.rst`` into its ``--out`` folder, and each deck with its waveforms into a folder of its own below it. It prints a line per finished run, and it starts the longest runs first. It exits with status 1 when a committed cell with its bulk on PC evaluates a wrong word or misses the stated swing at either corner, that is when its residue is above 0.5 V or not below the measured NMOS threshold, its highest low is above 0.5 V, or its lowest high is below 90 % of the PC amplitude. The study reads these limits from the rows ``pfal_residue``, ``pfal_highest_low`` and ``pfal_lowest_high`` of the sign-off configuration. A case whose sizes lie outside the layout generator's range stops the study before any run, and so does a schematic that is missing, cannot be read, or whose ports are not those that the testbench connects. The rows with the bulk on VDD are reported and not judged. A failed ngspice run or an output that cannot be read stops the study with the path of the deck.

Testbench
---------

The stage under test sits on PC1. The power clocks are trapezoids of period T = 100 ns in four 25 ns quarters (evaluate, hold, recover, wait), with the corner's supply as amplitude. Its inputs are PWL sources shaped as the outputs of a stage on PC0 would be. They rise during the wait of PC1, are valid through evaluate, fall during hold and are 00 through recover. The clocks and input shapes come from ``edtile/clocks.py``. The inputs carry one word beyond the last measured cycle, so every measurement window starts and ends on the same input levels.

The load of Y and Y_N is one ``pfal_buf`` on PC2 with the same sizes and the same bulk choice as the stage under test, plus 2 fF of wiring capacitance from each of Y and Y_N to VSS. For ``pfal_and2`` the load is a ``pfal_buf`` at the same ratio. The load's outputs carry 2 fF each, and its VDD pin is on a source of its own. For the bulk-on-VDD runs the study rewrites the PMOS bulk node of a copy of the schematic in the run folder.

``pfal_buf`` runs six alternating words (1, 0, 1, ...) and six constant words (1), and its figures come from the last two cycles. ``pfal_and2`` and ``pfal_xor2`` run 17 words that form a de Bruijn sequence over the vectors AB = 00, 01, 10, 11, so that every vector follows every vector exactly once. ``pfal_mux2`` runs the 65 words of the same kind of sequence over the eight vectors ABS = 000 to 111. A vector's row gives the worst of its cycles, each measured alone, so its energy includes the charge that the nodes between series NMOS carry from one cycle to the next. The row ``all`` gives the worst levels, residue and peak over all cycles after the first and the energies averaged over them. Because the sequence ends on its first word, that average is a steady-state figure.

Both data patterns of ``pfal_buf`` are found inside a gate's sequence. The row ``alternating`` gives the worst of the cycles whose output differs from that of the cycle before, and the row ``constant`` gives the worst of the cycles that repeat the word before. Note that a constant cycle follows a single repeat of its word, not the several cycles from which the figures of ``pfal_buf`` come.

The NMOS threshold is the gate voltage at which ``sg13_hv_nmos`` with the latch NMOS's W and L draws 100 nA times W/L at V_DS = 0.1 V, with source and bulk on VSS. The latch NMOS is the device whose gate the residue drives.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - wrong words
     - cycles at whose end of hold the rail that the word raises is below half the PC amplitude, or the other rail is above it
   * - residue
     - higher of Y and Y_N at the end of recover, which is the level the falling rail kept
   * - lowest high, highest low
     - levels of the rail that should be high and of the one that should be low at the end of hold
   * - energy
     - per cycle, signed integral of v i for PC1 plus the positive part of the VDD power taken instant by instant, from the sampled waveforms with numpy (columns PC and VDD give the two parts)
   * - inputs
     - signed energy per cycle of the input sources, negative where the cell hands energy back to the rails that drive it
   * - heat
     - signed energy per cycle into every port of the cell, which is what the cell dissipates
   * - peak
     - largest magnitude of the PC1 current
   * - latency
     - from PC1 at 50 % of its swing to the rising output at 50 %

The energy column is what the PC1 and VDD sources of one stage deliver, with ideal input sources and one ``pfal_buf`` as load. It is not the energy per stage of a chain of equal stages, and the study does not measure that. A stage's PC also trades energy with its neighbours through the gates of the function NMOS. While PC rises under a function NMOS whose gate is held high, the channel follows PC and the gate charge goes back to the input rail. A stage's PC therefore pays energy that the ideal input sources get back (the negative inputs column), and it receives energy from the gates of its load. ``pfal_and2`` turns on two function NMOS for some vectors and drives a single ``pfal_buf``, so most of its PC energy is this transfer. The heat column is free of it and gives what the cell itself dissipates.

Note that VDD is counted here by its positive part instant by instant. Characterisation counts VDD by its integral over the whole steady-state window, taken once where it is positive (Design review of the edtile plan, finding F4), so the two figures differ where VDD carries displacement current.

Results at the committed sizes
------------------------------

Both tables come from the default command.

``typ_3p3V_25C`` (tt, 3.3 V, 25 C), NMOS threshold 0.611 V:

=========  ====  ===========  ======  =======  ========  =======  ======  ====  ====  ======  ====  =====
cell       bulk  pattern      vector  residue  lowest    highest  energy  PC    VDD   inputs  heat  peak
                                      (V)      high (V)  low (V)  (fJ)    (fJ)  (fJ)  (fJ)    (fJ)  (uA)
=========  ====  ===========  ======  =======  ========  =======  ======  ====  ====  ======  ====  =====
pfal_buf   pc    alternating          0.361    3.300     0.000    1.1     1.1   0.0   -6.4    0.9   1.56
pfal_buf   pc    constant             0.361    3.300     0.000    0.8     0.8   0.0   -6.3    0.9   1.28
pfal_buf   vdd   alternating          1.227    3.300     0.000    43.0    32.0  11.0  -6.4    30.6  13.88
pfal_buf   vdd   constant             1.227    3.300     0.000    16.4    4.6   11.8  -6.2    4.3   4.84
pfal_and2  pc    vectors      00      0.367    3.300     0.000    7.5     7.5   0.0   -12.4   1.3   1.89
pfal_and2  pc    vectors      01      0.367    3.300     0.000    1.6     1.6   0.0   -4.8    3.1   1.97
pfal_and2  pc    vectors      10      0.367    3.300     0.000    7.5     7.5   0.0   -11.5   2.2   2.69
pfal_and2  pc    vectors      11      0.364    3.300     0.000    5.5     5.5   0.0   -10.3   1.6   1.82
pfal_and2  pc    vectors      all     0.367    3.300     0.000    5.4     5.4   0.0   -10.1   1.5   2.69
=========  ====  ===========  ======  =======  ========  =======  ======  ====  ====  ======  ====  =====

``slow_3p0V_125C`` (ss, 3.0 V, 125 C), NMOS threshold 0.598 V:

=========  ====  ===========  ======  =======  ========  =======  ======  ====  ====  ======  ====  ====
cell       bulk  pattern      vector  residue  lowest    highest  energy  PC    VDD   inputs  heat  peak
                                      (V)      high (V)  low (V)  (fJ)    (fJ)  (fJ)  (fJ)    (fJ)  (uA)
=========  ====  ===========  ======  =======  ========  =======  ======  ====  ====  ======  ====  ====
pfal_buf   pc    alternating          0.313    3.000     0.000    1.1     1.1   0.0   -4.9    0.9   1.26
pfal_buf   pc    constant             0.313    3.000     0.000    0.8     0.8   0.0   -4.9    0.9   1.02
pfal_buf   vdd   alternating          1.151    3.000     0.000    28.3    18.6  9.7   -4.9    17.5  6.88
pfal_buf   vdd   constant             1.151    3.000     0.000    14.7    4.2   10.5  -4.7    4.0   3.56
pfal_and2  pc    vectors      00      0.320    3.000     0.000    6.1     6.1   0.0   -9.5    1.2   1.46
pfal_and2  pc    vectors      01      0.320    3.000     0.000    1.5     1.5   0.0   -3.8    2.6   1.58
pfal_and2  pc    vectors      10      0.320    3.000     0.000    6.1     6.1   0.0   -8.9    2.0   1.94
pfal_and2  pc    vectors      11      0.315    3.000     0.000    4.5     4.5   0.0   -7.9    1.6   1.50
pfal_and2  pc    vectors      all     0.320    3.000     0.000    4.4     4.4   0.0   -7.8    1.5   1.94
=========  ====  ===========  ======  =======  ========  =======  ======  ====  ====  ======  ====  ====

Both cells with the bulk on PC meet the stated swing at both corners, for every pattern and every vector. The latency is below 0.1 ns in every case and is listed in ``results.csv``.

For ``pfal_and2`` the output levels do not depend on the vector. The worst vector for the peak PC current is AB = 10 (2.69 uA at tt, 1.94 uA at ss), because XFA charges the node between XFA and XFB from PC while XFB stays off, and that charge returns to PC through XFA when A rises again in the next wait. The worst vector for heat is AB = 01 (3.1 fJ at tt), because XFB then connects that node to the low rail and its charge is lost.

Residue and the NMOS threshold
------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - NMOS threshold (V)
     - Residue, bulk on PC (V)
     - Margin (V)
     - Residue, bulk on VDD (V)
   * - ``typ_3p3V_25C``
     - 0.611
     - 0.361
     - 0.250
     - 1.227
   * - ``slow_3p0V_125C``
     - 0.598
     - 0.313
     - 0.285
     - 1.151

With the bulk on PC the residue stays well below the threshold at both corners, so the latch NMOS on the opposite rail is off when the next evaluate begins. With the bulk on VDD the residue lies 0.55 V to 0.62 V above the threshold. On alternating words that residue holds the opposite latch NMOS on while the function NMOS drives the same rail from PC, so the energy per cycle rises from 1.1 fJ to 43.0 fJ at tt and the peak from 1.56 uA to 13.88 uA. The VDD source alone delivers 10 fJ to 12 fJ per cycle, the charge that the junctions of the VDD well take as PC and the outputs swing, and a DC supply never gets it back. On constant words the residue sits on the rail that rises again, so there is no fight, but the residue is dumped into PC through the function NMOS when the input rises in the wait, which sets the 4.84 uA peak. The review's peak of 21 to 38 uA was measured at other device sizes.

The gates pfal_xor2 and pfal_mux2
---------------------------------

``pfal_xor2`` (Y = A ^ B) and ``pfal_mux2`` (Y = S ? B : A) have the widths of ``pfal_and2`` (function and latch NMOS 0.5 um, PMOS 0.6 um) and two series pairs in each function network. In ``pfal_mux2`` the select device is the one next to PC. The study runs each gate at both corners with the bulk on PC over its sequence of words, which gives 16 measured cycles for ``pfal_xor2`` and 64 for ``pfal_mux2``. Both tables come from the default command, run with ``taskset -c 0,1`` and ``--jobs 2``, and give the ``pfal_and2`` rows of the same run for comparison. The energy, inputs and heat columns are the means per cycle of the ``all`` row, and the peak is the largest PC1 current over all cycles.

==================  =========  ===========  =======  ========  ======  ======  ====  =====
corner              cell       wrong words  residue  lowest    energy  inputs  heat  peak
                                            (V)      high (V)  (fJ)    (fJ)    (fJ)  (uA)
==================  =========  ===========  =======  ========  ======  ======  ====  =====
``typ_3p3V_25C``    pfal_and2  0 of 16      0.367    3.300     5.4     -10.1   1.5   2.69
``typ_3p3V_25C``    pfal_xor2  0 of 16      0.370    3.300     12.2    -14.8   3.4   2.51
``typ_3p3V_25C``    pfal_mux2  0 of 64      0.370    3.300     15.1    -17.8   3.4   3.14
``slow_3p0V_125C``  pfal_and2  0 of 16      0.320    3.000     4.4     -7.8    1.5   1.94
``slow_3p0V_125C``  pfal_xor2  0 of 16      0.322    3.000     9.8     -11.4   3.1   1.99
``slow_3p0V_125C``  pfal_mux2  0 of 64      0.322    3.000     12.1    -13.7   3.2   2.43
==================  =========  ===========  =======  ========  ======  ======  ====  =====

Both gates evaluate every word correctly and meet the stated swing at both corners, for every vector and both patterns. The highest low is below 0.1 mV in every row and the latency is at most 0.056 ns (``pfal_xor2``) and 0.068 ns (``pfal_mux2``) at ``typ_3p3V_25C``, and 0.097 ns and 0.117 ns at ``slow_3p0V_125C``. The residue is 0.370 V at tt and 0.322 V at ss, 2 mV above that of ``pfal_and2`` and 0.241 V and 0.276 V below the NMOS threshold. The committed sizes therefore need no change for either gate.

Against ``pfal_and2`` the energy per cycle is 2.27 times (``pfal_xor2``) and 2.81 times (``pfal_mux2``) as large at tt, and 2.22 and 2.74 times at ss. The heat is 2.2 to 2.3 times that of ``pfal_and2`` for both gates at both corners. Every vector of either gate holds four function NMOS gates high, against two in ``pfal_and2``, so more of the PC1 energy goes to the input sources through those gates (the inputs column). The peak of ``pfal_xor2`` is 0.93 times that of ``pfal_and2`` at tt and 1.03 times at ss. That of ``pfal_mux2`` is 1.17 and 1.25 times. ``pfal_xor2`` gives the same energy per cycle (12.2 fJ at tt) and the same peak (2.51 uA) for all four vectors. ``pfal_mux2`` takes 18.2 fJ at tt for the vectors with A = B (ABS = 000, 001, 110, 111) and 12.2 fJ for the others. With A = B the lower NMOS of the unselected branch of the rising rail's network is on as well, so that rail also charges the branch's middle node.

The two data patterns, from the same run:

==================  =========  ===========  =======  ======  ====  =====
corner              cell       pattern      residue  energy  heat  peak
                                            (V)      (fJ)    (fJ)  (uA)
==================  =========  ===========  =======  ======  ====  =====
``typ_3p3V_25C``    pfal_and2  alternating  0.367    7.5     2.4   2.69
``typ_3p3V_25C``    pfal_and2  constant     0.367    7.2     2.6   1.83
``typ_3p3V_25C``    pfal_xor2  alternating  0.370    12.2    4.1   2.51
``typ_3p3V_25C``    pfal_xor2  constant     0.370    12.1    2.9   2.26
``typ_3p3V_25C``    pfal_mux2  alternating  0.370    18.2    5.1   3.09
``typ_3p3V_25C``    pfal_mux2  constant     0.370    17.9    3.6   3.14
``slow_3p0V_125C``  pfal_and2  alternating  0.320    6.1     2.2   1.94
``slow_3p0V_125C``  pfal_and2  constant     0.320    5.8     2.1   1.45
``slow_3p0V_125C``  pfal_xor2  alternating  0.322    9.9     3.7   1.99
``slow_3p0V_125C``  pfal_xor2  constant     0.322    9.7     2.7   1.86
``slow_3p0V_125C``  pfal_mux2  alternating  0.322    14.5    4.5   2.41
``slow_3p0V_125C``  pfal_mux2  constant     0.322    14.2    3.3   2.43
==================  =========  ===========  =======  ======  ====  =====

These rows give the worst cycle of each pattern, so their energies lie above the means of the first table. The heat of an alternating cycle is higher than that of a constant one for both new gates at both corners. The residue does not depend on the pattern.

Choice of the ratio
-------------------

The sweep keeps the latch NMOS at 0.5 um and the PMOS at 0.6 um and sets the function NMOS of both cells to 0.5 um to 3.0 um, ratios 1 to 6. This table comes from the default command (``typ_3p3V_25C``, T = 100 ns, alternating words for ``pfal_buf``, the vector sequence for ``pfal_and2``, with the ``all`` row's figures).

=========  ====  =====  ========  =======  ======  ====  =====
cell       bulk  ratio  function  residue  energy  heat  peak
                        W (um)    (V)      (fJ)    (fJ)  (uA)
=========  ====  =====  ========  =======  ======  ====  =====
pfal_buf   pc    1      0.50      0.361    1.1     0.9   1.56
pfal_buf   pc    2      1.00      0.380    1.2     0.8   1.70
pfal_buf   pc    3      1.50      0.394    1.3     0.9   1.96
pfal_buf   pc    4      2.00      0.407    1.5     1.1   2.38
pfal_buf   pc    5      2.50      0.417    1.7     1.4   2.80
pfal_buf   pc    6      3.00      0.426    1.9     1.7   3.21
pfal_and2  pc    1      0.50      0.367    5.4     1.5   2.69
pfal_and2  pc    2      1.00      0.389    10.0    2.3   5.26
pfal_and2  pc    3      1.50      0.406    14.7    3.2   7.42
pfal_and2  pc    4      2.00      0.420    19.4    4.1   9.57
pfal_and2  pc    5      2.50      0.432    24.1    5.1   11.49
pfal_and2  pc    6      3.00      0.443    28.9    6.2   13.54
pfal_buf   vdd   1      0.50      1.227    43.0    30.6  13.88
pfal_buf   vdd   2      1.00      1.233    25.7    12.2  6.12
pfal_buf   vdd   3      1.50      1.239    20.1    5.7   3.23
pfal_buf   vdd   4      2.00      1.244    18.8    3.5   2.68
pfal_buf   vdd   5      2.50      1.248    19.1    3.1   3.05
pfal_buf   vdd   6      3.00      1.253    19.9    3.2   3.45
=========  ====  =====  ========  =======  ======  ====  =====

This table comes from the command with ``--sweep`` and gives ratios 1 and 4 with the bulk on PC. Every ratio from 1 to 6 at these points has a lowest high of at least 99 % of the PC amplitude and a highest low below 0.03 V. Note that at ratio 1 the residue at T = 10 ns reaches 0.500 V to 0.536 V, at or above the stated highest 0 of 0.5 V, and at T = 2 ns it is above 0.75 V at every ratio. Both periods are therefore outside the stated swing whatever the sizes.

=========  ==================  ====  =======  =======  ====  ====  =====  ======
cell       corner              T     residue  residue  heat  heat  peak   peak
                               (ns)  r1 (V)   r4 (V)   r1    r4    r1     r4
                                                       (fJ)  (fJ)  (uA)   (uA)
=========  ==================  ====  =======  =======  ====  ====  =====  ======
pfal_buf   ``slow_3p0V_125C``  100   0.313    0.363    0.9   1.3   1.26   2.10
pfal_buf   ``typ_3p3V_25C``    10    0.524    0.600    4.0   6.2   14.01  24.23
pfal_buf   ``slow_3p0V_125C``  10    0.500    0.585    4.6   7.6   11.77  21.22
pfal_buf   ``typ_3p3V_25C``    2     0.803    0.932    13.8  20.5  58.26  115.52
pfal_buf   ``slow_3p0V_125C``  2     0.751    0.836    16.2  22.3  49.23  92.14
pfal_and2  ``slow_3p0V_125C``  100   0.320    0.379    1.5   3.9   1.94   6.43
pfal_and2  ``typ_3p3V_25C``    10    0.536    0.629    4.8   11.3  16.97  61.50
pfal_and2  ``slow_3p0V_125C``  10    0.514    0.616    5.4   12.4  14.38  45.74
pfal_and2  ``typ_3p3V_25C``    2     0.824    0.980    15.3  30.0  70.95  211.04
pfal_and2  ``slow_3p0V_125C``  2     0.764    0.876    17.3  30.9  61.56  156.11
=========  ==================  ====  =======  =======  ====  ====  =====  ======

Ratio 1 was chosen for both cells for these reasons:

* A large function NMOS is needed only to overpower a latch NMOS that a residue above the threshold holds on. With the bulk on PC the residue at 25 ns ramps is 0.25 V to 0.29 V below the threshold, so at the start of evaluate both latch NMOS are off and nothing has to be overpowered. Every ratio from 1 to 6 meets the stated swing at both corners.
* Every cost grows with the ratio. The function NMOS gate is the load of the stage before, its drain and source add to the load of its own rails, and in ``pfal_and2`` the node between the series NMOS carries more charge. From ratio 1 to ratio 4 at tt the peak rises from 1.56 uA to 2.38 uA for ``pfal_buf`` and from 2.69 uA to 9.57 uA for ``pfal_and2``, the heat of ``pfal_and2`` from 1.5 fJ to 4.1 fJ, and the residue by about 0.05 V. The same order holds at the slow corner and at T = 10 ns and 2 ns, where the residue approaches or passes the threshold.
* The ratio pays only with the bulk on VDD, where the heat falls from 30.6 fJ at ratio 1 to 3.5 fJ at ratio 4. The architecture rules that well out for these cells. A cell that keeps its PMOS on a VDD well (``dcdb_pfal_buf``) must not take ratio 1 from this study, because the same sweep points to a ratio of 3 to 4 there.
* Ratio 1 puts the function NMOS at 0.5 um, the smallest width the layout generator accepts, so it also gives the smallest cells and the smallest input capacitance.

Second measurements
-------------------

The study's figures come from numpy on the sampled waveforms, and ``signoff`` does not simulate them again. Each kind of measured figure in the tables above was compared once with a second figure, on ``pfal_buf`` at ``typ_3p3V_25C`` with alternating words, and the wrong words on ``pfal_xor2`` at ``typ_3p3V_25C``. The test ``tests/test_study_crosscheck.py`` runs the study's own deck for that case with the bulk on PC, and a second time with the bulk on VDD for the VDD energy, with ngspice ``meas`` commands added after the transient, and compares the study's figures for the two steady cycles with them. It runs the study's deck of ``pfal_xor2`` once more with ngspice ``find ... at=`` of both rails at the end of every hold, judges each cycle by A ^ B written out in the test, and compares the wrong words, the lowest high and the highest low of each vector with the study's. The second figures are the ngspice integrals of -v i of each source, the ngspice maximum of the PC1 current, ngspice ``trig``/``targ`` from PC1 at 50 % to the rising output at 50 %, ngspice ``find ... at=`` at the ends of hold and recover, and the hand figure C V / T_ramp for the peak, with C the charge that PC1 delivers during evaluate divided by V (Design review of the edtile plan, finding R3). The NMOS threshold is compared at both corners with an ngspice ``when`` on the same sweep and with a separate operating-point run of the same device at the found gate voltage, where the drain current must equal the threshold current, and 50 mV below and above it, where it must lie below and above. The table comes from ``build/venv/bin/python -m pytest -q -s tests/test_study_crosscheck.py``, which took about 7 s. The figures in fJ are compared in fJ, because ``pytest.approx`` adds an absolute margin of 1e-12 that would swallow any difference of energies given in joules.

.. list-table::
   :header-rows: 1

   * - Figure
     - Study (numpy)
     - Second measurement
     - Bound
     - Test
   * - PC1 energy of one evaluate ramp
     - 43.225 fJ
     - 43.225 fJ (ngspice integral)
     - 2 % and positive
     - ``test_pc_energy_against_the_ngspice_integral``
   * - PC1 energy of one recover ramp
     - -35.687 fJ
     - -35.679 fJ and -35.688 fJ (ngspice integral, both cycles)
     - 2 % and negative
     - ``test_pc_energy_against_the_ngspice_integral``
   * - PC1 energy per cycle, signed
     - 1.124 fJ
     - 1.122 fJ (ngspice integral)
     - 2 %
     - ``test_pc_energy_against_the_ngspice_integral``
   * - Peak PC1 current
     - 1.559 uA
     - 1.559 uA (ngspice maximum), 1.038 uA (C V / T_ramp)
     - 0.5 % from the maximum, and a factor of 1.5 either way from C V / T_ramp
     - ``test_peak_pc_current_against_ngspice_max`` and ``test_peak_pc_current_against_charge_over_ramp``
   * - Latency
     - 32.21 ps
     - 32.21 ps (ngspice ``trig``/``targ``)
     - 5 %
     - ``test_latency_against_ngspice_trig_targ``
   * - Residue
     - 0.3614 V
     - 0.3614 V (ngspice ``find``)
     - 1 mV
     - ``test_residue_and_lowest_high_against_ngspice_find``
   * - Lowest high
     - 3.3002 V
     - 3.3002 V (ngspice ``find``)
     - 1 mV
     - ``test_residue_and_lowest_high_against_ngspice_find``
   * - Highest low
     - 58.02 uV
     - 58.02 uV (ngspice ``find``)
     - 2 %
     - ``test_highest_low_against_ngspice_find``
   * - VDD energy per cycle, bulk on PC
     - 0 fJ
     - 0 fJ (ngspice integral, VDD power 0 at every sample)
     - 1e-6 fJ
     - ``test_vdd_energy_with_the_bulk_on_pc_against_ngspice``
   * - VDD energy per cycle, bulk on VDD
     - 11.046 fJ (0.831 fJ in evaluate, 9.804 fJ in recover)
     - 11.047 fJ (0.832 fJ and 9.802 fJ, ngspice integral of the positive part)
     - 2 %, per ramp and per cycle
     - ``test_vdd_energy_with_the_bulk_on_vdd_against_ngspice``
   * - Input energy per cycle
     - -6.369 fJ
     - -6.369 fJ (ngspice integral over A and A_N)
     - 2 %
     - ``test_input_energy_against_the_ngspice_integral``
   * - Heat per cycle
     - 0.902 fJ
     - 0.902 fJ (ngspice integral over every port of the cell)
     - 2 % and positive
     - ``test_heat_against_the_ngspice_integral``
   * - Wrong words, lowest high and highest low of each vector of ``pfal_xor2``
     - 0 wrong words, 3.30023 V and -17.58 uV for each of AB = 00, 01, 10, 11
     - the same from ngspice ``find``
     - equal counts, 1 mV and 1 uV
     - ``test_gate_words_and_levels_against_ngspice_find``
   * - NMOS threshold
     - 0.6108 V (tt), 0.5976 V (ss)
     - 0.6108 V and 0.5976 V (ngspice ``when``), and 111.22 nA (tt) and 111.17 nA (ss) at that gate voltage in an operating point, against 111.11 nA
     - 1 mV from ``when``, 2 % of the threshold current, and below and above it at 50 mV either side
     - ``test_nmos_threshold_against_an_ngspice_operating_point``

The latency is tens of picoseconds, so the bound is 5 % and not 0.1 ns, which would not catch a factor of 2. Note that the ngspice measures of the transient read the same samples as numpy. They check the window, the edge, the sign convention of the source current and the arithmetic, not the time step of the study's runs. The operating point of the threshold is a separate simulation. With the bulk on PC the VDD source of ``pfal_buf`` feeds no device, so its zero can only show a wrong vector, and the bulk-on-VDD deck is the one that checks the size and the sign of the VDD energy.

The peak is 1.503 times C V / T_ramp, just outside the factor of 1.5, so ``test_peak_pc_current_against_charge_over_ramp`` fails. It stays in the suite as an expected failure and is listed on the pending list. The peak itself agrees with the ngspice maximum. C V / T_ramp is the mean current of the evaluate ramp, and the current is not flat. It is lower while both rails still rise together and peaks where the latch decides, as the latch NMOS of the rail that started evaluate at its residue turns on and pulls that rail to VSS.

What was not run
----------------

The study runs schematics only, with ideal PWL inputs and a stated wiring capacitance. Extracted netlists, the well capacitance of a PC row, real PFAL stages as input drivers, the ``fast_3p6V_m40C`` corner, the skewed corners and device mismatch are not part of it. The PMOS (0.6 um) and latch NMOS (0.5 um) widths were not swept. ``pfal_xor2`` and ``pfal_mux2`` were run at their committed sizes with the bulk on PC and T = 100 ns only, with no ratio sweep, no bulk on VDD and no short ramps.
