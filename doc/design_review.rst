Design review
=============

The plan was reviewed three times, once before design work started, once from the plan and the specification, and once more for the trim and the CI budget after the redrawn layout landed. The first landed layout had a review of its own, a crossings probe ran the landed block at the ends of an industrial temperature range, the netlist reduction was reviewed once it had landed, and the first candidate of a bias for −40 °C to +85 °C was reviewed before its layout. Each finding below names its failing case, the fix that the plan or the design took, and the test or run that covers it. Where the covering part is not built yet, the row names the pending row or the issue that adds it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The trim voltage was developed across the 2 kΩ RF base resistors, but the 50 Ω RF source across RFP and RFN shunted it, so the trim range fell from ±6.3 mV to ±78 µV.
     - serious
     - The trim moved to the LO side. LO reaches LOA and LOB through MIM capacitors, each tied to VB by a small RT, and the DAC steers current between the two RT.
     - LO coupling and RT are in the block (``cells/bhmix.spice``). The DAC full-scale test and trim_applied come with the trim DAC (pending ``block:trim_dac``).
   * - 2
     - The LO pin was dc-coupled to VB while the bench terminated it in 50 Ω, so the bench, not the replica, set the LO base bias.
     - serious
     - MIM coupling at the LO pin, and the bench termination returns to VSS.
     - The conversion bench prints VB, LOA, LOB, both emitter nodes, both outputs and the bleeder and tail voltages at every corner after extraction, and the row ``emitter_headroom`` holds the lowest emitter voltage at 0.17 V or more.
   * - 3
     - A sign-only SAR stops on the last code before the comparator flips, so the residual lies anywhere in one LSB and about a quarter of the samples exceed 0.15 mV.
     - serious
     - A half-LSB cell, steered during the search, makes the search round. DNL is budgeted at 0.25 LSB.
     - trim_applied at offsets just below a code edge of both signs and near both end codes, and the 40-sample row (pending ``block:trim_dac``, ``block:sar_xspice``).
   * - 4
     - The published equations (9), (15) and (20) are not the two-tone forms that a bench measures, so a quadrature route and a series route disagree by a factor of 3 and the IIP3 of the plan read 4.8 dB low.
     - serious
     - Predictions use the two-tone forms, and the published forms are printed beside the published values only.
     - ``tests/test_spectral.py`` holds the sympy series against equations (9) and (18) (``test_published_factors``) and the quadrature against the FFT route in both forms over α from 0.1 to 10 and γ up to 0.05. ``tests/test_theory.py`` holds the worked examples against the published values. ``irismixsizer theory`` prints both forms beside the published values (``doc/theory.md``). Tracking against the two-tone bench waits for issue 4 (pending ``sizer:tracking``).
   * - 5
     - With the LO off the SAR nulled the load offsets by mistrimming the pair, and with the LO on about 1 mV stayed at the input.
     - serious
     - The trim runs with the LO on at nominal drive and no RF, and the residual is the baseband dc over the conversion gain.
     - The trim bench and its 40-sample rows (pending ``bhmix:spec:residual_offset``).
   * - 6
     - The first-cut sizes left the bleeder in its knee and the tail below its saturation voltage, and gain and NF missed at typical and slow.
     - serious
     - 32 units per transistor, degenerated bleeders with about 0.5 V, RL near 750 Ω, RT of 25 Ω, and every knee simulated at every corner.
     - The conversion bench prints the bleeder and tail voltages at five corners, and the row ``tail_margin`` prints the least VDS − VDSsat of both tails against 0 V, with VDSsat the PSP model's own (``doc/benches.md``). It gates nothing until the temperature bias lands, because the block as built misses it at slow and slow_lowres (``doc/bhmix.md``, Temperature). The gain and NF rows come with issues 4 and 5 (pending ``bhmix:spec:conversion_gain``, ``bhmix:spec:nf_dsb``).
   * - 7
     - The transient benches of the plan needed 21 to 113 minutes of CI on two cores.
     - serious
     - Tones on a 10 MHz grid with 100 ns coherent windows, levels stepped inside one run, one level for each Monte Carlo sample, and the trnoise check outside the gate.
     - ``doc/ci_budget.md`` holds the time of every CI step and of one extracted conversion run, and CI prints the time of every step. The extracted netlist carries every MOS finger as its own PSP instance, which set most of the cost, so the bias was rebuilt with fewer fingers (every finger stays at 10 µm, see ``doc/bhmix.md``), the flatness windows are 25 ns at 40 MHz. KLU was the solver until the half_load fault copy found no operating point under it at the slow corner; every run now uses the sparse solver.
   * - 8
     - A sizes file without a load width rendered an empty value, ngspice accepted ``rppd w= l=10u``, and LVS does not compare resistor bodies, so a wrong load passed everything.
     - moderate
     - StrictUndefined in every template and a schema check of the sizes file.
     - ``tests/test_sizes.py``: the cases ``missing_load_width`` and ``garbled_load_width`` must stop the render with a non-zero exit, and an undefined template value must stop it too.
   * - 9
     - Halving one RL lowers the gain by only 2.3 to 2.5 dB, so conversion_gain still passes and cannot catch half_load.
     - moderate
     - half_load is expected to fail residual_offset_corners, where the output offset is far beyond the trim range.
     - The fault ``half_load`` (``tests/faults/half_load.patch``). In this design the gain has less margin than in the plan, and halving one RL lowered the gain by 3.3 to 3.7 dB after extraction, to 7.1 to 7.8 dB, so the gain row catches it at every corner. The fault now runs the project row ``conversion_gain_typ``, the locked row at the typical corner alone, to keep the faults short (8.49 dB there at commit 8aa29b2 with capacitance-only extraction). The residual offset rows, the plan's expected catch, come with the trim DAC.
   * - 10
     - The static-LO noise method evaluates every network at 10 MHz, so a source whose path differs at the folded bands is folded with the wrong weight.
     - moderate
     - Each source's Fourier coefficients are weighted by its path's transfer at each band.
     - ``tests/test_noise_engine.py``: a closed-form time-varying case and an ideal cell run through the whole engine. The noise engine weights the source, the RF bias resistors, RT and the loads and bleeders by their paths' transfer at each folded band (``doc/noise.md``). ``make noise-check`` compares the engine with a transient of the extracted block with the real LO and trnoise sources, outside the gate; its first run is in ``doc/noise_check.md`` (0.35 dB below the engine, tolerance 1 dB).

