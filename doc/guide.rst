edtile user guide
=================

edtile is a library of Positive Feedback Adiabatic Logic (PFAL) cells for IHP SG13G2. Every transistor is a 3.3 V thick-oxide device (``sg13_hv_nmos`` or ``sg13_hv_pmos``, L = 0.45 um), every cell sits on the row template ``pal3v3``, and the power-clocked cells are driven by four-phase trapezoidal power clocks instead of a DC supply. The cells are meant for control logic beside a sensitive analog front end, where the switching spikes of static CMOS couple into the analog part.

A PFAL gate is a cross-coupled pair (two PMOS from PC to Y and Y_N, two NMOS from Y and Y_N to VSS) with an NMOS function network from PC to Y and its dual from PC to Y_N, each in parallel with one PMOS. Every PFAL PMOS has its bulk on the row's power clock. With the bulk on VDD the falling rail stops near 1.2 V, above the NMOS threshold, and the next evaluate shorts PC to VSS through the latch (Design review of the edtile plan, finding R1, and Schematic study of the PFAL cells, section Residue and the NMOS threshold).

Power clocks
------------

A power clock is a trapezoid in four equal quarters of its period T: evaluate (ramp from 0 V to the supply), hold, recover (ramp down) and wait. Phase k lags phase 0 by k T/4. The nominal operating point is T = 100 ns with 25 ns ramps.

.. list-table::
   :header-rows: 1

   * - Phase of PC_k
     - PC_k
     - Inputs of stage k
     - Outputs of stage k
   * - evaluate
     - rises
     - valid
     - one rail follows PC up, the other stays low
   * - hold
     - high
     - fall to 00
     - held by the latch
   * - recover
     - falls
     - 00
     - the high rail follows PC down to the residue
   * - wait
     - low
     - valid again (the next word)
     - residue on the old high rail, both rails undriven

The residue at the end of recover is the non-adiabatic floor of PFAL. Every PFAL output therefore has a stated swing. Its highest 0 is 0.5 V, and its lowest 1 is 90 % of the PC amplitude. These two values are the ``pfal_highest_low`` and ``pfal_lowest_high`` rows of the sign-off configuration, and the study and the measurement code read them from there. The highest 0 lies above the largest residue at either locked corner, which was 0.37 V in the schematic study and 0.34 V on the extracted layout (``pfal_residue`` row of the sign-off at ``typ_3p3V_25C``, in the run recorded in Sign-off notes, section Stated swing on the extracted cells), and below the HV NMOS threshold of about 0.6 V. The benches and the sign-off configuration drive the inputs as the protocol does, valid in evaluate and 00 in recover.

Row template
------------

The template is defined once, in ``edtile/template.py``, and ``views/lef/pal3v3_site.lef`` is written from it. Its values were frozen after ``pfal_and2`` had been drawn on it, and ``pfal_xor2``, ``pfal_mux2`` and ``spare_pfal_and2`` were drawn on it unchanged. Where the template limits their device widths is given in `Crossing inputs`_ and `The spare`_ below.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Site
     - ``pal3v3``, CLASS CORE, 0.48 x 6.72 um, SYMMETRY Y
   * - Rails
     - Metal1, 0.48 um wide, VSS centred on the bottom edge and VDD on the top edge, DC only
   * - NWell
     - from y = 3.78 um to the top edge, on the row's power clock; rows flip (N, FS) so that two rows share one well and one phase
   * - ThickGateOx
     - over the whole outline of every cell
   * - PC track
     - y = 5.46 um, where the Metal1 PC pad of every PFAL cell and tap lies
   * - VBIAS track
     - y = 1.26 um, kept free for the DCDB bias
   * - Signal pins
     - Metal1, each crossing a Metal2 track (x = 0.24 + 0.48 k um), away from the PC and VBIAS tracks
   * - Taps
     - a ``tap`` at both ends of every row and at most 30 um apart, centre to centre

