Design review
=============

The plan of edtile was reviewed once before any design work, and the findings R1 to R10 below come from that review. A second review of the plan added the cases S1 to S3. The table gives each finding's failing case, its severity, the fix or the reason for none, and the test or run that covers it. Where that test belongs to a part that is not built yet, the table says so, and the part has a row on the pending list (``signoff/pending``).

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
     - The schematic study (``make studies``, report in ``doc/schematic_study.rst``) at both corners, both data patterns and both bulk choices. The specification row ``pfal_residue`` holds the highest rail of ``pfal_buf`` and ``pfal_and2`` at the end of recover at or below 0.5 V at both corners, on the extracted layout (bench ``benches/pfal_swing.sp``), which is below the HV NMOS threshold of about 0.6 V that the study measured.
   * - R2
     - The Equation (1) check and a fit of a/T + b fail on a correct cell, because E(T) has a minimum, and a comparison with R C^2 V^2 misses the second ramp.
     - medium
     - Fit a/T + b + cT, compare a with (R_charge + R_recover) C^2 V^2, and check the fall of E from 5 RC to its minimum.
     - The Equation (1) study and its locked row ``equation1_trend``, both not built yet (pending). The RC test of the integration code is in ``tests/test_measure.py``.
   * - R3
     - The peak-current hand check C V / T_ramp was off by 9 to 50 times on a cell whose peak is set by a latch short-circuit.
     - medium
     - Each measurement is checked on a plain RC driven by the same trapezoid, where the answer is exact. On a cell, C is the charge delivered in evaluate over V.
     - ``tests/test_measure.py`` (peak, energy and latency on the RC). The one-point comparison on ``pfal_buf`` belongs to characterisation, not built yet (pending).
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
     - PC sources are integrated signed, VDD and VBIAS only where they deliver.
     - ``tests/test_measure.py``, with a source that sinks current.
   * - R7
     - A Liberty function Y = IQ & PC needs a PC-fall arc that never reaches its slew threshold.
     - high
     - Liberty only for the static cells. A three-state model is tried on ``pfal_buf`` first.
     - ``signoff run --only logic,liberty,arcs`` without Liberty, recorded in ``doc/signoff_notes.rst``. Liberty and arcs stay on the pending list. The three-state trial belongs to characterisation (pending).
   * - R8
     - The macro as a ``row = false`` cell had no Verilog, vectors or levels, so its logic check could not pass.
     - high
     - The macro's Verilog is its structural netlist over the cell models, with four-phase vectors, ``bias`` and ``levels``.
     - ``signoff run --only logic`` on ``pfal_buf`` (recorded in ``doc/signoff_notes.rst``), then on ``pal_chain4`` and the macro, which are not built yet (pending).
   * - R9
     - The wrong-phase fault was caught only at some corners and words.
     - medium
     - Word sequences with repeated and changing words, and two fault entries (macro LVS and the macro function row).
     - The two ``[[fault]]`` entries, not built yet (pending).
   * - R10
     - CI had no time budget for most stages.
     - medium
     - A stage budget for two cores, counted in runs and points, and ``.ci/run`` prints each stage's time.
     - ``.ci/run`` prints the time of every stage. The measured times are given in ``doc/signoff_notes.rst``.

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
     - The rule is in the section on cells of the user guide (``doc/guide.rst``). The cell and the macro LVS that would catch it are not built yet (pending).
   * - S2
     - The static reference's peak current is set by the bench's ideal input edges, so the peak ratio can pass falsely. A run of ``benches/review_static_edges.sp`` at tt showed it: one HV inverter (2.4/2.0 um, 20 fF) drew a VDD peak of 0.58 mA with 0.1 ns ideal input edges, 0.29 mA with 1 ns edges, and 0.44 mA when driven by a 0.6/0.5 um HV inverter on its own supply (0.12 ns edge, 90 % to 10 %).
     - high
     - Each reference input is driven through an HV inverter on a separate supply that is left out of the total, and the resulting edge time is stated with the ratio.
     - The rule is in the section on studies of the user guide (``doc/guide.rst``). The reference is not built yet (pending).
   * - S3
     - The two PC straps of a phase are joined only through the N-well, so a router may connect one of them and the other row gets its clock through the well. Not simulated, because no block exists yet.
     - medium
     - The two straps of each phase are joined in metal inside the block, at its west edge, and each phase has one block pin.
     - The rule is in the section on blocks of the user guide (``doc/guide.rst``). ``pal_chain4`` and the macro are not built yet (pending).