Second review
-------------

The second review read the plan and the specification without simulating. Each case was checked with the shortest simulation that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 54

   * - #
     - Case
     - State
     - What was done
   * - 1
     - The half-LSB cell sits inside the block but the SAR controller is outside it, and TRIM0 to TRIM5 cannot tell a search from normal use, so the search truncates.
     - not built yet
     - The DAC and its pins come with the trim issue. Its description (pending ``block:trim_dac`` and ``block:sar_xspice``) now requires a TRIMH input that the controller drives high during the search, and ``doc/bhmix.md`` lists TRIMH with the trim ports.
   * - 2
     - A push-pull DAC must source current into a node near 0.99 V at 1.08 V supply, so its PMOS half has no headroom.
     - not built yet
     - The operating point confirms the premise: VB is 0.973 V at the slow corner and 0.979 V at slow_lowres on the schematic. The DAC's description (pending ``block:trim_dac``) requires sink-only NMOS cells with a constant total current, and the VB generator has a sink whose current the DAC's total can replace.
   * - 3
     - An LNA load with inductors to VDD pulls the dc-coupled RF bases to VDD.
     - fixed
     - A probe of the schematic with 5 nH from RFP to VDD put the RF bases at 1.200 V, lifted VB from 1.010 V to 1.147 V and raised the supply current to 4.94 mA. The plan's allowance of an LNA load is not carried into the project: ``doc/bhmix.md`` states that RFP and RFN need a low-resistance winding between them with no dc path to ground or a supply, and the datasheet row (pending ``views:datasheet``) must repeat it.
   * - 4
     - Ideal static sources on LOA and LOB in the noise engine short the noise of RT and the DAC, so NF reads low.
     - fixed
     - The noise engine holds LOA and LOB at VB plus the frozen LO through 1 H, with each loop returning to VB, so RT keeps its noise and VB carries none of the holding current. The ideal cell of ``tests/test_noise_engine.py`` checks the RT share against a hand result, and on the extracted block RT carries 8 to 12% of the output noise. The trnoise check (``doc/noise_check.md``) does not hold the LO bases, and at the typical corner its transient lies 0.35 dB below the engine for the pairs, tails, bleeders and RT together.
   * - 5
     - The residual offset is signed and the row has only a maximum, so a large negative residual passes.
     - not built yet
     - The trim bench comes with the DAC. Its description (pending ``bhmix:spec:residual_offset``) requires offset_mv to be the magnitude, with cases just past the limit of both signs.
   * - 6
     - No bench powers the block up from 0 V, so a bias cell that does not start could pass.
     - fixed
     - The ``startup`` bench ramps VDD from 0 V with every node discharged, in 20 ns and in 2 µs, at every corner, and the rows ``startup_current``, ``startup_vb``, ``startup_slow_current`` and ``startup_slow_vb`` hold the supply current within 2% and VB within 10 mV of the dc solution. A probe with the start-up device disabled also started at the typical corner, so this bench does not show that the start-up branch is needed.