NWells on different clocks must be 1.8 um apart (NW.b1). Rows that share a well across their VDD rail therefore take the same phase, and row pairs face each other across VSS.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Kind
     - Ports
     - Function
   * - ``pfal_buf``
     - power-clocked
     - A A_N PC Y Y_N VDD VSS
     - Y = A
   * - ``pfal_and2``
     - power-clocked
     - A A_N B B_N PC Y Y_N VDD VSS
     - Y = A & B
   * - ``pfal_xor2``
     - power-clocked
     - A A_N B B_N PC Y Y_N VDD VSS
     - Y = A ^ B (XNOR with the output rails taken crossed)
   * - ``pfal_mux2``
     - power-clocked
     - A A_N B B_N S S_N PC Y Y_N VDD VSS
     - Y = S ? B : A
   * - ``spare_pfal_and2``
     - power-clocked spare
     - A A_N B B_N PC Y Y_N VDD VSS
     - Y = A & B, placed idle with its PC and inputs on a tie's LO
   * - ``tap``
     - physical
     - PC VDD VSS
     - NWell tie onto the PC pad, substrate tie onto VSS
   * - ``tie``
     - static
     - HI LO VDD VSS
     - HI = 1, LO = 0, with its PMOS in a VDD well island of its own
   * - ``fill``
     - physical
     - VDD VSS
     - rails, wells and oxide only

Every cell is drawn by PDKMaster's circuit layouter on edtile's own ``pal3v3`` canvas (``edtile/layout/``, with the canvas, the PFAL gates, the spare and the physical cells in modules of their own) and written to GDS by pdkmaster-io-klayout, with device sizes read from the hand-written schematics in ``cells/spice/``. The active columns of c4m-flexcell are not used, because they put every PMOS bulk and an NWell tie on VDD. No cell uses the ``klayout.db`` fallback. ``make cells`` writes the list of backends and widths to ``build/report/cells.md``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (sites)
     - Width (um)
   * - ``pfal_buf``
     - 11
     - 5.28
   * - ``pfal_and2``
     - 15
     - 7.20
   * - ``pfal_xor2``
     - 22
     - 10.56
   * - ``pfal_mux2``
     - 22
     - 10.56
   * - ``spare_pfal_and2``
     - 24
     - 11.52
   * - ``tap``
     - 4
     - 1.92
   * - ``tie``
     - 15
     - 7.20
   * - ``fill``
     - 1
     - 0.48

Every PFAL cell holds an NWell tie onto its own PC pad and a substrate tie onto VSS. LVS of a lone cell then finds the PMOS bulk on PC, and every PFAL cell but the spare also ties the row's well right beside its PMOS.

Crossing inputs
~~~~~~~~~~~~~~~

A PFAL gate is drawn with the function network of Y left of the latch and the network of Y_N right of it. Every input of ``pfal_xor2`` and the select pair S and S_N of ``pfal_mux2`` have gates in both networks, so these inputs cross the latch inside the cell. Each crossing input is one Metal1 wire from its leftmost to its rightmost gate, and that wire is its pin. The wires lie in a band above the cross-coupling wires of the latch, 0.29 um high at a pitch of 0.47 um, and each gate of the input rises to its wire in GatPoly. Every vertical connection that passes through the band is GatPoly. The gate lines of the latch already are, and the latch's Y and Y_N columns and the PC column of each network next to the latch pass the band through a GatPoly jumper. The inputs that do not cross (A, B, A_N and B_N of the multiplexer) keep their pads below the band.

The band sets where the PMOS can start. ``pfal_mux2`` has two crossing wires, and its PMOS start at y = 4.40 um as in ``pfal_and2``. ``pfal_xor2`` has four, which raise its PMOS to y = 4.845 um. The drain contacts of the PMOS must stay below the PC pad, which allows a PMOS bottom of at most 4.855 um, so ``pfal_xor2`` keeps 10 nm of height in reserve. By the template's PMOS band (up to y = 6.10 um), ``pfal_xor2`` could take PMOS up to 1.255 um wide and ``pfal_mux2`` up to 1.70 um, so the range of 1.2 um that the generator places is the limit for both. The band also limits the NMOS of ``pfal_xor2``, to 0.51 um for the latch and 1.005 um for a function NMOS on PC. These limits are tested in ``tests/test_c4m_crossing.py``.

The spare
~~~~~~~~~

