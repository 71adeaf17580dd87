hortrack datasheet
==================

hortrack is a differential track-and-hold for the 10-bit, 10 MS/s SAR ADC of a microcontroller, on SKY130 with g5v0d10v5 devices only. It buffers a multiplexed input pin, samples on the falling edge of ``clk``, and holds the sample on the ADC's capacitor DAC. A 6-bit offset trim is set once on the tester.

Every figure on this page comes from ngspice on the schematic netlists (xschem leaf cells under the hand-written top cell, with estimated wire loads). No block is drawn yet, so no figure comes from an extracted layout, and no figure comes from a model. The run that made each figure is named in the tables.

Operation
---------

While ``clk`` is high the channel tracks. Each half is a pfet source follower on the pin, a switched nfet source follower in deep n-well onto a 2.06 pF MIM hold capacitor (C_H), and a pfet source follower that drives the 2 pF load. The sampler's tail carries 250 uA through a steering pair whose track-side device stays saturated with its gate on ``clock_high``, about 1.4 V. A replica capacitor C_R (0.52 pF, a quarter of C_H) runs from the opposite pin into the tail's diode, so the tail gives up exactly the current that C_H takes and the follower's gate-source voltage stays constant.

On the falling edge of ``clk`` the tail is steered onto the follower's gate node, together with a separate 250 uA pull-down that the replica branch cannot reach, and the follower turns off. About 1 ns later ``mute`` steers the input follower's current to ground, so nothing lifts the gate while the input moves. The sample is ready for the ADC 25 ns after the edge. ``en`` low turns every branch off.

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

Mismatch rows run at typical with fixed seeds (10 samples for THD, 20 for the trim, 3 for the trim procedure).

Output common mode
------------------

The SAR DAC samples at the buffer's output common mode, so it is stated here. It must lie between 1.5 and 2.5 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output common mode
   * - typical
     - 1.99 V
   * - slow_cold
     - 2.18 V
   * - fast_hot
     - 1.82 V

These are from the channel bench in run R2, on the schematic.

Channel gain is 0.876 at typical, 0.888 at slow_cold and 0.865 at fast_hot (bench channel in run R2, schematic).

Offset trim
-----------

The trim DAC steers 63 equal pmos units into the output followers' sources. Each unit mixes a V_SG/R current with about a third of constant-gm current, so the correction per code stays within 1.3% from -40 to 85 C at typical and within 4% at the fast corner (operating points of the bias, trim and output cells). One code moves the input-referred offset by 0.83 to 0.91 mV over the 20 mismatch samples of R2 (bench trim), and the range covers about +/-27 mV. Mid-scale lies between codes 31 and 32.

The production procedure (``trim/procedure.tcl``) runs on the tester with the inputs shorted at 0.9 V:

1. Measure the held differential offset at codes 16 and 47.
2. Interpolate to zero and take the nearest code.
3. Measure that code and its neighbour toward the interpolated zero, and keep the one with the smaller offset.

The measurement is a callback, so the tester, the transistor bench (``bench/offset.tcl``) and a model can each provide it.

Characteristics
---------------

All figures are from the schematic, in the sign-off run R2 (``signoff run signoff/hortrack.toml`` on 2026-12-20, circuits of commit 30b19e8). The bench that made each one is named.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
     - Netlist
     - Bench in run R2
   * - ``function_typical``
     - at most 1 mV
     - 0.092377 mV
     - typical
     - met
     - schematic
     - channel
   * - ``function``
     - at most 1 mV
     - 0.092377 mV
     - typical
     - met
     - schematic
     - channel
   * - ``output_common_mode``
     - at least 1.5, at most 2.5 V
     - 2.1812 V
     - slow_cold
     - met
     - schematic
     - channel
   * - ``supply_current``
     - at most 3.3 mA
     - 1.3827 mA
     - typical
     - met
     - schematic
     - channel
   * - ``thd``
     - at most -60 dBc
     - -72.095 dBc
     - typical
     - met
     - schematic
     - thd
   * - ``thd_mismatch``
     - at most -60 dBc
     - -71.888 dBc
     - typical sample 4
     - met
     - schematic
     - thd
   * - ``thd_stretch``
     - at most -66 dBc
     - -72.095 dBc
     - typical
     - met (stretch)
     - schematic
     - thd
   * - ``bandwidth``
     - at least 60 MHz
     - 98.3 MHz
     - slow_cold
     - met
     - schematic
     - track
   * - ``settling``
     - at most 0.4 mV
     - 0.0040779 mV
     - slow_cold
     - met
     - schematic
     - settle
   * - ``feedthrough``
     - at most -54 dB
     - -81.974 dB
     - slow_cold
     - met
     - schematic
     - hold
   * - ``offset_residual``
     - at most 1.5 mV
     - 0.7342 mV
     - typical sample 17
     - met
     - schematic
     - trim
   * - ``offset_residual_stretch``
     - at most 0.5 mV
     - 0.4029 mV
     - typical sample 14
     - met (stretch)
     - schematic
     - trim
   * - ``offset_untrimmed_sigma``
     - none, reported
     - 5.3544 mV
     - typical, sigma of 20 samples
     - measured (stretch)
     - schematic
     - trim
   * - ``trim_range``
     - at least -0.75, at most 0.75
     - -0.60346 (mean - 3 sigma; mean + 3 sigma is 0.57524)
     - typical, 20 samples
     - met
     - schematic
     - trim
   * - ``trim_procedure``
     - at most 1 LSB
     - 0 LSB
     - typical sample 1
     - met
     - schematic
     - procedure
   * - ``noise``
     - at most 200 uV
     - 173.93 uV
     - fast_hot temp=85
     - met
     - schematic
     - noise
   * - ``startup``
     - at most 5 us
     - 0.1834 us
     - slow_cold
     - met
     - schematic
     - startup
   * - ``model_thd``
     - at most 3 dB
     - none
     - none
     - pending (no model yet)
     - none
     - none yet
   * - ``model_trim_procedure``
     - at most 1 LSB
     - none
     - none
     - pending (no model yet)
     - none
     - none yet
   * - ``replica_feedforward``
     - at least 3
     - 4.7525
     - fast_hot
     - met
     - schematic
     - track
   * - ``held_through_input_step``
     - at most 0.4 mV
     - 0.0040779 mV
     - slow_cold
     - met
     - schematic
     - settle

Curves
------

.. image:: track_response.png

.. image:: thd_spectrum.png

.. image:: settle_step.png

The curves come from ``make plots``, which runs the track, thd and settle benches on the schematic at the typical corner and draws them with ``doc/plots.gp``.

What was not run
----------------

- No block is drawn, so DRC, LVS and the extracted netlist of the sampler core are not run. Every row is on the schematic.
- The real-number model and its comparison with the transistor channel do not exist yet.
- Crossed corners (slow and cold at high supply, fast and hot at low supply, passives against transistors) were not run. The locked corners pair resistors and capacitors with the process.
- Mismatch runs only at typical.
- The noise figure is an estimate: ngspice's .noise in track mode plus 2kT/C_H at unit gain, since ngspice has no periodic noise analysis. In that run 6 to 21 logic nfets, by corner (clock gates, enable inverters and trim bit drivers), are fully on with no drain-source voltage, and the kit gives them an undefined noise density, which ngspice leaves out of the total. They sit off the signal path, at static logic levels.
- Supply rejection, ESD, clock duty-cycle variation and short enable pulses are not simulated.
- The 24 pF decoupling of ``clock_high`` in the bias cell is large (about 12,300 um2 of MIM) and has not been traded against a faster rail driver.