Review of the first landed layout
---------------------------------

The block as it first landed (commit eeca050, every row met with capacitance-only extraction) was reviewed from its sizes, schematic, layout generator and sign-off run, with short ngspice runs in which wire resistance estimated from the generator's routes was added to the extracted netlist, and then with the whole block extracted with resistance. The redrawn layout of commit 7c6f40a answers it. Unless a row says otherwise, the figures below come from ``signoff run signoff/bhmix.toml`` at that commit, on Magic's extraction with resistance and capacitance at five corners (``doc/bhmix.md``, Operating point and Layout).

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 54

   * - #
     - Case
     - State
     - What was done
   * - 11
     - The tail and bleeder source nets and the reference legs were drawn 0.3 µm wide out to edge trunks, 53 to 83 Ω in series with the degeneration, so with resistance extracted the gain fell to −3.4 dB at typ and −4.8 dB at slow, the current to half and the bleeders into triode.
     - fixed
     - Every degeneration resistor stands under its transistor, with the source fingers strapped on a Metal2 bus over the resistor's contact bar. Magic gave 0.54 Ω on DA and DB and 1.06 Ω on SBP and SBN at commit d05b6f1. ``parasitics = "rc"`` is set for bhmix, so every row is judged after resistance extraction. Gain and current lie within 0.33 dB and 0.7% of the capacitance-only extraction of the same layout at every corner (``make compare-c``), and every row that has a bench is met except nf_dsb.
   * - 12
     - RT reached VB through about 30 Ω and the decoupling was 15 to 50 Ω further, so VB moved with the LO and LOA swung 200 to 226 mV peak against 115 mV.
     - fixed
     - RT and half of the VB decoupling stand at each edge of the array, joined on stacked metal up to TopMetal1 (0.27 Ω by hand for a pad, 0.28 Ω to the plate). LOA reaches 109 to 118 mV peak at the five corners, 3% above the capacitance-only figures.
   * - 13
     - The base nets ran 20 to 30 Ω from RT or the RF pin to the farthest base, against 3.4 Ω of base resistance, and raised DSB NF from 13.98 to 14.92 dB at slow. Magic gives no resistance to wires that reach an npn13G2.
     - fixed, with a tool gap recorded
     - Each base row is fed from a 14 µm TopMetal2 bus through a TopMetal1 column strap. The project's own check ``irismixsizer.wires`` gives 0.74 to 1.11 Ω to the farthest base, and the rows ``wire_loa`` to ``wire_rfn`` hold 2 Ω. The emitter and collector nets have rows of 14 Ω and 20 Ω, set by runs with the resistance added to the netlist at slow (``doc/wires.md``). Magic's gap stands in ``signoff/pending`` as ``bhmix:pex:npn_wires`` with a reason that starts with 'tool:'. The tests of the check hold a hand sum of a strap with vias, a strap 2% past the base budget and 2% inside it, and missing, empty, truncated and garbled GDS files.
   * - 14
     - Pair B was not the mirror of pair A outside the array and the pairs sat on opposite halves of it, so OUTN − OUTP was 0.65 to 0.91 mV without mismatch, and the bench read only one tail and one bleeder.
     - fixed
     - The pairs are interleaved in one array in which each transistor has its centroid on the axis, and the tails, degeneration, bleeders and references are mirrored about it. The conversion bench reads both tails and both bleeders and prints the lower of each, and the row ``output_offset`` holds the magnitude of OUTP − OUTN under 0.2 mV. It reads 0.014 to 0.153 mV, the most at slow. The wire check finds the B side 4 to 8% higher than the A side on the base, emitter and collector nets, so the mirror is not exact in the metal.
   * - 15
     - At slow and slow_lowres the tail drain-source voltage falls to 0.12 V against a saturation voltage near 0.14 V, so the tails are in triode at the LO peaks. The emitter headroom row passes because it includes the degeneration drop.
     - open
     - The conversion bench prints ``tail_vds_min`` for both tails. After resistance extraction it reads 0.109 V at slow and 0.106 V at slow_lowres, and 0.108 V and 0.104 V after the redesign for noise margin (commit a8498be), so the case stands. The row on the tail's saturation margin is not entered, because a project row is entered only once it passes.
   * - 16
     - The noise bench referred the output noise to the frozen-LO gain, 0.57 to 0.94 dB above the transient conversion gain, so DSB NF read 13.98 dB at slow where the true figure was about 14.88 dB, and the trnoise check did not inject the source.
     - fixed
     - The noise bench refers the source's signal sidebands to the conversion of its own transient with the real LO and prints ``signal_gain_db`` beside ``static_gain_db``. A closed-form test with a 1 dB input pole at 2.41 GHz fails with the old denominator, ``make crosscheck`` compares the gain used with the conversion bench at five corners within 0.2 dB, and the trnoise check injects the RF source (``doc/noise_check_slow.md``). With the layout of this review extracted with resistance, nf_dsb read 13.86 to 15.60 dB, and after the redesign 13.47 to 14.83 dB (commit a8498be). It stays open in ``signoff/pending``.