``spare_pfal_and2`` exists for metal-only changes. In a block its PC pin and its inputs sit on the LO net of a tie cell, so it draws no power and never resolves a random state. A well tie onto its PC pad inside the row's shared well would join that row's power clock to LO (second review, case S1). The spare therefore draws its two PMOS and their NWell tie in an NWell island of its own on its PC pin, at least 1.8 um (NW.b1) from every other well, and keeps the row's PC NWell whole across its outline in a band along the VDD edge and strips down its side edges, as the tie cell does. The island lies below y = 3.37 um, in the height of the NMOS, between the network of Y and the latch NMOS, and its bottom keeps NW.f1 (0.62 um) from the substrate tie. Its PMOS can therefore be at most 0.94 um wide. The PC pad stays on the PC track, so that a later metal-only change can join it to a strap. The spare's LEF gives PC as USE SIGNAL, so that the router wires it to LO, and the tiler leaves it out of the row's PC net and out of the strap's via list (Design review of the edtile plan, finding F5).

The Verilog model of a PFAL cell captures its function on the rising PC and drives Y = PC & q and Y_N = PC & !q, which matches the transistors inside the stated swing. The sign-off's logic check runs the cells on four-phase vectors (``signoff/logic.toml``). Only the hold step is judged, because the outputs are undriven in recover and wait. At the nominal period the function is judged by the ``pfal_wrong_words`` row of the bench ``benches/pfal_swing.sp``, which counts every word whose raised rail is below half the PC amplitude, or whose other rail is above it, at the end of hold.

Characterisation
----------------

``make char`` characterises the power-clocked cells on the netlists that ``signoff extract`` writes to ``build/extracted/``, never on the schematics, and writes the Liberty of the static cells. Each ngspice run is one deck in its own folder under ``build/char/``, on one thread, and the runner (``edtile/characterise/run.py``) keeps as many runs going as ``make`` is given cores. The runs of the power-clocked cells go in rounds. The first round holds the switching and the constant run of each cell and corner at T = 100 ns, and each later round holds the next shorter period of every rate search that has not yet missed. The build of this commit runs 75 decks of the power-clocked cells in 7 rounds and 6 decks of the static cells. Each round starts its longest decks first. A missing netlist, an ngspice error or an output that cannot be read stops ``make char`` with the deck's path, and nothing is written to the table or the Liberty files. ``make views`` copies the results into ``views/tables/``, ``views/lib/`` and ``doc/datasheets/``, and the ``rebuilt`` check of the sign-off compares the committed table, Liberty files and datasheets with the ones that ``make char`` has just written.

Each power-clocked cell (``python -m edtile.characterise.pfal``) sits on PC1 of the nominal four-phase clocks. Its inputs are shaped as outputs of a stage on PC0 by ``edtile/clocks.py``, valid through evaluate and 00 through every recover. It drives one extracted ``pfal_buf`` on PC2 and 2 fF of wiring on each output rail. The cell and its load have supplies of their own, so that the VDD figures are the cell's alone. ``pfal_buf`` runs six alternating words. The two-input cells (``pfal_and2``, ``pfal_xor2`` and ``spare_pfal_and2``) run 17 words in which every input vector follows every other, and ``pfal_mux2`` runs 65 such words over its three inputs. Each cell also runs a constant word (every input at 1) for the peak current and the energy of a cell whose output does not change. The spare's PC is driven as a clock, exactly as that of ``pfal_and2``, although it sits idle in a block.

Magic's extraction leaves out the NWell-to-substrate junction, and on ``pal3v3`` that junction hangs on the power clock. The benches therefore add one diode from VSS to each PC net for each cell on it, sized by the area of the cell's drawn NWell regions that hold a well tie (n+ Activ outside pSD). A region without a tie reaches no port of the cell and is left out, which matters for the spare, whose outline carries 18.7 um2 of the row's well in its band and strips besides its own island of 6.83 um2. The kit's model of the plain NWell-to-substrate junction is ``dsub_2kv_mod`` in its ESD diode models (the substrate diode of ``diodevdd_2kv``, whose NWell is on VDD), with 99.77 aF/um2 at zero bias, vj = 0.4547 V and m = 0.5. The model has no sidewall term, so the well's perimeter changes no figure. The kit's process specification gives no NWell junction figure. From 0 V to 3.3 V the junction of ``pfal_buf`` (15.5 um2) takes 2.64 fC, which a one-ramp ngspice run of the diode alone agrees with within 0.3 % (``tests/test_char_crosscheck.py``).

