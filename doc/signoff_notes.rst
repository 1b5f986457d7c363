Sign-off notes
==============

The library is signed off by ``signoff run signoff/edtile.toml``, which reads the locked limits in ``signoff/edtile.limits.toml`` and the project's own rows in ``signoff/logic.toml``. Only a last line of ``SIGNOFF PASS`` is signed off. While parts of the specification are not built, the run ends ``SIGNOFF OPEN`` and every open item stands on ``signoff/pending``. This page records runs that the design review asks for.

Logic of the power-clocked cells
--------------------------------

The logic check drives every input with a straight ramp whose 20 % to 80 % time is 1/200 of ``step_ns``. With ``step_ns = 3000`` the power clock's ramps are the nominal 25 ns, and each level is sampled 2.7 us into its step. The vectors follow the four-phase protocol (new inputs while PC is low, PC rises, inputs fall to 00 while PC is high, PC falls), and only the hold step is judged against ``levels`` (highest 0 at 0.5 V, lowest 1 at 90 % of the supply). Note that the recover and wait steps last 3 us, so the residue in this check is lower than at the nominal period. The residue at T = 100 ns is held by the ``pfal_residue`` row of the ``pfal_swing`` bench.

``signoff run signoff/edtile.toml --only logic -v`` on the cells of this issue gave these lines (the notes are shortened):

.. code-block:: text

   PASS  logic        15 of 15 items passed, 5 s
           pass pfal_buf/typ_3p3V_25C/verilog/Y: 5 steps agree
           pass pfal_buf/typ_3p3V_25C/verilog/Y_N: 5 steps agree
           pass pfal_buf/slow_3p0V_125C/verilog/Y: 5 steps agree
           pass pfal_buf/slow_3p0V_125C/verilog/Y_N: 5 steps agree
           pass pfal_and2/typ_3p3V_25C/verilog/Y: 7 steps agree
           pass pfal_and2/typ_3p3V_25C/verilog/Y_N: 7 steps agree
           pass pfal_and2/slow_3p0V_125C/verilog/Y: 7 steps agree
           pass pfal_and2/slow_3p0V_125C/verilog/Y_N: 7 steps agree
           pass tie/typ_3p3V_25C/verilog/HI: 1 steps agree
           pass tie/typ_3p3V_25C/verilog/LO: 1 steps agree
           pass tie/slow_3p0V_125C/verilog/HI: 1 steps agree
           pass tie/slow_3p0V_125C/verilog/LO: 1 steps agree
           pass tap/bench: bench tap_isolation: tap_isolation_pc met, tap_isolation_vdd met
           pass fill/bench: bench fill_isolation: fill_isolation_vdd met
           pass corners: 0 kinds of corner are missing
           note: run on the configured vectors only: pfal_buf, pfal_and2
           note: steps that Verilog gives as x, or that are marked ?, were not compared: pfal_buf, pfal_and2

The planted fault ``and2_cross_cut`` (``tests/faults/and2_cross_cut.patch``) cuts the cross-coupling of ``pfal_and2`` in the schematic and the layout alike. LVS still passes. It has two entries. ``signoff run signoff/edtile.toml --only faults -v`` reported that the logic check caught the first, with Y at 1.19 V where the model gives 1 (at least 2.97 V) at ``typ_3p3V_25C``, and that the row ``pfal_wrong_words`` caught the second, with 16 wrong words at both corners on the bench of two cells and 17 words. With every PFAL cell in the bench over 65 words, the whole ``signoff run signoff/edtile.toml`` on the work tree of commit 15f33a0 (8 cores) reported 64 wrong words at both corners and took 4.3 minutes, of which the ``faults`` check took 164 s.

The ``tap`` and ``fill`` cells have no logic. Each has a bench (``benches/tap_isolation.sp``, ``benches/fill_isolation.sp``) that drives one port at the supply with the others at 0 V and bounds the current at 1 nA. The extraction is C only and does not report the NWell-to-substrate diode, so on the drawn cells these benches print 0 A. They find a resistor, diode or transistor that joins the ports in the extracted netlist, and nothing else. A short or an open is found by LVS first. ``tests/test_benches.py`` runs the same decks on fixture cells in ``tests/cases/isolation/`` whose resistor draws 1.01 nA at 3.3 V, which the bench flags, and 0.99 nA, which it passes, at the supplies of both corners.

Stated swing on the extracted cells
-----------------------------------