A trim DAC tapped at the RT pins of the first layout would have seen 55 to 60 Ω of wire beside 25 Ω of RT. The RT end pads of the redrawn layout leave Metal2 to Metal4 free at their outer ends for separate force and sense lines, and the DAC itself is not built yet (pending ``block:trim_dac``).

Review of the trim plan and the CI budget
-----------------------------------------

After commit 7954141 the trim DAC, its controller, the 40-sample rows and the CI budget were reviewed again from the requirements, the plan and the three issues built on it. The cases were worked with numpy and the kit's model files, without simulation. The trim DAC and its controller are not built yet, so no case below has been run on the block.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 54

   * - #
     - Case
     - State
     - What was done
   * - 17
     - With a fractional ideal code such as u = 32.3, a half-LSB cell that adds in the direction of the code during the search makes the SAR return floor(u − ½), here 31. Once TRIMH falls, 1.3 codes (about 0.3 mV at the RF input) are left, and 80 to 88% of the samples would miss 0.15 mV.
     - not built yet
     - The direction is reversed in the plan. With TRIMH high the DAC is shifted half a code towards lower codes, so the search returns round(u). Issue 20, "The 6-bit trim DAC in the block", carries the TRIMH input and this direction. Issue 21, "The SAR controller in the same deck, and the trim at every corner", places trim_applied points at u = k + 0.3 and k + 0.7, which tell round, floor and floor(u − ½) apart.
   * - 18
     - The output node settles with a time constant of about 1 ns (750 Ω with 64 collectors and a bleeder drain). For a 2.2σ sample at u = 16.8, a decision slot of a few LO periods after a 16-code step still reads 27 to 37% of the previous step, so bit 4 is cleared wrongly and 1.8 codes are left.
     - not built yet
     - The plan now makes each decision wait at least five time constants of the whole chain, the output node and the bench's filter together, before it averages whole LO periods, or adds one redundant decision. Issue 21, "The SAR controller in the same deck, and the trim at every corner", holds the controller's decision timing and places trim_applied points just past codes 16, 24, 32, 40 and 48 and near both end codes.
   * - 19
     - At slow and fast_highres a fixed injected current moves I·RT by 7 to 10% with the rppd corner, while the DAC's LSB, which follows the rppd-referred bias, does not. A point placed at u = 62.4 at typ then lands past code 63, and trim_applied fails on the bench alone.
     - not built yet
     - The plan now sets each applied point for each corner, as a target in codes times that corner's LSB from the dac bench, or injects it through an rppd copy that tracks RT. Issue 21, "The SAR controller in the same deck, and the trim at every corner", sets the trim_applied points this way at every corner.
   * - 20
     - On two cores at 0.93 s per simulated ns, a trim sample of 240 ns (100 ns of bias drift after the LO starts, settled decisions, a residual and a 100 ns IIP2 window) costs 224 s, and 40 samples take 75 min. With the measured levers (1.6 from the step and 3 from merged fingers) the whole CI stays near 47 min on a quiet machine, which goes past the hour on a machine at two thirds of that speed. The DAC's own instances are not in that figure.
     - open
     - Issue 16, "CI inside 30 minutes on two cores, with room for the trim's 40 samples", cut the cost of a simulated nanosecond by 2.1 to 3.1 times without moving any figure of typ and slow beyond its tolerance (``doc/compare_decks.md``): bypassed parasitic resistors dropped from Magic's netlist, a 24.4 ps step with the solver's points put on the grid by a cubic spline, ``noopiter`` in the frozen noise phases, and shorter start-up steps. A clean-clone ``.ci/run`` of commit 86ba125 on two cores took 18 min 49 s. A probe of one trim sample with a stand-in DAC and XSPICE controller is 377.5 ns long, because OUTP − OUTN settles in up to 172.5 ns with mismatch, and it costs about 174 s in CI terms, so the forecast for the whole CI with the trim benches is about 130 min. The miss stands in ``doc/ci_budget.md`` (Forecast with the trim benches) with the drift of VB as its main cause.
   * - 21
     - Take a sample with 1.8 mV of pair offset and 0.3 mV of load offset. After trim, the γ that produces IM2 is the one that cancels the load offset, not the pair offset before trim, so an IIP2 predicted from the pre-trim γ is 15.6 dB off and cannot catch a factor of 2.
     - not built yet
     - The second route for IIP2 now takes the pair offset from the final code's dc with the LO on and with the LO off. Issue 22, "Residual offset and IIP2 after trim over the 40-sample mismatch set", covers it.
   * - 22
     - The kit's sg13_lv subcircuit draws l and w mismatch once for each instance. In a reduced netlist with N fingers merged, the L mismatch grows by √N and the W mismatch shrinks by √N, and the removed instances shift the later random draws, so the same seed gives another 40-sample set. A nominal comparison cannot show either effect.
     - fixed
     - The sign-off netlist keeps every device as Magic drew it, so the Monte Carlo draws the same instances as Magic's netlist. ``make reduced`` drops only parasitic resistors that the rest of their net bypasses within 0.1% (625 of 1681), and stops if the resistance between any two device terminals of a net moves by more than 0.5% (case 24). Merging MOS fingers was tried and not taken, because it moved the gain by up to 0.07 dB and the lowest tail VDS by 3 mV (``doc/ci_budget.md``, Levers that were not taken).

