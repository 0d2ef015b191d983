Design review
=============

Every finding of the plan's design review came with a concrete failing case. This table is the project's own record of every finding, with the fix and the test or run that covers it. A finding whose part is not built yet names the row of ``signoff/pending`` that stands for it until the part arrives.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The cache key hashed only the first line of ``ngspice -v``, which is ``******``, so a new ngspice kept every key.
     - serious
     - The key hashes the whole ``ngspice -v`` output and stops when no ``ngspice-NN`` token is found.
     - ``Cache.OtherNgspiceVersionMisses`` (a stub ``ngspice`` printing ngspice-44 first on PATH misses), ``Key.VersionTokenIsFoundOnItsLine`` and ``Key.BrokenNgspiceVersionThrows``.
   * - R2
     - One aged netlist per cell served both corners, so the last corner written won.
     - serious
     - One self-contained aged netlist per scenario, library and corner.
     - Not built: ``own:ageing``.
   * - R3
     - The inverter-class bound was measured on copies of inv_2's device pair.
     - serious
     - The bound is measured on clkinv_1, clkinv_2 and clkinvlp_2 and inv_2 is held to it.
     - Not built: ``own:ageing``.
   * - R4
     - At ss_n40C_1v44 the inverter works outside the square-law range.
     - serious
     - The second corner is ff_100C_1v95, and a device with under 0.1 V of overdrive is a listed miss.
     - ``KitCorner.KitFastCorners`` reads ff_100C_1v95 of both libraries. The overdrive limit is not built: ``own:ageing``.
   * - R5
     - ``process`` is 1.0 in every sky130 corner file, so a section taken from it runs every corner on tt models.
     - serious
     - The model section comes from the corner name's process code through a fixed table.
     - ``KitCorner.ModelSectionFromCornerName`` (tt_025C_1v80 gives tt, ff_100C_1v95 gives ff) and ``KitCorner.ModelSectionRejectsOtherNames`` (garbled names and nokit fail).
   * - R6
     - The driver-on fault escapes on ebufn_4 A, whose two states differ by 3.6 % and 1.6 %.
     - serious
     - The fault is planted on Z, and a deck test holds A at TE_B = 1.
     - ``States.EbufnDataPinIsWrittenWithDriverOff`` holds A's written case at TE_B = 1 in the generated deck, and the ``[[fault]]`` entry ``ebufn_4_z_driver_on`` plants the driver-on state on Z, caught by ``make check-direct``.
   * - R7
     - Two processes shared ``build/run/w0``, so one could parse and cache the other's output.
     - serious
     - A fresh run root per process, and the deck title carries the key, which the runner checks in ngspice's ``Circuit:`` line.
     - ``Cache.RefusedRunIsNeverStored`` (a run folder answering with another deck's title and output is refused and nothing is cached), ``JobPoolTest.PoolsUnderOneParentGetTheirOwnRoots``, ``Runner.OtherKeyInCircuitLineIsRefused`` and ``Runner.StaleOutputOfAnotherDeckIsCleared``.
   * - R8
     - Fault copies would build the unpatched sources from the copied CMake tree.
     - serious
     - Each fault configures a fresh tree inside the copy with ccache.
     - The ``[[fault]]`` entries ``charge_in_pc`` and ``nand3_2_length_doubled`` of ``signoff/probecap.toml``, each built in ``build/fault`` of signoff's copy and caught by ``make check-direct`` in ``signoff run``.
   * - R9
     - ebufn_4 Z has only ``capacitance`` in the kit, so per-edge findings would fail or drop it.
     - serious
     - Both edges are compared with ``capacitance``, labelled so, and a pin with no kit value fails by name.
     - ``FindingsKit.PinWithOnlyCapacitanceComparesBothEdges``, ``FindingsRows.CapacitanceOnlyPinLabelled``, ``FindingsKit.PinWithNoKitValueFails`` and ``FindingsRows.PinWithNoKitValueFailsByName``. ``reports/findings.md`` shows ebufn_4 Z against the kit's ``capacitance``, labelled so.
   * - R10
     - hdll ``sa``, ``sb`` and ``sd`` are not scaled by ``.option scale`` and would switch on the stress terms.
     - serious
     - The converter drops them, as the hd netlists never pass them, and lists the rewrite.
     - ``Netlist.ConvertsFixtureInverter`` and ``Netlist.KeepsParameterOrderAndListsOnlyPresentDrops`` on copied CDL lines.
   * - R11
     - The swapped TE_B fault is caught with a thin margin (5.8 % and 6.2 % against 5 %).
     - minor
     - The fault's check prints its margin.
     - The ``[[fault]]`` entry ``ebufn_4_te_b_rise_fall_swapped``, whose ``make check-direct`` log prints each miss with its error and margin.
   * - R12
     - The Miller part of ebufn_4 A would be negative, because TE_B = 1 floats the output.
     - minor
     - ebufn_4 A reports "none".
     - ``States.MillerPartUsesFirstHeldCase`` (a pin without a held case gives none). ebufn_4 takes its cases from ``config/cells.toml``, which hold no held case, so its Miller parts are "none" in the results.
   * - R13
     - dfrtp_1 RESET_B with Q = 1 can't occur on the release edge.
     - minor
     - The rise is measured with Q = 0, the fall with Q = 0 and with Q = 1.
     - The dfrtp_1 cases of ``config/cells.toml`` (``States.ProjectTableReads``, ``States.FlopDeckDrivesReleaseAndPulse``), and the direct check's own dfrtp_1 conditions.
   * - R14
     - hd and hdll are measured at different ramps (122.5 ps and 91.9 ps between thresholds).
     - minor
     - The findings table shows each library's ramp.
     - ``BenchTiming.RampFromReferenceSlewAndDerate`` checks both ramps, and ``FindingsRamp.RampBetweenThresholds`` the ramp that ``reports/findings.md`` states for each library above every table.
   * - R15
     - The CI budget was low.
     - minor
     - The budget was corrected, and each closing note gives CI's step times.
     - ``make check`` prints the time of each step.
   * - R16
     - The polarity fault planted in the scenario reader flips prediction and simulation alike.
     - minor
     - The fault is planted in the device transform.
     - Not built: ``own:fault/nmos-shift-on-pmos``.

Review of the added cells
-------------------------

Yosys's ``abc`` can't map a design onto the seven cells of the specification. ABC's ``map`` stops with "Could not match both phases of AIG node 4 ... equivalents of AND2 or NAND2", and ``&nf``, which Yosys runs for ``-liberty``, fails with status B. The plan was to characterise nand2_1 and buf_1 of both libraries as well, through the same bench, direct check, signoff and findings. A second design review worked the plan through on a copy of the project and showed the faults below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - id
     - fault shown
     - fix, and the test or run that covers it
   * - D1
     - ``DirectConditions.ProjectFileParses`` held ``check/conditions.toml`` to seven cells, so ``make check`` stopped at the unit tests; ``NetlistKit.ConvertsEveryProjectCell`` never converted the new hdll cells.
     - Both tests now take the cell list from ``config/probecap.toml``.
   * - D2
     - The committed samples in ``liberty/`` could go stale, because nothing compared them with the built libraries.
     - ``[[rebuilt]]`` in ``signoff/probecap.toml`` holds ``liberty/*.lib`` to ``build/lib/fresh/*.lib``.
   * - D3
     - A cell taken out of the configuration left its group in ``build/cells``, so the merged library kept it and signoff failed on unlisted cells.
     - ``probecap characterise`` clears each whole library and corner it runs before writing.
   * - D4
     - A second Liberty file with a bare NAND2 and buffer lets ``abc`` map without a new characterised cell.
     - Not taken. Its cells would be foreign to the written library, and a design that needs a 2-input NAND would map onto a cell that ProbeCap never measured. The two cells are characterised instead. ``make map`` maps onto dfrtp_1, inv_2, mux2i_1, nand3_2 and xor2_1 and uses neither added cell.

That review found no fault in the kit views of the two cells (SPICE, CDL with M lines only, Liberty at both corners, LEF), in their Boolean cases, in the planted faults' cell names and ``says`` strings, or in the CI time (about 15 s more).