The bench ``benches/pfal_swing.sp`` runs ``pfal_buf``, ``pfal_and2``, ``pfal_xor2``, ``pfal_mux2`` and ``spare_pfal_and2`` on PC1 of the nominal four-phase clocks (T = 100 ns, 25 ns ramps), each loaded by its own ``pfal_buf`` on PC2, on the netlists that ``signoff`` extracts. The spare's PC is driven as a clock here, as in its characterisation and logic check, although in a block it sits idle on the LO of a tie. The bench is written by ``build/venv/bin/python -m edtile.characterise.benches --out benches``, and the ``rebuilt`` check compares the committed deck with the one that ``make benches`` writes. Its inputs are shaped by ``edtile/clocks.py`` as outputs of a stage on PC0, one pulse per word, valid through evaluate and 00 through every recover.

The 65 words ABS are the de Bruijn sequence of order 2 over the eight vectors, closed by its first word (000). They put every vector after every other, so every AB vector also follows every other. ``pfal_buf`` takes A, ``pfal_and2``, ``pfal_xor2`` and ``spare_pfal_and2`` take A and B, and ``pfal_mux2`` takes A, B and S (Y = S ? B : A). The first word starts from the operating point and is not judged. For each of the other 64 words the bench samples both rails of every cell at the end of hold (PC1 at its peak, inputs 00) and at the end of recover (PC1 at 0 V). It judges the rail that the word should raise, so an inverted output shows as a wrong word, a low high and a high low. A wrong word is counted once for each cell that gives it.

``signoff run signoff/edtile.toml --only spec,rebuilt`` on the work tree of commit d9717a0, with the cells rebuilt and extracted by ``make cells benches extract``, gave these figures. One run of the deck on one thread takes about 63 s at ``typ_3p3V_25C`` (``ngspice -b`` with the extracted netlists), against 6 s for the earlier deck with two cells and 17 words. The cell that sets each figure is read from the measures that the log of each corner prints for every cell and word.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - typ_3p3V_25C
     - slow_3p0V_125C
     - Set by
     - Limit
   * - ``pfal_wrong_words``
     - words whose raised rail is below half the PC amplitude, or whose other rail is above it
     - 0
     - 0
     - none
     - at most 0
   * - ``pfal_residue``
     - highest rail at the end of recover (V)
     - 0.3422
     - 0.2951
     - ``spare_pfal_and2`` at both corners
     - at most 0.5
   * - ``pfal_highest_low``
     - highest low rail at the end of hold (V)
     - 6.56e-05
     - 9.29e-05
     - ``spare_pfal_and2`` at both corners
     - at most 0.5
   * - ``pfal_lowest_high``
     - lowest high rail at the end of hold, as a share of the PC amplitude
     - 0.99990
     - 0.99982
     - ``pfal_mux2`` at both corners
     - at least 0.9

Every row is met at both corners with every cell in. Under the planted fault ``and2_cross_cut_swing`` (``tests/faults/and2_cross_cut.patch``, with ``pfal_and2`` rebuilt and extracted again), ``signoff run signoff/edtile.toml --only spec`` counted 64 wrong words at both corners, every judged word of ``pfal_and2`` and none of the other cells.

The table below records the repair of the bench when it held ``pfal_buf`` and ``pfal_and2`` only, over 17 words AB.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Before the repair (tt, ss)
     - After the repair (tt, ss)
     - Limit
   * - ``pfal_wrong_words``
     - words whose raised rail is below half the PC amplitude, or whose other rail is above it
     - not measured
     - 0, 0
     - at most 0
   * - ``pfal_residue``
     - highest rail at the end of recover (V)
     - 0.4034, 0.3544
     - 0.3331, 0.2867
     - at most 0.5
   * - ``pfal_highest_low``
     - highest low rail at the end of hold (V)
     - 6.66e-05, 9.42e-05
     - 6.27e-05, 8.88e-05
     - at most 0.5
   * - ``pfal_lowest_high``
     - lowest high rail at the end of hold, as a share of the PC amplitude
     - 1.00002, 1.00000
     - 1.00002, 1.00000
     - at least 0.9

The figures before the repair come from ``signoff run signoff/edtile.toml -v`` on commit 6fc8392, whose bench held B_N at the supply for three words, so that it was high through two of the four measured recovers, and sampled the residue 1 ns before the end of recover. The figures after it come from ``signoff run signoff/edtile.toml -v`` on commit 174b4ff, with the repaired bench and the cells unchanged. The residue fell by 0.07 V at both corners once every input was 00 in recover, and every row is met. No row of the bench is on the pending list.

Liberty and arcs without Liberty
--------------------------------

Design review finding R7 asks what the sign-off reports for ``pfal_buf`` when no Liberty exists. ``signoff run signoff/edtile.toml --only logic,liberty,arcs`` gave:

