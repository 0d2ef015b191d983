ProbeCap user guide
===================

ProbeCap measures the input and three-state pin capacitance of sky130 standard cells in ngspice and writes it into Liberty pin groups. The libraries carry pin capacitances, pins, functions, states and areas, and no timing, power or leakage groups. Every capacitance comes from the project's own ngspice runs on the kit's transistor netlists. The kit's Liberty is read for its header, pin directions, functions and three-state conditions, and its shipped values are used only for comparison in the findings.

Scope
-----

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - libraries
     - sky130_fd_sc_hd (kit SPICE) and sky130_fd_sc_hdll (kit CDL, converted)
   * - cells
     - nand3_2, a21oi_2, mux2i_1, xor2_1, ebufn_4, dfrtp_1, inv_2, nand2_1, buf_1, clkinv_1, clkinv_2 and clkinvlp_2 of both libraries
   * - scenarios
     - fresh, aged_nmos_dominant and fresh_extracted
   * - corners
     - tt_025C_1v80 and ff_100C_1v95
   * - models
     - ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``, section from the corner name
   * - simulator
     - ngspice 45 in batch mode, one thread a run, two runs at a time

The first seven cells are the specification's. nand2_1 and buf_1 were added because Yosys's ``abc`` can't map any design onto the seven alone: it needs a 2-input NAND and a buffer (see ``doc/design_review.rst``, D1 to D4). clkinv_1, clkinv_2 and clkinvlp_2 set the inversion-voltage bound of the inverter class. Signoff hands a bench the netlist of its cell only when the cell is in the configuration's library, and otherwise the kit's fresh netlist, so they are characterised cells of every library, fresh and aged. Every added cell is measured and checked like the others. With the clock inverters in the libraries, ``abc`` maps the design's inverter onto clkinv_1.

Method
------

One testbench deck is written for each library, corner and cell. Each driven pin has its own ideal PWL source, side inputs are tied to VPWR or VGND, and outputs are left open. A combinational case has two instances of the cell, one for each edge, and each edge starts from its own DC operating point: the rising source starts at 0 V and the falling one at VDD, and both leave their rail 0.1 ns after time zero (``lead_ns``). An edge measured after the opposite edge in the same transient would start from another state wherever an internal node floats. In hd xor2_1 B with A = 1 at tt, the node between the two off PMOS devices keeps the charge of the rise. The design review measured the fall after a rise at 3.149 fF (R19 of ``doc/design_review.rst``), and the fall from the DC point is written as 3.244 fF in ``liberty/sky130_fd_sc_hd__tt_025C_1v80.lib``.

A cell that stores state (dfrtp_1) and a case whose side pin follows a waveform run as a sequence in one instance instead: a reset release, the measured rise, an optional clock pulse and the measured fall. Its slots are laid out with the slowest full-swing ramp of all configured libraries and corners, with ``settle_ns`` (1.5 ns) after each ramp, so a slower corner stretches the sequence and never makes two events overlap. ``release_ns`` and ``pulse_width_ns`` set the start of the release and the high time of the pulse. A value of ``[bench]`` that is not positive stops ``probecap characterise`` with a message that names the library, corner, cell and key.

The rise capacitance is the charge delivered into the pin between the lower and the upper rising slew threshold, divided by the voltage between them (0.6 x VDD for 20 % and 80 %). The fall capacitance uses the falling thresholds in the same way. The crossings are found by linear interpolation of the sampled pin voltage, and the charge by the trapezoidal rule over ngspice's own time points with the crossings inserted. ngspice reports ``i(Vsrc)`` as the current into the source's positive terminal, so the measurement negates it once. ``capacitance`` is the mean of the rise and fall values.

Ramp
~~~~

The ramp is set by the library's reference slew, the entry of its slew index nearest the geometric mean of the first and last entries (0.1224745 ns for hd and 0.122474 ns for hdll at both corners). Liberty defines ``slew_derate_from_library`` so that the time between the slew thresholds is the table slew times the derate, so the full-swing ramp lasts ``slew x derate / (upper - lower)``. hd has a derate of 1.0 and hdll of 0.75, so the two libraries are measured at 20-80 % times of 122.5 ps and 91.9 ps. Window values move with slew, and the findings state each library's ramp for that reason.

Cases
~~~~~

For combinational cells, ProbeCap evaluates the kit's Liberty function strings with its own Boolean evaluator and measures every side vector of every input. A vector is switching when the function differs between the pin at 0 and at 1, and held otherwise. The written value of a pin is the largest switching value of each edge.

ebufn_4 and dfrtp_1 are measured in the states listed in ``config/cells.toml``, because their cases are enable and storage conditions rather than Boolean differences.

.. list-table::
   :header-rows: 1

   * - cell
     - pin
     - cases
     - written value
   * - ebufn_4
     - A
     - TE_B = 1 (driver off) and TE_B = 0 (driver on)
     - driver off
   * - ebufn_4
     - TE_B
     - A = 0 and A = 1
     - the larger
   * - ebufn_4
     - Z
     - driven by the source with TE_B = 1, A = 0 and A = 1
     - the larger, on the three-state output pin
   * - dfrtp_1
     - D
     - CLK = 0 and CLK = 1, with RESET_B released before the edge
     - the larger
   * - dfrtp_1
     - CLK
     - D = 0 and D = 1 with Q = 0 stored by a reset
     - the larger
   * - dfrtp_1
     - RESET_B
     - release with Q = 0, and assertion with Q = 0 and with Q = 1 loaded by a clock pulse with D = 1 between the edges
     - the larger

The Q = 1 case of RESET_B can only be measured on the falling edge, because the source starts low and holds the flop in reset. Each case of ``config/cells.toml`` gives its pin, its side pins (0, 1, ``release`` or ``pulse``), whether it counts toward the written value, a label, and the output levels that it relies on as each measured edge begins (``expect_rise``, ``expect_fall``). A case whose output is more than 0.1 x VDD away from the expected rail at that moment fails its cell.

Miller part
~~~~~~~~~~~

The Miller part of a pin is its written value minus its value with the output held by a side input, for each edge. The held references of the written switching vector are the holding vectors nearest to it, those that differ from it in the fewest side inputs, and the results and the findings give the least and the greatest part over them with both vectors and the distance. The part depends on the reference, because a stack's internal nodes charge differently. In ``reports/findings.md``, made by ``make findings`` at 726aa6f, the rise part of hd nand3_2 B at tt is 0.389 fF against A = 0, C = 1 and 1.234 fF against A = 1, C = 0. The nearest holding vector is not always one input away: hd a21oi_2 B1 writes its fall from A1 = A2 = 0, and its only holding vector, A1 = A2 = 1, is two inputs away (0.989 fF in the same report). A negative part is reported as measured. Pins with no holding vector report "none" (inv_2, xor2_1, buf_1 and every pin of ebufn_4 and dfrtp_1, whose cases are states). The part is measured with the output open and is never written into the Liberty.

Netlists
--------

The hd netlists are the kit's SPICE subcircuits, taken as they are. The hdll netlists are converted from the kit's CDL, and every change is listed in ``build/netlists/sky130_fd_sc_hdll/REWRITES.md``.

