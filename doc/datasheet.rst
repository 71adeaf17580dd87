hortrack datasheet
==================

hortrack is a differential track-and-hold for the 10-bit, 10 MS/s SAR ADC of a microcontroller, on SKY130 with g5v0d10v5 devices only. It buffers a multiplexed input pin, samples on the falling edge of ``clk``, and holds the sample on the ADC's capacitor DAC. A 6-bit offset trim and a 6-bit gain trim are set once on the tester.

Every transistor figure on this page comes from ngspice with the sampler core as its drawn layout, extracted with capacitance only, and the other blocks as their xschem schematics under the hand-written top cell, with estimated wire loads between blocks. Figures that come from the schematic alone say so, and figures of the real-number model say that they come from the model. Each figure names the run that made it:

.. list-table::
   :header-rows: 1

   * - Run
     - What was run
     - On
   * - R7
     - the clean-clone ``.ci/run`` (``signoff run`` on both configurations, five corners), 2026-12-22
     - commit 3cf7558, whose circuits and benches are those of this release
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

The records of the runs on the circuits of R6 (L1 and S1 among them) were not repeated on this release's circuits unless a table below names a newer run. The sampler core's drawing did not change, so R5s stands for its layout checks, and R7 ran them again.

Operation
---------

While ``clk`` is high the channel tracks. Each half is a pfet source follower on the pin, a switched nfet source follower in deep n-well onto a 2.06 pF MIM hold capacitor (C_H), and a pfet source follower that drives the 2 pF load. The sampler's tail carries 250 uA through a steering pair whose track-side device stays saturated with its gate on ``clock_high``. A replica capacitor C_R (0.52 pF, a quarter of C_H) runs from the opposite pin into the tail's diode, so the tail gives up most of the current that C_H takes and the follower's gate-source voltage stays nearly constant. How much is left shows in the track bench's replica ratio, the follower's gate-source ripple at 4.9 MHz without C_R over that with it. It is 3.6 to 5.1 over the corners (R7), so 20 to 28% of the ripple remains. A 3 pF MIM capacitor on each diode node filters the diode's noise, which the tail mirrors four times.

``clock_high`` is set by device replicas in the bias cell: a diode-connected tail-type nfet at about three times the tail's current density, lifted by the body-effect step of a follower replica whose body is on ``vss``. The channel bench prints it from its operating point: 1.251 V at typical, 1.262 V at slow_cold, 1.287 V at fast_hot, 1.402 V at fs_hot and 1.153 V at sf_cold (R7). The tail's drain therefore sits at its Vdsat plus a margin that follows the overdrive and the process, not the resistor corner. The tail units are W=100 L=1.5 and the steering devices W=64 L=0.5, so both devices of the tail stack stay saturated at the input's trough at every corner, fs_hot included.

On the falling edge of ``clk`` the tail is steered onto the follower's gate node, together with a separate 250 uA pull-down that the replica branch cannot reach, and the follower turns off. About 1 ns later ``mute`` steers the input follower's current to ground, so nothing lifts the gate while the input moves. The sample is ready for the ADC 25 ns after the edge. ``en`` low turns every branch off.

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
     - 3.3 V CMOS; high is track, the falling edge samples; about 90 fF of gate load
   * - ``en``
     - digital in
     - 3.3 V CMOS; low turns every branch off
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

The SAR DAC samples at the buffer's output common mode, so it is stated here. It must lie between 1.5 and 2.5 V. It is 1.972 V at typical, 2.167 V at slow_cold, 1.799 V at fast_hot, 1.633 V at fs_hot and 2.341 V at sf_cold (channel bench, R7).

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

