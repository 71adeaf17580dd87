hortrack datasheet
==================

hortrack is a differential track-and-hold for the 10-bit, 10 MS/s SAR ADC of a microcontroller, on SKY130 with g5v0d10v5 devices only. It buffers a multiplexed input pin, samples on the falling edge of ``clk``, and holds the sample on the ADC's capacitor DAC. A 6-bit offset trim and a 6-bit gain trim are set once on the tester.

Every transistor figure on this page comes from ngspice with four cells as their drawn layouts, extracted with capacitance only (the sampler core, the input buffer pair, the steering cell and the output buffer pair), and the other blocks (bias, clock and both trims) as their xschem schematics under the hand-written top cell, with wire estimates between cells from the macro floorplan. Figures that come from the schematic alone say so, and figures of the real-number model say that they come from the model. Each figure names the run that made it:

.. list-table::
   :header-rows: 1

   * - Run
     - What was run
     - On
   * - R11
     - the clean-clone ``.ci/run`` (``signoff run`` on the channel's configuration and on each drawn cell's, five corners), 2026-12-23
     - commit 4c80963, whose circuits, layouts, benches and model are those of this release
   * - R10
     - the same, 2026-12-23
     - commit 8cdac7c, the circuits, layouts and transistor benches of this release, and the model before its curvature and slope-square terms
   * - M5
     - ``bench/model.tcl`` by hand at every corner in the environment that ``signoff sim signoff/hortrack.toml model --corner CORNER --samples 0`` gives it, on M4's netlists, 2026-12-23
     - the model and benches of commit 4c80963
   * - D2
     - the transistor THD decks of M4, with reads of the pins, gates, hold nodes and outputs at every held sample added, run by hand in ngspice at 0.5 and 0.1 ns maximum step, 2026-12-23
     - the circuits of commit 8cdac7c
   * - D1
     - the settle bench's decks as ``signoff sim signoff/hortrack.toml settle --corner CORNER`` wrote them, run by hand in ngspice with ``clk`` high for 39.8 ns of each 100 ns and every step and read point moved with the falling edge, five corners, 2026-12-23
     - the circuits of commit 8cdac7c
   * - M4
     - ``signoff sim signoff/hortrack.toml model --corner CORNER --samples 0``, the model bench at every corner, 2026-12-23
     - commit 018fd24, the circuits of this release and the model before its curvature and slope-square terms
   * - X4
     - the channel, track and THD runs of ``make crossings`` (``signoff sim bench/crossings.toml``, eight crossings at gain codes 0, 32 and 63, THD at three of them), 2026-12-23
     - the circuits of commit 8cdac7c
   * - R9
     - the clean-clone ``.ci/run`` of the release before, 2026-12-22
     - commit d9c74d5, with a 3 pF filter capacitor on each of the steering cell's diode nodes
   * - R8
     - the same, the first run with the three new cells drawn, 2026-12-22
     - commit cfe13b9, the input buffer pair's current sources still in one strip
   * - R7
     - the clean-clone ``.ci/run`` of the release before, 2026-12-22
     - commit 3cf7558, only the sampler core drawn and the buffers one cell a half
   * - M3
     - ``signoff sim signoff/hortrack.toml model model_trim --samples 0``, the model benches at every corner, 2026-12-22
     - the benches and circuits of commit 5659b9f
   * - H1
     - ``signoff sim bench/crossings.toml gain_headroom --samples 0 --at gain=0,63``, the gain trim's headroom at thirteen corners, 2026-12-22
     - commit 1c5eb78
   * - X3
     - ``make crossings``: channel and track at eight crossings at gain codes 0, 32 and 63, and THD at three of them, 2026-12-22
     - the circuits of commit 1c5eb78
   * - O1
     - ``make records_offset_gain``, the offset at gain codes 0 and 63 on 20 mismatch samples at typical, 2026-12-22
     - commit b11ed22
   * - C1
     - ``make records_common_mode``, THD over the input common mode at the five corners, 2026-12-22
     - commit 5659b9f
   * - P3
     - ``signoff sim signoff/hortrack.toml procedure --corner typical --samples 20``, the offset trim's code steps on 20 mismatch samples, 2026-12-22
     - commit 3cf7558
   * - R6
     - the clean-clone ``.ci/run`` of the gain trim's release, 2026-12-21
     - commit 79d7859, the circuits before the trim bits were merged and the gain trim's tails were changed
   * - R5, R5s
     - ``signoff run signoff/hortrack.toml`` and ``signoff run signoff/hortrack_sampler.toml`` in clean clones, 2026-12-21
     - commits 5aa187a and 4000e13, the same circuits as R6
   * - P2, X2, M2, L1, S1
     - the procedure bench on 20 samples, the crossings, the model bench at every corner, the model's THD over level and gain transfer, and the trim bench on 100 samples, 2026-12-21
     - the circuits of R6 (commits 79d7859, 88ddd29 and 2850af6)

The records of the runs on the circuits of R6 (L1 and S1 among them) were not repeated on this release's circuits unless a table below names a newer run. The sampler core's drawing did not change, and R10 ran its layout checks again. The sections on the gain trim, the trim procedure and the model keep R7's figures where they name R7: R7 ran the same schematics with only the sampler drawn and the older wire estimates, and R10 ran the same rows, with the figures of the Characteristics table.

Operation
---------

While ``clk`` is high the channel tracks. Each half is a pfet source follower on the pin, a switched nfet source follower in deep n-well onto a 2.06 pF MIM hold capacitor (C_H), and a pfet source follower that drives the 2 pF load. The sampler's tail carries 250 uA through a steering pair whose track-side device stays saturated with its gate on ``clock_high``. A replica capacitor C_R (0.52 pF, a quarter of C_H) runs from the opposite pin into the tail's diode, so the tail gives up most of the current that C_H takes and the follower's gate-source voltage stays nearly constant. How much is left shows in the track bench's replica ratio, the follower's gate-source ripple at 4.9 MHz without C_R over that with it. It is 3.3 to 6.2 over the corners (R10), so 16 to 30% of the ripple remains. The diode nodes carry no filter capacitor, so that C_R's current reaches the tail within a few nanoseconds of an input step in track.

``clock_high`` is set by device replicas in the bias cell: a diode-connected tail-type nfet at about three times the tail's current density, lifted by the body-effect step of a follower replica whose body is on ``vss``. The channel bench prints it from its operating point: 1.251 V at typical, 1.262 V at slow_cold, 1.287 V at fast_hot, 1.402 V at fs_hot and 1.153 V at sf_cold (R10, the same as R7 and R9). The tail's drain therefore sits at its Vdsat plus a margin that follows the overdrive and the process, not the resistor corner. The tail units are W=100 L=1.5 and the steering devices W=64 L=0.5, so both devices of the tail stack stay saturated at the input's trough at every corner, fs_hot included.

On the falling edge of ``clk`` the tail is steered onto the follower's gate node, together with a separate 250 uA pull-down that the replica branch cannot reach, and the follower turns off. About 1 ns later ``mute`` steers the input follower's current to ground, so nothing lifts the gate while the input moves. The sample is ready for the ADC 25 ns after the edge. The input may change from 1 ns after the falling edge of ``clk`` at the pin, and a change before then reaches the held sample. ``en`` low turns every branch off.

The offset trim adds a constant current to each output follower's source, and the gain trim adds a small copy of the held differential signal there. Both are set once and do not switch while the channel runs.