.. code-block:: text

   OPEN  liberty      0 of 1 items passed, 0 s
           error run: no [[corner]] has a lib
   OPEN  arcs         0 of 1 items passed, 0 s
           error run: no [[corner]] has a lib
   PASS  logic        15 of 15 items passed, 4 s

A trial with Liberty for ``tie`` alone (a configuration under ``build/``, not a view of the project) reported ``pfal_buf is not in the lib of corner typ_3p3V_25C`` for liberty and arcs, and the same at the slow corner and for ``pfal_and2``.

Liberty of the static cells
---------------------------

``make char`` writes ``views/lib/edtile_typ_3p3V_25C.lib`` and ``views/lib/edtile_slow_3p0V_125C.lib`` with ``tie``, ``tap`` and ``fill`` (edtile user guide, section Characterisation), and ``signoff/edtile.toml`` adds each file to its corner. The specification gives Liberty to the static cells only, so no three-state model of the power-clocked cells is written. The whole ``signoff run signoff/edtile.toml`` of the two-core CI run of commit 151a2a2 (section Time of the CI stages) gave:

.. code-block:: text

   OPEN  arcs         0 of 4 items passed, 1 s
           error pfal_buf/typ_3p3V_25C/run: pfal_buf is not in the lib of corner typ_3p3V_25C
           (the same for pfal_buf at slow_3p0V_125C and for pfal_and2 at both corners)
           note: no Liberty arc to simulate: tie, pal_chain4
   OPEN  liberty      30 of 34 items passed, 1 s
           fail pfal_buf/typ_3p3V_25C/present: pfal_buf is not in the lib of corner typ_3p3V_25C
           (the same for pfal_buf at slow_3p0V_125C and for pfal_and2 at both corners)

Every item of ``tie``, ``tap`` and ``fill`` passed in ``liberty`` at both corners (pins, area, tables, senses, complete), and OpenSTA and Yosys read both files without a complaint. ``arcs`` has no item for the static cells. The tie has no input and so no arc, and ``tap`` and ``fill`` are judged by their isolation benches. The leakage in the Liberty files is therefore checked only by ``tests/test_liberty.py``. It compares the bench's transistor figure for one off HV NMOS at the tie's size with a separate operating point of the transistor, and the written leakage of ``tie`` and ``tap``, which is that of their NWell junctions, with a hand calculation from the kit's ``dsub_2kv_mod`` card at each corner's temperature (within 2 %, edtile user guide, section Characterisation). The eight items of the power-clocked cells stand on the pending list with reasons that start with ``tool:``, because the sign-off asks Liberty of every row cell with outputs. The four-phase logic check on the extracted netlists and the measured table ``views/tables/pfal_cells.csv`` stand in.

Planted faults of the characterised views
-----------------------------------------

Two planted faults show that the ``rebuilt`` check catches a characterisation or a Liberty writer that has changed since the views were committed. ``liberty_area`` (``tests/faults/liberty_area.patch``) makes the Liberty writer take the width squared as the area, and ``char_wire_load`` (``tests/faults/char_wire_load.patch``) halves the wiring capacitors that the characterisation deck draws on each rail, while the table's notes still state 2 fF, so that only the measured figures can differ. Each entry rebuilds only what its patch touches. ``char_wire_load`` characterises ``pfal_buf`` alone (``--cells pfal_buf``, 17 decks under the fault), keeps the other cell's rows of the built table, and names the table as the item that must fail (``rebuilt:views/tables/pfal_cells.csv``), following design review finding G3. Under the fault the rate of ``pfal_buf`` rises to 66.7 MHz at ``typ_3p3V_25C`` and its PC energy falls from 1.62 to 1.29 fJ, while the rows of ``pfal_and2`` are unchanged (a run of the command in a copy of the project with and without the patch). The entry ``and2_cross_cut`` names ``logic:pfal_and2`` in place of all of ``logic`` for the same reason. The whole ``signoff run signoff/edtile.toml`` on the work tree of commit bbf5127 (8 cores, 8 of 9 entries caught, ``faults`` 54 s against 92 s with the entries of commit a5c366b) reported:

.. code-block:: text

   pass liberty_area: caught by rebuilt:views/lib/edtile_slow_3p0V_125C.lib: 3 entries differ from
        build/lib/edtile_slow_3p0V_125C.lib: tie/area (48.384 against 51.84), tap/area (12.9024 against 3.6864),
        fill/area (3.2256 against 0.2304)
   pass char_wire_load: caught by rebuilt:views/tables/pfal_cells.csv: differs from build/tables/pfal_cells.csv
   pass and2_cross_cut: caught by logic:pfal_and2/typ_3p3V_25C/verilog/Y: 7 of 7 steps differ

