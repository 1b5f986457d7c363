Design review
=============

The plan of edtile was reviewed once before any design work, and the findings R1 to R10 below come from that review. A second review of the plan added the cases S1 to S3. The findings F1 to F5 come from the review of the changes after the first cells (Design review of the edtile plan, section Review of the changes after the first cells). The findings G1 to G4 come from the review of the macro and power-study plans (Design review of the edtile plan, section Review of the macro and power-study plans). The table gives each finding's failing case, its severity, the fix or the reason for none, and the test or run that covers it. Where that test belongs to a part that is not built yet, the table says so, and the part has a row on the pending list (``signoff/pending``).

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the PFAL PMOS bulk on VDD, the falling rail stops at about 1 V in recover, and the next evaluate shorts PC to VSS through the latch.
     - high
     - Every PFAL PMOS has its bulk on its row's power clock. Rows of a pair share the phase, wells on different clocks keep 1.8 um apart, and cells that need a PMOS on VDD draw their own well island.
     - The schematic study (``make studies``, reported in Schematic study of the PFAL cells) at both corners, both data patterns and both bulk choices. The specification row ``pfal_residue`` holds the highest rail of ``pfal_buf``, ``pfal_and2``, ``pfal_xor2``, ``pfal_mux2`` and ``spare_pfal_and2`` at the end of recover at or below 0.5 V at both corners, on the extracted layout (bench ``benches/pfal_swing.sp``, inputs 00 in every recover), which is below the HV NMOS threshold of about 0.6 V that the study measured.
   * - R2
     - The Equation (1) check and a fit of a/T + b fail on a correct cell, because E(T) has a minimum, and a comparison with R C^2 V^2 misses the second ramp.
     - medium
     - Fit a/T + b + cT, compare a with (R_charge + R_recover) C^2 V^2, and check the fall of E from 5 RC to its minimum.
     - The Equation (1) study and its locked row ``equation1_trend``, both not built yet (pending). The RC test of the integration code is in ``tests/test_measure.py``.
   * - R3
     - The peak-current hand check C V / T_ramp was off by 9 to 50 times on a cell whose peak is set by a latch short-circuit.
     - medium
     - Each measurement is checked on a plain RC driven by the same trapezoid, where the answer is exact. On a cell, C is the charge delivered in evaluate over V.
     - ``tests/test_measure.py`` (peak, energy and latency on the RC). ``tests/test_char_crosscheck.py`` compares the characterisation's peak, RMS current, energies, latency and levels of the extracted ``pfal_buf`` with ngspice's own ``meas`` at a five times finer step (edtile user guide, section Characterisation). The peak against the PC charge of a cycle over the ramp time is 1.501, just over that test's bound of 1.5, and stays as a listed miss (``roadmap:test:peak_hand_check_extracted``). ``tests/test_char_second.py`` compares the PC charge, the PC energy and the input capacitance of ``pfal_buf`` with a separately written deck, and shows that comparison failing when the characterisation deck loses its output wiring (charge and energy) or runs its PC1 on the inputs' phase (input capacitance).
   * - R4
     - The dcdb output turned on the NMOS of the XNOR that it drove.
     - high
     - The dcdb cell drives only the macro's MON pins, at its measured swing.
     - The macro netlist and the bias study's fan-out figure, both not built yet (pending).
   * - R5
     - With inputs held through recover, VBIAS had no effect on the dcdb cell.
     - medium
     - Inputs follow the protocol (00 in recover), and a schematic run before layout must show the low level moving with VBIAS.
     - The dcdb schematic run of its cell issue and the bias study, not built yet (pending). The protocol-shaped inputs are in ``edtile/clocks.py``, tested in ``tests/test_clocks.py``.
   * - R6
     - The signed energy sum credited charge sunk into VBIAS as recovered.
     - low
     - PC sources are integrated signed, VDD and VBIAS only where they deliver. Amended after the first cells by F4: VDD and VBIAS are integrated over the whole steady-state window and counted once where that sum is positive.
     - ``tests/test_measure.py``, with a source that sinks current, for the rule of the schematic study, which still takes the positive part instant by instant. The amended rule is ``supply_energy`` in ``edtile/characterise/measure.py``, which the characterisation uses, tested in ``tests/test_char.py``.
   * - R7
     - A Liberty function Y = IQ & PC needs a PC-fall arc that never reaches its slew threshold.
     - high
     - Liberty only for the static cells. Amended after the first cells: the three-state trial is dropped, because the specification gives Liberty to the static cells only and a trial Liberty of the tie cell showed the power-clocked cells failing ``present``.
     - ``signoff run --only logic,liberty,arcs`` without Liberty, recorded in Sign-off notes, section Liberty and arcs without Liberty. With the Liberty of ``tie``, ``tap`` and ``fill`` the whole sign-off reports the power-clocked cells as not in the lib in ``liberty`` (``present``) and ``arcs``. Those eight items stand on the pending list with ``tool:`` reasons, and the four-phase logic check and the measured table stand in (Sign-off notes, section Liberty of the static cells).
   * - R8
     - The macro as a ``row = false`` cell had no Verilog, vectors or levels, so its logic check could not pass.
     - high
     - The macro's Verilog is its structural netlist over the cell models, with four-phase vectors, ``bias`` and ``levels``.
     - ``signoff run --only logic`` on ``pfal_buf`` (recorded in Sign-off notes, section Logic of the power-clocked cells) and on ``pal_chain4``, whose four outputs agree with its structural model on 15 judged steps at both corners (Sign-off notes, section Routed block pal_chain4). The macro is not built yet (pending).
   * - R9
     - The wrong-phase fault was caught only at some corners and words.
     - medium
     - Word sequences with repeated and changing words, and two fault entries (macro LVS and the macro function row).
     - The entries ``wrong_phase_strap`` and ``wrong_phase_strap_function`` on ``pal_chain4``. LVS catches the first. The second is a listed miss, because a row on the wrong phase shorts two clocks through the NWell that it shares with its pair, and the shorted block cannot be extracted for the function bench. The entry ``swapped_stage_straps_function`` shows the function bench catching a stage on the wrong phase at both corners. The macro's entries are not built yet (pending).
   * - R10
     - CI had no time budget for most stages.
     - medium
     - A stage budget for two cores, counted in runs and points, and ``.ci/run`` prints each stage's time.
     - ``.ci/run`` prints the time of every stage. The measured times, on eight cores and on two, are given in Sign-off notes, section Time of the CI stages.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The idle spare in a stage 3 row has its PMOS bulk on its PC pin, which the macro ties to LO, while the row's well is on PC2. A well tie in the spare shorts PC2 to LO, and a label leaves macro LVS with the bulk on PC2 against LO in the schematic. Since every PFAL cell of edtile carries a well tie onto its PC pad, the first failure would appear. The case holds by construction and was not simulated.
     - high
     - ``spare_pfal_and2`` draws its own NWell island tied to its own PC pin, 1.8 um from the row's wells, and its PC pad is left out of the strap's via list.
     - The spare's own well is described in the edtile user guide, section The spare, and ``tests/test_c4m_spare.py`` checks that exactly one NWell is tied to its PC pin and keeps 1.8 um from every other well. The routed block ``pal_chain4`` holds the spare idle on the tie's LO in a PC2 row, and its LVS passes. The planted fault ``spare_island_on_row_well`` joins the island to the row's band. The spare's own drc, lvs and abutment pass it, so the block's LVS is what must catch it (``lvs:pal_chain4``). The macro is not built yet (pending).
   * - S2
     - The static reference's peak current is set by the bench's ideal input edges, so the peak ratio can pass falsely. A run of ``benches/review_static_edges.sp`` at tt showed it: one HV inverter (2.4/2.0 um, 20 fF) drew a VDD peak of 0.58 mA with 0.1 ns ideal input edges, 0.29 mA with 1 ns edges, and 0.44 mA when driven by a 0.6/0.5 um HV inverter on its own supply (0.12 ns edge, 90 % to 10 %).
     - high
     - Each reference input is driven through an HV inverter on a separate supply that is left out of the total, and the resulting edge time is stated with the ratio.
     - The rule is in the edtile user guide, section Studies. The reference is not built yet (pending).
   * - S3
     - The two PC straps of a phase are joined only through the N-well, so a router may connect one of them and the other row gets its clock through the well. Not simulated.
     - medium
     - The two straps of each phase are joined in metal inside the block, at its west edge, and each phase has one block pin.
     - The tiler joins the straps of each phase with a Metal2 join in the west margin and gives each phase one pin (edtile user guide, section Blocks), and ``tests/test_tile.py`` checks the joins and pins. LVS of ``pal_chain4`` passes with its four PC pins.