The table ``views/tables/pfal_cells.csv`` holds one row for each cell and corner, with every figure rounded to three significant digits. Its notes name the generator, the load, the junction model and each cell's NWell and PC-to-VDD capacitance.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - swing
     - lowest high level (as a share of the PC amplitude) and highest low level of Y and Y_N at the end of hold, over every judged word, and the residue, the highest rail at the end of recover
   * - peak and RMS current
     - of the PC1 source over the steady-state window
   * - energy per cycle
     - PC signed, VDD integrated over the whole window and counted once where the sum is positive, the input sources signed, what the load hands back through Y and Y_N, and the heat of the cell, the signed sum of all four
   * - latency
     - PC at 50 % of its swing to the rising output at 50 %, the worst over the judged words
   * - input capacitance
     - the charge of each input rail's rising ramp over the amplitude, the largest over the judged words
   * - maximum rate
     - 1 / T for the shortest T of 100, 50, 40, 30, 20, 15, 10, 7, 5, 3 and 2 ns at which that period and every longer one give the right rail within the stated swing on every word. The search runs the periods longest first and stops at the first that misses, because the rate needs every longer period to pass
   * - PC load
     - the charge that PC delivers per cycle in the switching run and in the constant run, the extracted capacitance on PC, and the junction's charge from 0 V to the amplitude over the amplitude

The steady-state window is the last two periods of the alternating words and the last 16 periods of the covering words (64 for ``pfal_mux2``), whose last word equals the first, so that each window ends in the state it began in.

The energy rule follows the design review (findings F3 and F4). A power-clock generator can take energy back, so PC is integrated signed. A DC rail with its decoupling absorbs the displacement charge that the wells couple into it and hands it back a cycle later, so VDD is integrated over the whole window and taken once where the sum is positive, and a DC source is never credited for energy that it takes net. The extracted cells couple PC into VDD through the well under the VDD rail (0.285 fF in ``pfal_buf``). Taken instant by instant, the positive part of that current costs 3.10 fJ per cycle at ``typ_3p3V_25C``, while the window figure is 0 fJ. The table and the datasheets give the window figure first and the instant-by-instant figure beside it.

The input sources stand for a stage on PC0, which would take back what they receive, so they are counted signed. The PC2 stage that the cell drives hands energy back to the cell through its gates, and the cell hands energy on to its inputs. In the run of ``pfal_buf`` at ``typ_3p3V_25C`` PC1 delivered 1.62 fJ per cycle, the load handed 6.55 fJ into Y and Y_N, and the input sources took 6.83 fJ back, which leaves 1.34 fJ of heat in the cell. In a long chain every stage both receives and hands on such energy, so the heat is the figure to use per cell. ``tests/test_char.py`` tests the rule on a VDD current whose net per cycle follows the data (+1.45, +0.04 and -1.48 fJ) and sums to nearly zero over the window, and on a cell that hands energy back to its input sources.

The residue sets the maximum rate. At short ramps the falling rail cannot follow PC down through the PMOS, and the residue passes the stated 0.5 V before any word goes wrong. At ``typ_3p3V_25C`` all five cells pass at 20 ns and miss at 15 ns (residue 0.506 V for ``pfal_buf``), so their maximum rate is 50 MHz. At ``slow_3p0V_125C`` they pass at 15 ns and miss at 10 ns, so the maximum rate there is 66.7 MHz. The residue limit is absolute, and the slow corner's lower supply leaves a lower residue, so the slow corner is not the worst for rate. The rate of the library is the least over the corners, 50 MHz for every cell, set by ``typ_3p3V_25C``. This rate holds for the load of the measured figures, one extracted ``pfal_buf`` on the next phase and 2 fF of wiring on each rail. A rail that drives more is left with a higher residue, so its rate is lower. ``pal_chain4``, whose rail ``d1`` drives the select pair of ``pfal_mux2`` and a ``pfal_buf``, fails the stated residue on its inner nets at T = 20 ns at ``typ_3p3V_25C``, with every word right. The project's benches run the block at T = 100 ns only, so none of them shows this. Below T = 100 ns the rate search of ``pfal_mux2`` runs a closed sequence of 17 words in which every input word follows a word of each output level once, so that it still holds every input word and every output transition, because its 65 covering words would take most of the characterisation's time. ``tests/test_char_crosscheck.py`` runs the mux's rate on all 65 words and finds the same passing and missing periods at both corners. The table's notes and the datasheets give it with the corner that sets it.

