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

The residue at the end of recover is the non-adiabatic floor of PFAL. Every PFAL output therefore has a stated swing. Its highest 0 is 0.5 V, and its lowest 1 is 90 % of the PC amplitude. These two values are the ``pfal_highest_low`` and ``pfal_lowest_high`` rows of the sign-off configuration, and the study and the measurement code read them from there. The highest 0 lies above the largest residue at either locked corner, which was 0.37 V in the schematic study and 0.33 V on the extracted layout (``pfal_residue`` row of the sign-off at ``typ_3p3V_25C``, in the run recorded in Sign-off notes, section Stated swing on the extracted cells), and below the HV NMOS threshold of about 0.6 V. The benches and the sign-off configuration drive the inputs as the protocol does, valid in evaluate and 00 in recover.

Row template
------------

The template is defined once, in ``edtile/template.py``, and ``views/lef/pal3v3_site.lef`` is written from it. Its values were frozen after ``pfal_and2`` had been drawn on it. A one-off sketch of ``pfal_mux2`` was reported to fit the template in 21 sites, with its select inputs crossing between the function networks in GatPoly above the PMOS and the PMOS limited to about 0.94 um. Neither the sketch's script nor its run is in the repository, so these figures are not backed here. The crossings of ``pfal_mux2`` and ``pfal_xor2``, whose four inputs all cross, must be checked against the template when those cells are drawn.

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

Every cell is drawn by PDKMaster's circuit layouter on edtile's own ``pal3v3`` canvas (``edtile/layout/c4m.py``) and written to GDS by pdkmaster-io-klayout, with device sizes read from the hand-written schematics in ``cells/spice/``. The active columns of c4m-flexcell are not used, because they put every PMOS bulk and an NWell tie on VDD. No cell uses the ``klayout.db`` fallback. ``make cells`` writes the list of backends and widths to ``build/report/cells.md``.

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
   * - ``tap``
     - 4
     - 1.92
   * - ``tie``
     - 15
     - 7.20
   * - ``fill``
     - 1
     - 0.48

Every PFAL cell holds an NWell tie onto its own PC pad and a substrate tie onto VSS. LVS of a lone cell then finds the PMOS bulk on PC, and every PFAL cell also ties the row's well right beside its PMOS. One consequence is a rule for the idle spare ``spare_pfal_and2``, which is not drawn yet. Its PC pin sits on the LO net of a tie cell, so a well tie onto its PC pad inside the row's shared well would short that row's power clock to LO. The spare must therefore draw its own NWell island, tied to its own PC pin and 1.8 um from the row's wells, and its PC pad is left out of the strap's via list (second review, case S1).

The Verilog model of a PFAL cell captures its function on the rising PC and drives Y = PC & q and Y_N = PC & !q, which matches the transistors inside the stated swing. The sign-off's logic check runs the cells on four-phase vectors (``signoff/logic.toml``). Only the hold step is judged, because the outputs are undriven in recover and wait. At the nominal period the function is judged by the ``pfal_wrong_words`` row of the bench ``benches/pfal_swing.sp``, which counts every word whose raised rail is below half the PC amplitude, or whose other rail is above it, at the end of hold.

Blocks
------

The tiler that places the cells of a block is not written yet. It will give each row its own Metal3 power-clock strap on the PC track, with a Via1 and Via2 stack onto every PC pad. The two straps of a phase must be joined in metal inside the block, at its west edge, and each phase has one block pin. Straps joined only through the shared NWell would leave one row fed through the well when a chip router connects only one of the pin's shapes (second review, case S3).

Studies
-------

The schematic study is described in Schematic study of the PFAL cells. The static CMOS reference of the peak-current comparison is not built yet. Its inputs must come through HV inverters on a separate supply that is left out of the measured total, and the ratio is reported together with the resulting edge time. Ideal input edges couple straight into the measured VDD source through the input PMOS gates, so the reference's peak would depend on a bench setting (second review, case S2, and ``benches/review_static_edges.sp``).