Routed block pal_chain4
-----------------------

``pal_chain4`` is built by ``make block`` (edtile user guide, section Blocks) and signed off twice. The ``[routed]`` item of ``signoff/edtile.toml`` points at its ODB and merged GDS, and ``signoff/pal_chain4.toml`` lists it as a cell with ``row = false``. Its layout is the routed GDS, and its schematic is ``build/pal_chain4/pal_chain4.spice``, which ``python -m edtile.tile.netlist`` writes from ``macro/pal_chain4.v`` with one subcircuit call for each instance, so its LVS is against the structural source and not against the routed database. Its Verilog is the structural source over the cell models.

The whole ``signoff run signoff/edtile.toml`` at commit 0632370 on 8 cores gave these items for the block, with ``pfal_xor2``, ``pfal_mux2`` and the idle ``spare_pfal_and2`` in it:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Time (s)
   * - routed
     - uses every row cell as now drawn, LVS of the routed GDS with 80 devices matching, no KLayout DRC violation
     - 7
   * - drc
     - no violation in ``pal_chain4`` (the check runs every cell)
     - 7
   * - lvs
     - 80 devices and 18 ports match, in the port order of the configuration
     - 1
   * - pex
     - 132.4 fF of wiring in the extracted netlist
     - 1
   * - lef
     - 18 pins, 27.36 by 57.12 um, no metal outside a PIN or OBS
     - 0.5
   * - logic
     - Y, Y_N, Z and Z_N agree with the structural model on 10 judged steps at both corners
     - 17 (all cells)
   * - spec
     - ``chain4_wrong_words`` reads 0 at both corners
     - 22 (all benches)

The block measures 27.36 x 57.12 um (1563 um2). OpenROAD placed its pins, drew its DC grid and routed it with no violation in 1.5 s on 8 threads (``route.tcl`` in ``build/pal_chain4/route.log``, from ``make block`` at the same commit).

The logic check of the block follows design review finding R8. Its vectors come from ``python -m edtile.characterise.benches --vectors``, one line for each quarter period, with every clock and input rail at its level at the end of that quarter. The inputs rise in PC0's wait and fall to 00 in its hold, and only the hold of PC3 is judged, one period after its word entered. The first of the 11 words is not judged, because it starts from power-up. With ``step_ns = 3000`` the check simulates 138 us of the block.

The function bench ``benches/pal_chain4_function.sp`` runs the extracted block on PWL four-phase clocks at T = 100 ns, each clock through a 10 ohm resistor for the output resistance of its generator, with the inputs shaped as outputs of a stage on PC3. It judges Y and Z of 10 words at the end of PC3's hold. The words give both free ``pfal_and2`` and the ``pfal_xor2`` all four of their vectors and the ``pfal_mux2`` all eight, and take the output of every PFAL cell, Y and Z among them, through every transition (design review finding R9). ``tests/test_chain4.py`` checks this against the vectors that each gate's inputs can take over all 16 input words. The spare sits idle with its PC and inputs on the tie's LO.

Planted faults of the block
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same run reported these entries of the ``faults`` check:

.. list-table::
   :header-rows: 1

   * - Entry
     - Patch
     - Result
   * - ``dropped_tap``
     - the tiler puts fill where the first tap of row 5 belongs
     - caught, ``make taps`` exits with ``tap check failed``
   * - ``wrong_phase_strap``
     - the strap of row 5, the second row of stage 3, goes to PC3
     - caught by ``lvs:pal_chain4``, the ports PC2 and PC3 are shorted
   * - ``wrong_phase_strap_function``
     - the same
     - not caught, listed on the pending list
   * - ``swapped_stage_straps``
     - stage 3's straps go to PC3 and stage 4's to PC2
     - caught by ``lvs:pal_chain4``, devices wired differently
   * - ``swapped_stage_straps_function``
     - the same
     - caught by ``chain4_wrong_words``, 10 wrong words at both corners
   * - ``spare_on_row_clock``
     - the tiler puts the spare's PC into its row's PC net as for any PFAL cell
     - caught by ``lvs:pal_chain4``, PC2 holds the spare's devices and LO is unmatched
   * - ``spare_island_on_row_well``
     - the spare's NWell island reaches up into the row's band, as the well of a spare drawn like ``pfal_and2`` would
     - caught by ``lvs:pal_chain4``, PC2 holds the spare's devices and LO is unmatched

The spare's own ``drc``, ``lvs`` and ``abutment`` pass ``spare_island_on_row_well``, because island, band and strips then form one NWell on PC, which no spacing rule refuses, and the PMOS bulk is on PC in the schematic either way. Only a block that holds the spare on LO shows the short to the row's clock, so the entry names the block's LVS.