Each kind of figure that the sign-off does not simulate again is compared once with a second calculation or simulation (``tests/test_char_crosscheck.py`` and ``tests/test_char_second.py``). Both files print every compared pair and its ratio past pytest's capture, so the log of every ``make test`` carries them. The agreement below is that of ``pytest tests/test_char_crosscheck.py tests/test_char_second.py`` at commit ef2ce15.

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared with
     - Agreement at commit ef2ce15
   * - PC charge, PC energy and input capacitance
     - a separately written deck (``tests/cases/char_second/pfal_buf_typ.cir``) with its own clocks, inputs, ammeters, time step and window and the loads that the table's notes state, measured by ngspice's own ``meas``
     - 1.0000 (charge), 1.0055 (energy), 1.0000 (both input pins), within bounds of 2 %, 5 % and 2 %
   * - the same, with the characterisation deck's 2 fF of output wiring removed
     - the separate deck
     - 0.81 (charge) and 0.61 (energy), both outside their bounds. The input capacitance stays at 0.9975, because PC1 is at 0 V while an input rises, and stands as a listed miss
   * - the same, with the characterisation deck's PC1 on phase 0
     - the separate deck
     - 0.32 and 0.63 for the input capacitance of A and A_N, outside the bound
   * - peak and RMS current, energies, PC charge, latency, levels
     - the table's run of ``pfal_buf`` at ``typ_3p3V_25C`` against ngspice's own ``meas`` on a run at a five times finer step
     - within 1.4 % (heat), 1.1 % (PC energy) and 0.2 % or better for the rest
   * - peak current
     - the PC charge per cycle over the ramp time (design review, finding R3)
     - 1.501 times, just over the test's bound of 1.5, a listed miss, because the latch decision adds a spike of about 0.9 ns
   * - input capacitance
     - gate area times the HV oxide capacitance (7.5 nm, process specification, section Layer Thickness Values), both overlaps at 0.45 fF/um and the extracted wiring on the pin
     - 0.75 to 0.81 of the estimate
   * - maximum rate
     - runs at the found period and at the next one, judged from ngspice's ``meas`` values
     - passes at the found period and misses at the next, for both cells
   * - well junction charge
     - a one-ramp ngspice run of the diode alone
     - within 0.3 %

The comparison with ngspice's ``meas`` at a finer step reruns the characterisation's own deck, so a wrong load, timing or sign that the deck and the measurement share would pass it. The separate deck shares none of them, and its comparison is shown to fail on a deck without its wiring and on a deck whose PC1 runs on the inputs' phase.

The measurement code itself is also run on a plain RC driven by the same trapezoid, where peak, energy and latency are known exactly (``tests/test_measure.py``).

The datasheets in ``doc/datasheets/`` give each power-clocked cell's function, ports, protocol, table at both corners, the load that it puts on its phase, its maximum rate and a plot of one cycle. They are written from the table by ``python -m edtile.views.datasheet``, and the plot is drawn with matplotlib, with a fixed SVG hash salt and no date, so that a rebuilt plot equals the committed one.

The load that a cell puts on its phase is the charge that PC delivers into it every cycle. It depends on the data, so the datasheet gives it for the switching input and for a constant word, each with its effective capacitance (the charge over the amplitude). The extracted wiring on PC and the NWell junction are the part that does not depend on the data. That part is already contained in the charge and must not be added to it. For ``pfal_buf`` at ``typ_3p3V_25C`` the charge is 35.3 fC per cycle (10.7 fF) on alternating words and 34.4 fC (10.4 fF) on a constant word, of which the wiring and the junction take 2.31 fF. A power-clock generator must deliver the sum of the charges of every cell on its phase.