.. list-table::
   :header-rows: 1

   * - rewrite
     - reason
   * - each ``M`` line becomes an ``X`` call of the ``sky130_fd_pr__`` device of the same name, keeping ``w``, ``l`` and ``m``
     - the sky130 devices are subcircuits in the combined models
   * - ``sa``, ``sb`` and ``sd`` are dropped
     - ``.option scale`` does not scale them, so 0.265 would be read as 0.265 m and switch on the models' diffusion-stress terms, which the hd netlists never pass
   * - ``mult``, ``topography``, ``area`` and ``perim`` are dropped
     - CDL bookkeeping, not instance parameters of the device subcircuits
   * - ``nfet_01v8`` narrower than 0.42 um becomes ``special_nfet_01v8``
     - the combined models have no nfet_01v8 bin below 0.42 um, and the kit's hd netlist uses special_nfet_01v8 for the same 0.36 um pass gates of dfrtp_1 (four devices: MI42, MI4, MI655 and MI649)

Each deck inlines the cell's netlist and writes out the ``.include`` lines of its model section instead of reading the section through ``.lib``, which takes ngspice far longer to load. The hd inv_2 bench deck at tt, written by ``probecap characterise`` at 2a9fca0, took 0.3 s in ``ngspice -b -n`` as written and 5.4 s with its model lines replaced by the ``.lib`` line of section tt, and both runs wrote the same waveform file byte for byte. In ``reports/benchmark.md`` (``make benchmark`` at 140fa4f), the bench and one ``.lib`` run per case and edge wrote the same 24 values of nand3_2 and dfrtp_1 within 4e-05 fF.

Extracted netlists
------------------

The kit's transistor netlists hold no wiring, while the kit's shipped values include it, so a pin with long wires of its own reads low against the kit in a plain library. The scenario ``fresh_extracted`` characterises the same cells on netlists that Magic extracts from the kit's layouts. It is named in the ``[extracted]`` table of ``config/probecap.toml``, and it must be neither ``fresh`` nor an ageing scenario. A scenario in ``scenarios`` that is not ``fresh``, an ageing scenario or the extracted one stops every command that reads the configuration.

``make extract`` runs ``probecap extract``, which extracts every configured cell of both libraries from the kit's layouts with Magic and writes ``build/netlists/extracted/LIB/LIB__CELL.sp``. Each cell is one batch run of ``scripts/magic/extract.tcl`` with the kit's ``sky130A.magicrc``, in its own folder ``build/extract/LIB/CELL``. The hd cells are loaded from their ``.mag`` views. The hdll cells are read from the library GDS, and the CDL is then read with ``readspice`` so that their ports follow the CDL order. ``readspice`` only reorders cells that are already in memory, so it must come after the GDS. The command needs ``magic`` on PATH and ``PDK_ROOT`` set, which it passes on to every run.

Magic's default extract options are kept, because switching options off and back on gave capacitances far larger than the default extraction. ``ext2spice lvs`` sets the capacitance threshold to infinity, so ``ext2spice cthresh 0`` follows it and every coupling capacitance is written. ``extract do local`` keeps the ``.ext`` files in the run folder. Without it Magic writes them next to the ``.mag`` it loaded, which is inside the PDK. A run that writes any file into the kit's layout folder fails.

Each extracted subcircuit is compared with the plain netlist of the same cell (``build/netlists/LIB/LIB__CELL.sp``):

.. list-table::
   :header-rows: 1

   * - check
     - rule
   * - ports
     - the same names in the same order, because decks connect a cell by position
   * - devices
     - the same multiset of (model, W, L), each call counted ``m`` times, so an hdll device with ``m=2`` matches two drawn fingers
   * - W and L
     - equal within 0.5 % of the plain value
   * - elements
     - only kit device calls and capacitors

The plain hdll netlist already calls the four 0.36 um pass devices of dfrtp_1 ``special_nfet_01v8``, as Magic extracts them, so they compare equal. A difference names the cell and the device with its count on each side, for example ``sky130_fd_sc_hd__inv_2: sky130_fd_pr__nfet_01v8 W/L 0.65/0.15 um: 2 in the plain netlist, 1 extracted``. A missing ``.mag``, a cell absent from the GDS and a run that writes no netlist fail with Magic's exit status and the script's message. ``probecap extract`` tries every cell, prints one line a cell and the total time, removes the extracted netlist of a cell that failed and exits non-zero with each failure listed.

The written netlist starts with a comment line that names Magic's version and the layout it came from, followed by the subcircuit as Magic wrote it, with ``ad``, ``as``, ``pd``, ``ps`` and every ``C`` line in fF. ``build/reports/extract.md`` gives the devices, capacitors, total extracted capacitance and seconds of every cell. In the report of ``make extract`` at 2a9fca0, with two Magic runs at a time, every hd cell took 0.8 s and the hdll cells 3.2 to 5.2 s, most of it reading the library GDS, and the 24 cells 31.6 s.

The extracted netlist differs from the plain one in these items:

.. list-table::
   :header-rows: 1

   * - item
     - plain netlist
     - extracted netlist
   * - devices
     - ``w`` and ``l``, with ``m`` for the parallel devices of hdll
     - the same devices, one line a finger, with the drain and source areas and perimeters (``ad``, ``as``, ``pd``, ``ps``)
   * - capacitors
     - none
     - one ``C`` line in fF for every pair of coupled nets, ports, rails and wells included
   * - internal nets
     - the kit's names (``pndA``)
     - Magic's names after their position (``a_27_297#``)
   * - 0.36 um pass devices of hdll dfrtp_1
     - ``special_nfet_01v8`` by the rewrite above
     - ``special_nfet_01v8`` as Magic extracts them

The drain and source areas switch on the junction capacitance of the device models, so outputs and internal nodes carry more load than in the plain netlists, and the three-state output of ebufn_4 carries the drain junctions of its drivers.

``probecap characterise --scenario fresh_extracted`` takes each cell's subcircuit from ``build/netlists/extracted/LIB/LIB__CELL.sp``, which serves every corner, and runs it through the same bench as a plain cell. A missing extracted netlist stops the command with the file's name and a request to run ``probecap extract`` (``make extract``), and the plain netlist is never taken in its place. ``make`` runs ``make extract`` first, because the cells of the extracted scenario depend on ``build/netlists/extracted.stamp``. The merged library ``build/lib/fresh_extracted/LIB__CORNER.lib`` is named ``KITNAME__fresh_extracted`` (``sky130_fd_sc_hd__tt_025C_1v80__fresh_extracted``), and its opening comment says that its values come from netlists extracted from the kit's layouts with Magic.

There is no second extraction, so the direct check inlines the same extracted subcircuit, ``C`` lines included, and holds every extracted value to the same bound as a plain one.

``probecap findings --scenario fresh_extracted`` reads the plain and the extracted values back from ``build/lib/fresh`` and ``build/lib/fresh_extracted`` and writes ``reports/findings_fresh_extracted.md``, with one row for each library, corner, cell, pin and edge:

.. list-table::
   :header-rows: 1

   * - column
     - meaning
   * - kit
     - the kit's shipped value in fF, as in ``reports/findings.md``
   * - plain, extracted
     - written values in fF
   * - error plain, error extracted
     - (value - kit) / kit in percent
   * - change
     - extracted minus plain, in fF

The extracted value of a pin includes the wiring capacitance of the layout, and the report says so. A table above the rows gives the median \|error\| and the worst error of every plain and extracted library and corner, and another the five pins and edges whose values moved most. The median \|error\| of every extracted library and corner must be at most 10 % (``kit_median_pct_extracted`` in ``config/spec.toml``). A larger one fails the command, which names the library and corner. One histogram per extracted library and corner counts the signed errors in 5 % bins (``reports/findings/extracted_LIB__CORNER.svg``). The report names the probecap commit, the ngspice version and the digest of the cache keys of both scenarios' result files. The command also fails on a missing or garbled library, result or corner file, and on an extracted library that does not carry its scenario's name.

``make samples`` copies the extracted libraries to ``liberty/fresh_extracted/``.

A corner or cell whose extracted model misses is left out of the extracted libraries, named in ``left_out_corners`` and ``left_out_cells`` of the ``[extracted]`` table, and stands in ``signoff/pending`` with its measured error. The characterisation, the direct check, the findings and the sign-off configuration all skip it, and the findings report names it. Two are left out now:

.. list-table::
   :header-rows: 1

   * - left out
     - why
   * - ff_100C_1v95
     - the extracted medians are 13.15 % (hd) and 13.62 % (hdll) against the kit, above 10 %, with every extracted value above the kit, in ``make findings`` at e9639e3 with ``left_out_corners`` emptied. The plain medians of the same pins at ff are 7.86 % and 7.10 %, so the added wiring of about 0.5 fF a pin carries them past the kit's values. The values rise from tt to ff far more than the kit's, as the corner ratio below shows.
   * - sky130_fd_sc_hdll__a21oi_2
     - signoff's ``lvs`` finds that the extracted netlist is no extraction of the cell, because the kit's layout draws separate A1 and A2 NMOS stacks where the kit's CDL shares their middle node. ``signoff extract`` fails in the same way.

At tt the extracted medians are 4.16 % (hd) and 5.77 % (hdll) against 11.09 % and 10.24 % for the plain values of the same pins (``reports/findings_fresh_extracted.md``, made by ``make findings`` at 726aa6f). The plain and extracted values differ most on the three-state output Z of ebufn_4, by +2.9 to +3.5 fF, where the drain areas of the output drivers switch on their junction capacitance, and on dfrtp_1 RESET_B fall, by +1.88 fF (from 45.8 % below the kit to 6.9 % above it).

Both findings reports give the corner ratio of every pin and edge, its value at ff_100C_1v95 over its value at tt_025C_1v80, as named by ``corner`` and ``base`` in the ``[corner_ratio]`` table of ``config/probecap.toml``. ``reports/findings.md`` has a ProbeCap and a kit column for each library, and ``reports/findings_fresh_extracted.md`` has plain, extracted and kit columns where the extracted libraries write both corners. A table of the medians of each column comes first. While the extracted libraries leave out ff_100C_1v95, the extracted report says so and gives no ratio. A pin that has a value at one corner of the pair only fails the command with its name and the missing corner. The medians are below, from ``make findings`` at 3cd33b9, and the extracted ones from ``probecap findings --scenario fresh_extracted`` at f4eb800 on a build with ``left_out_corners`` emptied (hdll without a21oi_2):

.. list-table::
   :header-rows: 1

   * - library
     - plain
     - extracted
     - kit
   * - hd
     - 1.140
     - 1.135
     - 1.042
   * - hdll
     - 1.143
     - 1.124
     - 1.045 (1.047 on the extracted pins)

Every extracted ff value lands above the kit because the extracted wiring is added to values that already rise too much from tt. ``make model-study`` (``probecap model-study``) runs the fresh bench at both corners once more on ``study_models`` of ``[corner_ratio]``, the kit's ngspice model set (``$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice``, with the same sections tt and ff), and writes ``reports/model_study.md`` with the ratios of the combined models, the ngspice models and the kit for every pin and edge. The deck carries the lines of each section, as it does for the combined models, in place of a ``.lib`` call. The study never writes a library and is not part of ``make check``. Its results go through the pool and the cache to ``build/model_study/SET/LIB__CORNER/``, where SET is the folder of the model library (``combined``, ``ngspice``). The ngspice set defines ``special_nfet_01v8``, the 0.36 um pass devices of hdll dfrtp_1, as a plain ``nfet_01v8``, while the combined set gives it a model of its own, and every hdll cell runs on both. In ``make model-study`` at 3cd33b9 the ngspice medians are 1.085 (hd) and 1.114 (hdll), so the model set narrows the excess over the kit from 0.098 to 0.043 in hd and from 0.098 to 0.069 in hdll. hd inv_2 A reads 1.039 (rise) and 1.075 (fall) on the ngspice models, against 1.091 and 1.132 on the combined models and 1.031 and 1.050 in the kit.

Running
-------

You need ``PDK_ROOT`` pointing at the folder that holds ``sky130A`` and ``sky130_fd_sc_hdll``, ngspice 45, Magic 8.3, Yosys, OpenSTA (``sta``) and the ``signoff`` command on PATH. ``scripts/install-deps.sh`` installs the Debian packages of the build.