There is no synthesized logic in the macro. Its few 3.3 V gates (the clock phases, the enable inverters and the trim bit drivers) are transistors inside the clock, steering, output buffer and trim cells, because the kit has no 3.3 V standard cells. No OpenROAD flow, logic testbench or logic fault applies to it.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 3.0 to 3.6 V analog supply and ground
   * - ``inp``, ``inn``
     - analog in
     - differential input, 0.9 V common mode, 0.8 Vpp, from a 1 kOhm source
   * - ``outp``, ``outn``
     - analog out
     - held output into 2 pF per side
   * - ``clk``
     - digital in
     - 3.3 V CMOS, 10 MHz, high (track) for half of each period; every figure here assumes that. The falling edge samples. A shorter track phase fails the settling row: with ``clk`` high for 40% of each period, a full-scale step 1 ns after the falling edge lay 0.60 mV from its held value at sf_cold (run D1). About 90 fF of gate load
   * - ``en``
     - digital in
     - 3.3 V CMOS; low turns every branch off. A short low pulse fails. It can collapse the bias without clearing its start-up, and the macro then stays off with ``en`` high until ``en`` is held low again for longer or the supply is cycled
   * - ``trim5`` to ``trim0``
     - digital in
     - offset trim code, binary, mid-scale between 31 and 32; each bit sends its current to ``outp`` when set and to ``outn`` when clear
   * - ``gain5`` to ``gain0``
     - digital in
     - gain trim code, binary, mid-scale between 31 and 32; code 63 gives the highest held gain

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - typical
     - tt
     - 3.3 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 3.0 V
     - -40 C
     - high
   * - fast_hot
     - ff
     - 3.6 V
     - 85 C
     - low
   * - fs_hot (the project's own)
     - fs
     - 3.6 V
     - 85 C
     - low
   * - sf_cold (the project's own)
     - sf
     - 3.0 V
     - -40 C
     - high

The first three corners are the specification's. fs_hot is a crossing of the project's own, kept because it left the first cut's tail stack no window. sf_cold is kept because the held gain's spread needs an sf process and because the output common mode comes closest to its limit there. Mismatch rows run at typical with fixed seeds (10 samples for THD and the gain steps, 20 for the trims, 3 for the procedures).

Output common mode
------------------

The SAR DAC samples at the buffer's output common mode, so it is stated here. It must lie between 1.5 and 2.5 V. It is 1.974 V at typical, 2.169 V at slow_cold, 1.800 V at fast_hot, 1.633 V at fs_hot and 2.344 V at sf_cold (channel bench, R10).

Input common mode
-----------------

The specification gives the input at 0.9 V common mode. THD stays at or under the specification's -60 dBc at every corner from 0.8 to 1.1 V of input common mode, at 4.9 MHz and 0.8 Vpp (run C1, ``make records_common_mode`` on commit 5659b9f, in steps of 0.1 V). The low end is set at fs_hot (-59.3 dBc at 0.7 V) and the high end at sf_cold (-49.7 dBc at 1.2 V). Which device leaves saturation there was not run apart, and no other row was run away from 0.9 V.

.. list-table::
   :header-rows: 1

   * - Input common mode
     - typical
     - slow_cold
     - fast_hot
     - fs_hot
     - sf_cold
   * - 0.5 V
     - -71.9 dBc
     - -80.5 dBc
     - -53.5 dBc
     - -40.8 dBc
     - -79.0 dBc
   * - 0.6 V
     - -82.9 dBc
     - -73.5 dBc
     - -63.9 dBc
     - -47.5 dBc
     - -73.6 dBc
   * - 0.7 V
     - -83.4 dBc
     - -73.1 dBc
     - -70.9 dBc
     - -59.3 dBc
     - -74.9 dBc
   * - 0.8 V
     - -74.2 dBc
     - -78.8 dBc
     - -80.5 dBc
     - -70.3 dBc
     - -82.1 dBc
   * - 0.9 V
     - -72.9 dBc
     - -97.1 dBc
     - -82.9 dBc
     - -76.9 dBc
     - -95.6 dBc
   * - 1.0 V
     - -77.0 dBc
     - -86.6 dBc
     - -75.1 dBc
     - -75.2 dBc
     - -76.2 dBc
   * - 1.1 V
     - -86.4 dBc
     - -79.1 dBc
     - -73.1 dBc
     - -72.3 dBc
     - -62.4 dBc
   * - 1.2 V
     - -98.2 dBc
     - -70.1 dBc
     - -76.7 dBc
     - -74.4 dBc
     - -49.7 dBc
   * - 1.3 V
     - -85.2 dBc
     - -56.1 dBc
     - -85.8 dBc
     - -82.4 dBc
     - -40.6 dBc

Figures per corner
------------------

From R10, with the four drawn cells extracted, gain and offset codes at mid-scale (32) unless named. The margins are V_DS over Vdsat of a tail unit and of the track-side steering device with the p input at its 0.7 V trough in track, read from the steering cell's nets and from copies of the two devices in the track bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - fs_hot
     - sf_cold
   * - Output common mode
     - 1.974 V
     - 2.169 V
     - 1.800 V
     - 1.633 V
     - 2.344 V
   * - Channel gain, held
     - 0.879
     - 0.890
     - 0.868
     - 0.872
     - 0.887
   * - THD at 4.9 MHz
     - -73.0 dBc
     - -105.6 dBc
     - -82.9 dBc
     - -76.5 dBc
     - -89.0 dBc
   * - THD at gain codes 0 and 63
     - -72.8, -73.3 dBc
     - -86.4, -86.6 dBc
     - -82.7, -83.3 dBc
     - -76.1, -76.8 dBc
     - -85.9, -82.9 dBc
   * - Track-mode bandwidth
     - 98.9 MHz
     - 77.4 MHz
     - 127.3 MHz
     - 125.1 MHz
     - 74.7 MHz
   * - Bandwidth at gain codes 0 and 63
     - 102.1, 95.7 MHz
     - 80.1, 74.7 MHz
     - 131.1, 123.5 MHz
     - 128.8, 121.5 MHz
     - 77.7, 71.9 MHz
   * - Settling error 25 ns after the hold edge
     - 0.046 mV
     - 0.019 mV
     - 0.055 mV
     - 0.055 mV
     - 0.017 mV
   * - Hold-mode feedthrough
     - -81.6 dB
     - -81.8 dB
     - -81.7 dB
     - -81.7 dB
     - -81.8 dB
   * - Noise at 85 C
     - 170.7 uV
     - 160.9 uV
     - 181.2 uV
     - 177.5 uV
     - 162.2 uV
   * - Start-up
     - 0.166 us
     - 0.236 us
     - 0.135 us
     - 0.131 us
     - 0.252 us
   * - Tail margin over Vdsat
     - 0.137 V
     - 0.128 V
     - 0.140 V
     - 0.080 V
     - 0.181 V
   * - Track-side margin over Vdsat
     - 0.415 V
     - 0.588 V
     - 0.209 V
     - 0.098 V
     - 0.696 V
   * - Replica ratio (without C_R over with it)
     - 5.69
     - 5.39
     - 4.60
     - 3.29
     - 6.24
   * - Supply current, clocked, full-scale input
     - 1.514 mA
     - 0.885 mA
     - 2.560 mA
     - 2.685 mA
     - 0.825 mA


Supply current at typical is 1.514 mA, of which the gain trim takes about 88 uA. The supply limit holds at typical alone. The wires between cells are per-net estimates from the macro floorplan (section Floorplan): 37 fF on ``hold_p`` and 20.9 fF on ``hold_n``, since the core's hold ports face opposite sides, with 0.2 fF from each pin onto ``hold_p`` and both gate nodes. HD2 stays 19 to 31 dB under HD3 at every corner but slow_cold, and THD is set by HD3. At slow_cold the blocks' third-order terms cancel to an HD3 of -108.1 dBc, and HD2 (-112.6 dBc) is the larger part of the THD. Against R9, which had a 3 pF filter capacitor on each of the steering cell's diode nodes, the bandwidth is higher at every corner (74.7 against 66.0 MHz at sf_cold), the replica ratio is higher at typical and at the cold corners and lower at the hot ones (3.29 against 3.47 at fs_hot), the noise at 85 C is some 10 uV higher (181.2 against 170.0 uV at fast_hot), and the THD at slow_cold and sf_cold moved from -102.0 and -92.1 to -105.6 and -89.0 dBc.

Offset trim
-----------

The trim DAC steers 63 equal pmos units into the output followers' sources. Each bit's units always switch together, so each bit is one device with ``mult`` equal to its unit count. Each unit mixes a V_SG/R current with about a third of constant-gm current, so that the correction per code follows the output follower's gm over temperature. No committed bench prints that drift by itself. What is held is the residual offset after a trim at 27 C, read again at -40 and 85 C for every sample (row ``offset_residual``). One code moves the input-referred offset by 0.93 to 1.07 mV over the 20 mismatch samples of R7 (bench trim), and the range covers about +/-31 mV. The untrimmed offset has a sigma of 5.01 mV over those samples, with the gain code at each sample's own trimmed value. Mid-scale lies between codes 31 and 32. The procedure bench steps all 64 codes in one transient and prints each step over the mean step, carries included (``step_min_lsb``, ``step_max_lsb``, printed but no row). On 20 mismatch samples at typical (run P3, ``signoff sim signoff/hortrack.toml procedure --corner typical --samples 20``, sampler extracted and the other blocks schematic) every step lay between 0.549 and 1.370 of the mean, so the offset trim is monotone on all 20. The extremes are both at the major carry, code 31 to 32: 0.549 (sample 10) and 1.370 (sample 5); away from it every step lay between 0.776 and 1.249. The procedure chose the best code on 19 samples and its neighbour on sample 20 (``code_error_lsb`` 1, within the row's 1 LSB, which CI holds on samples 1 to 3). Monotonicity was not run at the other corners.

Gain trim
---------

The gain trim sets the held gain of each part to one target, G0 = 0.877, so that every part of a wafer gives the SAR ADC the same full scale. One pmos pair with its sources joined through a 29 kOhm res_high_po resistor senses ``hold_p`` and ``hold_n`` (12.6 fF of gate load on each). Each source has a pmos tail of about 39 uA at typical. The tails' gate comes from a pmos diode that one nbias unit (10 uA) draws on, at a quarter of the pbias units' current density, so each tail keeps its V_dsat near 0.20 V and stays saturated under the hold node's peak at every corner. The pair's drains fold into nmos diode loads, and two binary-weighted mirror DACs of 63 nmos units (W=0.72 L=8) each copy the pair's two drain currents. Each bit's units always switch together, so each bit is one device with ``mult`` equal to its unit count, which keeps exactly the spread of that many separate units because the kit divides every mismatch term by sqrt(l w mult). Each bit's two copies go straight (the p copy to ``outp``, the n copy to ``outn``) when the bit is set and crossed when it is clear, through pmos switches whose bodies sit on the output they feed. The output followers' sources therefore sink the same dc current at every code, and only the differential signal term changes, by the pair's transconductance over the output follower's gm. No switch touches a hold node.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Target G0
     - 0.877 (held differential output over the differential input at the 1 kOhm sources)
     - chosen from the gain transfers of R5, on the circuits before this release
   * - Held gain at codes 0 and 63, typical
     - 0.85643 and 0.89972, so +/-2.5% around mid-scale
     - R7, bench gain, 27 C and 3.3 V
   * - Step per code, typical
     - 0.0764 to 0.0803%
     - R7, bench gain
   * - Largest and smallest step over 10 mismatch samples
     - 0.0887% (sample 8) and 0.0680% (sample 6, code 47 to 48)
     - R7, rows ``gain_trim_step`` and ``gain_trim_monotone``
   * - Step at the major carry, code 31 to 32, over the same 10 samples
     - 0.0691% to 0.0828%; the carry is the smallest step of samples 1, 3 and 10, but the smallest of all ten lies at code 47 to 48
     - R7, bench gain, from its gain transfers
   * - Code nearest G0 at each process, 27 C and 3.3 V
     - 30 (tt), 18 (ss), 48 (ff), 43 (fs), 20 (sf), so 15 codes or more to spare
     - R7, row ``gain_trim_spare``
   * - Code nearest G0 over 10 and 20 mismatch samples at typical
     - 28 to 32; the gain check after the offset trim kept the gain code on all 20 samples
     - R7, benches gain and trim
   * - Gain error after the procedure, 20 samples
     - 0.0411% worst (sample 17), after the whole procedure
     - R7, row ``gain_trim_residual``
   * - Supply current of the gain trim
     - about 88 uA (two tails of 39 uA and the tail diode's 10 uA)
     - operating point of the channel at typical

G0 must be reached by every process corner at 27 C and 3.3 V and by every mismatch sample with at least two codes to spare at either end. The corners' transfers allow any G0 from 0.8666 (code 2 at slow_cold) to 0.8861 (code 61 at fast_hot) in R7, and 0.877 lies in the middle.

The held gain drifts with temperature by itself, about +0.20 to +0.31% from 27 to -40 C and -0.07 to -0.15% to 85 C over the 20 samples of R7 at their trimmed codes, so the stretch row ``gain_drift`` (0.1%) is missed. The drift belongs to the channel and was the same before the gain trim was added (design note on the held gain drift). The correction itself drifts by +8% and -6% of its value over -40 to 85 C, because the pair's transconductance follows its resistor while the output follower's gm follows the bias, and at the code ends that adds about 0.2% more (design note on the correction drift).

Trim procedure
--------------

The production procedure (``trim/procedure.tcl``) trims gain first and offset second, because the gain trim's own current mismatch moves the output offset with the gain code. Between gain codes 0 and 63 at trim code 32 the input-referred offset moved by -1.23 to +1.03 mV over 20 mismatch samples at typical, with a sigma of 0.63 mV (run O1). The offset code in turn moves the held gain a little (0.033% between trim codes 0 and 32 at gain code 63), so the gain is checked once more at the end:

1. Gain. With two differential DC inputs of +0.3 V and -0.3 V through the 1 kOhm sources, measure the held gain at gain codes 16 and 47. Interpolate to G0 and take the nearest code, clamped to 0 to 63 (the procedure says so when it clamps). Measure that code and its neighbour toward G0, and keep the one nearer G0.
2. Offset. With the inputs shorted at 0.9 V and the chosen gain code set, measure the held differential offset at offset codes 16 and 47. Interpolate to zero and take the nearest code. Measure that code and its neighbour toward the interpolated zero, and keep the one with the smaller offset.
3. Gain check. With the chosen offset code set, measure the held gain at the chosen gain code and at its neighbour toward G0, and keep the one nearer G0. If the gain at the chosen code has crossed G0, the other neighbour is measured as well. Where the gain code moves, the offset at the final codes is what the part keeps (the trim bench reads its residual again there).

Each measurement is a callback, so the tester, the transistor benches (``bench/offset.tcl``) and the model (``bench/icarus.tcl``) each provide it. In R7, R9 and R10 the procedure landed on the best of all 64 codes for gain and for offset on all three samples of the procedure and gain benches (rows ``trim_procedure`` and ``gain_procedure``, 0 LSB). Those two benches run the gain and offset procedures alone; the trim bench runs the whole procedure, gain check included.

Every offset and gain deck starts in track, so the operating point is solved with the hold nodes driven. Before that change, a deck that started in hold left the hold nodes held only by leakage, and in 2 of 100 samples the DC operating point then failed both gmin and source stepping, so the sample was voided. S1 runs the trim bench on 100 samples:

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - Over 100 samples (S1)
   * - ``offset_residual`` (at most 1.5 mV)
     - 0.916 mV worst (sample 89), met by every sample
   * - ``offset_residual_stretch`` (at most 0.5 mV, stretch)
     - 0.517 mV worst (sample 89), 1 of 100 samples over
   * - ``offset_untrimmed_sigma`` (reported)
     - 4.35 mV
   * - ``trim_range`` (mean plus and minus 3 sigma, within +/-0.75)
     - +0.474 and -0.375
   * - ``gain_trim_residual`` (at most 0.06%)
     - 0.0388% worst (sample 30), met by every sample
   * - ``gain_drift`` (at most 0.1%, stretch)
     - 0.196 to 0.318%, every sample over
   * - Samples voided (no figure printed)
     - none

The run took 2715 s of wall time on 8 cores shared with other runs. The 20 samples that CI runs are its first 20.

Real-number model
-----------------

``model/hortrack.sv`` is a real-number SystemVerilog model of the macro for the chip's own simulations. It has the macro's pins, with ``real`` for ``vdd``, ``vss``, ``inp``, ``inn``, ``outp`` and ``outn`` and logic for ``clk``, ``en``, the trim bits and the gain bits. Each half is a chain of blocks, and each block is a fifth-order polynomial around its own operating point, fitted for each half apart, followed by a single pole:

.. list-table::
   :header-rows: 1

   * - Block
     - From, to
     - Behaviour
   * - input follower
     - pin to gate node
     - gain, pole, signed terms to fifth order
   * - sampler, track
     - gate node to hold node
     - while ``clk`` is high, the same terms
   * - sampler, held
     - gate node at the falling edge to hold node
     - signed terms to fifth order, applied at the falling edge of ``clk`` to the gate kept: the gate extrapolated along its slope to a sampling instant that depends on the level, with a term in the slope's square and a lag along the gate's curvature that depends on the level; the hold node then stays until ``clk`` rises
   * - output follower
     - hold node to pin
     - gain, pole and signed terms, into 2 pF
   * - trim DAC
     - code to both outputs
     - one weight per bit, and the output at code 0 less that at code 32, where the output follower's terms were fitted
   * - gain trim
     - code and hold nodes to both outputs
     - one weight per bit times the held differential signal, zero at mid-scale

``en`` low drives both outputs to 0 V. ``vdd`` and ``vss`` keep the pin list and are not used, since a parameter file describes one corner. The poles are integrated at a fixed 0.1 ns step. Every number comes from a parameter file that the model reads at time 0 (``+params=FILE``). The model bench writes one at each corner, and ``make model`` copies the typical corner's into ``model/hortrack_typical.params`` for the chip team. The model carries no mismatch, no noise and no start-up time.

The model bench (``bench/model.tcl`` with the block runs of ``bench/blocks.tcl``) takes every term from the blocks' own runs at the corner, each block fed by its real source and loaded by its next stage, at the DC levels and codes that it sees in the channel, with the top cell's own wire estimates. The input followers are driven from 1 kOhm at levels on Chebyshev nodes over 0.2 V a side around 0.9 V, with ``clk`` held high and the sampler, the output followers, both trims and the 2 pF loads behind them. The held terms come from a staircase of still levels through the input followers, clocked at 10 MS/s, run down and back up so that the held value's memory of the previous step is the same for both halves. Segments of a full-scale 4.9 MHz sine, each a lead period and two held samples, give the terms by which a moving input's held value departs from the still transfer, in one fit for both halves: a sampling instant and a lag along the gate's curvature, each quadratic in the level, and a term in the slope's square. Each sample's gate, slope and curvature are the model's own, from the input terms and pole on the run's source, so the fit also carries the input followers' delay that moves with the level, which their still terms and single pole don't (design note on the model's THD at the cold corners). All these terms are zero on a still input. The output followers are driven at the held level and swing, and the gain trim's output is read at each single bit. The trim DAC's weights come from a clocked run of the whole channel with the input shorted, timed like the offset benches, at code 0, at each single bit and at each lower bit added to code 32, so that they carry the held pedestal's move with the code. Each lower bit's weight is the mean of its step from code 0 and from code 32, and ``trim_offset`` is the output at code 0 less the output at code 32, where the output followers were fitted, so the channel's own offset is counted once. The sampler's terms must come from held values: at typical the channel's THD is the hold-edge term, because the falling gate couples onto C_H through the follower's gate capacitance, and at slow_cold the blocks' third-order terms cancel each other, which the model keeps because every term keeps its sign.

The model bench compares the model with the transistor channel at every corner (R11, and M5 before it with the same figures). The model runs the THD bench's stimulus and read instants in Icarus (4.921875 MHz, 0.8 Vpp, 128 held samples), and again at -6 dBFS and 2.96875 MHz (19 cycles in 64 held samples), and its held samples go through the same ngspice fft and spectrum script as the transistors'. The transistor runs are made again inside the bench, since benches share no results. The -6 dBFS transistor run takes reltol 1e-5, because at slow_cold its harmonics sit near -120 dBc, under the sign-off reltol's numerical floor (design note on the model's floor). The bench also reads the transistors' input-referred offset at trim codes 0, 32 and 63 in one transient and the model's at the same codes through the same timing.

The procedures on the model have a bench of their own, ``model_trim``, so that the planted trim fault reruns no transistor THD. Its block runs are those that a still input uses: the held run is the still staircase alone (20 periods against the model bench's 54) and the terms of a moving input are zero. The production trim procedure runs with the model as its measurement, at input offsets from -25 to +25 mV in 5 mV steps, and the gain procedure with gain errors of -2 to +2% injected into the model's held terms, each against the model's best of all 64 codes.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - fs_hot
     - sf_cold
   * - THD at full scale, 4.92 MHz, model
     - -73.03 dBc
     - -108.33 dBc
     - -82.97 dBc
     - -76.45 dBc
     - -89.41 dBc
   * - THD at full scale, 4.92 MHz, transistors
     - -73.02 dBc
     - -105.61 dBc
     - -82.94 dBc
     - -76.51 dBc
     - -88.98 dBc
   * - Model error (``model_thd``, at most 3 dB)
     - 0.01 dB
     - 2.72 dB
     - 0.02 dB
     - 0.05 dB
     - 0.43 dB
   * - THD at -6 dBFS, 2.97 MHz, model
     - -83.96 dBc
     - -116.72 dBc
     - -97.74 dBc
     - -92.19 dBc
     - -105.66 dBc
   * - THD at -6 dBFS, 2.97 MHz, transistors (reltol 1e-5)
     - -84.02 dBc
     - -119.23 dBc
     - -98.80 dBc
     - -93.11 dBc
     - -107.16 dBc
   * - Model error (``model_thd_level``, at most 3 dB)
     - 0.06 dB
     - 2.51 dB
     - 1.06 dB
     - 0.92 dB
     - 1.50 dB
   * - HD2 at full scale, model and transistors
     - -102.3, -104.1 dBc
     - -118.6, -112.6 dBc
     - -100.8, -102.4 dBc
     - -99.2, -98.8 dBc
     - -127.2, -109.7 dBc
   * - Input-referred offset at trim codes 0, 32 and 63, model
     - -29.62, 1.447, 31.56 mV
     - -29.22, 1.360, 31.01 mV
     - -32.54, 1.593, 34.68 mV
     - -30.12, 1.468, 32.08 mV
     - -33.06, 1.479, 35.00 mV
   * - The same, transistors
     - -29.63, 1.439, 31.54 mV
     - -29.24, 1.348, 30.98 mV
     - -32.55, 1.587, 34.66 mV
     - -30.12, 1.462, 32.06 mV
     - -33.09, 1.464, 34.94 mV
   * - Model error (``model_offset``, at most 0.25 mV)
     - 0.020 mV
     - 0.036 mV
     - 0.016 mV
     - 0.012 mV
     - 0.059 mV
   * - Held channel gain at mid-scale, model
     - 0.879
     - 0.890
     - 0.868
     - 0.872
     - 0.887
   * - Gain step per code, model (still input)
     - 0.0807%
     - 0.0859%
     - 0.0740%
     - 0.0686%
     - 0.1015%
   * - Input-referred offset LSB, model (still input)
     - 0.971 mV
     - 0.956 mV
     - 1.067 mV
     - 0.987 mV
     - 1.080 mV
   * - Trim procedure against best code (``model_trim_procedure``)
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
   * - Gain procedure against best code (``model_gain_procedure``)
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB

HD3 is nearly the whole THD on both, except at slow_cold at full scale, where the transistors' HD2 (-112.6 dBc) is larger than their HD3 (-108.1 dBc). The model meets both rows at every corner, with the least margin at slow_cold (2.72 and 2.51 dB), where the channel's THD is a deep cancellation between its blocks. There the model's HD3 at full scale is 2 dB under the transistors', and at -6 dBFS its HD2 (-117.0 dBc, from the halves' even terms, fitted apart) sets its THD. The transistor figures depend on the THD decks' maximum time step at slow_cold: at 0.1 ns instead of the benches' 0.5 ns they read -105.05 dBc at full scale and -117.37 dBc at -6 dBFS, against which the model's terms give about 3.3 and 0.7 dB (run D2, a script on the model's equations, not the Icarus model; design note on the model's THD at the cold corners). Below full scale the sampling instant that moves with the level is what lets the model follow the transistors at the other corners: fitted from ramps started from a step, it overshot and read 3.17 dB at fast_hot at -6 dBFS (design note on the attempts).

With the trim DAC's most significant bit at half its units (the planted fault), the DAC's run hands the model the halved weight, and the model's trim procedure misses its best code: by 7 to 13 LSB over the corners in R10 (fault ``trim_msb_halved_model``, which reruns the ``model_trim`` bench). With the gain DAC's bits 5 and 0 exchanged (fault ``gain_bits_swapped``), the transistors' largest gain step reads 2.34 to 2.79% on the 10 samples of R10.

The model's own testbench (``model/hortrack_tb.sv``, run by ``make test`` through ``tests/model.test``) checks the held value against the input at the edge, a held value that an input moving during hold does not disturb, ramps through the hold edge, the output step of every trim bit and of every gain bit, a held value at gain code 45, an output at the codes of the fits (32 and 32) made of the output terms alone, so that no offset is counted twice, 0 V on both outputs with ``en`` low, and finite outputs at every step once ``en`` is high. It passes on a hand-written file with known answers, on a realistic hand-written file and on the typical corner's generated file.

Characteristics
---------------

From R10, and the model bench's rows from R11, which repeated every other figure of R10. The bench and run that made each figure are named. The rows from ``replica_feedforward`` on are the project's own, added by the reviews of the plan and with the gain trim of the specification's later revision, which gives the gain trim no figures of its own.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
     - Netlist
     - Bench
   * - ``function_typical``
     - at most 1 mV
     - 0.0857223 mV
     - typical
     - met
     - four cells extracted
     - channel
   * - ``function``
     - at most 1 mV
     - 0.0857223 mV
     - typical
     - met
     - four cells extracted
     - channel
   * - ``output_common_mode``
     - at least 1.5, at most 2.5 V
     - 1.63318 V
     - fs_hot
     - met
     - four cells extracted
     - channel
   * - ``supply_current``
     - at most 3.3 mA
     - 1.51363 mA
     - typical
     - met
     - four cells extracted
     - channel
   * - ``thd``
     - at most -60 dBc
     - -73.0154 dBc
     - typical
     - met
     - four cells extracted
     - thd
   * - ``thd_mismatch``
     - at most -60 dBc
     - -72.9505 dBc
     - typical sample 1
     - met
     - four cells extracted
     - thd
   * - ``thd_stretch``
     - at most -66 dBc
     - -73.0154 dBc
     - typical
     - met (stretch)
     - four cells extracted
     - thd
   * - ``bandwidth``
     - at least 60 MHz
     - 74.73547 MHz
     - sf_cold
     - met
     - four cells extracted
     - track
   * - ``settling``
     - at most 0.4 mV
     - 0.0550459 mV
     - fs_hot
     - met
     - four cells extracted
     - settle
   * - ``feedthrough``
     - at most -54 dB
     - -81.6028 dB
     - typical
     - met
     - four cells extracted
     - hold
   * - ``offset_residual``
     - at most 1.5 mV
     - 0.751 mV
     - typical sample 11
     - met
     - four cells extracted
     - trim
   * - ``offset_residual_stretch``
     - at most 0.5 mV
     - 0.4763 mV
     - typical sample 12
     - met (stretch)
     - four cells extracted
     - trim
   * - ``offset_untrimmed_sigma``
     - none, reported
     - 3.5389 mV
     - typical, sigma of 20 samples
     - measured (stretch)
     - four cells extracted
     - trim
   * - ``trim_range``
     - at least -0.75, at most 0.75
     - -0.3773 (mean - 3 sigma; mean + 3 sigma is 0.3168)
     - typical, 20 samples
     - met
     - four cells extracted
     - trim
   * - ``trim_procedure``
     - at most 1 LSB
     - 0 LSB
     - typical sample 1
     - met
     - four cells extracted
     - procedure
   * - ``noise``
     - at most 200 uV
     - 181.24 uV
     - fast_hot temp=85
     - met
     - four cells extracted
     - noise
   * - ``startup``
     - at most 5 us
     - 0.2517 us
     - sf_cold
     - met
     - four cells extracted
     - startup
   * - ``model_thd``
     - at most 3 dB
     - 2.719 dB
     - slow_cold
     - met
     - model against four cells extracted
     - model, run R11
   * - ``model_trim_procedure``
     - at most 1 LSB
     - 0 LSB
     - typical
     - met
     - model
     - model_trim, run R10
   * - ``replica_feedforward``
     - at least 3
     - 3.29162
     - fs_hot
     - met
     - four cells extracted
     - track
   * - ``stack_margin``
     - at least 0.05 V
     - 0.0798488 V
     - fs_hot
     - met
     - four cells extracted
     - track
   * - ``held_through_input_step``
     - at most 0.4 mV
     - 0.0550459 mV
     - fs_hot
     - met
     - four cells extracted
     - settle
   * - ``gain_trim_residual``
     - at most 0.06%
     - 0.03457%
     - typical sample 15
     - met
     - four cells extracted
     - trim
   * - ``gain_trim_step``
     - at most 0.1%
     - 0.08942%
     - typical sample 8
     - met
     - four cells extracted
     - gain
   * - ``gain_trim_monotone``
     - above 0
     - 0.06725%
     - typical sample 6
     - met
     - four cells extracted
     - gain
   * - ``gain_trim_spare``
     - at least 2 codes
     - 17
     - slow_cold temp=27 vdd=3.3
     - met
     - four cells extracted
     - gain
   * - ``gain_procedure``
     - at most 1 LSB
     - 0 LSB
     - typical sample 1
     - met
     - four cells extracted
     - gain
   * - ``model_gain_procedure``
     - at most 1 LSB
     - 0 LSB
     - typical
     - met
     - model
     - model_trim, run R10
   * - ``model_thd_level``
     - at most 3 dB
     - 2.5086 dB
     - slow_cold
     - met
     - model against four cells extracted
     - model, run R11
   * - ``model_offset``
     - at most 0.25 mV
     - 0.0588 mV
     - sf_cold
     - met
     - model against four cells extracted
     - model, run R11
   * - ``thd_gain_ends``
     - at most -60 dBc
     - -72.8304 dBc
     - typical gain=0
     - met
     - four cells extracted
     - thd
   * - ``bandwidth_gain_ends``
     - at least 60 MHz
     - 71.87833 MHz
     - sf_cold gain=63
     - met
     - four cells extracted
     - track
   * - ``gain_drift``
     - at most 0.1%
     - 0.31116%
     - typical sample 20
     - missed (stretch)
     - four cells extracted
     - trim
   * - ``noise_stretch``
     - at most 180 uV
     - 181.24 uV
     - fast_hot temp=85
     - missed (stretch)
     - four cells extracted
     - noise

Crossed corners
---------------

Beyond the corners above, the short benches were run once at six crossings of the specification's ranges, outside CI, with ``signoff sim`` on 2026-12-21 on the schematic netlists (sampler schematic too) of the tail stack, before the gain trim and the diode filters were added. Every row was met at every crossing. The lowest stack margin among them is 0.098 V (ss_lowv_hot), against the row's 0.05 V.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - Stack margin
     - Bandwidth
     - Replica ratio
     - Settling error
     - Feedthrough
     - Start-up
   * - ss_lowv_hot
     - ss, 3.0 V, 85 C, nominal
     - 0.098 V
     - 120.9 MHz
     - 6.35
     - 0.0017 mV
     - -84.3 dB
     - 0.18 us
   * - ff_lowv_hot
     - ff, 3.0 V, 85 C, nominal
     - 0.132 V
     - 120.0 MHz
     - 8.42
     - 0.0036 mV
     - -84.8 dB
     - 0.16 us
   * - ff_highv_cold
     - ff, 3.6 V, -40 C, nominal
     - 0.167 V
     - 122.8 MHz
     - 9.60
     - 0.0030 mV
     - -84.0 dB
     - 0.07 us
   * - sf_lowv_cold
     - sf, 3.0 V, -40 C, nominal
     - 0.180 V
     - 117.6 MHz
     - 10.46
     - 0.0054 mV
     - -83.6 dB
     - 0.21 us
   * - ss_cold_rclow
     - ss, 3.0 V, -40 C, low
     - 0.124 V
     - 151.0 MHz
     - 7.46
     - 0.0008 mV
     - -84.1 dB
     - 0.19 us
   * - ff_hot_rchigh
     - ff, 3.6 V, 85 C, high
     - 0.148 V
     - 101.5 MHz
     - 8.90
     - 0.0053 mV
     - -85.0 dB
     - 0.10 us

The channel and track benches were repeated on the circuits of R7, with the sampler core extracted, at gain codes 0, 32 and 63 (run X3, the channel and track runs of ``make crossings`` on the circuits of commit 1c5eb78, 2026-12-22), at the six crossings above and at two more with low passives, where the gain trim had the least room. Every channel and track row was met at every crossing and code. On this release's circuits, four cells drawn and no diode-node filters, the same runs (X4) met every channel and track row again: at worst a replica ratio of 3.115 and a stack margin of 0.067 V (both fs_lowv_hot_rclow, code 0), a bandwidth of 80.1 MHz (ff_hot_rchigh, code 63) and an output common mode of 1.632 V (fs_lowv_hot_rclow); its THD at the three crossings was -79.1 dBc at worst (fs_lowv_hot_rclow, code 63). The table below keeps X3's figures. Settling, feedthrough and start-up in the first table were not repeated. The gain code moves none of the margins, and the bandwidth is lowest at code 63. The last column is the gain trim's least room over V_dsat, of its sense pair and of its tails, in track and at the held levels, at codes 0 and 63 (run H1, bench ``gain_headroom``):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - Stack margin
     - Output common mode
     - Bandwidth, code 63
     - Replica ratio
     - Gain trim's sense pair and tails, least room
   * - ss_lowv_hot
     - ss, 3.0 V, 85 C, nominal
     - 0.098 V
     - 1.937 V
     - 90.8 MHz
     - 4.40
     - 0.482 V, 0.402 V
   * - ff_lowv_hot
     - ff, 3.0 V, 85 C, nominal
     - 0.132 V
     - 1.780 V
     - 89.0 MHz
     - 4.81
     - 0.456 V, 0.548 V
   * - ff_highv_cold
     - ff, 3.6 V, -40 C, nominal
     - 0.167 V
     - 2.025 V
     - 91.0 MHz
     - 4.62
     - 0.873 V, 0.938 V
   * - sf_lowv_cold
     - sf, 3.0 V, -40 C, nominal
     - 0.180 V
     - 2.346 V
     - 86.1 MHz
     - 4.70
     - 1.087 V, 0.171 V
   * - ss_cold_rclow
     - ss, 3.0 V, -40 C, low
     - 0.124 V
     - 2.184 V
     - 114.2 MHz
     - 4.94
     - 0.805 V, 0.273 V
   * - ff_hot_rchigh
     - ff, 3.6 V, 85 C, high
     - 0.148 V
     - 1.773 V
     - 74.8 MHz
     - 4.07
     - 0.578 V, 1.081 V
   * - sf_lowv_cold_rclow
     - sf, 3.0 V, -40 C, low
     - 0.178 V
     - 2.355 V
     - 111.6 MHz
     - 5.84
     - 1.039 V, 0.133 V
   * - fs_lowv_hot_rclow
     - fs, 3.0 V, 85 C, low
     - 0.067 V
     - 1.632 V
     - 112.9 MHz
     - 3.41
     - 0.118 V, 0.627 V

THD ran at the three crossings where the gain trim has the least room (run X3): -88.3, -88.5 and -85.2 dBc at codes 0, 32 and 63 at sf_lowv_cold, -79.6, -79.7 and -79.4 dBc at sf_lowv_cold_rclow, and -80.9, -80.0 and -79.1 dBc at fs_lowv_hot_rclow. Every bias point of the gain trim keeps at least 0.118 V over V_dsat at all thirteen corners (the five of the sign-off and the eight crossings), the sense pair at its held trough at fs_lowv_hot_rclow. The design notes on crossed corners and on the gain trim's tail and diode-load room have every figure, and the runs of the first cut, where only fs_hot failed (track-side device 0.051 V into triode).

Layout
------

Four cells are drawn, each by a short Magic script in ``layout/`` with the kit's device generators and the drawing steps that the scripts share (``layout/draw.tcl``): the sampler core, the input buffer pair, the steering cell and the output buffer pair. Each is clean in Magic's full DRC and in the kit's KLayout deck, matches its schematic in LVS, and its extraction with capacitance only replaces its schematic under every row of the channel. Each has its own configuration (``signoff/NAME.toml``) with one row of the specification on that cell alone, at the five corners, with the other cells from their schematics. Every port, and every inner net that a bench reads, is labelled on metal in the cell's top level. ``make layout_plot`` draws the pictures below from the GDS with ``layout/plot.py``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Extracted devices
     - Wiring capacitance
     - Row on the cell alone, worst corner (R10)
   * - ``hortrack_sampler``
     - 126.4 by 116.6 um (14,733 um2)
     - 16 MOSFETs and 42 MIM units
     - 601 fF
     - ``bandwidth`` 83.3 MHz at slow_cold (its three corners; 106.6 MHz at typical)
   * - ``hortrack_input_buffer``
     - 38.3 by 56.6 um (2,165 um2)
     - 12
     - 398 fF
     - ``feedthrough`` -83.2 dB at sf_cold (-83.9 dB at typical)
   * - ``hortrack_steering``
     - 85.4 by 68.8 um (5,871 um2)
     - 48 MOSFETs (4 of them dummies)
     - 576 fF
     - ``thd`` -72.4 dBc at typical (-104.4 dBc at slow_cold)
   * - ``hortrack_output_buffer``
     - 36.1 by 79.6 um (2,874 um2)
     - 18
     - 611 fF
     - ``bandwidth`` 79.3 MHz at sf_cold (106.1 MHz at typical)

Sampler core
~~~~~~~~~~~~

.. image:: sampler_layout.png

The four followers sit in four p-well islands in one deep n-well on ``vdd``, in the order A B B A so that the halves share a centroid, each island tapped to its own source. Below them C_H (8 units a side) and C_R (2 units a side) are 259 fF MIM units in a common-centroid array of 7 by 6 with a ring of dummies. A substrate tap ring on ``vss`` surrounds the wells and the array.

Input buffer pair
~~~~~~~~~~~~~~~~~

.. image:: input_buffer_layout.png

The followers are four fingers of W=40 in the order p n n p, each p finger in an n-well of its own on ``out_p`` and both n fingers in one n-well on ``out_n``, 2 um apart. The current sources are two devices of two W=50 fingers, gates p n and n p, so that each half has two outer drain strips of its own and the same junction and wiring on ``supply_p`` and ``supply_n`` (50.3 fF each). A first drawing with one strip of four fingers gave ``supply_p`` twice the drain of ``supply_n``, which raised the channel's HD2 at slow_cold and failed ``model_thd_level`` (design note on the input buffer's current-source drains). The mute switches are one device of two fingers a half.

Steering cell
~~~~~~~~~~~~~

.. image:: steering_layout.png

The ten W=100 L=1.5 devices of the tail mirrors (each half's diode and four tail units) are two W=50 fingers each, in one row that is mirrored about a substrate tap in its middle (``dummy | Dp Tp Tp Tn Tn Tp Tp Tn Tn Dn | dummy, tap, dummy | Dn Tn Tn Tp Tp Tn Tn Tp Tp Dp | dummy``). Every device's two fingers are mirrored about the middle, so each device, each half's diode and its tails all share one centroid. The tap keeps every point of the 50 um fingers within the latch-up rule's 15 um of a tap, and the dummies give every diode finger the same edge. The steering pairs and pull switches of the two halves are mirrored about a second tap strip, so that neither gate row runs beside the other half's hold row (design note on the steering cell's coupling).

Output buffer pair
~~~~~~~~~~~~~~~~~~

.. image:: output_buffer_layout.png

The followers are four fingers of W=60 in the order p n n p, each in an n-well of its own on its output, so both outputs see the same well area and edge. The current sources are two devices of two W=50 fingers with gates p n and n p, and the enable logic (one inverter for both halves) sits in a row below. A first drawing with a shared n-well for the n fingers and one strip of four current-source fingers loaded ``out_p`` with 52 fF more than ``out_n`` (design note on the output load balance). Now ``out_p`` carries 249 fF and ``out_n`` 231 fF of wiring, 35 fF of it between them.

Junctions that Magic reads as linear
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic extracts a well's junction as a linear area term (120 aF/um2) and nothing for its edge. The kit's pw2dn junction of the sampler's islands is about three times that at the hold node's reverse bias, and the pd2nw junction of the output followers' n-wells adds 0.58 fF/um of sidewall. The THD bench was repeated with the islands' depletion charge from the kit's pw2dn parameters in place of the linear term (``make junction``). This comparison was run on the channel of commit 5c50ea8 (run R3 and the junction runs of that commit), before the gain trim, the diode filters, the fifth corner and the drawn signal path, and it has not been repeated since:

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted, linear junction term
     - With the pw2dn junction
   * - typical
     - -72.76 dBc
     - -72.85 dBc
   * - slow_cold
     - -96.26 dBc
     - -98.02 dBc
   * - fast_hot
     - -82.56 dBc
     - -82.50 dBc
   * - fs_hot
     - -75.93 dBc
     - -75.98 dBc

At typical, fast_hot and fs_hot the junction moves THD by less than 0.1 dB. At slow_cold the figure is a cancellation between blocks near -96 dBc, and the junction deepens it by 1.8 dB. An earlier control run there had read 5.7 dB away, but that spread was ngspice's compatibility mode and not the solver: the THD deck reads -90.55 dBc when run outside signoff without ``ngbehavior=hsa``, which the kit's own ngspice init file sets, and exactly R3's -96.26 dBc with it. The top cell carries no junction model. Nor does any drawn cell's n-well sidewall enter a row. On the output buffer pair's schematic, the kit's pd2nw diode at the drawn wells' area and edge took 2.2 to 2.4% off the bandwidth (design note on the output buffer's extracted bandwidth), and the extracted cell already carries the area term. The input buffer pair's two n followers share one n-well while each p follower has its own, so ``gate_p`` has about twice the well edge of ``gate_n``, a difference that no run sees.

Floorplan
---------

.. image:: floorplan.png

The macro is not assembled yet. Its floorplan places every cell so that the routes between cells can be estimated, and the top cell carries those estimates net by net. The drawn cells are shown from their GDS and the others as boxes of the area their schematic's devices need (``layout/floorplan.csv``, drawn by ``layout/floorplan.py`` in ``make layout_plot``). The macro comes to about 294 by 350 um (0.103 mm2) with the cells taking 53,500 um2 of it, so the placement leaves room for the routing channels and can still be packed tighter.

.. list-table::
   :header-rows: 1

   * - Cell
     - Lower left (um)
     - Size (um)
     - Area (um2)
     - State
   * - ``hortrack_input_buffer``
     - 10, 293.8
     - 38.27 by 56.57
     - 2,165
     - drawn
   * - ``hortrack_sampler``
     - 66, 216
     - 126.37 by 116.59
     - 14,733
     - drawn
   * - ``hortrack_steering``
     - 80, 132
     - 85.37 by 68.77
     - 5,871
     - drawn
   * - ``hortrack_output_buffer``
     - 204, 253
     - 36.12 by 79.57
     - 2,874
     - drawn
   * - ``hortrack_clock``
     - 10, 200
     - 45 by 60
     - 2,700
     - estimate
   * - ``hortrack_bias``
     - 70, 0
     - 120 by 120
     - 14,400
     - estimate, with the 12,450 um2 of ``clock_high`` decoupling
   * - ``hortrack_trim``
     - 204, 180
     - 60 by 60
     - 3,600
     - estimate
   * - ``hortrack_gain_trim``
     - 204, 80
     - 90 by 80
     - 7,200
     - estimate

The input pins enter on the west side beside the input buffer pair, whose outputs run east over the core's west ring to its gate bus. The steering cell sits under the core with its diode, gate and hold ports on its north edge, 15 um below the core's replica capacitor exits. That channel carries the routes that run east and west under the core. The output buffer pair sits east of the core beside its ``hold_n`` port, with the outputs leaving on the east side, and the trims sit below it. The clock cell sits west of the steering cell and under the input pair, and the bias cell under the steering cell.

The top cell's estimates take Manhattan lengths between the ports and the kit's extraction rules at minimum width over field: about 0.086 fF/um on metal3, 0.076 on metal4 and 0.088 on metal5 at 1.6 um.

.. list-table::
   :header-rows: 1

   * - Net
     - Route
     - Length
     - Estimate
   * - ``inp``, ``inn``
     - pin to the input pair, and on metal5 down the west edge and along the channel under the core to the replica capacitors' exits
     - 284, 278 um
     - 25, 24.5 fF
   * - ``gate_p``, ``gate_n``
     - input pair to the core's gate bus, and down the west channel to the steering cell, on metal4
     - 278, 277 um
     - 21.1, 21 fF
   * - ``hold_p``
     - core's west port down to the channel under the core, past the steering cell and up the east side to the output pair, with a branch down to the gain trim, on metal3
     - 430 um
     - 37 fF
   * - ``hold_n``
     - core's east port to the output pair beside it, and down to the steering cell and the gain trim, on metal3
     - 243 um
     - 20.9 fF
   * - ``diode_p``, ``diode_n``
     - core's bottom exits to the steering cell
     - 34, 21 um
     - 2.9, 1.8 fF
   * - ``track``, ``hold``
     - clock cell to the steering cell's west side
     - 61, 60 um
     - 5.2, 5.1 fF
   * - ``mute``, ``mute_b``
     - clock cell to the input pair's south side
     - 47, 51 um
     - 4.1, 4.4 fF
   * - ``pbias``
     - bias cell to the steering cell and both buffer pairs
     - 427 um
     - 36.7 fF to ``vdd``
   * - ``nbias``, ``trim_ref``, ``clock_high``
     - bias cell to the gain trim, the trim DAC and the clock cell
     - 54, 104, 105 um
     - 4.6 fF, 8.9 fF to ``vdd``, 9 fF
   * - ``en``
     - one trunk past every cell
     - 450 um
     - 38.7 fF
   * - ``outp``, ``outn``
     - output pair to the east pins, with the trim DAC's and gain trim's currents joining
     - 337, 333 um
     - 29, 28.7 fF

The hold routes are unequal because the core's hold ports face opposite sides: ``hold_p`` carries 16 fF more than ``hold_n``, 0.8% of C_H. Where a hold or gate route meets a pin route it keeps 9 um from it in the channel under the core, or crosses it at right angles, and the top cell puts 0.2 fF from each pin on ``hold_p``, ``gate_p`` and ``gate_n`` and 0.02 fF on ``hold_n``, with 0.5 fF between the two hold routes where they share the east channel 5 um apart. For scale, 4 fF from a pin onto a hold node would read -54 dB of feedthrough.

Curves
------

The curves were drawn from runs on the circuits of R6, before the trim bits were merged and the gain trim's tails and units were changed, and were not redrawn for this release. The figures in the tables above are this release's. Note in particular that the model's trim transfer below still carries the offset counted twice, about 1.1 mV high at every code, which this release's model no longer does.

.. image:: track_response.png

.. image:: thd_spectrum.png

.. image:: settle_step.png

The three curves above come from ``make plots``, which runs the track, thd and settle benches at the typical corner with the sampler extracted and both trims at mid-scale, on commit 2850af6 on 2026-12-21, and draws them with ``doc/plots.gp``.

.. image:: gain_transfer.png

The held gain over all 64 gain codes at typical, on the transistors (R5, bench gain at 27 C and 3.3 V, no mismatch) and on the model (L1). The model reads 0.85620 at code 0 and 0.89926 at code 63 with steps of 0.0761 to 0.0799%, against the transistors' 0.85655 and 0.89963 with 0.0760 to 0.0800%. ``make records_plots`` draws it with ``doc/records.gp``.

.. image:: model_thd_level.png

THD over input level at 2.89 MHz at typical, on the model and on the transistors (L1, ``bench/records.tcl level``). Over 12 dB of level the model follows the transistors within 0.3 dB: -72.99 against -72.95 dBc at full scale, -84.13 against -83.95 dBc at -6 dBFS and -95.91 against -95.71 dBc at -12 dBFS. HD3 falls by about 11.5 dB for 6 dB of level on both, where a cubic alone would give 12.

.. image:: trim_transfer.png

The trim transfer at typical with the input shorted, over all 64 codes, on the model (M2's typical parameter file, no injected offset) and on the transistors for mismatch sample 1 of R5's procedure bench, whose gain code the procedure had set to 30 first. ``bench/records.tcl transfer`` wrote both from those runs. The model's step is 0.993 mV and its best code 30. The sample's step is 0.959 mV, its offset -25.7 mV at code 0 and +34.8 mV at code 63, and its best code 27, which the procedure also chose.

.. image:: model_thd_frequency.png

The model's THD at full scale against input frequency, from 78 kHz to 4.92 MHz, at every corner (``bench/records.tcl thd`` on M2's parameter files, model). With the sampling instant that moves with the level, the model's THD now rises toward Nyquist where the transistors' does: at fs_hot from -78.9 dBc at 78 kHz to -75.9 dBc at 4.92 MHz, while at typical it stays within 0.01 dB. No transistor sweep over frequency was run.

What was not run
----------------

- Four cells are drawn. The bias, clock, offset trim and gain trim cells are schematic, their places in the floorplan are estimates of area, and the wires between all cells are per-net estimates from that floorplan, since the macro is not assembled. The gain trim's headroom record (``bench/gain_headroom.sp``, not a row) still reads its devices' operating points by instance name, which holds only while the gain trim is schematic.
- The gain trim's headroom at the crossings (H1), the offset at two gain codes (O1), THD over the input common mode (C1) and the procedure's code steps on 20 samples (P3) were run on the circuits of R7, with only the sampler drawn, and were not repeated with the four cells drawn. Neither was the junction comparison. The channel, track and THD runs at the crossings were repeated on this release's circuits (X4), and the crossing table keeps X3's figures.
- The real-number model is held to the transistors on THD at full scale and 4.9 MHz and at -6 dBFS and 2.97 MHz, on its input-referred offset at trim codes 0, 32 and 63, and on both trim procedures. Its THD over frequency was not repeated on transistors.
- Every row runs at the input common mode of 0.9 V. THD alone was run from 0.5 to 1.3 V (run C1).
- The model carries no mismatch, noise, supply dependence or start-up time. Its outputs return at once when ``en`` rises.
- Mismatch runs only at typical. At the eight crossings of ``make crossings`` (run X3, and X4 on this release's circuits; design note on crossed corners) the channel and track rows were met with the gain trim at codes 0, 32 and 63, and THD ran at the three crossings where the gain trim has the least room (-79.1 dBc worst, fs_lowv_hot_rclow at code 63). The gain trim's bias points keep at least 0.118 V over V_dsat at all thirteen corners (run H1). The trims, the procedures, noise, settling and hold were not run at the crossings.
- The held gain drifts by about 0.3% from 27 to -40 C, so a gain trimmed at 27 C misses the stretch row ``gain_drift``. No circuit cancels the channel's own gain drift.
- The model meets ``model_thd`` and ``model_thd_level`` against the transistor runs that its bench makes at a 0.5 ns maximum step (R11). Against a finer transistor run at 0.1 ns, its full-scale error at slow_cold would be about 3.3 dB (run D2, section Real-number model).
- The model's THD over frequency (M2's parameter files) and over level (L1) were made with the model's earlier sampler terms, before the curvature and slope-square terms, and were not repeated.
- The noise at 85 C (181.2 uV at fast_hot, R10) meets the specification's 200 uV and misses the project's stretch row ``noise_stretch`` of 180 uV by 1.2 uV.
- The noise figure is an estimate: ngspice's .noise in track mode plus 2kT/C_H at unit gain, since ngspice has no periodic noise analysis. The kit gives the logic nfets that are fully on in track (clock gates, enable inverters, the bit drivers of both trims) an undefined or far too small thermal noise. The noise bench bounds each of them from 4kT g_on, taken from a probe between the device's labelled nets, and its transfer to the output, and adds the bound (1.6 to 1.8 uV in R10) to the total. With the four cells extracted and the diode-node filters in place (R9) the noise read 3 to 5 uV lower than in R7 (159.9 against 164.6 uV at typical), which was not traced further.
- The kit's pw2dn diode can't be used in a transient in ngspice, which gives it about 18 times its charge. The junction comparison uses its parameters in a charge model of the bench instead.
- Magic counts the metal4 top plate of every MIM unit again over metal3, about 4.5% more hold capacitance than the layout has. The extracted rows carry that extra capacitance.
- Supply rejection and ESD are not simulated. Of other clock duty cycles only a 40% track phase was run, on the settle bench alone, and it fails the settling row (run D1, section Pins). A short low pulse on ``en`` fails, and the macro stays off with ``en`` high (section Pins).
- The 24 pF decoupling of ``clock_high`` in the bias cell is large (about 12,300 um2 of MIM) and has not been traded against a faster rail driver.
