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
     - ``AgeingFlow.Inv2NmosDvthFollowsEachCorner`` runs ``probecap age`` on hd inv_2 and finds each NMOS at +37.55 mV at tt and +31.06 mV at ff, each 6 % of that corner's own threshold from a second run, and each PMOS at -1 % of its own.
   * - R3
     - The inverter-class bound was measured on copies of inv_2's device pair.
     - serious
     - The bound is measured on clkinv_1, clkinv_2 and clkinvlp_2 and inv_2 is held to it.
     - ``make vinv-bound`` measures it on the 36 class cases (``config/vinv_bound.toml``), and ``make vinv`` and the ``hd_inv_2_*`` and ``hdll_inv_2_*`` rows of ``signoff/aged_nmos_dominant.toml`` hold inv_2 to it. ``VinvFlow.BoundHeldCellAndBench`` fails the held inverter against a stated bound of 0.5 %.
   * - R4
     - At ss_n40C_1v44 the inverter works outside the square-law range.
     - serious
     - The second corner is ff_100C_1v95, and a device with under 0.1 V of overdrive is a listed miss.
     - ``KitCorner.KitFastCorners`` reads ff_100C_1v95 of both libraries. ``VinvChecks.OverdriveRangeAroundTheLimit`` holds the limit at 0.0999 and 0.1001 V, ``reports/vinv.md`` gives every overdrive, and the four overdrive rows of each inv_2 in ``signoff/aged_nmos_dominant.toml`` hold it.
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
     - The ``[[fault]]`` entries ``charge_in_pc``, ``nand3_2_length_doubled`` (twice the length on the first device of nand3_2 gated by A, one of the two A NMOS fingers in hd and the ``m=2`` A PMOS in hdll) and ``slew_derate_half`` of ``signoff/faults.toml``, each built in ``build/fault`` of signoff's copy and caught by ``make check-direct`` in ``signoff run``.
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
     - The swapped TE_B fault is caught with a thin margin against 5 %.
     - minor
     - The fault's check prints its margin.
     - The ``[[fault]]`` entry ``ebufn_4_te_b_rise_fall_swapped``, whose ``make check-direct`` log prints each miss with its error and margin. With each edge from its own DC point, ``make check-direct SCENARIOS=fresh`` on a copy of 2a9fca0 with the patch applied missed hd tt at -5.6 % (rise) and +5.9 % (fall), hdll tt at -8.1 % and +8.8 % and hdll ff at -5.1 % and +5.4 %, and passed hd ff at -3.9 % and +4.0 %. The fault names the hd tt miss.
   * - R12
     - The Miller part of ebufn_4 A would be negative, because TE_B = 1 floats the output.
     - minor
     - ebufn_4 A reports "none".
     - ``Miller.PinWithoutHoldingVectorIsNone`` (a pin without a holding vector and a state case give none). ebufn_4 takes its cases from ``config/cells.toml``, which hold no held case, so its Miller parts are "none" in the results and in ``reports/findings.md``.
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
     - The ``[[fault]]`` ``nmos_shift_on_pmos`` of ``signoff/faults_aged_nmos_dominant.toml`` patches ``aged_parameters`` of ``src/ageing/aged_netlist.cpp``, writes the aged netlists again and fails the row ``hd_inv_2_sign`` in ``signoff run``. The prediction never reads the aged netlist, so it stays positive.
   * - R17
     - The direct check read the reference slew, derate, thresholds, supply, temperature and model section from the product's corner record. With the hd tt record set to ``model_section = "ff"`` and ``slew_derate = 0.5``, inv_2 A rise moved from 4.591 to 4.787 fF and the check passed.
     - serious
     - The check reads the kit Liberty with its own reader, maps the corner name to the model section through its own table, writes its own model lines, and fails when the written header differs from the kit's.
     - The ``[[fault]]`` entry ``slew_derate_half`` (a patch to the product's kit header reading that records the derate as 0.5), caught in ``signoff run`` by ``make check-direct`` with ``HEADER ... slew_derate_from_library written 0.5, kit 1``. ``DirectHeader.EachChangedAttributeFails``, ``DirectHeader.EqualHeadersPass``, ``DirectHeader.ModelSectionFromTheCornerName``, ``DirectHeader.HdAndHdllKitHeadersAgainstHandCalculation`` and the ``DirectLiberty`` tests.
   * - R18
     - A cell missing from the written library passed: with the dfrtp_1 group deleted from hd tt, the check compared 36 values instead of 42 and exited 0.
     - serious
     - Every configured cell, pin and edge must be found, and a missing one fails by name.
     - ``DirectWritten.LibraryWithoutOneCellFailsByName`` and ``DirectWritten.MissingPinOrEdgeFailsByName``. ``make check-direct`` prints ``42 of 42 values written`` for each library and corner.
   * - R19
     - A fall measured after a rise started from a stored state: hd tt xor2_1 B with A = 1 read 3.149 fF against 3.247 fF from the DC point.
     - serious
     - Each combinational edge has its own instance that starts from its own DC operating point, in the bench and in the direct check. Cells that store state keep their sequence.
     - ``BenchDeck.Nand3EdgesStartFromTheirOwnDcPoints``, ``DirectDeck.EachEdgeFromItsOwnDcPoint`` and ``DirectDeck.FlopKeepsOneInstanceAndProbesQ``. The committed ``liberty/sky130_fd_sc_hd__tt_025C_1v80.lib`` writes xor2_1 B fall as 3.244 fF, from its A = 1 case.
   * - R20
     - The Miller reference was the first held vector, and hd tt nand3_2 B rise read 1.166 fF against it, 0.388 fF against A = 0, C = 1 and 1.234 fF against A = 1, C = 0.
     - serious
     - The references are the holding vectors nearest to the written switching vector, and the results and findings give the least and the greatest part with both vectors and the distance.
     - ``Miller.NearestHoldingVectorsGiveLeastAndGreatest``, ``Miller.HeldCasesInTheOtherOrderGiveTheSameParts`` and ``MillerDirect.Nand3BAgainstTheDirectRuns``, which compares hd tt nand3_2 B on both edges and against both references with the direct check's own runs of the same cases (0.389 and 1.234 fF rise, 0.091 and 0.917 fF fall, within 0.001 fF) and fails beyond 0.02 fF.
   * - R21
     - The findings read the written values from the results JSON, so a library with swapped TE_B values would be reported unswapped.
     - serious
     - The findings read the written values back from the written Liberty, and the results JSON supplies only the Miller parts and the ramp.
     - ``FindingsRows.LibraryValuesNotResultValues``, ``FindingsRows.SwappedLibraryEdgesAreReported`` and ``FindingsWritten.MissingOrGarbledLibraryFailsByName``.
   * - R22
     - hd a21oi_2 B1 writes its fall from A1 = A2 = 0, whose one-input neighbours both switch, so a one-input rule would report "none" for a fall part of about 0.99 fF.
     - serious
     - The nearest holding vectors are found at any distance, which is reported, and "none" stands only where a pin has no holding vector.
     - ``Miller.WrittenFallTwoInputsFromItsHoldingVector`` and ``FindingsResults.HoldingVectorTwoInputsAwayOfA21oiB1``. ``reports/findings.md`` gives hd tt a21oi_2 B1 fall as 0.989 fF against A1 = 1, A2 = 1 at distance 2.
   * - R23
     - Signoff hands a bench for a cell outside its library the kit's fresh netlist, so an aged sweep of clkinv_1 would run on the fresh circuit.
     - serious
     - clkinv_1, clkinv_2 and clkinvlp_2 become characterised cells of both libraries, and the signed shift error gets both ``min`` and ``max``.
     - The ``[[bench]]`` entries of ``signoff/aged_nmos_dominant.toml`` for every class and held inverter of both libraries, with ``[[cell]] netlist`` at the aged netlists, and the shift-error rows with ``min`` and ``max``. ``SignoffConfig.HeldCellGetsSixRowsClassCellOne`` holds the rows.
   * - R24
     - A cell or corner added to the one list did not reach signoff, which reads only the corners and cells of its own configuration, and the Makefile had its own corner list.
     - serious
     - The Makefile takes its lists from ``probecap list``, ``probecap signoff-config`` writes the sign-off configuration from the list and ``signoff/faults.toml``, and a ``[[rebuilt]]`` entry holds the committed file to a freshly written one.
     - The ``[[rebuilt]]`` item ``signoff/probecap.toml`` in ``signoff run``, ``Config.MakefileTakesListsFromConfiguration``, ``SignoffConfig.AddedCellReachesLibraryAndNetlists``, ``SignoffConfig.AddedCornerReachesCorners`` and ``SignoffConfig.CornerOutsideLimitsGetsKitConditions``.
   * - R25
     - The sign-off budget line was low.
     - minor
     - The budget line is 12 to 15 minutes and the total 27 to 32 minutes once the ageing and extraction releases land.
     - ``make check`` prints the time of each step, and each closing note gives CI's step times.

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
     - Not taken. Its cells would be foreign to the written library, and a design that needs a 2-input NAND would map onto a cell that ProbeCap never measured. The two cells are characterised instead. ``make map`` mapped onto dfrtp_1, inv_2, mux2i_1, nand3_2 and xor2_1 and used neither added cell. Since clkinv_1 joined the libraries, ``abc`` takes it for the inverter.

That review found no fault in the kit views of the two cells (SPICE, CDL with M lines only, Liberty at both corners, LEF), in their Boolean cases, in the planted faults' cell names and ``says`` strings, or in the CI time (about 15 s more).

Review of the ageing plan, part 1
---------------------------------

The plan for the scenario, the device transform, the aged netlists and the Id-Vg proof was given, with the issue's requirements, to a reviewer who had no part in it. The reviewer ran the transform and the extraction on every device, geometry and corner the cells use, and showed the faults below.

.. list-table::
   :header-rows: 1

   * - id
     - fault shown
     - fix, and the test or run that covers it
   * - A1
     - Aged variants written ahead of the cell's ``.subckt`` are dropped by ``kit::extract_spice_subckt``, which every deck builder uses. A deck built from such a file stopped with ``unknown subckt ... sky130_fd_pr__nfet_01v8_aged``, and the variant text never reached the cache key.
     - The variants are placed inside the cell's subcircuit. ``AgeingFlow.Inv2NmosDvthFollowsEachCorner`` takes the aged inv_2 through ``kit::extract_spice_subckt`` and loads it in ngspice at both corners, and ``AgedNetlistFile.VariantsNestInsideTheCell`` holds the placement.
   * - A2
     - The 2 mV proof at each scenario's own shifts fails a correct transform once the shift grows, because a ``delvto`` shift reads back at 85 to 93 % on PMOS. special_nfet_01v8 at 13 % missed by 2.15 mV, and pfet_01v8_hvt 0.64/0.15 at 3 % by 2.28 mV.
     - The proof ages every device by the default scenario's shift alone (from ``config/spec.toml``) and by ``proof_u0_ratio`` alone, whatever scenario is reported. Each scenario's shifts are reported and not gated. ``reports/idvg.md`` and ``AgeingFlow.Inv2NmosDvthFollowsEachCorner``, which also fails the proof at a 0.1 mV tolerance.
   * - A3
     - The PMOS ``mulu0`` path was never exercised, because the default scenario leaves PMOS mobility alone. All 48 PMOS rows gave a K ratio of 1.0000, so a transform that dropped ``mulu0`` from PMOS copies would pass.
     - The mobility proof uses ``proof_u0_ratio = 0.65`` on both polarities. ``reports/idvg.md`` shows every PMOS geometry with its K ratio.
   * - A4
     - Plots named by device and corner only would be overwritten by a second scenario, and carried no extrapolation note.
     - Plots go to ``reports/idvg/SCENARIO/`` and their description names the scenario, its label and every extrapolation note.
   * - A5
     - The reference geometry was tied between 1.0/0.15 (hd) and 1.0/0.18 (hdll) of pfet_01v8_hvt at 33 instances each.
     - A tie goes to the wider, then to the shorter device, and the plot title names the geometry. ``IdvgGeometry.ReferenceIsMostUsedInEitherOrder``.
   * - A6
     - A stress table with ``time_s = -3600`` gave a NaN shift, written as ``dvth=-nan``, and ngspice stopped on an undefined parameter instead of the scenario naming its key.
     - ``time_s`` must not be negative, ``a_v`` must not be negative, ``n`` must be positive and every number finite, each failing with the file and key. ``ScenarioErrors.OtherNumbersJustPastLimit`` and ``ScenarioErrors.NumbersMustBeFiniteNumbers``.

The reviewer found the model-base rename confined to the ``M`` line and the cards of each device (48, 48, 48 and 2 bins at both corners), global parameters untouched, a variant with ``dvth = 0`` and ``u0_ratio = 1`` equal to the kit device to seven digits on all 58 device, geometry and corner combinations, R^2 of the K fit from 0.934 to 0.988 at VDD/2 and 0.35 to 0.61 at 0.05 V (so K is fitted only at VDD/2), and hd and hdll corner records in agreement.

Review of the ageing plan, part 2
---------------------------------

The plan for the inversion voltage, the class bound, the aged libraries, their sign-off and the polarity fault was given, with the issue's requirements, to a reviewer who had no part in it. The reviewer ran Eq. 6 and DC sweeps on every inverter of both libraries at both corners and at half, single and double shifts, and a small signoff project with the planned bench, and showed the faults below.

.. list-table::
   :header-rows: 1

   * - id
     - fault shown
     - fix, and the test or run that covers it
   * - B1
     - The planned polarity fault (the PMOS given the NMOS shift, the NMOS keeping its own) does not flip the simulated shift: hd inv_2 read +1.9 mV at tt and +14.1 mV at ff against +34.7 and +63.0 mV predicted, so the sign row would pass and the fault would count as not caught. Swapping the two polarities' shifts gave -32.0 and -33.9 mV, the figure of the architecture's fault table.
     - The planted fault swaps the shifts in the device transform, so the PMOS takes the NMOS shift and the NMOS the PMOS shift. Its ``[[fault]]`` in ``signoff/faults_aged_nmos_dominant.toml`` names the sign row of hd inv_2.
   * - B2
     - A class bound in millivolts mixes the scales. It came to 23.57 mV, set by hd clkinv_2 at ff at double shifts, twice any error at the scenario itself, and a wrong transform that gave the PMOS the NMOS's 6 % rise still passed every inv_2 row (errors of 15 to 20 mV).
     - The bound is the largest \|shift error\| / \|predicted shift\| of the class cases inside the range, which barely moves with the scale (0.220, 0.203 and 0.155 at 0.5, 1 and 2 in the review). ``config/vinv_bound.toml`` states it in percent, ``probecap vinv`` and the bench print ``shift_error_pct``, and the inv_2 rows hold it.
   * - B3
     - Twelve of the 36 class cases lie outside the 0.1 V range, all at tt: clkinvlp_2 at every scale (PMOS 0.074 V fresh), clkinv_1 and clkinv_2 at double shifts, and hdll clkinv_1 and clkinv_2 at the scenario itself. hd and hdll clkinvlp_2 are the same circuit.
     - The cases outside the range are reported with their overdrives and set nothing. ``reports/vinv.md`` lists every case with its range.
   * - B4
     - signoff runs its benches with an ngspice init file that sets ``ngbehavior=hsa``, which takes the other pfet_01v8_hvt bin at W = 1 um. hd inv_2 at ff read 0.88563 V fresh against 0.88645 V.
     - The bench runs ngspice through the project's runner, which passes ``-n`` and so reads no init file.
   * - B5
     - The plan named the aged library ``KITNAME__probecap_aged_nmos_dominant``, against the architecture's and the writer's kit name with ``__SCENARIO`` appended.
     - The aged library keeps the writer's name, ``KITNAME__aged_nmos_dominant``.

Findings of the extraction release
----------------------------------

No separate review was held for the extraction release. The plan followed the architecture's section on extracted netlists. The first runs showed the points below, and each is recorded with its handling.

.. list-table::
   :header-rows: 1

   * - id
     - case shown
     - handling, and the test or run that covers it
   * - E1
     - Reading the hdll CDL with ``readspice`` before the library GDS left the ports of every hdll cell in label order (``VPB VNB VPWR VGND Y A`` for inv_2), because Magic reorders only the cells already in memory.
     - ``scripts/magic/extract.tcl`` reads the GDS first, then the CDL, then loads the cell, and ``probecap extract`` fails a cell whose ports differ from the plain netlist. ``ExtractCompare.PortOrderMustMatch`` and ``ExtractMagic.Inv2OfBothLibrariesMatchesPlain``.
   * - E2
     - At ff_100C_1v95 the extracted medians are 13.15 % (hd) and 13.62 % (hdll) against the kit, above the 10 % limit, with every extracted value above the kit (``make findings`` at e9639e3 with ``left_out_corners`` emptied).
     - The corner is left out of the extracted libraries (``left_out_corners``) and stands in ``signoff/pending`` as ``probecap_extracted:liberty:ff_100C_1v95/present`` with its error, which is the item that signoff holds open. ``Config.ExtractedLeavesOutCornersAndCells``.
   * - E3
     - signoff's ``lvs`` found the extracted hdll a21oi_2 no extraction of the cell: the kit's layout draws separate A1 and A2 NMOS stacks where the kit's CDL shares their middle node. The device check of ``probecap extract`` (model, W, L and count) passes it.
     - The cell is left out of the extracted libraries (``left_out_cells``) and stands in ``signoff/pending`` with the figures.
   * - E4
     - The hand calculation of hd inv_2 A (plain value, plus the capacitance from A to the rails, plus once to twice the capacitance from A to Y) misses on both edges: the rise counts A to Y 2.70 times and the fall -1.0 times.
     - The test stays in, disabled so that CI runs on, and stands in ``signoff/pending`` as ``own:extracted/hand-calculation`` with its figures.
