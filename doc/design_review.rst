Design review
=============

The plan was reviewed twice before and during the first cut, by reading and hand calculation. The first review broke the plan on headroom, budgets and sequences (findings 1 to 11). A second reading of the revised plan added two cases about the sampler's hold edge and its replica branch (findings 12 and 13). The landed first cut and the plan for the drawn core were then reviewed again, with the first cut's short benches run at crossed corners (findings 14 to 19). Two more rows record checks that the drawn core asked for (20 and 21). The landed drawn core and model were then reviewed once more, and the plan for the gain trim and the drawn macro was read by hand calculation, with one statistical run held out (findings 22 to 31). The gain trim's release was then reviewed by running its benches at more crossings, and the plan for the simulation cost and the drawn signal path by hand calculation (findings 32 to 43). The first run with the signal path drawn added finding 44, and the settle bench's new step at the start of the track phase, run on R9's circuits, added finding 45; its fix was run in R10. Finding 17 is covered by the model bench, now of runs M3 and R7. Each finding is listed with the failing case, how serious it is, what was done, and the test or run in this project that covers it now. Figures quoted for findings 1 to 13 are from the schematic in run R2. Figures of findings 14 to 21 are from run R3, those of findings 22 to 31 from runs R5, R5s, M2 and S1, and those of findings 32 to 43 from runs R7, M3, H1, X3 and O1, all with the sampler core extracted, unless they say otherwise. Findings 39, 42, 43 and 44 cite R8 and R9, with four cells extracted. The runs are named in the last section.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A follower at 100 uA and 0.5 V overdrive has tau = C_H/gm near 4 ns. Acquisition then takes about 40 ns of the 50 ns track phase at typical and more than all of it at slow_cold, and the slow_cold bandwidth shrinks.
     - serious
     - Follower at about 250 uA and 0.25 V overdrive (two W=33.5 L=1 devices per side), tau near 1 ns.
     - Rows ``settling`` and ``bandwidth`` at every corner, slow_cold included (benches settle and track).
   * - 2
     - Constant-gm scaling makes the overdrives 1.35 times larger at fast_hot, so the hold trough falls under what the tail stack needs and the track device leaves saturation on the low half-wave.
     - serious
     - Levels re-planned. ``clock_high`` comes from device replicas in the bias cell (see findings 14 and 15), which hold the tail drain at its Vdsat plus a margin that follows the overdrive.
     - Rows ``thd`` and ``function`` at fast_hot. The channel bench prints the V_DS margins over Vdsat of a tail unit and of the track-side device, with the p input at its trough (``stack_margin_v``, the smaller). In the first full run the track-side device kept only 0.016 V at fast_hot, because ``clock_high`` rises with the low resistor corner. The tail drain was then lowered to about 0.1 V over the tail's Vdsat, and in R2 both margins at fast_hot are 0.09 V (tail 0.089 V, track-side 0.092 V), with THD -75.0 dBc there.
   * - 3
     - The noise budget left out the current sources at the hold node, and an n = 4 injection mirror multiplied the replica branch's noise by 16, about 240 to 290 uV against 200 uV.
     - serious
     - The replica capacitor runs from the opposite input pin into the tail's diode, so the tail is the only current source at the hold node.
     - Row ``noise`` (85 C at every corner). The bench prints each block's share, the bias resistor's noise at ``outp`` and the count of fully on nfets.
   * - 4
     - The follower current was a tail minus a mirrored current, which doubled the current-source errors. Offset sigma reached 10 to 13 mV and the trim range was too small.
     - serious
     - The follower current is the tail alone. Current-source pairs are long and large.
     - Rows ``trim_range`` and ``offset_untrimmed_sigma`` (bench trim, 20 samples).
   * - 5
     - A trim unit of (VDD - V_SG)/R loses about 11% of its correction at -40 C, which leaves about 1.56 mV on the largest offsets.
     - serious
     - The plan moved to a V_SG/R unit. The first cut measures the drift of the correction over temperature and the residual after trim at -40, 27 and 85 C.
     - Row ``offset_residual`` (bench trim, -40 and 85 C for each sample).
   * - 6
     - With track and hold exchanged, an aperture-delay fit without bounds absorbs the 25 ns shift, so the planted fault escaped.
     - serious
     - The channel fit bounds the aperture delay to within 5 ns of the clock edge and prints it. In the first cut the fault still escaped, because with the phases exchanged the outputs sit still and a free gain of zero fitted them. The fit now also keeps the gain between 0.75 and 1.0.
     - Fault ``clock_phases_swapped`` must fail ``function_typical``. Test cases ``channel-3`` (an inverted clock), ``channel-5`` (a dead output) and ``channel-6`` (an inverted channel).
   * - 7
     - Comparing a sample with its own held value hides the memory of the previous sample.
     - serious
     - The reference is the value held after many periods at the same input level.
     - Row ``settling`` (bench settle).
   * - 8
     - A hold bench that starts in hold leaves the hold node at a point set by leakage, where the output follower may be off and feedthrough reads low.
     - risk
     - The hold bench tracks 0.9 V for 1 us, takes one hold edge, then starts the input and measures over whole periods.
     - Row ``feedthrough`` (bench hold).
   * - 9
     - About 1,100 us of clocked transient over all benches might not fit the CI time.
     - risk
     - Trim codes are stepped inside one transient, the 64-code search is one transient per sample, and the THD bench prints its CPU seconds per simulated microsecond.
     - Figure ``thd.cpu_seconds_per_us`` and the stage times that ``.ci/run`` prints.
   * - 10
     - A replica capacitor driven from the opposite gate node starves both tails at the hold edge, when both gates fall together.
     - serious
     - The replica capacitor is driven from the opposite pin, which does not move with the clock.
     - Rows ``function`` and ``settling``.
   * - 11
     - A full-scale input step during hold takes up to 190 uA out of the rising half's diode through C_R. If the input buffer still feeds the gate node, the follower turns back on.
     - serious
     - The input buffer's current is steered to vss (``mute``) about 1 ns after the hold edge.
     - Row ``held_through_input_step`` (bench settle, steps landing in hold in both directions).
   * - 12
     - The multiplexer switches on the same clock edge. In the 1 ns before the mute, C_R stops the rising half's tail, the buffer still lifts the gate, and the held value moves by tens of millivolts. A bench whose input starts quietly after the edge never shows it.
     - serious
     - A separate pull-down of each gate node in hold (250 uA from its own diode, which C_R does not reach), larger than the buffer's 200 uA. The first clock cell put the sampling instant 1.9 ns after the clock edge, and a step 1 ns after the edge moved the held value by 56 mV. The clock cell was rebuilt with one gate between ``clk`` and the drivers, so the sampling edge now comes about 0.2 ns after ``clk``.
     - Row ``held_through_input_step``, the project's own (bench settle, full-scale steps 1 ns after the clock edge in both directions).
   * - 13
     - The replica capacitor can be reversed, crossed twice or missing while every specification row passes, because bandwidth barely shows its sign and the planned poles still give about 90 MHz without it.
     - serious
     - The top cell connects ``pin_p`` to ``inp`` and ``pin_n`` to ``inn``. Only the sampler core crosses them.
     - Row ``replica_feedforward``, the project's own: the track bench cuts the replica capacitors to 1 aF in a second analysis, and the follower's gate-source ripple at 4.9 MHz must be at least three times larger without them.
   * - 14
     - At fs (3.6 V, 85 C, low resistors and capacitors) the first cut's track-side steering device was 0.051 V into triode at the p input's trough and the tail kept 0.043 V. The two margins add up to the hold trough less both Vdsats, which no ``clock_high`` level can change, and that sum was below zero there.
     - serious
     - Both Vdsats lowered: tail units and their diode from W=25 to W=100 (L=1.5, k = 4), steering devices from W=48 to W=64 (L=0.5). Wider steering devices open the window further but raise HD3 at fs_hot (W=144 gave -66.2 dBc against -74.9 dBc at W=64, schematic), so W=64 was kept. The noise row rose with the lower tail Vdsat, to 187.5 uV at fast_hot.
     - Row ``stack_margin``, the project's own (at least 0.05 V): 0.080 V worst at fs_hot in R3. fs_hot is a fourth corner of the project's own, so every row holds there too.
   * - 15
     - A replica of a tail unit and a track-side device at their own current density fixes no voltage, because a saturated unit passes its current at any drain voltage, so the rail floats. A diode-connected unit puts the rail far above the window.
     - serious
     - ``clock_high`` from a diode-connected tail-type nfet (W=8 L=1.5) at about three times the tail's current density, under a follower replica whose body is on ``vss``. The diode gives a margin that scales with the overdrive, and the replica's body-effect step (0.22 to 0.26 V) gives the part that holds at the cold corners. The resistor has left the level.
     - The channel bench's printed margins at every corner (tail 0.080 to 0.140 V, track side 0.098 to 0.587 V in R3), and the six crossings run outside CI (stack margin 0.098 V or more, schematic).
   * - 16
     - The track bench cut the replica capacitors by altering the sampler's schematic instances. The extracted sampler is flat and renumbered, so every track run, and with it ``bandwidth`` in both configurations, would have been void.
     - serious
     - ``bandwidth_mhz`` comes from a deck that alters no inner device. The case without C_R is a bench copy of the top cell whose sampler pin ports sit on a quiet 0.9 V node, so C_R still loads the diodes but feeds nothing forward. The deck brings the other leaves' netlists itself for the sampler's own configuration.
     - Rows ``bandwidth`` (91.0 MHz worst in R3 and R3s) and ``replica_feedforward`` (3.52 worst, at fs_hot) on the extracted sampler.
   * - 17
     - A model built from track-mode terms reads the channel's THD 20 dB low, and one built from magnitudes misses the cancellation at slow_cold.
     - serious
     - The model bench takes the sampler's gain and signed terms from a static staircase of held levels through the real input followers, clock and steering, with the output followers as load, and the other blocks' terms from their own runs at the channel's DC levels, trim code and loads, on Chebyshev nodes at full scale with reltol 1e-6 (1e-5 for the staircase). Its third-order terms keep their signs (at typical held +2.42e-2, input -9.6e-4, output -1.12e-3 per V2).
     - Row ``model_thd`` at every corner in M1: the model reads -72.85, -97.22, -83.31 and -77.99 dBc against the transistors' -72.76, -96.26, -82.56 and -75.93 dBc at typical, slow_cold, fast_hot and fs_hot, errors 0.08, 0.96, 0.75 and 2.07 dB. The cancellation at slow_cold is kept. The largest error, at fs_hot, is the held term of a moving input, which a static staircase can't see (design note). Row ``model_trim_procedure``: 0 LSB at every corner.
   * - 18
     - A layout fault without a build step is planted in a copy whose layout is not drawn again, so LVS passes and the fault escapes.
     - risk
     - The fault entry has ``build = "make layout"``.
     - Fault ``sampler_island_tap_vss`` (MFP1's island tap on ``vss``) fails ``lvs`` of the sampler in R3s.
   * - 19
     - A core whose only p-taps are the islands', on the hold nodes, leaves the substrate a floating node of the extraction.
     - risk
     - A substrate tap ring on ``vss`` around the deep n-well and the capacitor array.
     - ``lvs`` and ``pex`` of the sampler in R3s.
   * - 20
     - The noise row left out the logic nfets that are fully on in track, which the kit gives undefined or far too small thermal noise. At slow_cold ngspice reported only 6 of the 21 as undefined.
     - risk
     - The noise bench probes each candidate with a unit ac current, bounds it by 4kT g_on and its transfer to the output, and fails if a device with undefined noise has no probe. The bound is 1.2 to 1.3% of the total, so it is added to ``output_uvrms``.
     - Row ``noise``: 2.13 to 2.40 uV of bound within 165.4 to 187.5 uV in R3.
   * - 21
     - Magic extracts each follower island's junction to the deep n-well as a linear term, about a third of the kit's non-linear pw2dn junction at the hold node's bias.
     - risk
     - THD repeated with the islands' depletion charge from the kit's pw2dn parameters in place of the linear term. It moved by less than 0.1 dB at typical, fast_hot and fs_hot. At slow_cold (-96 dBc) it moved by 1.8 dB. A control run there had read 5.7 dB away, but that run was outside signoff without the kit's ``ngbehavior=hsa``, under which the THD deck reads -90.55 dBc (design note on ngspice's compatibility mode), so the 1.8 dB is a real move. No junction model in the top cell. The kit's diode itself carries about 18 times its charge in an ngspice transient, so the comparison uses a charge model in the bench.
     - ``make junction`` (outside CI), recorded in the datasheet.
   * - 22
     - The hold and diode nets between the drawn core and the schematic steering and output cells carried no wire estimate, although the core's hold ports sit 118 um apart on opposite edges. 30 fF on ``hold_p`` and ``diode_p`` alone moved HD2 from -119.4 to -99.2 dBc, with THD unchanged.
     - minor
     - Per-net estimates in the top cell from a floorplan with the steering cell under the core and each output follower beside its own hold port: 16.5 fF on ``hold_p`` (about 165 um of route), 5 fF on ``hold_n`` (about 50 um) and 2.5 fF on each diode net. The datasheet's sentence on wires between blocks now names the floorplan.
     - Row ``thd`` with the estimates, HD2 printed by bench thd: -106.8 dBc at typical in R5, THD -72.9 dBc.
   * - 23
     - The model's track terms came from a run without the output followers on the hold nodes, and the p and n halves were averaged, so no even-order term or asymmetry reached the model (model HD2 below -220 dBc against -99 to -125 dBc on the transistors).
     - minor
     - The front run is loaded by the output followers, both trims and the 2 pF loads, with the top cell's wire estimates, and every block is fitted for each half apart, to fifth order.
     - Model bench, HD2 of both printed (M2).
   * - 24
     - Three datasheet claims had no committed run behind them: that the tail gives up exactly the current that C_H takes (the replica ratio of 3.5 to 6.8 leaves 15 to 28% of the ripple), the trim correction's drift over temperature, and the ``clock_high`` levels.
     - minor
     - The first claim now quotes the replica ratio and the ripple left. The second now says that no bench prints the drift by itself and that the residual offset at -40 and 85 C is what is held. The channel bench prints ``clock_high_v`` at every corner.
     - Benches track (``replica_ratio``) and channel (``clock_high_v``) in R5, row ``offset_residual``.
   * - 25
     - A gain-trim pfet with its gate on a hold node and its drain on an output: at full scale a crossed unit has V_D - V_G = 1.44 V against a threshold of about 1 to 1.25 V, so it leaves saturation or conducts backwards, and the correction clips at code 0.
     - serious
     - One degenerated pmos pair on the hold nodes, its drains folded into nmos diode loads, and two binary nmos mirror DAC copies steered straight or crossed onto the output followers' sources. Headroom was worked at codes 0 and 63 at the signal peaks at slow_cold, fs_hot and sf_cold. The first pair left its tail 0.004 V into triode at sf_cold and itself 0.086 V into triode at fs_hot, so its body moved to ``vdd`` (margins now 0.090 and 0.058 V). The steering switches' bodies sit on their outputs, because on ``vdd`` the bit 5 copy collapsed at the fs_hot trough (design notes).
     - Row ``thd_gain_ends`` at every corner: -72.5 dBc worst, at typical and code 0 (R5).
   * - 26
     - A 0.08% step is a unit of about 0.9 uS. 63 separately degenerated units would need about 2.2 MOhm each, and the parasitic capacitance at each source puts a zero near 14 MHz, above which the correction grows several times.
     - serious
     - One pair of about 56 uS (29 kOhm of res_high_po) and the mirror DAC. The first mirror units (W=1 L=12 at 28 uA a side) gave a correction pole of 8.7 MHz. The units became W=0.6 L=10 at 40 uA a side, and the pole moved to 18.8 MHz (design note).
     - Row ``bandwidth_gain_ends``: 68.3 MHz worst, sf_cold at code 63 (R5).
   * - 27
     - A degenerated transconductance follows its resistor while the output follower's gm falls with temperature, so a 2.5% correction drifts by about 0.17%, past the 0.1% of the stretch row ``gain_drift``.
     - risk
     - Not fixed. The correction drifts by +8% and -6% of its value from 27 C to -40 and 85 C, and the channel's own held gain drifts by about +0.28% to -40 C before any trim, which no trim at 27 C can take out (design notes on both).
     - Stretch row ``gain_drift``: 0.314% worst over 20 samples (R5), missed and printed.
   * - 28
     - The first gain rows contradicted each other (a 0.1% step leaves exactly a 0.05% residual), a step row without mismatch tests nothing, no corner had an sf process, and the added runs would cost CI about 15 minutes.
     - risk
     - Residual at most 0.06%. Step rows over 10 mismatch samples. Codes to spare at each corner's process at 27 C and 3.3 V. sf_cold (sf, 3.0 V, -40 C, passives high) as a fifth corner of the project's own. Codes stepped in one transient for each sample.
     - The gain rows at five corners in R5. The stage times of ``.ci/run``, which the closing run records.
   * - 29
     - Drawing the leaves apart leaves the routing between them never extracted, and the gain trim's new hold routes had no estimate. 4 fF from ``inp`` to ``hold_p`` reads -54 dB of feedthrough, at the limit. The clock cell's first chosen row would not show a late ``mute``.
     - serious
     - The gain trim's hold routes carry 6 fF each and 0.5 fF of coupling from their input pins in the top cell. A first estimate of 1.5 fF kept feedthrough at -65.6 dB but moved the held sample by 0.41 to 0.43 mV on a full-scale step 1 ns into the hold, so the sense pair must be placed with at most 5 um of parallel run (design note). The leaves other than the sampler are not drawn yet, so the clock cell's own configuration does not exist yet.
     - Rows ``feedthrough`` (-75.9 dB worst) and ``held_through_input_step`` (0.121 mV worst) in R5.
   * - 30
     - The trim bench on 100 mismatch samples voided 3 of them, whose DC operating point failed gmin and source stepping, while ngspice's transient operating point then completed.
     - risk
     - Every offset and gain deck now starts in track, so the operating point is solved with the hold nodes driven rather than held by leakage. On the circuit before the gain trim, the two samples in 1 to 100 that failed source stepping then completed, and no sample needs source stepping on this release. ``make trim_statistics`` runs the 100 samples.
     - S1 on 100 samples: no sample voided, ``offset_residual`` 0.916 mV worst, ``gain_trim_residual`` 0.0388% worst; the stretch row of 0.5 mV missed on 1 sample (0.517 mV).
   * - 31
     - The noise row read 187.5 of 200 uV at fast_hot, a 6% margin on an estimate, before the gain trim's own 23 uV.
     - risk
     - A 3 pF MIM capacitor on each tail diode node lowers the diode pole, so the diode noise that the tail mirrors four times reaches the output over less bandwidth. Narrower tail units would have cost the stack margin (W=60 read 181.4 uV with 0.040 V of margin at fs_hot), so they were not used (design note).
     - Rows ``noise`` and ``noise_stretch``: 174.8 uV at fast_hot with the gain trim (R5), ``stack_margin`` still 0.080 V.
   * - 32
     - The model counted the channel's own offset twice. The output followers were fitted with the trim DAC at code 32, and ``trim_offset`` was the whole output at code 0, so the model added the outputs' own offset (0.956 mV a side at typical) once more. It read about 1.1 mV high at every code and chose code 30 where the transistors' best was 31. ``model_trim_procedure`` compared the model only with itself, and the model's testbench computed its expectations with the same formula.
     - serious
     - ``trim_offset`` is the output at code 0 less the output at the code of the fit. The trim weights come from a clocked run of the channel timed like the offset deck, because the DC back run missed the held pedestal's move with the code and ``pbias`` sitting 3 mV lower in hold, and each lower bit's weight is the mean of its step from code 0 and from code 32. The testbench checks that the output at the fit codes is the output terms alone, which fails the old parameter file.
     - A project row ``model_offset``: the model's input-referred offset against the transistors' at trim codes 0, 32 and 63, every corner, at most 0.25 mV. In R7 it reads 0.0885 mV worst (sf_cold) and 0.024 mV at typical, where model and transistors give +1.092 and +1.087 mV at code 32.
   * - 33
     - The procedure measured the gain only at trim code 32, before the offset trim, while the offset code moves the held gain (0.033% between trim codes 0 and 32 at gain code 63). A part whose offset needs a code near an end could finish about 0.07% from G0, past the 0.06% of ``gain_trim_residual``.
     - minor
     - After the offset trim the procedure measures the chosen gain code and its neighbour toward G0 at the chosen offset code, and keeps the nearer, measuring the other neighbour too where the gain has crossed G0 (``trim::gain_check``, ``trim::production``). The trim bench takes its residuals, gain error and drift at the final codes.
     - tcltest cases ``check-1`` to ``check-13`` and ``callback-1`` to ``callback-3`` of the trim tests, with a channel whose gain depends on the offset code and a known answer. ``gain_trim_residual`` after the whole procedure: 0.0411% worst over 20 samples in R7, where the check kept the gain code on every sample.
   * - 34
     - The gain trim's tail was 0.011 V into triode at the n peak at sf, 3.0 V, -40 C with low passives, and its sense pair kept 0.013 V at fs, 3.0 V, 85 C with low passives. The headroom bench read only track levels, and the held levels sit 50 to 100 mV lower.
     - minor
     - The tails take their own gate, an nbias unit into a pmos diode at a quarter of the pbias units' current density (tail V_dsat 0.20 V at typical against 0.38 V). The diode loads and DAC units went from W=0.6 L=10 to W=0.72 L=8, which lowers the diode's V_GS by 0.10 to 0.14 V. W=1.2 L=10 was tried first and slowed the correction pole until settling at code 63 read 0.385 mV at sf_cold. The headroom bench reads track and held levels, and both crossings are in ``bench/crossings.toml`` (design note on the tail and diode-load room).
     - H1: every bias point of the gain trim keeps at least 0.118 V at all thirteen corners at codes 0 and 63 (sense pair at the held trough at fs_lowv_hot_rclow); tails 0.133 V at least (sf_lowv_cold_rclow). X3: channel and track rows met at the eight crossings at codes 0, 32 and 63. THD at the three crossings of least room: -79.1 dBc worst (X3).
   * - 35
     - The datasheet said that the gain code moves the offset by about 0.1 mV, citing a document outside the project, while six samples moved -0.43 to +0.12 mV between gain codes 0 and 63.
     - minor
     - The figure in the datasheet is now measured (``make records_offset_gain``). The offset trim comes after the gain trim, so it takes the shift out.
     - O1 on 20 samples at typical: -1.23 to +1.03 mV, sigma 0.63 mV. The same record on the gain trim before its tail change (commit 6b1b339) gave -1.19 to +1.06 mV, sigma 0.62 mV, so the review's six samples were a narrow draw.
   * - 36
     - The degeneration resistor's comment gave 29 kOhm at 357 Ohm a square, which would make 88 squares 31.4 kOhm. The 357 Ohm came from a 12 um piece with its ends.
     - minor
     - The kit's model gives 28.96 kOhm for W=1 L=88 and 4.28 kOhm for L=12, so about 325 Ohm a square and 380 Ohm of ends. The comment now says so.
     - An operating point of the two resistors in the kit's tt model, by hand.
   * - 37
     - The datasheet used runs R6, P2 and X2 without listing them, the gain trim's notes named no run and no netlist, and the smallest gain step at the carry (sample 6) did not match ``gain_trim_monotone`` (sample 4).
     - minor
     - The run table lists every run the datasheet cites. Each gain trim note says which runs it came from and on which netlists. The gain steps now come from R7's transfers: the major carry, code 31 to 32, steps by 0.0691 to 0.0828% over the 10 samples, and the smallest step of all, the row's figure, is sample 6's at code 47 to 48 (0.0680%).
     - None.
   * - 38
     - CI took 49 minutes on a clean clone of the gain trim's release (C3) and 80 minutes on the machine that landed it, against the specification's 30. C3's specification stage spent about 15,800 core-seconds (THD 33%, gain 18%, trim 13%, noise 12%, model 12%), and the model's trim fault reran the whole model bench, two transistor THD runs included, at five corners.
     - risk
     - Each trim and gain DAC bit is one device with ``mult``, since the kit divides every mismatch term by sqrt(l w mult) (the channel simulates 263 MOSFETs, 422 before). The procedures on the model moved to the ``model_trim`` bench, which the fault reruns. The noise bench's fully-on probes sweep 5 points a decade, and its post script searches the noise contributions once instead of pair by pair, which had cost 90 s a run. The THD step stays at 0.5 ns (finding 40).
     - The per-bench cost before and after (design note on the simulation cost) and R7's stage times: R7 took 1,823 s (specification 1,366 s, faults 431 s) and the closing run 1,737 s, against C3's 2,926 s (2,083 s and 821 s) on this machine, so 29 to 30.4 minutes against the aim of 30. At typical the five costliest benches took 0.56 of their CPU time before.
   * - 39
     - Before any cell beside the sampler is drawn, the channel and track decks read the steering devices' V_dsat, and the noise deck the fully-on devices' g_ds, through inner instance names, which an extracted (flat, renumbered) cell does not have. Nine rows would fail at every corner.
     - serious
     - The stack margins come from the steering cell's labelled nets, with V_dsat from copies of the tail unit and the track-side device in the track deck, driven to those nets (the row now reads ``track.stack_margin_v``). The noise deck's probes sit between labelled nets, g_on is the conductance each probe sees at 1 kHz, and the bound counts the probes whose both sides sit at ``vss`` (design note on fully on nfets bounded from nets). On the schematics every figure of the channel, track and noise benches stayed within 0.5% of R7's at the five corners, except the track-side margin at fs_hot (1.7% higher, terminal V_DS against the model's inner one), which no row reads.
     - R9: every row of the channel with the steering cell and both buffer pairs extracted. The gain trim's headroom record still reads its devices by name, and must change before the gain trim is drawn.
   * - 40
     - A THD step checked at typical and sf_cold alone would miss the thinnest model rows, at fast_hot at -6 dBFS and at slow_cold at full scale.
     - serious
     - The step was checked at all five corners. At slow_cold and sf_cold (about -97 dBc) 0.75 ns already moves THD by 0.29 to 0.43 dB and 1 ns moves the -6 dBFS run at fast_hot by 0.40 to 0.61 dB, so the step stays at 0.5 ns. The same check showed that the -6 dBFS transistor figure at slow_cold sat on the numerical floor of reltol 1e-4, so the model bench runs it at 1e-5 (design notes on the THD step and on the model's floor).
     - M3 and R7: ``model_thd`` 2.58 dB worst (sf_cold), ``model_thd_level`` 1.78 dB worst (fs_hot).
   * - 41
     - Splitting the model bench repeats its block runs, and a transistor offset run in the bench that the trim fault reruns would add back what the split saves.
     - serious
     - ``model_trim`` runs only the block runs that a still input uses, with a held run of 20 periods instead of 54 and no sampling-instant terms; the transistor offset comparison stays in ``model``.
     - The fault stage of R7: 431 s for all five channel faults, against 821 s in C3. The model's trim fault was caught at 9 to 14 LSB over the corners.
   * - 42
     - A steering layout fault that only moves units within the row passes LVS, and the kit's mismatch has no position term, so no check would catch it.
     - serious
     - The steering cell's fault leaves one source column of the tail row without its strap to ``vss`` in the layout script (``steering_tail_source_open.patch``, ``build = "make layout"``).
     - R9: LVS of the steering cell fails on the patched copy, with a p-half and an n-half tail finger floating.
   * - 43
     - A device budget counted from the DAC units alone misses the gain trim's two diode loads (63 fingers each), the buffers' and bias cell's fingers, the sense pair and the dummies, about 200 more devices once drawn.
     - serious
     - The plan counts devices per cell, and the channel bench prints the simulated count.
     - ``device_count`` in R9: 285 (bias 38, clock 33, input pair 12 extracted, sampler 16 extracted, steering 48 extracted, output pair 18 extracted, trim 47, gain trim 73), against 263 in R7 (design note on the simulation cost).
   * - 44
     - The first drawing of the input buffer pair put both halves' current sources in one strip with gates p n n p, so ``supply_p`` had twice the drain junction of ``supply_n``. At slow_cold at -6 dBFS the channel's HD2 rose from -134.6 to -110.9 dBc, which the model's static terms could not follow, and ``model_thd_level`` read 4.10 dB against 3 (R8).
     - serious (a row)
     - Two current-source devices of two fingers, gates p n and n p, each half with its own outer drains and within 0.03 fF of the same wiring (design note on the input buffer's current-source drains).
     - R9: ``model_thd_level`` 1.42 dB worst (fs_hot), 0.20 dB at slow_cold.
   * - 45
     - A full-scale step 1 ns into track read 0.69 mV at slow_cold: the diode-node filters delayed C_R's current.
     - serious
     - Filters removed (design note on the replica current's delay).
     - Row ``settling``, steps in track; model THD rows met (R11).

Runs
----

R11 is the clean-clone ``.ci/run`` of commit 4c80963 on 2026-12-23, with an empty HOME, ``CI=true`` and a copy of the shared folder beside the clone. Its circuits and transistor benches are R10's, and its model carries the kept gate's curvature and slope-square terms, fitted on the model's own gate. All five configurations ended in SIGNOFF PASS: the channel's with spec 29 of 29 items and faults 5 of 5, and nothing in ``signoff/pending``. Every row's figure equals R10's but ``model_thd`` (2.719 dB, slow_cold) and ``model_thd_level`` (2.5086 dB, slow_cold), both met. The run counted 165 passed and 0 failed in 1,908 s of wall time on 8 cores (1,340 s for the channel's specification stage, 397 s for its faults).

R10 is the clean-clone ``.ci/run`` of commit 8cdac7c on 2026-12-23, with an empty HOME, ``CI=true`` and a copy of the shared folder beside the clone, the first without the steering cell's diode-node filters and with the settle bench's steps in track. The four drawn cells' configurations ended in SIGNOFF PASS, and the channel's in SIGNOFF OPEN: spec 27 of 29 items, with ``model_thd`` and ``model_thd_level`` missed at the cold corners and open in ``signoff/pending``, and faults 5 of 5. The run counted 165 passed and 0 failed in 2,032 s of wall time on 8 cores: 1,426 s for the channel's specification and 430 s for its faults. M4 is the model bench at every corner on commit 018fd24, the same circuits, which R10 repeated figure for figure. D1 is the settle bench's decks of the same circuits run by hand with ``clk`` high for 39.8 ns of each period.

R9 is the clean-clone ``.ci/run`` of commit d9c74d5 on 2026-12-22, with an empty HOME, ``CI=true`` and a copy of the shared folder beside the clone. The sampler core, the input buffer pair, the steering cell and the output buffer pair are drawn and extracted with capacitance only under every row, and the top cell carries per-net wire estimates from the macro floorplan. All five configurations ended in SIGNOFF PASS (the channel's spec 29 of 29 items and faults 5 of 5, and each drawn cell's lock, DRC, LVS, extraction and row, with the sampler's and the steering cell's layout faults), and the run counted 165 passed and 0 failed in 2,015 s of wall time on 8 cores: 1,336 s for the channel's specification and 470 s for its faults. R8 is the same run of commit cfe13b9, the first with the three new cells drawn, in which ``model_thd_level`` failed at slow_cold (finding 44) and ``make test`` stopped before the drawn cells' configurations.

R7 is the clean-clone ``.ci/run`` of commit 3cf7558 on 2026-12-22, with an empty HOME, ``CI=true`` and a copy of the shared folder beside the clone. Its circuits and benches are those of this release: every trim and gain bit one device with ``mult``, the gain trim's new tails and W=0.72 L=8 units, the model's offset counted once, the ``model_trim`` bench and the gain check after the offset trim. Both configurations ended in SIGNOFF PASS (spec 29 of 29 items, faults 5 of 5, and the sampler's lock, DRC, LVS, extraction, row and fault), and the run counted 161 passed and 0 failed in 1,823 s of wall time on 8 cores: 1,366 s for the specification and 431 s for the faults. The closing clean-clone run of commit 2040e0c, which adds documents and a refactor of two bench callbacks, gave all 232 of R7's figures again in 1,737 s (1,303 s and 410 s). C3 is the same run of commit 88ddd29 on this machine (2,926 s, 2,083 s and 821 s). M3 is the model and model_trim benches at every corner on the benches and circuits of commit 5659b9f, which R7 repeated figure for figure. H1 is the gain trim's headroom bench at thirteen corners at codes 0 and 63 on commit 1c5eb78, X3 the channel and track benches at the eight crossings at codes 0, 32 and 63 and THD at three of them on the same circuits, and O1 the offset at gain codes 0 and 63 on 20 samples at typical on commit b11ed22.

R6 is the clean-clone ``.ci/run`` of commit 79d7859 on 2026-12-21, whose circuits and figure-making benches are those of R5 and M2: the model bench starts its two transistor THD runs beside its block runs, and ``make test`` runs signoff at ``-j`` twice the cores. Every worst figure equals R5's and M2's, both configurations ended in SIGNOFF PASS, and all six planted faults were caught (the model's trim fault at 15 to 16 LSB). It took 4772 s of wall time on 8 cores, 3444 s for the specification and 1304 s for the faults; the CI run before it, with signoff at ``-j`` equal to the cores, had failed when the model's fault ran past its 60-minute time-out. The clean-clone ``.ci/run`` of commit ef65aed, which added only records and documents, gave all 226 of R6's figures again in 5022 s (3776 s and 1216 s).

R5 is ``signoff run signoff/hortrack.toml`` in a clean clone on 2026-12-21, on commit 5aa187a, whose circuits and transistor benches are those of the release, with the sampler core extracted and every other block on its schematic, at five corners. Every row of the channel was met. It ended in SIGNOFF FAIL only because seven rows were still listed as open although they were met and because that commit's model bench did not yet print the two new model rows. Its specification stage took 3126 s of wall time on 8 cores shared with other work. R5s is ``signoff run signoff/hortrack_sampler.toml`` in a clean clone on commit 4000e13, which ended in SIGNOFF PASS. M2 is the model bench at every corner (``signoff sim signoff/hortrack.toml model --samples 0``) on commit 2850af6 (runs a2 of each corner). S1 is ``make trim_statistics`` on commit 2850af6.

R3 is ``signoff run signoff/hortrack.toml`` on 2026-12-21, on the circuits of commit 5c50ea8, with the sampler core extracted and every other block on its schematic, at four corners. It ended in SIGNOFF OPEN with only the two model rows open, and all three planted circuit faults caught. R3s is ``signoff run signoff/hortrack_sampler.toml`` on the same commit, which ended in SIGNOFF PASS. R3's THD runs took 10.6 to 12.2 CPU seconds per simulated microsecond. The specification part of R3 took 518 s and its faults 295 s of wall time on 8 cores.

M1 is ``make records_transfer`` on 2026-12-21 on commit 5697bb6. It runs the model bench at every corner (``signoff sim signoff/hortrack.toml model --samples 0``), the model's THD sweeps over frequency and amplitude, and the procedure bench at typical for the trim transfer of one mismatch sample. The circuits are those of R3. A model bench run at one corner took 196 to 217 s of wall time on one core, of which the transistor THD transient took 132 to 148 s.

R4 is the clean-clone ``.ci/run`` of commit badd211 on 2026-12-21. Every row's figures equal those of R3 and M1, both configurations ended in SIGNOFF PASS with nothing pending, and all four planted circuit faults were caught (the model's trim fault at 7 to 14 LSB). It took 1005 s of wall time on 8 cores, 628 s for the specification and 358 s for the faults.

R2 is ``signoff run signoff/hortrack.toml`` on 2026-12-20, on the circuits of commit 30b19e8, all on the schematic. Its THD runs took 11.2 to 12.3 CPU seconds per simulated microsecond (figure ``thd.cpu_seconds_per_us``), so the 13.8 us THD transient costs about 160 CPU seconds. The specification part of R2 took 492 s and the three faults 371 s of wall time on 8 cores.