The Liberty files ``views/lib/edtile_typ_3p3V_25C.lib`` and ``views/lib/edtile_slow_3p0V_125C.lib`` hold ``tie``, ``tap`` and ``fill`` (``python -m edtile.views.liberty``). Areas come from the LEF, every power pin is a ``pg_pin``, and the tie's outputs have the constant functions "1" and "0". The tap's PC pin is a ``pg_pin`` of type ``nwell``, because it only biases the row's NWell. Leakage is the DC power of every supply pin of the extracted netlist with the outputs open and PC held at the power clock's peak, where the tap's well junction leaks most. The tie's transistors are both on with no voltage across them, so the leakage is that of the NWell junction, which extraction leaves out. The bench adds it as the characterisation does, as the kit's ``dsub_2kv_mod`` over every NWell region of the layout that holds a well tie, on the pin that the tie reaches (the tie's VDD island of 5.48 um2 on VDD, the tap's well of 5.64 um2 on PC). An NWell region without a tie floats in a lone cell and draws nothing from its pins. In a row it joins the PC well, whose junction leaks through the PC pins of the taps and the power-clocked cells. At ngspice's default gmin (1e-12 S) the solver's own shunt across the junction carries 3.3 pA at 3.3 V, more than the junction itself at 25 C, so the bench solves at gmin 1e-18 S and 1e-21 S and fails when the two disagree by more than 10 %.

.. list-table::
   :header-rows: 1

   * - Cell
     - ``typ_3p3V_25C`` (pW)
     - ``slow_3p0V_125C`` (pW)
   * - ``tie``
     - 0.00226
     - 252.5
   * - ``tap``
     - 0.00234
     - 259.9
   * - ``fill``
     - 0
     - 0

``tests/test_liberty.py`` compares the written figures of ``tie`` and ``tap`` at both corners with a hand calculation from the kit's diode card (IS = 1.7e-16 A per um2, N = 1, XTI = 3, EG = 1.11 eV, TNOM = 27 C), which scales the saturation current to the corner's temperature and multiplies it by the area and the reverse bias. They agree within 0.5 % (``pytest tests/test_liberty.py`` at commit 5a497a2, which asserts agreement within 2 %). The power-clocked cells have no Liberty, because the specification gives Liberty to the static cells only. Their primary views are the Verilog model and the measured table.

Blocks
------

A block is written by hand as structural Verilog over the library cells and built by ``make block``. The tiler (``python -m edtile.tile``) places it on ``pal3v3`` rows and draws its power-clock wiring, OpenROAD draws the DC grid and routes the signals (``edtile/tile/route.tcl``), and KLayout writes the GDS with the cells as drawn (``edtile/tile/merge.py``). The first block is ``pal_chain4`` (``macro/pal_chain4.v``), a chain over the four phases that uses every row cell of the library. Stage 1 holds ``pfal_xor2`` with its output rails taken crossed (A XNOR B), a ``pfal_and2`` (B & C) and a ``pfal_buf`` (D), stage 2 a ``pfal_mux2`` selected by D and a buffer, stage 3 a ``pfal_and2``, a buffer and the idle ``spare_pfal_and2`` with its PC and inputs on the LO net of a ``tie``, and stage 4 two buffers. It gives Y = D ? B & C : A XNOR B and Z = B & C & D in dual rail, one period after the word enters on PC0. It is the rehearsal of ``edtile_macro``, which will use the same tiler, scripts and sign-off settings.

Each power clock PCk has a pair of rows, row 2k in orientation N and row 2k+1 in FS. The two rows of a pair share their VDD rail and one NWell, so they take the same phase, and pairs of different phases face each other across VSS, where their wells are 7.56 um apart (NW.b1 asks for 1.8 um). A cell is placed in the pair of the clock on its PC pin, and a cell without one, such as the tie, joins the pair of the first clocked cell or spare that it feeds. A cell whose LEF gives PC as USE SIGNAL, such as the spare, has its PC on a signal net. It takes the stage of the clocked cell listed just before it in the structural source, and the tiler leaves its PC out of the row's PC net and out of the via stacks. Within a pair the cells are shared between the two rows, widest first into the lighter row, and each row keeps them in source order. Every row starts and ends with a ``tap``, and the tiler adds a tap wherever the next cell would leave two taps more than 30 um apart, centre to centre. Fill cells bring every row to the length of the longest.