Crossings probe of the landed block
-----------------------------------

Before the crossings study was planned in full, the conversion bench was run on the netlist of commit 7954141 extracted with resistance and capacitance, at the ends of an industrial temperature range, through the ``--at temp`` and ``--at vdd`` options of ``signoff sim``. The case below is a measured failure of the block, not an estimate.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 54

   * - #
     - Case
     - State
     - What was done
   * - 23
     - The gain falls to 3.0 dB at typ, 70 °C and 1.08 V, and to −3.2 dB with 4.35 mA at fast, 85 °C and 1.08 V. At typ, 85 °C and 1.2 V it is 5.6 dB with 4.0 mA. The PTAT IQ raises IQ RL by about 3 mV/K at the outputs until the pairs saturate. At −40 °C and 1.08 V the slow corners keep 10.3 dB, but the emitter node falls to 0.126 V and the tail VDS to 0.07 V.
     - open
     - The plan now sets a temperature range of −40 °C to +85 °C for the project and asks for a bias that holds the output dc and the emitter headroom over that range, with the supply current under 4 mA at +85 °C. The failing crossing cases are kept as rows. Issue 17, "The crossings: a bias that keeps the block working from −40 °C to +85 °C", covers it.

Review of the reduced netlist
-----------------------------

After the CI cost work landed (commit 0379dd2), the netlist reduction was read again with small runs on synthetic netlists and on one real extraction. Each case was then made a test that failed on the reduction of commit 0379dd2 and passes on commit ab23c34.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - Devices sit on nodes a, p and q of one net, with 100 Ω from a to p and 1 Ω from p to q beside eight 1100 Ω resistors. The guard measured each terminal against the net's first node only, so 8 of 10 resistors were dropped with a reported move of 0.007%, while R(p, q) moved by +0.73%, past the 0.5% bound. On the real netlist the largest move over all terminal pairs was 0.143%, not the 0.11% reported.
     - serious
     - The guard solves the resistance between every pair of device terminals on a net, before and after, and stops at a move of more than 0.5% for any pair. The header of the reduced netlist and the documents give the largest pair's move with the pair.
     - ``tests/test_reduce.py``: ``test_the_guard_compares_every_pair_of_terminals`` (stops at 0.727% with a tolerance of 0.72%, passes at 0.73%), and the mesh tests, which check the reduction against all pairs solved in 60 digits by mpmath.
   * - 25
     - ``R0 a b 0.001``, ``R1 b c 1e12`` and ``C0 c VSS``, or two 1e13 Ω resistors in series to c. The pseudo-inverse discarded the small eigenvalues, so the only path to c no longer looked like one and was dropped, leaving c with no dc path. Magic writes up to 8.9e14 Ω beside 1.1 mΩ in VSS.
     - moderate
     - Each drop is decided by eliminating every other node of the net star-to-mesh, on the conductances alone with each pivot summed from the conductances that leave its node. Only positive numbers are added, multiplied and divided, so the solve keeps its relative accuracy from 1 mΩ to 1e15 Ω, and a resistor with no other path sees a bypass of exactly zero. After the reduction every node that holds a capacitor, a device terminal or a port must still reach its net, or the run stops.
     - ``tests/test_reduce.py``: the sole-path cases at 1e12, 8.9e14, two 1e13 in series and two 1e15 in parallel, a 1e15 Ω drop decided just inside and just past 0.1% beside 1 mΩ, both solvers against mpmath for random nets from 1 mΩ to 1e15 Ω, and the stranded-node cases.
   * - 26
     - The routing is edited, ``make layout`` draws the new GDS, and ``signoff run signoff/bhmix.toml`` is run as the README names it. DRC and LVS judged the new GDS while every figure came from the older layout's reduction, because a netlist given by ``extracted`` is only matched to the schematic.
     - serious
     - ``make layout`` removes ``build/reduced/bhmix.spice`` before it draws, so signoff's pex check fails on the missing file until ``make reduced`` has run. The reduced netlist names the GDS it came from by its SHA-256 on its first line, and the wires bench of every signoff run stops when that hash is not the judged GDS's.
     - ``tests/test_make.py``: ``test_a_new_layout_removes_the_reduced_netlist_of_the_old_one``, which then runs ``signoff run signoff/bhmix.toml --only pex`` and expects SIGNOFF FAIL. ``tests/test_reduce.py``: ``test_a_netlist_of_another_layout_is_refused``. ``tests/test_wires.py``: ``test_a_reduced_netlist_of_another_layout_stops_the_check``.