From R7, sampler extracted, gain and offset codes at mid-scale (32) unless named. The margins are V_DS over Vdsat of a tail unit and of the track-side steering device with the p input at its 0.7 V trough in track.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - fs_hot
     - sf_cold
   * - Output common mode
     - 1.972 V
     - 2.167 V
     - 1.799 V
     - 1.633 V
     - 2.341 V
   * - Channel gain, held
     - 0.878
     - 0.889
     - 0.867
     - 0.871
     - 0.886
   * - THD at 4.9 MHz
     - -72.9 dBc
     - -97.1 dBc
     - -82.9 dBc
     - -76.9 dBc
     - -95.6 dBc
   * - THD at gain codes 0 and 63
     - -72.7, -73.1 dBc
     - -84.7, -88.4 dBc
     - -82.7, -83.3 dBc
     - -76.5, -77.3 dBc
     - -86.5, -84.7 dBc
   * - Track-mode bandwidth
     - 94.8 MHz
     - 74.0 MHz
     - 122.9 MHz
     - 121.7 MHz
     - 71.1 MHz
   * - Bandwidth at gain codes 0 and 63
     - 98.1, 91.5 MHz
     - 76.7, 71.3 MHz
     - 126.9, 119.0 MHz
     - 125.4, 117.9 MHz
     - 74.1, 68.2 MHz
   * - Settling error 25 ns after the hold edge
     - 0.114 mV
     - 0.115 mV
     - 0.121 mV
     - 0.123 mV
     - 0.118 mV
   * - Hold-mode feedthrough
     - -76.4 dB
     - -76.8 dB
     - -75.9 dB
     - -76.0 dB
     - -76.7 dB
   * - Noise at 85 C
     - 164.6 uV
     - 155.0 uV
     - 175.1 uV
     - 172.6 uV
     - 155.3 uV
   * - Start-up
     - 0.151 us
     - 0.248 us
     - 0.119 us
     - 0.119 us
     - 0.268 us
   * - Tail margin over Vdsat
     - 0.136 V
     - 0.128 V
     - 0.140 V
     - 0.080 V
     - 0.181 V
   * - Track-side margin over Vdsat
     - 0.414 V
     - 0.587 V
     - 0.208 V
     - 0.098 V
     - 0.695 V
   * - Replica ratio (without C_R over with it)
     - 4.72
     - 3.62
     - 5.10
     - 3.62
     - 3.66
   * - Supply current, clocked, full-scale input
     - 1.515 mA
     - 0.887 mA
     - 2.560 mA
     - 2.685 mA
     - 0.827 mA

Supply current at typical is 1.515 mA, of which the gain trim takes about 88 uA. The supply limit holds at typical alone. The hold-route estimates of the top cell put 16.5 fF on ``hold_p`` and 5 fF on ``hold_n`` outside the core, from a floorplan with the steering cell under the core and each output follower beside its own hold port, and 6 fF on each gain-trim route with 0.5 fF of coupling from its input pin. HD2 stays some 30 dB under HD3 at typical, and THD is set by HD3.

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

Each measurement is a callback, so the tester, the transistor benches (``bench/offset.tcl``) and the model (``bench/icarus.tcl``) each provide it. In R7 the procedure landed on the best of all 64 codes for gain and for offset on all three samples of the procedure and gain benches (rows ``trim_procedure`` and ``gain_procedure``, 0 LSB). Those two benches run the gain and offset procedures alone; the trim bench runs the whole procedure, gain check included.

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
     - gate node at the sampling instant to hold node
     - signed terms to fifth order, applied at the falling edge of ``clk`` to the gate extrapolated along its slope to a sampling instant that depends on the level; the hold node then stays until ``clk`` rises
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

The model bench (``bench/model.tcl`` with the block runs of ``bench/blocks.tcl``) takes every term from the blocks' own runs at the corner, each block fed by its real source and loaded by its next stage, at the DC levels and codes that it sees in the channel, with the top cell's own wire estimates. The input followers are driven from 1 kOhm at levels on Chebyshev nodes over 0.2 V a side around 0.9 V, with ``clk`` held high and the sampler, the output followers, both trims and the 2 pF loads behind them. The held terms come from a staircase of still levels through the input followers, clocked at 10 MS/s, run down and back up so that the held value's memory of the previous step is the same for both halves. Segments of a full-scale 4.9 MHz sine, each a lead period and two held samples, give the sampling instant as a function of the level, in one fit for both halves. The output followers are driven at the held level and swing, and the gain trim's output is read at each single bit. The trim DAC's weights come from a clocked run of the whole channel with the input shorted, timed like the offset benches, at code 0, at each single bit and at each lower bit added to code 32, so that they carry the held pedestal's move with the code. Each lower bit's weight is the mean of its step from code 0 and from code 32, and ``trim_offset`` is the output at code 0 less the output at code 32, where the output followers were fitted, so the channel's own offset is counted once. The sampler's terms must come from held values: at typical the channel's THD is the hold-edge term, because the falling gate couples onto C_H through the follower's gate capacitance, and at slow_cold the blocks' third-order terms cancel each other, which the model keeps because every term keeps its sign.