Findings of the review after the first cells
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With the PMOS of ``dcdb_pfal_buf`` on the row's PC well, the raised low rail lies above PC in recover and wait and forward-biases the PMOS drain junctions by up to 0.68 V. The junctions take the charge meant for VBIAS, and the low level stops following it.
     - high
     - The PMOS of ``dcdb_pfal_buf`` sit in a VDD well island of their own, as in the tie cell.
     - The schematic run of ``dcdb_pfal_buf`` at both corners before layout, which reports the largest junction bias beside energy and swing. It belongs to the issue of the DC-biased and physical cells and is not built yet (pending, ``roadmap:cell:dcdb_pfal_buf``).
   * - F2
     - On the VDD island the PMOS that discharges the high rail has its gate on the raised low rail, so the residue of ``dcdb_pfal_buf`` is 1.5 to 2.0 V, and a larger function-to-latch ratio makes it worse.
     - medium
     - Ratio 1, a stated swing taken from measurement with a highest 0 that may lie above mid-supply, and the cell drives only the macro's MON pins.
     - The same schematic run, the DCDB bias study and the cell's ``levels`` in the sign-off, none built yet (pending, ``roadmap:cell:dcdb_pfal_buf`` and ``roadmap:study:dcdb_bias``).
   * - F3
     - The energy rule charged the macro for energy that its primary-input sources take back (13.07 fJ charged against 6.25 fJ dissipated in a four-stage chain), while the static reference left its input drivers out.
     - high
     - Each side counts what driving its inputs costs by the same rule: the macro's primary-input sources signed, the supply of the reference's input inverters. A lone cell's table gives its heat beside its energy.
     - The measured table ``views/tables/pfal_cells.csv`` gives the input sources signed, what the load hands back through the outputs, and the heat of each cell. For ``pfal_buf`` at ``typ_3p3V_25C`` the inputs take back 6.83 fJ per cycle and the heat is 1.34 fJ (``make char``). ``tests/test_char.py`` tests the rule on a cell that hands energy back to its input sources. The static reference study will apply the rule and is not built yet (pending, ``roadmap:study:static_reference``).
   * - F4
     - Counting each instant's positive part of the VDD energy charged energy that the well returns a cycle later (0.33 fJ per cycle where the signed sum over the window was 0.001 fJ per cycle).
     - low
     - VDD and VBIAS are integrated over the whole steady-state window and counted once where that sum is positive, with the instant-by-instant figure reported beside it.
     - ``tests/test_char.py``, with a VDD whose net per cycle follows the data (+1.45, +0.04 and -1.48 fJ) and sums to nearly zero over the window, and with a window whose sum is negative, which counts zero. The measured table gives the window figure first (0 fJ for both cells at both corners) and the instant-by-instant figure beside it (3.10 fJ for ``pfal_buf`` at ``typ_3p3V_25C``). The schematic study keeps the instant-by-instant rule, which its report states.
   * - F5
     - The idle spare's PC pin sits on the tie's LO net, while the tiler makes every PC pin of a row part of that row's power net, so the spare would join its row's clock and fail macro LVS. Worked from the edtile architecture and the LEFs, not run.
     - high
     - The spare's LEF gives PC as USE SIGNAL, and the tiler leaves it out of the by-row connection of the PC power nets.
     - The routed block ``pal_chain4``, which holds the spare with its PC and inputs on the tie's LO, and whose LVS passes. The planted fault ``spare_on_row_clock`` puts the spare's PC into its row's PC net, and the block's LVS must fail on it (``lvs:pal_chain4``). The tiler's tests cover a LEF that gives PC as USE SIGNAL. The macro's LVS is not built yet (pending, ``roadmap:block:edtile_macro``).

