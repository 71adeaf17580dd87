hortrack datasheet
==================

hortrack is a differential track-and-hold for the 10-bit, 10 MS/s SAR ADC of a microcontroller, on SKY130 with g5v0d10v5 devices only. It buffers a multiplexed input pin, samples on the falling edge of ``clk``, and holds the sample on the ADC's capacitor DAC. A 6-bit offset trim is set once on the tester.

Every transistor figure on this page comes from ngspice with the sampler core as its drawn layout, extracted with capacitance only, and the other blocks as their xschem schematics under the hand-written top cell, with estimated wire loads between blocks. Figures that come from the schematic alone say so, and figures of the real-number model say that they come from the model. Each figure names the run that made it. R3 is ``signoff run signoff/hortrack.toml`` and R3s is ``signoff run signoff/hortrack_sampler.toml``, both on 2026-12-21 on the circuits of commit 5c50ea8. The circuits have not changed since. M1 is ``make records_transfer`` on 2026-12-21 on commit 5697bb6, which runs the model bench at every corner (``signoff sim signoff/hortrack.toml model --samples 0``), the model's sweeps, and the procedure bench at typical.

Operation
---------

While ``clk`` is high the channel tracks. Each half is a pfet source follower on the pin, a switched nfet source follower in deep n-well onto a 2.06 pF MIM hold capacitor (C_H), and a pfet source follower that drives the 2 pF load. The sampler's tail carries 250 uA through a steering pair whose track-side device stays saturated with its gate on ``clock_high``. A replica capacitor C_R (0.52 pF, a quarter of C_H) runs from the opposite pin into the tail's diode, so the tail gives up exactly the current that C_H takes and the follower's gate-source voltage stays constant.

