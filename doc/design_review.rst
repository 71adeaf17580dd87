Design review
=============

The plan was reviewed twice before and during the first cut, by reading and hand calculation. The first review broke the plan on headroom, budgets and sequences (findings 1 to 11). A second reading of the revised plan added two cases about the sampler's hold edge and its replica branch (findings 12 and 13). Each finding is listed with the failing case, how serious it is, what was done, and the test or run in this project that covers it now. Figures quoted here are from the schematic, in the sign-off run R2 named in the last section.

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
     - Levels re-planned. ``clock_high`` comes from a replica stack in the bias cell, which holds the tail drain about 0.15 V above the tail's Vdsat.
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

Runs
----

R2 is ``signoff run signoff/hortrack.toml`` on 2026-12-20, on the circuits of commit 30b19e8, all on the schematic. Its THD runs took 11.2 to 12.3 CPU seconds per simulated microsecond (figure ``thd.cpu_seconds_per_us``), so the 13.8 us THD transient costs about 160 CPU seconds. The specification part of R2 took 492 s and the three faults 371 s of wall time on 8 cores.