Findings of the review of the macro and power-study plans
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Stage 4's rows hold about 32 sites of cells against about 58 in stage 1's, so a tiler that pads the short rows with ``decap`` adds some 26 sites of ``sg13_hv_nmos`` per row that the schematic, written from the structural source, does not hold. ``lvs:edtile_macro`` then fails with no fault planted, and the LVS faults fail without their patch and catch nothing.
     - high
     - Every ``decap`` of the macro is an instance of the hand-written structural source. The tiler places the listed decaps in the rows with the most room and pads the rest with ``fill`` only, so it never adds a cell that holds a device.
     - The macro's LVS, clean without a fault. The macro and the ``decap`` cell are not built yet (pending, ``roadmap:block:edtile_macro`` and ``roadmap:cell:decap``). ``pal_chain4`` is padded with ``fill`` only, and its LVS passes.
   * - G2
     - A spare drawn as ``pfal_and2``, with its NWell tie under its PC pad, shares the stage 3 row's NWell, which the taps hold on PC2. LO and PC2 become one net, and PC2 drives the tie's LO pull-down directly (268 uA at PC2 = 3.3 V, tt, about 44 pJ per cycle).
     - high
     - ``spare_pfal_and2`` draws its PMOS in an NWell island of its own, tied to its own PC pin and at least 1.8 um from the row's wells (NW.b1).
     - The spare's ``drc``, ``lvs`` and abutment, which pass, and the LVS of the routed block ``pal_chain4``, which holds the spare and passes. The planted fault ``spare_island_on_row_well`` must fail the block's LVS. The macro is not built yet (pending, ``roadmap:block:edtile_macro``).
   * - G3
     - Runs of macro size were not in the CI budget. With the macro function bench, the peak ratio and the swapped-straps entries at two corners each, the macro's logic check run again under a fault whose target is all of ``logic``, the power study in ``make studies`` and ``char_wire_load`` characterising every cell a second time, CI would take roughly 33 to 40 minutes on two cores, outside the project's own aim of 30.
     - medium
     - The budget counts every ngspice run of macro size where it runs, at the measured 60 to 70 s per simulated microsecond. The first cuts are runs that gate nothing and fault entries narrowed to the item that they target. The covering words are never cut.
     - The fault ``and2_cross_cut`` fails ``logic:pfal_and2`` and no longer runs the logic of the other cells and blocks. The fault ``char_wire_load`` characterises ``pfal_buf`` alone (``--cells pfal_buf``) and keeps the other cells' rows of the built table, and its patch halves the wiring that the deck draws while the table's notes still state 2 fF, so that only the measured figures can catch it. The rate search stops at its first missed period. The two-core CI time is given in Sign-off notes, section Time of the CI stages. The macro runs are not built yet (pending, ``roadmap:block:edtile_macro`` and ``roadmap:study:static_reference``).
   * - G4
     - The power work item asked for a test of a ratio just past 0.5, which could only be a project test of the locked row that the sign-off judges, or a second judge inside the bench.
     - low
     - The bench's own code is tested on its peak pick with unequal peaks in both orders and on a missing or garbled waveform. The 0.5 bound is judged by the sign-off alone.
     - The tests of the power bench's code, which come with the static reference study and are not built yet (pending, ``roadmap:study:static_reference``).