``clock_high`` (1.25 V at typical and 1.40 V at fs_hot, operating point of the channel bench's circuit on the schematic, run by hand in ngspice) is set by device replicas in the bias cell: a diode-connected tail-type nfet at about three times the tail's current density, lifted by the body-effect step of a follower replica whose body is on ``vss``. The tail's drain therefore sits at its Vdsat plus a margin that follows the overdrive and the process, not the resistor corner. The tail units are W=100 L=1.5 and the steering devices W=64 L=0.5, so both devices of the tail stack stay saturated at the input's trough at every corner, fs_hot included.

On the falling edge of ``clk`` the tail is steered onto the follower's gate node, together with a separate 250 uA pull-down that the replica branch cannot reach, and the follower turns off. About 1 ns later ``mute`` steers the input follower's current to ground, so nothing lifts the gate while the input moves. The sample is ready for the ADC 25 ns after the edge. ``en`` low turns every branch off.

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
     - offset trim code, binary; each bit sends its current to ``outp`` when set and to ``outn`` when clear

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

The first three corners are the specification's. fs_hot is a crossing of the project's own, kept as a fourth corner because it left the first cut's tail stack no window. Mismatch rows run at typical with fixed seeds (10 samples for THD, 20 for the trim, 3 for the trim procedure).

Output common mode
------------------

The SAR DAC samples at the buffer's output common mode, so it is stated here. It must lie between 1.5 and 2.5 V. It is 1.989 V at typical, 2.178 V at slow_cold, 1.823 V at fast_hot and 1.656 V at fs_hot (channel bench, run R3).

Figures per corner
------------------

From run R3, sampler extracted. The margins are V_DS over Vdsat of a tail unit and of the track-side steering device with the p input at its 0.7 V trough in track.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - fs_hot
   * - Output common mode
     - 1.989 V
     - 2.178 V
     - 1.823 V
     - 1.656 V
   * - Channel gain, held
     - 0.877
     - 0.888
     - 0.866
     - 0.870
   * - THD at 4.9 MHz
     - -72.8 dBc
     - -96.3 dBc
     - -82.6 dBc
     - -75.9 dBc
   * - Track-mode bandwidth
     - 115.9 MHz
     - 91.0 MHz
     - 148.3 MHz
     - 144.4 MHz
   * - Noise at 85 C
     - 176.1 uV
     - 165.4 uV
     - 187.5 uV
     - 183.1 uV
   * - Tail margin over Vdsat
     - 0.136 V
     - 0.128 V
     - 0.140 V
     - 0.080 V
   * - Track-side margin over Vdsat
     - 0.414 V
     - 0.587 V
     - 0.208 V
     - 0.098 V
   * - Replica ratio (without C_R over with it)
     - 6.76
     - 6.21
     - 5.17
     - 3.52

Offset trim
-----------

The trim DAC steers 63 equal pmos units into the output followers' sources. Each unit mixes a V_SG/R current with about a third of constant-gm current, so the correction per code stays within 1.3% from -40 to 85 C at typical and within 4% at the fast corner (operating points of the bias, trim and output cells, schematic). One code moves the input-referred offset by 0.83 to 0.94 mV over the 20 mismatch samples of R3 (bench trim), and the range covers about +/-27 mV. The untrimmed offset has a sigma of 3.63 mV over those samples. Mid-scale lies between codes 31 and 32.

The production procedure (``trim/procedure.tcl``) runs on the tester with the inputs shorted at 0.9 V:

1. Measure the held differential offset at codes 16 and 47.
2. Interpolate to zero and take the nearest code.
3. Measure that code and its neighbour toward the interpolated zero, and keep the one with the smaller offset.

The measurement is a callback, so the tester, the transistor bench (``bench/offset.tcl``) and the model (``bench/icarus.tcl``) each provide it.

Real-number model
-----------------

``model/hortrack.sv`` is a real-number SystemVerilog model of the macro for the chip's own simulations. It has the macro's pins, with ``real`` for ``vdd``, ``vss``, ``inp``, ``inn``, ``outp`` and ``outn`` and logic for ``clk``, ``en`` and the trim bits. Each half is a chain of blocks, and each block is a cubic around its own operating point followed by a single pole:

.. list-table::
   :header-rows: 1

   * - Block
     - From, to
     - Behaviour
   * - input follower
     - pin to gate node
     - gain, pole, signed second- and third-order terms
   * - sampler, track
     - gate node to hold node
     - while ``clk`` is high, the same four terms
   * - sampler, held
     - gate node at the falling edge of ``clk`` to hold node
     - gain and signed terms, applied at once at the edge; the hold node then stays until ``clk`` rises
   * - output follower
     - hold node to pin
     - gain, pole and signed terms, into 2 pF
   * - trim DAC
     - code to both outputs
     - one weight per bit plus the DAC's own differential offset at code 0

``en`` low drives both outputs to 0 V. ``vdd`` and ``vss`` keep the pin list and are not used, since a parameter file describes one corner. The poles are integrated at a fixed 0.1 ns step. Every number comes from a parameter file that the model reads at time 0 (``+params=FILE``). The model bench writes one at each corner, and ``make model`` copies the typical corner's into ``model/hortrack_typical.params`` for the chip team. The model carries no mismatch, no noise and no start-up time.

The model bench takes every term from the blocks' own runs at the corner, each block fed by its real source and loaded by its next stage, at the DC levels, trim code (32) and loads that it sees in the channel. The input followers are driven from 1 kOhm at 24 levels on Chebyshev nodes over 0.2 V a side around 0.9 V, with ``clk`` held high and the sampler and its tails as load, as operating points at reltol 1e-6. The same run gives the sampler's track terms (hold node against gate node) and, by .ac, both poles. The held terms come from the same levels as a staircase through the input followers, clocked at 10 MS/s, with the output followers, the trim DAC and the 2 pF loads behind the hold nodes, at reltol 1e-5. The gate node is read 1 ns before each hold edge and the hold node 25 ns after it. The output followers are driven at the held level with the held swing, with the trim DAC at code 32 and the 2 pF loads, and the trim DAC's output is read at code 0 and at each single bit. A least-squares cubic on Chebyshev nodes is the Chebyshev projection, so each third-order term gives the block's own HD3 at full scale exactly. The p and n halves are fitted apart and averaged.

The sampler's terms must come from held values. At typical the channel's THD is the hold-edge term: the held value's third-order term is near -72 dBc, against about -95 dBc for the hold node in track, because the falling gate couples onto C_H through the follower's gate capacitance. A sampler described by its track terms would read the channel's THD about 20 dB low. The signs matter too: at slow_cold the input and output followers' third-order terms together cancel most of the sampler's.

Parameters at typical, from ``model/hortrack_typical.params`` (M1). Each term is per half, in volts around the block's operating point.

.. list-table::
   :header-rows: 1

   * - Block
     - Operating point in, out
     - Gain
     - Second order (1/V)
     - Third order (1/V2)
     - Pole
   * - input follower
     - 0.900 V, 2.011 V
     - 0.9732
     - 6.59e-4
     - -9.60e-4
     - 293 MHz
   * - sampler, track
     - 2.011 V, 0.981 V
     - 0.9959
     - 5.56e-5
     - -8.27e-4
     - 188 MHz
   * - sampler, held
     - 2.011 V, 0.903 V
     - 0.9244
     - -1.31e-2
     - 2.42e-2
     - none
   * - output follower
     - 0.903 V, 1.988 V
     - 0.9742
     - 1.25e-3
     - -1.12e-3
     - 164 MHz

The trim DAC's weights at typical are 0.776, 1.550, 3.098, 6.190, 12.357 and 24.655 mV at the output for bits 0 to 5, and its offset at code 0 is -24.27 mV. The input-referred LSB of the model is 0.881 mV.

The model bench compares the model with the transistor channel at every corner (M1). The model runs the THD bench's stimulus and read instants in Icarus (4.921875 MHz, 0.8 Vpp, 128 held samples from 1.0751 us), and its held samples go through the same ngspice fft and spectrum script as the transistors'. The transistor THD is run again inside the bench, since benches share no results. Then the production trim procedure runs with the model as its measurement, at input offsets from -25 to +25 mV in 5 mV steps, against the model's best of all 64 codes.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - fs_hot
   * - THD, model
     - -72.85 dBc
     - -97.22 dBc
     - -83.31 dBc
     - -77.99 dBc
   * - THD, transistors
     - -72.76 dBc
     - -96.26 dBc
     - -82.56 dBc
     - -75.93 dBc
   * - Model error (``model_thd``, at most 3 dB)
     - 0.08 dB
     - 0.96 dB
     - 0.75 dB
     - 2.07 dB
   * - Held channel gain, model
     - 0.876
     - 0.888
     - 0.865
     - 0.869
   * - Input-referred LSB, model
     - 0.881 mV
     - 0.880 mV
     - 0.969 mV
     - 0.910 mV
   * - Procedure against best code (``model_trim_procedure``, at most 1 LSB)
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB

HD3 is the whole THD on both. The model's HD2 cancels between its symmetric halves (below -220 dBc), and the transistors' is -114 to -125 dBc. At fs_hot the model reads 2.07 dB low. The held terms come from a static staircase, and with a moving input the sampling instant shifts with the level, which adds to the held value's third harmonic there. The design note on the held term of a moving input has the hand runs. For the same reason the model's THD does not grow with input frequency, while the channel's may, a little, toward Nyquist.

With the trim DAC's most significant bit at half its units (the planted fault), the DAC's run hands the model the halved weight, and the procedure lands 7 codes from the model's best at typical and up to 14 at the other corners (fault ``trim_msb_halved_model`` in R4, the clean-clone ``.ci/run`` of commit badd211 on 2026-12-21, whose figures for every row equal those of R3 and M1).

The model's own testbench (``model/hortrack_tb.sv``, run by ``make test`` through ``tests/model.test``) checks the held value against the input at the edge, a held value that an input moving during hold does not disturb, the output step of every trim bit, 0 V on both outputs with ``en`` low, and finite outputs at every step once ``en`` is high. It passes on a hand-written file with known answers, on a realistic hand-written file and on the typical corner's generated file.

Characteristics
---------------

From the sign-off run R3, except the two model rows, which come from M1. The bench that made each figure is named. The last three rows are the project's own.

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
     - 0.08634 mV
     - typical
     - met
     - sampler extracted
     - channel
   * - ``function``
     - at most 1 mV
     - 0.08634 mV
     - typical
     - met
     - sampler extracted
     - channel
   * - ``output_common_mode``
     - at least 1.5, at most 2.5 V
     - 1.6556 V (2.1775 V at slow_cold)
     - fs_hot
     - met
     - sampler extracted
     - channel
   * - ``supply_current``
     - at most 3.3 mA
     - 1.4255 mA
     - typical
     - met
     - sampler extracted
     - channel
   * - ``thd``
     - at most -60 dBc
     - -72.763 dBc
     - typical
     - met
     - sampler extracted
     - thd
   * - ``thd_mismatch``
     - at most -60 dBc
     - -72.685 dBc
     - typical sample 1
     - met
     - sampler extracted
     - thd
   * - ``thd_stretch``
     - at most -66 dBc
     - -72.763 dBc
     - typical
     - met (stretch)
     - sampler extracted
     - thd
   * - ``bandwidth``
     - at least 60 MHz
     - 91.022 MHz
     - slow_cold
     - met
     - sampler extracted
     - track
   * - ``settling``
     - at most 0.4 mV
     - 0.057906 mV
     - fs_hot
     - met
     - sampler extracted
     - settle
   * - ``feedthrough``
     - at most -54 dB
     - -81.506 dB
     - fast_hot
     - met
     - sampler extracted
     - hold
   * - ``offset_residual``
     - at most 1.5 mV
     - 0.7201 mV
     - typical sample 17
     - met
     - sampler extracted
     - trim
   * - ``offset_residual_stretch``
     - at most 0.5 mV
     - 0.3944 mV
     - typical sample 18
     - met (stretch)
     - sampler extracted
     - trim
   * - ``offset_untrimmed_sigma``
     - none, reported
     - 3.6347 mV
     - typical, sigma of 20 samples
     - measured (stretch)
     - sampler extracted
     - trim
   * - ``trim_range``
     - at least -0.75, at most 0.75
     - 0.41532 (mean + 3 sigma; mean - 3 sigma is -0.38508)
     - typical, 20 samples
     - met
     - sampler extracted
     - trim
   * - ``trim_procedure``
     - at most 1 LSB
     - 0 LSB
     - typical, 3 samples
     - met
     - sampler extracted
     - procedure
   * - ``noise``
     - at most 200 uV
     - 187.47 uV
     - fast_hot temp=85
     - met
     - sampler extracted
     - noise
   * - ``startup``
     - at most 5 us
     - 0.1943 us
     - slow_cold
     - met
     - sampler extracted
     - startup
   * - ``model_thd``
     - at most 3 dB
     - 2.0664 dB (0.0847 dB at typical)
     - fs_hot
     - met
     - model against sampler extracted
     - model (M1)
   * - ``model_trim_procedure``
     - at most 1 LSB
     - 0 LSB
     - every corner
     - met
     - model
     - model (M1)
   * - ``replica_feedforward``
     - at least 3
     - 3.5206
     - fs_hot
     - met
     - sampler extracted
     - track
   * - ``stack_margin``
     - at least 0.05 V
     - 0.07977 V
     - fs_hot
     - met
     - sampler extracted
     - channel
   * - ``held_through_input_step``
     - at most 0.4 mV
     - 0.057906 mV
     - fs_hot
     - met
     - sampler extracted
     - settle

Crossed corners
---------------

Beyond the four corners above, the short benches were run once at six crossings of the specification's ranges, outside CI, with ``signoff sim`` on 2026-12-21 on the schematic netlists (sampler schematic too) of the final tail stack. Every row was met at every crossing. The lowest stack margin among them is 0.098 V (ss_lowv_hot), against the row's 0.05 V.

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

THD was not run at the crossings. The design note on crossed corners has every figure, and the runs of the first cut, where only fs_hot failed (track-side device 0.051 V into triode).

Layout
------

.. image:: sampler_layout.png

Only the sampler core is drawn (``layout/hortrack_sampler.tcl``, Magic with the kit's device generators). The picture above is drawn from its GDS by ``layout/plot.py`` (``make layout_plot``). The four followers sit in four p-well islands in one deep n-well on ``vdd``, in the order A B B A so that the halves share a centroid, each island tapped to its own source. Below them C_H (8 units a side) and C_R (2 units a side) are 259 fF MIM units in a common-centroid array of 7 by 6 with a ring of dummies. A substrate tap ring on ``vss`` surrounds the wells and the array. The cell is 126.4 by 116.6 um (14,733 um2). In run R3s it is clean in Magic's full DRC and in the kit's KLayout deck, matches its schematic in LVS, and extracts to 601 fF of wiring capacitance. Its bandwidth row on the extracted core is 91.0 MHz at slow_cold, 115.9 MHz at typical and 148.3 MHz at fast_hot.

Magic reads each island's junction to the deep n-well as a linear 120 aF/um2 on the hold node, about a third of the kit's pw2dn junction at the hold node's reverse bias. The THD bench was repeated with the islands' depletion charge from the kit's pw2dn parameters in place of that linear term (``make junction``):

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

.. image:: track_response.png

.. image:: thd_spectrum.png

.. image:: settle_step.png

The three curves above come from ``make plots``, which runs the track, thd and settle benches at the typical corner with the sampler extracted, on commit 5c50ea8, and draws them with ``doc/plots.gp``.

.. image:: model_thd_frequency.png

The model's THD at full scale against input frequency, from 78 kHz to 4.92 MHz at every corner (M1, model). It is flat to within 0.01 dB, since the model's terms are static. Against amplitude at 4.92 MHz it falls by 2 dB per dB, from the figures above at 0 dBFS to -112.8 dBc (typical), -137.2 dBc (slow_cold), -123.3 dBc (fast_hot) and -118.0 dBc (fs_hot) at -20 dBFS. Both sweeps are in ``build/records/`` after the run. No transistor sweep over frequency or amplitude was run.

.. image:: trim_transfer.png

The trim transfer at typical with the input shorted, over all 64 codes, on the model (no injected offset) and on the transistors for mismatch sample 1 of the procedure bench (M1). The model's step is 0.881 mV and its best code 31. The sample's step is 0.852 mV, its offset -22.5 mV at code 0 and +31.2 mV at code 63, and its best code 26, which the procedure also chose. ``make records_plots`` draws both curves with ``doc/records.gp``.

What was not run
----------------

- Only the sampler core is drawn. The other blocks, and the wires between blocks, are schematic with estimated wire loads.
- The real-number model takes static terms. It is held to the transistors on THD at 4.9 MHz and full scale only, and on the trim procedure. Its THD sweeps over frequency and amplitude were not repeated on transistors.
- The model carries no mismatch, noise, supply dependence or start-up time. Its outputs return at once when ``en`` rises.
- Mismatch runs only at typical. THD, trim and the trim procedure were not run at the six crossings.
- The noise figure is an estimate: ngspice's .noise in track mode plus 2kT/C_H at unit gain, since ngspice has no periodic noise analysis. The kit gives the 21 logic nfets that are fully on in track (clock gates, enable inverters, trim bit drivers) an undefined or far too small thermal noise. The noise bench bounds them from 4kT g_on and their transfer to the output, 2.1 to 2.4 uV (1.2 to 1.3% of the total, run R3), and adds the bound to the total.
- The kit's pw2dn diode can't be used in a transient in ngspice, which gives it about 18 times its charge. The junction comparison uses its parameters in a charge model of the bench instead.
- Magic counts the metal4 top plate of every MIM unit again over metal3, about 4.5% more hold capacitance than the layout has. The extracted rows carry that extra capacitance.
- Supply rejection, ESD, clock duty-cycle variation and short enable pulses are not simulated.
- The 24 pF decoupling of ``clock_high`` in the bias cell is large (about 12,300 um2 of MIM) and has not been traded against a faster rail driver.