The model bench compares the model with the transistor channel at every corner (M3). The model runs the THD bench's stimulus and read instants in Icarus (4.921875 MHz, 0.8 Vpp, 128 held samples), and again at -6 dBFS and 2.96875 MHz (19 cycles in 64 held samples), and its held samples go through the same ngspice fft and spectrum script as the transistors'. The transistor runs are made again inside the bench, since benches share no results. The -6 dBFS transistor run takes reltol 1e-5, because at slow_cold its harmonics sit near -120 dBc, under the sign-off reltol's numerical floor (design note on the model's floor). The bench also reads the transistors' input-referred offset at trim codes 0, 32 and 63 in one transient and the model's at the same codes through the same timing.

The procedures on the model have a bench of their own, ``model_trim``, so that the planted trim fault reruns no transistor THD. Its block runs are those that a still input uses: the held run is the still staircase alone (20 periods against the model bench's 54) and the sampling-instant terms are zero. The production trim procedure runs with the model as its measurement, at input offsets from -25 to +25 mV in 5 mV steps, and the gain procedure with gain errors of -2 to +2% injected into the model's held terms, each against the model's best of all 64 codes.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - fs_hot
     - sf_cold
   * - THD at full scale, 4.92 MHz, model
     - -72.98 dBc
     - -99.13 dBc
     - -82.10 dBc
     - -75.55 dBc
     - -92.97 dBc
   * - THD at full scale, 4.92 MHz, transistors
     - -72.88 dBc
     - -97.14 dBc
     - -82.95 dBc
     - -76.89 dBc
     - -95.56 dBc
   * - Model error (``model_thd``, at most 3 dB)
     - 0.09 dB
     - 1.98 dB
     - 0.85 dB
     - 1.33 dB
     - 2.58 dB
   * - THD at -6 dBFS, 2.97 MHz, model
     - -84.01 dBc
     - -122.36 dBc
     - -97.88 dBc
     - -91.23 dBc
     - -106.74 dBc
   * - THD at -6 dBFS, 2.97 MHz, transistors (reltol 1e-5)
     - -83.95 dBc
     - -120.71 dBc
     - -98.85 dBc
     - -93.01 dBc
     - -107.11 dBc
   * - Model error (``model_thd_level``, at most 3 dB)
     - 0.06 dB
     - 1.65 dB
     - 0.97 dB
     - 1.78 dB
     - 0.37 dB
   * - HD2 at full scale, model and transistors
     - -107.1, -107.4 dBc
     - -140.4, -121.0 dBc
     - -105.0, -106.5 dBc
     - -102.4, -102.3 dBc
     - -120.5, -124.8 dBc
   * - Input-referred offset at trim codes 0, 32 and 63, model
     - -30.44, 1.091, 31.65 mV
     - -30.08, 1.052, 31.25 mV
     - -33.41, 1.174, 34.69 mV
     - -30.93, 1.080, 32.10 mV
     - -34.01, 1.148, 35.26 mV
   * - The same, transistors
     - -30.44, 1.087, 31.63 mV
     - -30.08, 1.043, 31.19 mV
     - -33.41, 1.171, 34.68 mV
     - -30.93, 1.077, 32.09 mV
     - -33.99, 1.137, 35.17 mV
   * - Model error (``model_offset``, at most 0.25 mV)
     - 0.024 mV
     - 0.056 mV
     - 0.014 mV
     - 0.010 mV
     - 0.088 mV
   * - Held channel gain at mid-scale, model
     - 0.878
     - 0.889
     - 0.867
     - 0.871
     - 0.886
   * - Gain step per code, model (still input)
     - 0.0812%
     - 0.0864%
     - 0.0746%
     - 0.0692%
     - 0.1021%
   * - Input-referred offset LSB, model (still input)
     - 0.986 mV
     - 0.973 mV
     - 1.081 mV
     - 1.000 mV
     - 1.099 mV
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

HD3 is nearly the whole THD on both. The largest errors are at sf_cold and slow_cold at full scale (2.58 and 1.98 dB), where the channel's THD near -96 dBc is a cancellation between blocks and the transistor figure itself moves by up to half a dB with the time step (design note on the THD step). The sampling instant that moves with the level is what lets the model follow the transistors below full scale: fitted from ramps started from a step, it overshot and read 3.17 dB at fast_hot at -6 dBFS (design note on the attempts).

With the trim DAC's most significant bit at half its units (the planted fault), the DAC's run hands the model the halved weight, and the model's trim procedure misses its best code: by 9 to 14 LSB over the corners in R7 (fault ``trim_msb_halved_model``, which reruns the ``model_trim`` bench). With the gain DAC's bits 5 and 0 exchanged (fault ``gain_bits_swapped``), the transistors' largest gain step reads 2.38 to 2.81% on the 10 samples of R7.

The model's own testbench (``model/hortrack_tb.sv``, run by ``make test`` through ``tests/model.test``) checks the held value against the input at the edge, a held value that an input moving during hold does not disturb, ramps through the hold edge, the output step of every trim bit and of every gain bit, a held value at gain code 45, an output at the codes of the fits (32 and 32) made of the output terms alone, so that no offset is counted twice, 0 V on both outputs with ``en`` low, and finite outputs at every step once ``en`` is high. It passes on a hand-written file with known answers, on a realistic hand-written file and on the typical corner's generated file.

Characteristics
---------------

From R7, model rows included. The bench that made each figure is named. The rows from ``replica_feedforward`` on are the project's own, added by the reviews of the plan and with the gain trim of the specification's later revision, which gives the gain trim no figures of its own.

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
     - 0.079466 mV
     - typical
     - met
     - sampler extracted
     - channel
   * - ``function``
     - at most 1 mV
     - 0.079466 mV
     - typical
     - met
     - sampler extracted
     - channel
   * - ``output_common_mode``
     - at least 1.5, at most 2.5 V
     - 1.6334 V
     - fs_hot
     - met
     - sampler extracted
     - channel
   * - ``supply_current``
     - at most 3.3 mA
     - 1.51509 mA
     - typical
     - met
     - sampler extracted
     - channel
   * - ``thd``
     - at most -60 dBc
     - -72.8813 dBc
     - typical
     - met
     - sampler extracted
     - thd
   * - ``thd_mismatch``
     - at most -60 dBc
     - -72.8275 dBc
     - typical sample 10
     - met
     - sampler extracted
     - thd
   * - ``thd_stretch``
     - at most -66 dBc
     - -72.8813 dBc
     - typical
     - met (stretch)
     - sampler extracted
     - thd
   * - ``bandwidth``
     - at least 60 MHz
     - 71.14634 MHz
     - sf_cold
     - met
     - sampler extracted
     - track
   * - ``settling``
     - at most 0.4 mV
     - 0.122745 mV
     - fs_hot
     - met
     - sampler extracted
     - settle
   * - ``feedthrough``
     - at most -54 dB
     - -75.9411 dB
     - fast_hot
     - met
     - sampler extracted
     - hold
   * - ``offset_residual``
     - at most 1.5 mV
     - 0.7473 mV
     - typical sample 20
     - met
     - sampler extracted
     - trim
   * - ``offset_residual_stretch``
     - at most 0.5 mV
     - 0.4823 mV
     - typical sample 18
     - met (stretch)
     - sampler extracted
     - trim
   * - ``offset_untrimmed_sigma``
     - none, reported
     - 5.0107 mV
     - typical, sigma of 20 samples
     - measured (stretch)
     - sampler extracted
     - trim
   * - ``trim_range``
     - at least -0.75, at most 0.75
     - 0.5332 (mean + 3 sigma; mean - 3 sigma is -0.4518)
     - typical, 20 samples
     - met
     - sampler extracted
     - trim
   * - ``trim_procedure``
     - at most 1 LSB
     - 0 LSB
     - typical sample 1
     - met
     - sampler extracted
     - procedure
   * - ``noise``
     - at most 200 uV
     - 175.136 uV
     - fast_hot temp=85
     - met
     - sampler extracted
     - noise
   * - ``startup``
     - at most 5 us
     - 0.2677 us
     - sf_cold
     - met
     - sampler extracted
     - startup
   * - ``model_thd``
     - at most 3 dB
     - 2.5841 dB
     - sf_cold
     - met
     - model against sampler extracted
     - model, run R7
   * - ``model_trim_procedure``
     - at most 1 LSB
     - 0 LSB
     - typical
     - met
     - model
     - model_trim, run R7
   * - ``replica_feedforward``
     - at least 3
     - 3.618078
     - fs_hot
     - met
     - sampler extracted
     - track
   * - ``stack_margin``
     - at least 0.05 V
     - 0.07977029 V
     - fs_hot
     - met
     - sampler extracted
     - channel
   * - ``held_through_input_step``
     - at most 0.4 mV
     - 0.122745 mV
     - fs_hot
     - met
     - sampler extracted
     - settle
   * - ``gain_trim_residual``
     - at most 0.06%
     - 0.04105%
     - typical sample 17
     - met
     - sampler extracted
     - trim
   * - ``gain_trim_step``
     - at most 0.1%
     - 0.0887%
     - typical sample 8
     - met
     - sampler extracted
     - gain
   * - ``gain_trim_monotone``
     - above 0
     - 0.06796%
     - typical sample 6
     - met
     - sampler extracted
     - gain
   * - ``gain_trim_spare``
     - at least 2 codes
     - 15
     - fast_hot temp=27 vdd=3.3
     - met
     - sampler extracted
     - gain
   * - ``gain_procedure``
     - at most 1 LSB
     - 0 LSB
     - typical sample 1
     - met
     - sampler extracted
     - gain
   * - ``model_gain_procedure``
     - at most 1 LSB
     - 0 LSB
     - typical
     - met
     - model
     - model_trim, run R7
   * - ``model_thd_level``
     - at most 3 dB
     - 1.7753 dB
     - fs_hot
     - met
     - model against sampler extracted
     - model, run R7
   * - ``model_offset``
     - at most 0.25 mV
     - 0.0885 mV
     - sf_cold
     - met
     - model against sampler extracted
     - model, run R7
   * - ``thd_gain_ends``
     - at most -60 dBc
     - -72.7132 dBc
     - typical gain=0
     - met
     - sampler extracted
     - thd
   * - ``bandwidth_gain_ends``
     - at least 60 MHz
     - 68.24255 MHz
     - sf_cold gain=63
     - met
     - sampler extracted
     - track
   * - ``gain_drift``
     - at most 0.1%
     - 0.31211%
     - typical sample 19
     - missed (stretch)
     - sampler extracted
     - trim
   * - ``noise_stretch``
     - at most 180 uV
     - 175.136 uV
     - fast_hot temp=85
     - met (stretch)
     - sampler extracted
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

The channel and track benches were repeated on this release's circuits, with the sampler core extracted, at gain codes 0, 32 and 63 (run X3, the channel and track runs of ``make crossings`` on the circuits of commit 1c5eb78, 2026-12-22), at the six crossings above and at two more with low passives, where the gain trim had the least room. Every channel and track row was met at every crossing and code. Settling, feedthrough and start-up in the first table were not repeated. The gain code moves none of the margins, and the bandwidth is lowest at code 63. The last column is the gain trim's least room over V_dsat, of its sense pair and of its tails, in track and at the held levels, at codes 0 and 63 (run H1, bench ``gain_headroom``):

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

.. image:: sampler_layout.png

Only the sampler core is drawn (``layout/hortrack_sampler.tcl``, Magic with the kit's device generators). The picture above is drawn from its GDS by ``layout/plot.py`` (``make layout_plot``). The four followers sit in four p-well islands in one deep n-well on ``vdd``, in the order A B B A so that the halves share a centroid, each island tapped to its own source. Below them C_H (8 units a side) and C_R (2 units a side) are 259 fF MIM units in a common-centroid array of 7 by 6 with a ring of dummies. A substrate tap ring on ``vss`` surrounds the wells and the array. The cell is 126.4 by 116.6 um (14,733 um2). In run R7 it is clean in Magic's full DRC and in the kit's KLayout deck, matches its schematic in LVS (24 devices and 10 ports), and extracts to 601 fF of wiring capacitance. Its bandwidth row on the extracted core, with the rest of the channel on its schematics and the gain trim at mid-scale, is 74.0 MHz at slow_cold, 94.8 MHz at typical and 122.9 MHz at fast_hot.

Magic reads each island's junction to the deep n-well as a linear 120 aF/um2 on the hold node, about a third of the kit's pw2dn junction at the hold node's reverse bias. The THD bench was repeated with the islands' depletion charge from the kit's pw2dn parameters in place of that linear term (``make junction``). This comparison was run on the channel of commit 5c50ea8 (run R3 and the junction runs of that commit), before the gain trim, the diode filters and the fifth corner, and it has not been repeated since:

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

At typical, fast_hot and fs_hot the junction moves THD by less than 0.1 dB. At slow_cold the figure is a cancellation between blocks near -96 dBc, and the junction deepens it by 1.8 dB. An earlier control run there had read 5.7 dB away, but that spread was ngspice's compatibility mode and not the solver: the THD deck reads -90.55 dBc when run outside signoff without ``ngbehavior=hsa``, which the kit's own ngspice init file sets, and exactly R3's -96.26 dBc with it. The top cell carries no junction model.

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

- Only the sampler core is drawn. The other blocks, and the wires between blocks, are schematic with estimated wire loads from a floorplan. The input buffer pair, the output buffer pair and the steering cell already have locked limits of their own, one row each on the drawn cell, and they stand open in ``signoff/pending`` with the steering cell's layout fault until they are drawn.
- The real-number model is held to the transistors on THD at full scale and 4.9 MHz and at -6 dBFS and 2.97 MHz, on its input-referred offset at trim codes 0, 32 and 63, and on both trim procedures. Its THD over frequency was not repeated on transistors.
- Every row runs at the input common mode of 0.9 V. THD alone was run from 0.5 to 1.3 V (run C1).
- The model carries no mismatch, noise, supply dependence or start-up time. Its outputs return at once when ``en`` rises.
- Mismatch runs only at typical. At the eight crossings of ``make crossings`` (run X3, design note on crossed corners) the channel and track rows were met with the gain trim at codes 0, 32 and 63, and THD ran at the three crossings where the gain trim has the least room (-79.1 dBc worst, fs_lowv_hot_rclow at code 63). The gain trim's bias points keep at least 0.118 V over V_dsat at all thirteen corners (run H1). The trims, the procedures, noise, settling and hold were not run at the crossings.
- The held gain drifts by about 0.3% from 27 to -40 C, so a gain trimmed at 27 C misses the stretch row ``gain_drift``. No circuit cancels the channel's own gain drift.
- The noise figure is an estimate: ngspice's .noise in track mode plus 2kT/C_H at unit gain, since ngspice has no periodic noise analysis. The kit gives the logic nfets that are fully on in track (clock gates, enable inverters, the bit drivers of both trims) an undefined or far too small thermal noise. The noise bench bounds each of them from 4kT g_on and its transfer to the output and adds the bound to the total.
- The kit's pw2dn diode can't be used in a transient in ngspice, which gives it about 18 times its charge. The junction comparison uses its parameters in a charge model of the bench instead.
- Magic counts the metal4 top plate of every MIM unit again over metal3, about 4.5% more hold capacitance than the layout has. The extracted rows carry that extra capacitance.
- Supply rejection, ESD, clock duty-cycle variation and short enable pulses are not simulated.
- The 24 pF decoupling of ``clock_high`` in the bias cell is large (about 12,300 um2 of MIM) and has not been traded against a faster rail driver.