.. list-table::
   :header-rows: 1

   * - command
     - what it does
   * - ``make``
     - builds ``probecap``, runs ``probecap prepare``, ``probecap age`` for every aged scenario, ``probecap extract`` and ``probecap characterise --scenario NAME`` for every scenario, and merges ``build/lib/NAME/LIB__CORNER.lib``
   * - ``make check-direct``
     - compares every written value of every scenario with the independent direct run
   * - ``make findings``
     - writes ``reports/findings.md`` and ``reports/findings/*.svg`` and applies the kit-median gate, writes ``reports/findings_NAME.md`` for every aged scenario, and writes ``reports/findings_fresh_extracted.md`` with its own kit-median gate
   * - ``make map``
     - maps ``tests/cases/map_design.v`` onto each written library with Yosys
   * - ``make readback``
     - reads each written library in OpenSTA and compares one pin a cell with the written value
   * - ``make age``
     - runs ``probecap age --scenario NAME`` for every scenario in ``[ageing] scenarios`` and writes the aged netlists
   * - ``make idvg``
     - runs ``probecap idvg``, writes ``reports/idvg.md`` and its plots, and fails when the ageing proof misses
   * - ``make vinv``
     - runs ``probecap vinv``, writes ``reports/vinv.md``, and fails when inv_2 misses the sign, the class bound or the overdrive limit
   * - ``make vinv-bound``
     - measures the class bound again and writes ``config/vinv_bound.toml``
   * - ``make samples``
     - copies the fresh libraries to ``liberty/`` and the libraries of every other scenario to ``liberty/NAME/``
   * - ``make signoff-config``
     - rewrites ``signoff/probecap.toml`` from the lists of ``config/probecap.toml`` and from ``signoff/faults.toml``, ``signoff/SCENARIO.toml`` for every aged scenario of ``scenarios``, and ``signoff/probecap_extracted.toml``
   * - ``make signoff``
     - writes fresh copies of the sign-off configurations to ``build/signoff-config/`` and runs ``signoff run`` on each of them
   * - ``make extract``
     - extracts every cell of both libraries with Magic, compares it with the plain netlist and writes ``build/netlists/extracted/`` and ``build/reports/extract.md``
   * - ``make check``
     - builds ``probecap`` and runs the unit tests, ``make extract``, ``make``, ``make age``, ``make idvg``, ``make vinv``, ``make check-direct``, ``make findings``, ``make map``, ``make readback``, ``make signoff`` and ``scripts/check-pending.sh``, each step timed. It leaves out ``make samples``, ``make signoff-config``, ``make vinv-bound``, ``make benchmark`` and ``make model-study``
   * - ``make benchmark``
     - times ProbeCap's bench on nand3_2 and dfrtp_1 of both libraries at tt, from an empty cache, against one ngspice run per case and edge that loads the models through ``.lib``, writes ``reports/benchmark.md`` and fails when any pair of values differs by more than ``max_difference_ff`` of ``[benchmark]`` in ``config/probecap.toml``, or is not a number
   * - ``make model-study``
     - runs the fresh bench at tt and ff once more on the kit's ngspice model set and writes ``reports/model_study.md`` with the ff/tt ratios of both model sets and the kit (not part of ``make check``)

The pool prints one line a finished job, such as ``[12/36] hd tt nand3_2 bench 4.9 s miss``, and a summary of cache hits and misses. A run that exits non-zero, prints an ngspice error, leaves a measure failed, writes no waveform or echoes another deck's key in its ``Circuit:`` line gets no value and is never cached. Its cell is left out of the written library, and ``probecap characterise`` exits non-zero with the failures listed.

Results are cached under ``build/cache`` by the SHA-256 of the expanded deck, the contents of every model file it reads and the whole ``ngspice -v`` text. A cache entry holds the raw ngspice output, never a derived value, and carries a checksum of its payload that every read checks. A second ``make`` after a change of the measurement code therefore measures again from the stored waveforms.

Outputs
-------

.. list-table::
   :header-rows: 1

   * - path
     - contents
   * - ``build/lib/fresh/LIB__CORNER.lib``
     - merged Liberty of one library and corner, named ``KITNAME__probecap``
   * - ``build/results/fresh/LIB__CORNER/LIB__CELL.json``
     - every case with its windows, the written values and the Miller parts in fF
   * - ``build/lib/NAME/LIB__CORNER.lib``
     - merged Liberty of an aged scenario, named ``KITNAME__NAME``
   * - ``build/netlists/extracted/LIB/LIB__CELL.sp``
     - the netlist that Magic extracted from the kit's layout of one cell
   * - ``build/lib/fresh_extracted/LIB__CORNER.lib``
     - merged Liberty of the extracted netlists, named ``KITNAME__fresh_extracted``
   * - ``build/reports/direct_NAME.md``
     - every written value of one scenario against the direct run, with its error and margin
   * - ``reports/findings.md``
     - hd against hdll and each against the kit, committed with its generator
   * - ``reports/findings_NAME.md``
     - every aged value against the fresh one, committed with its generator
   * - ``reports/findings_fresh_extracted.md``
     - every plain and extracted value against the kit, committed with its generator
   * - ``liberty/``, ``liberty/NAME/``
     - committed sample libraries, fresh, aged and extracted
   * - ``build/reports/extract.md``
     - devices, capacitors, total extracted capacitance and time of every extracted cell
   * - ``reports/model_study.md``
     - ff/tt ratios of every pin and edge on the combined models, the kit's ngspice models and the kit, committed with its generator
   * - ``reports/benchmark.md``
     - the bench against one ngspice run per case and edge, committed with its generator

Ageing
------

An ageing scenario states how far the threshold and the mobility of each device polarity move. ``scenarios/aged_nmos_dominant.toml`` is the default. It is labelled "scenario, not a prediction for sky130", and its figures are the relative shifts after stress in "Modeling of the degradation of CMOS inverters under pulsed stress conditions from 'on-the-fly' measurements", Section III. That document gives no PMOS mobility figure, so none is applied.

.. list-table::
   :header-rows: 1

   * - polarity
     - \|Vth\|
     - mobility
   * - NMOS
     - +6 % of the device's own fresh \|Vth\|
     - -35 %
   * - PMOS
     - +1 % of the device's own fresh \|Vth\|
     - none

A scenario file holds ``name`` (equal to the file's stem), ``label``, and a table for each polarity with ``mobility_rel``, ``source`` (the document and section of its figures) and one of two shift forms. ``vth_shift_rel`` gives the \|Vth\| rise as a fraction of each device's own fresh \|Vth\|. A ``stress`` table instead gives stress conditions, and the rise in volts is computed from the power law of "Impact of Negative Bias Temperature Instability on Product Parametric Drift", Section 4.3, Equation 1:

.. code-block:: text

   dVth = A * exp(beta * V) * exp(-Ea / (k * T)) * t^n

.. list-table::
   :header-rows: 1

   * - key
     - meaning
   * - ``a_v``
     - A, in volts, not negative
   * - ``beta_per_v``
     - beta, in 1/V
   * - ``voltage_v``
     - stress voltage V
   * - ``ea_ev``
     - activation energy Ea, in eV
   * - ``temperature_c``
     - stress temperature, converted to kelvin for T (k = 8.617333e-5 eV/K)
   * - ``time_s``
     - stress time t, in seconds
   * - ``n``
     - power-law slope, 0.20 when not given (the same document, Table 1)

A missing, unknown or garbled key stops ``probecap age`` and ``probecap idvg`` with a message that names the file and the key. A stress temperature or a corner temperature outside -40 to 125 C is reported as extrapolated in ``build/reports/age_SCENARIO.md``, in ``reports/idvg.md``, in the description of each plot and in a comment of every aged netlist.

The sky130 devices are subcircuits, so the BSIM4 instance parameters ``delvto`` and ``mulu0`` can't be passed from a cell netlist. ``probecap age --scenario NAME`` therefore copies each device subcircuit that the cells use (``sky130_fd_pr__nfet_01v8``, ``pfet_01v8_hvt`` and ``special_nfet_01v8``) from the files of the corner's own model section, with every bin, under a new name (``sky130_fd_pr__nfet_01v8_aged``) and with renamed model cards. The copy takes two parameters, ``dvth`` (default 0) and ``u0_ratio`` (default 1). ``+ dvth`` is added to the kit's own ``delvto`` expression, which holds the corner and mismatch term and is kept, and ``mulu0 = {u0_ratio}`` is added, because the kit's ``mulu0`` is only a comment. special_nfet_01v8 has no ``delvto``, so ``delvto = {dvth}`` is added there. The transform stops when it can't find a device's subcircuit, its single ``M`` line or its bins.

Each device's ``dvth`` comes from its own fresh threshold at its width, length and corner, so it differs between corners. An NMOS whose \|Vth\| rises by d gets ``dvth = +d``, and a PMOS gets ``dvth = -d``, because its threshold is negative. hd inv_2's NMOS (0.65/0.15 um) gets +37.55 mV at tt_025C_1v80 and +31.06 mV at ff_100C_1v95 under the default scenario (``build/reports/age_aged_nmos_dominant.md`` of the run that made ``reports/idvg.md``). ``build/netlists/NAME/LIB__CORNER/LIB__CELL.sp`` is the prepared netlist with every device call renamed to its aged copy and given its ``dvth`` and ``u0_ratio``. The aged device subcircuits are placed inside the cell's subcircuit, so a deck that takes the cell's subcircuit from the file carries them with it, and the comment lines at the top name every device's fresh threshold and parameters.

Id-Vg extraction
~~~~~~~~~~~~~~~~

``probecap idvg`` sweeps nfet_01v8 and pfet_01v8 (the devices of the specification) and pfet_01v8_hvt and special_nfet_01v8 (the devices that the cells use), at every geometry the cells use, at each corner. pfet_01v8, which no cell uses, is swept at the geometries of the cells' PMOS devices. Each device is swept alone with its source and body at 0 V, at \|Vds\| = VDD/2 and at \|Vds\| = 0.05 V.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - Vth
     - \|Vgs\| at \|Id\| = 100 nA x W/L ("The As-grown-Generation (AG) model", Section II.B), by linear interpolation in log \|Id\| on a 5 mV grid
   * - K
     - least-squares fit of Id = K (\|Vgs\| - Vth)^2 with Vth fixed, over \|Vgs\| from Vth + 0.1 V to VDD at \|Vds\| = VDD/2, solved with Eigen. A fit with fewer than 5 points or an R^2 under 0.9 fails
   * - shift
     - aged minus fresh signed threshold, so a PMOS whose \|Vth\| rises shows a negative shift

The proof ages every device geometry by ``dvth`` alone, at the default scenario's shift (6 % of an NMOS's and 1 % of a PMOS's own fresh \|Vth\|), and by ``u0_ratio = 0.65`` alone on both polarities. ``make idvg`` fails when a device aged by ``dvth`` alone reads its shift more than 2 mV away from ``dvth`` at either bias, or when K of a device aged by ``u0_ratio`` alone does not fall. These proof shifts are fixed, so a scenario with large shifts does not fail the proof, and the PMOS copies' ``mulu0`` is exercised although the default scenario leaves PMOS mobility alone. A ``delvto`` shift reads back at 100 to 103 % on NMOS and 85 to 94 % on PMOS in ``reports/idvg.md`` (``make idvg`` at 726aa6f), so the proof's margin shrinks as the shift grows. A mobility change moves the constant-current threshold as well, because the current at a given overdrive scales with mobility, so each scenario's combined shift is reported and not held to its ``dvth``. In the same report, K at u0_ratio = 0.65 falls to between 0.74 and 0.86 of its fresh value, and not to 0.65, because velocity saturation and series resistance limit the current too.

``reports/idvg.md`` gives the proof for every device, geometry and corner, and each scenario's shift and K ratio. One plot per scenario, device and corner in ``reports/idvg/SCENARIO/`` shows the fresh and aged curves at both biases at the device's most used geometry.

Aged libraries
~~~~~~~~~~~~~~

Every scenario in ``scenarios`` of ``config/probecap.toml`` that is also in ``[ageing] scenarios`` is characterised on its aged netlists. ``probecap characterise --scenario NAME`` takes each cell's subcircuit from ``build/netlists/NAME/LIB__CORNER/LIB__CELL.sp`` and runs it through the same bench as a fresh cell. A missing aged netlist stops the command with the file's name and a request to run ``probecap age --scenario NAME``. ``make`` runs ``make age`` first, because the cells of an aged scenario depend on its aged netlists.

The merged library ``build/lib/NAME/LIB__CORNER.lib`` is named for its use, ``KITNAME__NAME`` (``sky130_fd_sc_hd__tt_025C_1v80__aged_nmos_dominant``), so a tool never mistakes it for the fresh ``KITNAME__probecap``. Its opening comment gives the scenario's name and label, the shift of each polarity with its source, and every extrapolation note at the library's corner.

The direct check holds every aged value to the same bound as a fresh one. There is no second way to age a cell, so for an aged scenario its decks inline the cell's subcircuit from the aged netlist instead of the kit's netlist. Its header reading, conditions, decks and bound do not change. The direct check therefore proves the measurement of the aged values, and the Id-Vg proof proves the ageing itself.

``probecap findings --scenario NAME`` reads the fresh and aged values back from ``build/lib/fresh`` and ``build/lib/NAME`` and writes ``reports/findings_NAME.md``, with one row for each library, corner, cell, pin and edge:

.. list-table::
   :header-rows: 1

   * - column
     - meaning
   * - fresh, aged
     - written values in fF
   * - change
     - aged minus fresh, in fF and in percent of the fresh value
   * - bound
     - the direct-run bound of the fresh value
   * - within
     - whether the size of the change is at most the bound

A paragraph above the tables states how many values moved by more than the bound and gives the largest change. The report names the run that made it: the probecap commit, the ngspice version and the digest of the cache keys of both scenarios' result files. Like every generated report, it marks the commit dirty only for changes outside ``reports/``, because the reports of one ``make check`` rewrite each other's folder. The aged libraries are unlike the kit by design, so the kit-median gate does not apply to them. The command fails on a missing or garbled library or result file, on a pin that one library writes and the other does not, and on an aged library that does not carry its scenario's name. Under ``aged_nmos_dominant``, hd inv_2 A at tt_025C_1v80 moves from 4.591 fF to 4.544 fF on the rise (-1.0 %), and 30 of the 192 values move by more than the bound. All of those are rising edges that fall, and the largest is hd a21oi_2 A1 at tt_025C_1v80 (-11.0 %, in ``reports/findings_aged_nmos_dominant.md``, made by ``make findings`` at 726aa6f).

``make samples`` copies the aged libraries to ``liberty/NAME/``.

Inversion voltage
~~~~~~~~~~~~~~~~~

``probecap vinv`` predicts the inversion voltage of each inverter from Eq. 6 of "Modeling of the degradation of CMOS inverters under pulsed stress conditions from 'on-the-fly' measurements", Section IV, with alpha = 2 (``config/spec.toml``):

.. code-block:: text

   Vinv = (Kp^(1/alpha) (VDD + Vthp) + Kn^(1/alpha) Vthn) / (Kp^(1/alpha) + Kn^(1/alpha))

Vthp is negative. The devices gated by the input between the output and VGND form the pull-down, and those between the output and VPWR the pull-up. Parallel devices add their K, and N equal devices in series count as one device with K/N (the two 0.55/0.15 um NMOS of clkinvlp_2). A network that reduces to neither is outside the relation and is reported so. Vth and K of each device come from the fresh Id-Vg extraction at \|Vds\| = VDD/2. The aged prediction applies the scenario's shifts to the fresh Vth and K (\|Vth\| times 1 + ``vth_shift_rel``, K times 1 + ``mobility_rel``) and never reads the aged netlist. The simulated inversion voltage is the point of a DC sweep in 1 mV steps, with the output open, where Vout = Vin, found by linear interpolation. The fresh netlist and the aged one share one deck and one sweep.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - shift
     - aged minus fresh inversion voltage, predicted and simulated
   * - shift error
     - predicted minus simulated shift, in mV and in percent of the predicted shift
   * - overdrive
     - at the simulated inversion point, Vinv - Vthn for the NMOS and VDD - Vinv - \|Vthp\| for the PMOS, fresh with the fresh thresholds and aged with the predicted aged ones

The relation assumes both devices in strong inversion, so a case with less than 0.1 V of overdrive on either device is outside its range. The inverter class is clkinv_1, clkinv_2 and clkinvlp_2 of both libraries, which have other N/P sizing than inv_2, at both corners, under the scenario and under half and double its shifts (the aged netlists at other scales come from the same device transform). The class bound is the largest \|shift error\| / \|predicted shift\| over the class cases inside the range. It is stated in percent because the error grows with the shift and its ratio barely moves with the scale. ``make vinv-bound`` measures it and writes ``config/vinv_bound.toml`` with the run that measured it and the class cases at the scenario itself. A class case outside the range is reported and sets nothing.

inv_2 of both libraries is held to the bound under the scenario itself: the predicted and simulated shifts must have the same sign, the shift error must lie within the bound, and every overdrive must be at least 0.1 V. ``make vinv`` fails when inv_2 misses any of these, and when the bound that the class cases of the run give differs from the stated one by more than 0.05 %, so a change of the method or the models can't leave a stale bound in place. ``reports/vinv.md`` gives every case.

A corner where inv_2 has less than 0.1 V of overdrive is outside the relation's range. That is a range miss, and it never counts as a pass of the bound. You name such a corner once, in ``outside_range_corners`` of ``[vinv]`` in ``config/probecap.toml``. At a listed corner, ``make vinv`` prints inv_2 on a ``LISTED`` line and in a paragraph of ``reports/vinv.md`` with its four overdrives and its predicted, simulated and error shifts, and holds it to nothing else. At every other corner, inv_2 keeps all of its checks. ``make vinv`` fails when inv_2 lies inside the range at a listed corner, so a corner that comes into range can't stay on the list. At least one corner must stay off the list, because the fault ``nmos_shift_on_pmos`` is caught by the sign row at a corner inside the range.

``probecap signoff-config`` follows the list. The shift-error, sign and overdrive rows of inv_2 hold at the other corners only, and a row ``SHORT_inv_2_range`` holds the least of the four overdrives (``overdrive_least_v``) to at least 0.1 V at the listed corners. The range row fails there, so each library needs a row in ``signoff/pending`` that gives the figures of ``reports/vinv.md``:

.. code-block:: text

   aged_nmos_dominant:spec:hd_inv_2_range  miss: hd inv_2 is outside the inversion relation's range at ss_n40C_1v44, ...

Once the corner comes into range, the range row passes and signoff fails the pending row as stale. The shift-error and sign rows are accuracy checks and never stand in ``signoff/pending``, and ``scripts/check-pending.sh`` refuses a row that names them or a pattern that covers them. A trial that added ``ss_n40C_1v44`` to the corners (``make vinv`` at 2a9fca0) put inv_2 of both libraries outside the range there:

.. list-table::
   :header-rows: 1

   * - inv_2 at ss_n40C_1v44
     - NMOS overdrive, fresh and aged (V)
     - PMOS overdrive, fresh and aged (V)
     - shift predicted / simulated (mV)
     - shift error (mV)
   * - hd
     - -0.125, -0.139
     - -0.210, -0.250
     - -1.71 / 29.98
     - -31.69
   * - hdll
     - -0.122, -0.136
     - -0.196, -0.236
     - 0.06 / 30.02
     - -29.96

Every class case at that corner was outside the range as well, so the corner set nothing of the bound, which stayed at 22.0 %.

What is checked
---------------

``signoff run signoff/probecap.toml`` reads each library with OpenSTA and Yosys, checks each cell's function against its transistors in ngspice, and compares each pin capacitance with its own ngspice run within a factor of 1.35. For hdll it simulates the converted netlists that ProbeCap characterised. It also plants the six faults of ``signoff/faults.toml`` in copies of the project and requires the project's own check to catch each one, and holds the committed samples to the built libraries and ``signoff/probecap.toml`` to a fresh copy written from ``config/probecap.toml``. Only a last line of ``SIGNOFF PASS`` is signed off. ``SIGNOFF OPEN`` means that everything that failed stands in ``signoff/pending``.

``signoff run signoff/aged_nmos_dominant.toml`` judges the aged libraries in the same way, on the aged netlist of each cell and corner (``build/netlists/aged_nmos_dominant/LIB__CORNER/LIB__CELL.sp``), and holds the samples in ``liberty/aged_nmos_dominant/`` to the built libraries. It also runs ``probecap vinv --bench --cell CELL`` for each held and class inverter of ``[vinv]`` in both libraries, at each corner, on the aged netlist and model header that signoff hands the command. Signoff judges the printed figures against these ``[[spec]]`` rows, where SHORT is the library's short name (``hd_inv_2_sign``):

.. list-table::
   :header-rows: 1

   * - row
     - cells
     - figure
     - limits
   * - ``SHORT_CELL_shift_error``
     - held and class
     - ``shift_error_pct``
     - from -B to +B %, with B the ``shift_error_pct`` of ``config/vinv_bound.toml``; a class row holds only at the corners where the class case lies inside the range, and names the others
   * - ``SHORT_CELL_sign``
     - held
     - ``sign_agrees``
     - at least 1
   * - ``SHORT_CELL_overdrive_n_fresh``, ``_overdrive_p_fresh``, ``_overdrive_n_aged``, ``_overdrive_p_aged``
     - held
     - ``overdrive_n_fresh_v`` and the like
     - at least ``min_overdrive_v`` of ``[vinv]``, in V
   * - ``SHORT_CELL_range``
     - held, at the corners of ``outside_range_corners`` of ``[vinv]`` only
     - ``overdrive_least_v``
     - at least ``min_overdrive_v``; it fails at a listed corner and stands in ``signoff/pending`` with its figures, while the rows above hold at the other corners

``signoff run signoff/probecap_extracted.toml`` judges the extracted libraries. It sets ``extracted`` for every cell to its netlist in ``build/netlists/extracted/``, so signoff matches that netlist against the schematic, requires it to hold at least half of the capacitance of Magic's own extraction, and simulates it where it would otherwise simulate the kit's. It holds the samples in ``liberty/fresh_extracted/`` to the built libraries.

The shift error is signed and the prediction runs low, so its rows need both a ``min`` and a ``max``. A lone ``max`` would pass any negative error. ``probecap signoff-config`` writes ``signoff/probecap.toml`` first and then stops with an error that names ``config/vinv_bound.toml`` when that file is missing or garbled, so an aged configuration is never written without its bound. Signoff refuses ``unlike_kit`` on a corner that the locked ``signoff/probecap.limits.toml`` defines, so the aged configuration sets it only on corners of its own, and neither of the two corners carries it (``own:ageing/unlike-kit`` in ``signoff/pending``). The bench runs ngspice through the project's runner, which passes ``-n``, so the init file that signoff hands its benches does not switch ngspice into another compatibility mode, which would take another pfet_01v8_hvt bin at W = 1 um.

The project's own gates are below. Each fails ``make check`` when missed and can never stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - gate
     - rule
   * - direct-run check
     - every written rise and fall value of every scenario lies within 5 % of the direct value or 0.05 fF, whichever is larger
   * - kit median
     - the median absolute error against the kit's shipped values of each library and corner is at most 25 % for the fresh values and 10 % for the extracted ones
   * - cache identity
     - a rerun from the cache writes the same Liberty byte for byte, and a changed deck, model file or ngspice version misses
   * - Yosys mapping
     - the design maps onto each library's own cells and no others, with the flop on dfrtp_1
   * - OpenSTA read-back
     - OpenSTA reads the written rise and fall value of one pin a cell unchanged, which catches a unit label that it reads differently
   * - Id-Vg proof
     - a device aged by ``dvth`` alone reads its shift within 2 mV at both drain biases, and one aged by ``u0_ratio`` alone shows K falling
   * - inversion-voltage shift
     - inv_2's predicted and simulated shifts agree in sign and differ by no more than the class bound, with every overdrive at least 0.1 V (``make vinv``, and the ``[[spec]]`` rows of the aged sign-off)

The direct check has its own deck template (``check/direct_charge.sp.in``), its own conditions written from the cells' Verilog behaviour (``check/conditions.toml``) and its own CDL rewrite for hdll (``check/hdll_cdl.awk``). ngspice itself finds the window with ``meas ... when`` and integrates the source current with ``meas ... integ``. The bounds of both numeric gates are read from ``config/spec.toml``.

The direct check shares no code with ``probecap prepare``. It reads the kit Liberty header with its own reader, takes the model section from the corner name, and fails with a ``HEADER`` line when the written header differs from the kit in a slew threshold, the slew derate, a unit, ``nom_voltage`` or ``nom_temperature``. Every configured cell, pin and edge must be written, and a missing one fails with a ``MISSING`` line. Each combinational edge starts from its own DC operating point. The dfrtp_1 cases keep their reset and clock prelude, and Q is read as each measured edge begins. A Q more than 0.1 x VDD from the expected rail fails the cell with a ``STATE`` line.

The planted faults and what catches them:

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - caught by
   * - charge integrated in pC and read as fF
     - measurement code
     - direct check, a factor of 1000
   * - the first device of nand3_2 gated by A with twice its length, which is one of the two A NMOS fingers (0.65/0.15 um) in hd and the A PMOS in hdll, a single ``m=2`` line that stands for both of its fingers (1.0/0.18 um)
     - netlist preparation
     - direct check, on A in both libraries at both corners (+10.2 % rise and +16.9 % fall at hd tt, +33.3 % rise at hdll tt)
   * - rise and fall swapped on ebufn_4 TE_B
     - Liberty writer
     - direct check, a thin catch against 5 % (-5.6 % rise and +5.9 % fall at hd tt, -5.1 % and +5.4 % at hdll ff, -8.1 % and +8.8 % at hdll tt). At hd ff the swap stays within the bound (-3.9 % and +4.0 %)
   * - ebufn_4 Z measured with the driver on
     - ``config/cells.toml``
     - direct check
   * - slew derate recorded as 0.5 by the kit header reading
     - ``probecap prepare``
     - direct check, a ``HEADER`` line (0.5 written against 1 in the hd kit and 0.75 in hdll)
   * - ``dvth`` dropped from the kit's ``delvto`` expression
     - device transform of ``probecap age``
     - Id-Vg proof, a shift of 0.00 mV read against 37.55 to 38.07 mV applied on nfet_01v8 at tt
   * - NMOS shift applied to the PMOS, and the PMOS shift to the NMOS
     - device transform of ``probecap age``
     - the ``hd_inv_2_sign`` row of ``signoff/aged_nmos_dominant.toml``, whose ``[[fault]]`` entry is kept in ``signoff/faults_aged_nmos_dominant.toml``: the simulated shift of hd inv_2 turns negative against a positive prediction

The errors and shifts in this table were printed by the fault's own command, ``make check-direct SCENARIOS=fresh`` or ``make idvg``, on a copy of 2a9fca0 with the patch applied and a build of its own, as signoff runs it. Note that the TE_B swap is caught at three of the four library and corner pairs only, because the rise and fall values of TE_B differ by only 4.0 to 8.8 %, close to the 5 % bound.

Adding a cell or a corner
-------------------------

The libraries, corners, scenarios and cells are listed once, in ``config/probecap.toml``. The Makefile includes ``build/lists.mk``, which ``probecap list --make`` writes again whenever the configuration or the binary changes, so a new corner or cell is prepared, extracted, characterised and merged by ``make`` with no edit of the Makefile. ``probecap signoff-config`` writes ``signoff/probecap.toml``, ``signoff/aged_nmos_dominant.toml`` and ``signoff/probecap_extracted.toml`` from the same lists. Signoff reads only the libraries of its own ``[[corner]]`` entries and fails a library that holds a cell outside ``[library] cells``, so the committed configuration must follow the lists. A ``[[rebuilt]]`` entry holds each file to the fresh copy that ``make signoff`` writes before every run.

A new cell must exist in every listed library, with its layout in the kit (a ``.mag`` view for hd, a cell of the library GDS for hdll). A new corner needs a kit Liberty file in every library, and its name must start with a process code of ``tt``, ``ff``, ``ss``, ``sf`` or ``fs``, which selects the model section. The hdll kit ships ``tt_025C_1v80``, ``ss_n40C_1v44`` and ``ff_100C_1v95`` only, so ``ss_n40C_1v44`` is the one further corner that both libraries have.

You edit these files:

.. list-table::
   :header-rows: 1

   * - file
     - when
     - what
   * - ``config/probecap.toml``
     - always
     - the cell's short name (``nor2_1``) in ``cells``, or the kit's corner name (``ss_n40C_1v44``) in ``corners``
   * - ``check/conditions.toml``
     - a new cell
     - the side inputs of every input pin for the direct check, written by hand from the cell's Verilog behaviour and never generated from its Liberty function, so that the check stays independent
   * - ``config/cells.toml``
     - a new cell whose states are enable or storage conditions (such as ebufn_4 or dfrtp_1)
     - its cases, as for the cells already listed there
   * - ``config/probecap.toml``
     - a new corner where ``make vinv`` finds inv_2 outside the inversion relation's range
     - the corner in ``outside_range_corners`` of ``[vinv]`` (see Inversion voltage)
   * - ``signoff/pending``
     - the same
     - a row ``aged_nmos_dominant:spec:SHORT_inv_2_range`` for each library, with the overdrives and shifts of ``reports/vinv.md``

Then run these steps in order:

1. ``make``, which prepares, ages, extracts, characterises and merges the new libraries. The bench slots follow the slowest input ramp over every library and corner, so a slower corner changes every bench deck. Every deck then misses the cache once, and the values of the other corners can change in their last digits (in the seventh significant digit, in four sample files, in the trial below).
2. ``make vinv-bound`` for a new corner, which measures the class bound of the inversion voltage again and writes ``config/vinv_bound.toml`` with the class cases of every corner. It writes the file before it judges inv_2, so it still exits non-zero when inv_2 misses at the new corner, and its ``MISS`` lines say why.
3. ``make vinv``. Where inv_2 is outside the range at the new corner (``MISS ... overdrive under 0.1 V``), list the corner and add the pending rows as in the table above, and run ``make vinv`` again until it passes. A miss of the sign or the bound at a corner inside the range is an accuracy miss, and it can't be listed.
4. ``make signoff-config``, which rewrites every sign-off configuration. A corner that the locked ``signoff/probecap.limits.toml`` does not define gets its ``process`` from the corner name and its ``vdd`` and ``temp`` from the kit Liberty header of that corner, read by ProbeCap's own kit reader. Every library's header must give the same values.
5. ``make samples``, which copies the libraries to ``liberty/`` and ``liberty/NAME/``.
6. ``make check``, which runs the unit tests and the whole flow, rewrites the reports and runs signoff on every configuration. The unit tests take their corners from their own configurations in ``tests/cases/``, so a new corner changes none of them. Two read the shipped cell list, and fail for a new cell without its entry in ``check/conditions.toml`` or whose hdll netlist can't be converted.

A new corner is held to every accuracy gate: the direct check, the kit median and signoff's ``arcs`` check. None of them can stand in ``signoff/pending``, so a corner that misses one can't be added until the miss is fixed. A trial that added ``ss_n40C_1v44`` to the corners and ran these steps at 2a9fca0 missed three besides the range of inv_2. ``make findings`` read a median error of 26.0 % against the kit for hd at ss_n40C_1v44, against 25 %. Signoff's ``arcs`` check failed clkinvlp_2 A fall at ss_n40C_1v44 in both libraries, fresh and aged (2.633 fF written for hd, against 3.674 to 3.748 fF in signoff's own runs), and the extracted dfrtp_1 CLK fall (1.405 fF written, against 1.897 to 1.898 fF). The shipped configuration therefore keeps two corners.

You commit ``config/probecap.toml``, the edited ``check/conditions.toml`` or ``config/cells.toml``, ``config/vinv_bound.toml`` for a new corner, ``signoff/probecap.toml``, ``signoff/aged_nmos_dominant.toml``, ``signoff/probecap_extracted.toml``, ``signoff/pending`` when a corner is listed outside the range, the new and changed files in ``liberty/`` and ``liberty/NAME/``, and the reports as ``make check`` rewrote them: ``reports/findings.md`` with ``reports/findings/*.svg`` and ``reports/findings_NAME.md``, ``reports/idvg.md`` with ``reports/idvg/``, and ``reports/vinv.md``. The planted faults are kept in ``signoff/faults.toml`` and, for an aged scenario, in ``signoff/faults_SCENARIO.toml``. Each holds only ``[[fault]]`` tables, and ``make signoff-config`` copies them into the matching configuration. Never edit a sign-off configuration by hand, because the next ``make signoff-config`` overwrites it and the rebuilt check fails until then. A corner taken out of the list leaves its libraries in ``build/lib/fresh/`` and ``liberty/``, where the rebuilt check counts them, so remove its samples with ``git rm`` and run ``make clean``. Take it out of ``outside_range_corners`` as well, and remove its pending rows.

.. list-table::
   :header-rows: 1

   * - step left out
     - what fails
   * - ``make vinv-bound``, or committing ``config/vinv_bound.toml``, for a new corner
     - ``make signoff-config`` writes ``signoff/probecap.toml`` and then stops with ``config/vinv_bound.toml: no [[case]] of sky130_fd_sc_hd clkinv_1 at ss_n40C_1v44; measure the bound again``, and ``make signoff`` in ``make check`` stops the same way
   * - the corner in ``outside_range_corners`` where inv_2 is outside the range
     - ``make vinv``, with a ``MISS`` line for the overdrives and, at ss_n40C_1v44, for the sign and the shift error. In ``signoff run signoff/aged_nmos_dominant.toml`` the shift-error, sign and overdrive rows of inv_2 fail at that corner, and the fault ``nmos_shift_on_pmos`` can't be judged (``spec:hd_inv_2_sign fails without the fault too, so it can catch nothing``)
   * - the ``SHORT_inv_2_range`` rows in ``signoff/pending``
     - ``signoff run signoff/aged_nmos_dominant.toml``, whose ``spec`` check fails each range row at its listed corners
   * - taking a corner off ``outside_range_corners`` once inv_2 is inside the range there
     - ``make vinv``, with ``inside the range ..., but vinv.outside_range_corners lists its corner``, and signoff, which fails the range row's pending row with ``nothing fails under the pending row``
   * - ``make signoff-config``
     - the ``rebuilt`` item of ``signoff/probecap.toml``, ``signoff/aged_nmos_dominant.toml`` or ``signoff/probecap_extracted.toml`` in ``signoff run``, because the committed file differs from its copy in ``build/signoff-config/``
   * - ``make samples``
     - the ``rebuilt`` item of ``liberty/*.lib``, because a built library has no committed sample or differs from it, including a sample of another corner whose last digits changed
   * - the entry in ``check/conditions.toml``
     - ``make check-direct``, which stops with ``no conditions for CELL in check/conditions.toml``
   * - the entry in ``config/cells.toml``
     - ``probecap characterise``, which stops when an output function names a state rather than pins (``IQ`` of a flop), and leaves out a three-state cell, whose output then has no written case, and exits non-zero
   * - a kit Liberty file of the corner
     - ``probecap prepare`` and ``probecap signoff-config``, which name the missing file

What is not judged
------------------

The libraries have no timing arcs, so signoff notes every arc as missing, and its reference check against the kit's tables has nothing to compare. ProbeCap writes no timed paths, SPEF or SDF, so the path, SPEF and SDF checks have nothing to judge. Outputs are unloaded in the bench, and output pin capacitance is not written, except on the three-state output Z of ebufn_4. The kit netlists that ProbeCap simulates for the fresh libraries hold transistors only, with no wiring capacitance, so a cell with long internal wiring can read lower than the kit's shipped value. ``reports/findings.md`` gives every error against the kit, and at tt the dfrtp_1 pins lie 25.2 % (hdll CLK rise) to 46.1 % (hd D fall) below the kit's values in the report that ``make findings`` made at 726aa6f. The extracted libraries carry that wiring (see Extracted netlists). Signoff refuses ``unlike_kit`` on a corner that the locked limits file defines, so ``signoff/aged_nmos_dominant.toml`` can't set it, and the row ``own:ageing/unlike-kit`` of ``signoff/pending`` stays open. The aged libraries carry no delay or slew tables, so the reference check that it would relax has nothing to compare.