Review of the temperature bias
------------------------------

The first candidate of the bias of issue 17 was reviewed from its schematic before layout, by one reviewer who had only the plan, the paper and the change, with the reviewer's own ngspice runs on the schematic (operating points, loop gains, LO-start transients and a frozen-LO noise estimate that reads 12.63 dB at typ on the block as built). The candidate was then drawn and extracted on the branch ``bias-temperature`` and has not landed (doc/attempts/temperature_bias.md). The fixes below say what the branch changed after the review, and no case is closed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - At fast, +85 °C, 1.08 V the supply is used up: 0.24 V on the bleeder source resistor, 0.210 V of bleeder VSD at its least against a vdss of 0.209 V, about 0.32 V of pair VCE and 0.263 V at the emitter, of which the tail needs 0.170 V of vdss. The bleeder knee costs about 1.8 dB, and the schematic's 10.31 dB at typ, +85 °C leaves no margin after extraction.
     - serious
     - On the branch RL was raised from 7.8 µm to 9.4 µm, which the common-mode loop allows, and the extracted gain at +85 °C is 10.75 to 11.13 dB (doc/attempts/temperature_bias.md). No headroom budget was written and no bleeder saturation row was added.
     - Open. A headroom budget from PSP's vdss with the LO on, and rows for the tails' and bleeders' margin at the six crossings, come with the bias of issue 17.
   * - 30
     - NF was not simulated. A frozen-LO estimate gives +0.44 dB at typ and +0.35 dB at slow at 27 °C, from the shorter tail degeneration, the lower bleeder resistance and 4% less IQ, and 14.9 dB at typ, +85 °C and 14.4 dB at fast, +85 °C.
     - serious
     - None yet. The branch shortened the degeneration further, to 5 µm, and its extracted NF is 14.51 dB at typ and 15.21 dB at slow, 0.45 and 0.38 dB above the block as built (doc/attempts/temperature_bias.md).
     - Open. The noise bench at the five corners and the six crossings on the extracted netlist.
   * - 31
     - The output common-mode loop has a dc loop gain of 3.3 to 5.7 and a phase margin of 32° to 54° with the LO off. With the LO on the common mode rings at about 55 MHz and settles within 1 mV in 41 to 43 ns. The outputs sit up to 34 mV off the target, and the pair's drains sit at different voltages.
     - serious
     - None yet.
     - Open. A dominant pole on NBL, more loop gain and a balanced pair, with loop gains at every corner and crossing and the LO-start transient on the extracted netlist (issue 27's settling rows).
   * - 32
     - The VB loop is in dropout at −40 °C and 1.08 V (loop gain 0.32 to 0.37), and the PTAT pull-up on PG unbalances its amplifier, so the replica emitter sits 35 to 62 mV above its target when warm and the target is 0.22 to 0.28 V rather than flat.
     - moderate
     - None yet. The emitter row at the cold crossings already holds VB in dropout.
     - Open. A table of ER − VTG and loop gain at every case, and a ±50 mV supply step at −40 °C.
   * - 33
     - The CTAT amplifier's output device had 16 to 25 mV of VDS against about 90 mV of vdss at −40 °C, so its loop gain fell to 9.7 and the CTAT current was 2% to 3.4% low and supply dependent.
     - moderate
     - The branch replaced the amplifier's mirror load by a PMOS diode fed by one side of the pair, whose tail bounds the current. Its margins were not tabulated.
     - Open. VDS − vdss of every CTAT device and NCX − NB1 at the crossings.
   * - 34
     - slow_lowres at −40 °C and the 27 °C lowres and highres corners were missing from the figures, the supply current at fast, +85 °C, 1.32 V was 3.90 mA with the LO off, and a plain operating point ended in NaN at slow and slow_lowres, −40 °C.
     - moderate
     - The extracted figures of the branch cover all eleven cases. The operating point is still fragile at −40 °C (doc/attempts/temperature_bias.md, open problem 2).
     - Open. A power-up start or node settings for the benches, and a decision on a supply-current row at fast, +85 °C, 1.32 V.
   * - 35
     - The tail degeneration went from 8 µm to 6 µm (about 65 Ω to 51 Ω per tail), which costs noise and mirror accuracy, and the 2 Ω wiring budget becomes about 4% of it.
     - moderate
     - None. The branch went on to 5 µm to keep the cold tail margin.
     - Open, with case 29's budget.
   * - 36
     - With the reference off, the CTAT mirror gate is undriven and only the start-up through NSU clears that state. Ramps of 10 ns, 1 µs and 20 µs started correctly in every case tried on the schematic.
     - note
     - None.
     - Open. A power-up bench at the crossings with both ramps and a supply dip, and forced wrong states.
   * - 37
     - The bleeder current now spans 841 µA to 1250 µA over corners and temperature, so a trimmed offset from bleeder or load mismatch moves with temperature.
     - moderate
     - None.
     - The trim DAC issue: trim at 27 °C and read the residual at −40 °C and +85 °C.
   * - 38
     - Bias and common-mode loop noise is under 0.1% of the output noise without mismatch, but leaks through bleeder mismatch and the pair imbalance that the trim applies.
     - note
     - None.
     - A noise run on mismatch samples after trim.
   * - 39
     - The sense resistors put about 103 kΩ across the outputs, about 0.07 dB of gain, and VCM is a 25 kΩ node.
     - note
     - They are drawn as a mirrored pair next to the bleeders.
     - The extracted gain of the branch.
   * - 40
     - The blend ratio rests on xrc, xrref and xrtg of three widths, the bleeder reference is not built from the bleeders' resistor units, and NBL spans 640 µm of gate.
     - moderate
     - None of the widths was changed. NTAIL and NBL are fed in halves from both sides after the first layout showed 0.77 mV of offset from one-sided feeding.
     - Open.
   * - 41
     - VREF at 0.6 VDD leaves 0.43 V across the bleeders at 1.08 V, against the about 0.5 V of the plan. At −40 °C VB tracks the supply.
     - note
     - VREF was raised to 0.62 VDD.
     - Open, with case 29.
   * - 42
     - IIP3, IIP2 and isolation were not checked at the temperature ends, where the base-collector junction is forward biased by 0.36 V at +85 °C and the normalised LO is about 3.1 at −40 °C.
     - moderate
     - None.
     - Open. Two-tone at typ and fast, +85 °C and at slow, −40 °C.
   * - 43
     - The figures had no before column, an average bleeder VSD that hides a minimum about 20 mV lower, and a zero offset without mismatch. VB settles in 11 to 19 ns and PG in 48 to 65 ns after the LO starts.
     - note
     - doc/bhmix.md (Temperature) gives the block as built at the same cases.
     - Issue 27 for the settling.