The tiler writes the placement as DEF (``build/BLOCK/placed.def``) with the power-clock wiring as special nets, so that the router treats it as fixed power wiring.

.. list-table::
   :header-rows: 1

   * - Item
     - Drawn as
   * - PC strap
     - Metal3, 0.30 um wide, one for each row on the row's PC track, from the join to the east end of the row
   * - Via stack
     - ``Via1_YX`` and ``Via2_YX`` of the kit's technology LEF on each PC pad (PFAL cells and taps), on the Metal2 track nearest the middle of the pad, with a Metal2 patch of 0.21 x 0.72 um
   * - Join
     - Metal2, 0.30 um wide, in the west margin at x = 0.96 (k + 1) um for PCk, with a ``Via2_YX`` onto each of the phase's straps
   * - PC pin
     - Metal3 at the west edge, on the strap of the lower row of the pair
   * - VDD and VSS
     - Metal1 rails over the cells' own rails and Metal4 straps (0.84 um wide, 9.6 um pitch), drawn by ``pdngen``, with block pins on the Metal4 straps
   * - Signal pins
     - Metal2 on the south and north edges, placed by ``place_pins``

A bare Via1 and Via2 stack leaves about 0.06 um2 of Metal2, below the 0.144 um2 of M2.d, and the router does not check wiring that was drawn before it, so every stack carries the patch. The straps of a phase are joined in metal inside the block. Joined only through the shared NWell, a router outside the block could connect one of them and feed the other row through the well (second review, case S3). A strap never meets a DC rail, because the only vias on it are the stacks onto the PC pads.

OpenROAD reads the tiler's DEF, takes the routing tracks from the technology LEF (``make_tracks`` for each layer, which gives Metal2 tracks on the cell edges), and routes the signals on Metal2 to Metal4 with ``global_route`` and ``detailed_route``. It writes the ODB, the routed DEF and the block's abstract (CLASS BLOCK, with every used layer covered by an obstruction, from ``write_abstract_lef``), which ``make block`` copies to ``build/lef`` with a note of its generator. The ``rebuilt`` check compares the committed ``views/lef/BLOCK.lef`` with that copy. The merge reads the routed DEF with the cells' GDS in place of their abstracts. It then checks that every instance's boundary lies where the DEF puts it, because in an earlier probe a stream-out placed every flipped instance one row too low (edtile architecture, section The macro).

``pal_chain4`` measures 27.36 x 57.12 um, with 8 rows of 43 sites. It holds 139 instances (9 clocked PFAL cells, the spare, the tie, 16 taps and 112 fill cells) and 25 PC via stacks, and the router left no violation (Sign-off notes, section Routed block pal_chain4, which also gives its sign-off results).

The tap check (``make taps``, or ``python -m edtile.tile.taps DEF LEF...``) reads the placed DEF and the cell LEFs with KLayout's LEF/DEF reader, which the merge's placement check also uses. It checks the project's tap policy. It flags every row that does not start and end with a tap or has two taps more than 30 um apart, centre to centre, and every cell off the row grid, in the wrong orientation for its row, or overlapping another. It ends with ``tap check failed`` and exits 1 when it finds anything, and exits 2 when it cannot read its inputs. The kit's latch-up distance (LU.a and LU.b, 20 um) is a DRC rule, which the sign-off judges on the routed GDS, so the tap check does not judge it again.

KLayout's DEF reader does not read ROW statements, so the rows are taken from the template, one row height apart from the lowest cell and flipped N, FS, N, FS, and a row's ends are its outermost cells. A row that stops short of the end that its ROW statement gives, and a component that is UNPLACED, which the reader drops without a warning, are therefore not seen. Both stand as listed misses in ``tests/test_taps.py``. The tiler writes every row to the length of the longest and places every component.

Studies
-------

The schematic study is described in Schematic study of the PFAL cells. The static CMOS reference of the peak-current comparison is not built yet. Its inputs must come through HV inverters on a separate supply that is left out of the measured total, and the ratio is reported together with the resulting edge time. Ideal input edges couple straight into the measured VDD source through the input PMOS gates, so the reference's peak would depend on a bench setting (second review, case S2, and ``benches/review_static_edges.sp``).