The two rows of a pair share one NWell, and the well is on the power clock through the NWell tie of every PFAL cell and tap. A single row on another phase therefore shorts two clocks through the well, and LVS reports the short. ``signoff`` then cannot extract the block, so the function row has no netlist and ends in an error, which the ``faults`` check does not count as a catch. The entry stays in as a listed miss (``edtile:faults:wrong_phase_strap_function``). The entry ``swapped_stage_straps_function`` shows the bench failing on an extracted block whose stage runs on the wrong phase. A one-off schematic run of the bench of the earlier chain of ``pfal_and2`` and ``pfal_buf`` (commit d9fbb4d) with stage 3 on PC0 (plain ngspice at both corners, outside the sign-off, and its script is not in the repository) gave 7 wrong words at ``typ_3p3V_25C`` and none at ``slow_3p0V_125C``, so a stage two quarters early was not caught at the slow corner by those words. That run has not been repeated on the present chain. This is the case that design review finding R9 saw pass, and it stays open on the pending row of the macro's fault.

Time of the CI stages
---------------------

``.ci/run`` prints the time of every stage (Design review of the edtile plan, finding R10). The CI budget of the specification is for a two-core machine. The runs below were made on a fresh clone of the repository (``git clone``, then ``HOME=/nonexistent CI=true bash .ci/run``) on an 8-core machine of the project, pinned to cores 0 and 1 with ``taskset -c 0,1``, so ``nproc`` gave 2 to the characterisation, the study, OpenROAD and ``signoff``. During the run of commit 397e2bc the other cores ran only short pytest runs of the tiler, during the run of commit 151a2a2 they ran one ``signoff run --only faults`` of the work tree and pytest runs, pinned to cores 2 to 7, and during the runs of commits 05c2e26 and 1e8fee4 they ran nothing of the project.

.. list-table::
   :header-rows: 1

   * - Stage
     - Commit 397e2bc (s)
     - Commit 151a2a2 (s)
     - Commit 05c2e26 (s)
     - Commit 1e8fee4 (s)
     - Counted by, at commit 1e8fee4
   * - packages
     - 0
     - 0
     - 0
     - 0
     - system packages, all present
   * - venv
     - 43
     - 41
     - 31
     - 28
     - 33 pinned packages from the registry
   * - cells
     - 6
     - 4
     - 3
     - 3
     - 8 cells, their LEF and the 2 generated benches
   * - extract
     - 6
     - 7
     - 5
     - 6
     - 8 cells
   * - char
     - (no stage)
     - 109
     - 61
     - 172
     - 75 ngspice runs of the five power-clocked cells in 7 rounds and 6 of the static cells, with the cells and extraction made again
   * - macro
     - 4
     - 3
     - 2
     - 3
     - one OpenROAD run of ``pal_chain4``, with the tiler, the tap check and the merge
   * - studies
     - 51
     - 44
     - 35
     - 61
     - 34 ngspice runs of the schematic study
   * - signoff
     - 261
     - 347
     - 140
     - 336
     - every check and 11 planted-fault entries, 6 of which route the block again, one of which characterises ``pfal_buf`` again and one of which runs the stated-swing bench of the five cells again
   * - test
     - 17
     - 58
     - 50
     - 163
     - 831 tests and 7 expected failures, with the ngspice runs of the second measurements of the characterisation and the study
   * - total
     - 388
     - 613
     - 327
     - 772
     -

On two cores the whole run of commit 1e8fee4 took 12.9 minutes of the 60 that the specification allows, against 5.5 minutes at commit 05c2e26, before ``pfal_xor2``, ``pfal_mux2`` and ``spare_pfal_and2`` were added. Its characterisation took 172 s for five cells, against 61 s for two, and its ``faults`` check took 182 s. Of the fault entries only ``and2_cross_cut_swing`` runs the stated-swing bench, which now runs five cells over 65 words at both corners. On 8 cores the ``faults`` check took 46 s in the whole sign-off of commit 0632370, before the bench grew, and 164 s on the work tree of commit 15f33a0, after it. At commit 05c2e26 the characterisation took 61 s of its budget of 10 minutes. The ``faults`` check took 69 s, against 256 s in the run of commit 151a2a2, where ``char_wire_load`` characterised every cell with every period of the rate search and ``and2_cross_cut`` ran the whole logic check. ``signoff`` runs checks side by side, so its check times overlap. The run of commit 151a2a2 shared the machine with another sign-off run, so part of its difference comes from load, not from the narrowed faults.
