Design review
=============

This table holds every finding against the integrator plan and the pixel readout plan, from the first review of the
architecture, the second review of the plan, the review of the loop change and the review of the start-up change, and
the findings of the project's own work on the integrator, the pixel group, the column readout and the datasheets,
with the fix and the test or sign-off run that covers it. The numbers follow the architecture's own review. A finding
whose part is not built yet names the work that will add its coverage, and its row stays on ``signoff/pending`` until
then.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A slew booster made of offset comparators switches too slowly at 1 uA, dumps about 0.21 V into the output when
       it turns off at 100 uA, and is too weak at 40 uA to settle in 45 ns at ff/85 C.
     - serious
     - The boost bank of the plan, switched by ``phi2b``, was built and then replaced, because it disturbed the tail's
       bias line and set the tail back in the middle of settling (finding S1 below). The tail now follows the
       phases: 8 uA in phase 1 and about 80 uA while ``phi2`` is high.
     - ``settle`` bench in the CI run of commit cdf4857, rows ``settle`` (30 samples at tt, worst 39.3 ns) and
       ``settle_at_corners`` (worst 39.5 ns at
       ss/-20 C, 33.7 ns at ff/85 C with cap low). The comparison with the boost is in ``doc/settling.md``, from
       ``blocks/integrator/tail_study.tcl``.
   * - 2
     - Settling at ff/85 C, where gm of the input device falls and linear settling alone takes 35 to 36 ns.
     - serious
     - ``pausize size integrator`` computes the slewing time, the linear settling time and the mean current at every
       corner, and checks 10 % margin at its slowest corner.
     - ``tests/size.test``: the estimate within a factor of 1.5 of the ``settle`` bench at tt, the margin kept, and
       the margin check at unequal corners in both orders and just past 40.5 ns. The ``settle`` bench at every
       corner (``settle_at_corners``).
   * - 3
     - DC gain judged at 1.8 V only, while the gain falls well below 70 dB near the ends of the output range.
     - serious
     - The output works between 1.3 V and 2.3 V and restarts at ``vcm`` after reset. The ``openloop`` bench holds the
       output at 1.3 V, 1.8 V and 2.3 V in turn through a DC-only loop and reports the least gain.
     - ``openloop`` bench: sign-off rows ``dc_gain`` (30 samples at tt) and ``dc_gain_at_corners`` (every corner). The
       least-of-three logic of the deck is tested in ``tests/openloop.test``.
   * - 4
     - ``.noise`` with fully-on thick-oxide switches reads too low or nan, because the kit gives such a switch
       negative thermal noise.
     - serious
     - The ``noise`` bench finds each closed switch from the levels of its gate's control net, probes it with
       1 uA each way from one DC sweep, and runs ``.noise`` on a copy of the netlist in which each closed pair is a
       resistor of its probed value. It fails on nan, on a missing value, on an unparsed line and on a negative part
       above 1 % of the total.
     - ``noise`` bench, rows ``noise`` (30 samples at tt) and ``noise_at_corners``, in the local sign-off of the
       noise work. ``tests/noise.test``: the method on one RC against kT/C within 5 %, one switch's probed
       resistance against a separate operating point with 5 mV across it (815.4 Ohm against 819.4 Ohm), and nan,
       missing, twice-given and unparsed values, a missing required switch and unparsed netlist lines, which fail.
       On the layout of commit e15eee3 at tt, ``.noise`` with the switches as transistors gave 104.3 uV across Ci
       and the bench 106.0 uV.
   * - 5
     - Noise at ff/85 C with cap low totals about 146 uV against 150 uV.
     - serious
     - ``pausize size integrator`` estimates the noise at every corner and at ss/85 C and checks 10 % margin
       (135 uV). The mirror went from gm/ID 11 to 7, which took the noise at ff/85 C from 145.3 uV to 140.6 uV.
       The 135 uV target is missed, and three recorded attempts are in "Noise of the first integrator", section
       "Sizing for margin".
     - ``noise_at_corners`` at ff/85 C, 140.6 uV in the clean-clone CI run of commit b422b77. ``tests/size.test``
       (``size-noise-1``, the estimate against the hand formula, and ``size-noise-2``, the estimate at tt within
       15 % under the bench), and the margin check in both orders and just past 135 uV (``size-margin-5`` to
       ``size-margin-7``).
   * - 6
     - An opened power-down net can leave the off current under the limit, so the fault would go unseen.
     - serious
     - The fault patch (``tests/faults/pd_open.patch``) cuts ``pd`` between the port and its inverter in the tiler,
       and the testbench keeps the reference source on during power-down. The NMOS clamps take ``pd`` straight
       from the port, so only the PMOS clamps and the ``ibias`` switch read active, and the faulted figure is
       about 2.3 uA rather than 50 uA (finding 32).
     - Faults ``pd_open_lvs`` and ``pd_open_off`` in the sign-off of the clean-clone CI run of commit 2fd4e52: LVS
       fails, the port ``pd`` lacking the inverter's two gates, and ``i_off`` at the corners reads 2,293.5 nA to
       2,326.8 nA against 100 nA.
   * - 7
     - An ideal 2 uA source into an opened ``ibias`` branch drives the node to hundreds of volts.
     - serious
     - Every testbench feeds ``ibias`` from a PMOS current source biased by an ideal 2 uA reference.
     - ``blocks/integrator/openloop.sp``, ``dac.sp``, ``settle.sp`` and ``power.sp`` feed ``ibias`` this way, with
       the reference diode on a supply of its own, and so does ``noise.sp``. The ``power`` bench opens the branch,
       and its rows ``i_off`` and ``i_off_at_corners`` read 2.6 nA to 4.4 nA in the CI run of commit e15eee3 and
       2.1 nA to 3.7 nA in the clean-clone CI run of commit b422b77.
   * - 8
     - Active current measured with a +1 V step every cycle adds 7 to 16 uA of output charge that never returns.
     - serious
     - ``settle.i_active_ua`` is the mean ``vdd`` current over ten 10 MHz cycles of alternating steps.
     - ``settle`` bench in the CI run of commit cdf4857, rows ``i_active`` (30 samples, worst 55.9 uA) and
       ``i_active_at_corners`` (worst 54.3 uA at
       ff/85 C). ``tests/size.test`` holds the sizing's phase-weighted mean current, 47.4 uA at tt, within 20 % of
       the bench's 53.3 uA.
   * - 9
     - Wake-up judged against a second, always-on instance fails on the offset difference between the two.
     - serious
     - The final value is the same instance's own mean end-of-phase output, whose cycles must agree within 0.5 mV.
     - ``power`` bench, rows ``wake`` (30 samples at tt) and ``wake_at_corners``, 0.797 us everywhere in the CI runs
       of commits e15eee3 and b422b77. ``tests/power.test`` (final cycles 0.49 mV and 0.51 mV apart, a ramp that never
       settles, an output just past and just inside the band).
   * - 10
     - The plan's benches would need 100 to 120 minutes of CI on 2 cores against 60.
     - serious
     - Simulated time is budgeted per bench, and CI prints the wall time of every step.
     - ``.ci/run`` prints the time of ``make``, of the tests and of the sign-off. The clean-clone run of the
       settling work took 560 s on 2 cores, 372 s of it in the sign-off, where the ``settle`` bench's 33 runs took
       12.4 s to 17.4 s each. The clean-clone run of commit e15eee3, which adds the ``power`` bench, took 2,055 s on
       2 cores, 1,829 s of it in the sign-off, where a ``power`` run took 42.0 s to 68.3 s against its budget of
       25 s and a ``settle`` run 29.4 s to 48.5 s. The clean-clone CI run of commit b422b77, which adds the
       ``noise`` bench and the table corner at ss and 85 C, took 2,148 s on 2 cores: 107 s to build, 165 s of
       project tests and 1,869 s of sign-off, where a ``noise`` run took 6 s to 12.3 s and a ``power`` run 43.4 s to
       59.3 s. The run before it, of commit d6b78a0 with the one-pair probes of finding N9, took 2,878 s.
   * - 11
     - The column line driving Cs directly is kicked by 0.28 V and recovers too slowly.
     - serious
     - A column sample-and-hold buffer joins the chain in the next release, and every testbench drives ``vin``
       through 2 kOhm.
     - The ``settle`` and ``dac`` benches drive ``vin`` through 2 kOhm, and both pass at every corner. The
       ``openloop`` bench holds the sampling switches static, so the source resistance does not bear on it.
   * - 12
     - At ss/-20 C the tail node sits near 0.25 V, so a prediction from the nominal mirror ratio is wrong.
     - minor
     - The tail devices use L = 2 um, and each prediction is read from the corner's table at the device's own terminal
       voltages, which the sizing solves for at that corner.
     - ``trust`` bench at every corner in the sign-off of the clean-clone CI run of commit 2fd4e52: ``mtail`` and
       ``mbank`` within 1.2 % of the record in ID in both states at ss/-20 C. ``tests/size.test`` (phase 1 tail
       current within 1.6 uA of 8 uA, phase 2 current between 60 uA and 100 uA at every corner, input pair currents
       summing to the tail).
   * - 13
     - Switches and clamps carry no current, so a relative error against them is 0/0.
     - minor
     - Only devices that carry bias current are predicted, and the design record lists the ones left out.
     - ``tests/trust.test`` (``trust-compare-4``, a device predicted and measured without current left out and
       listed; ``trust-compare-5``, one predicted without current that carries some reads as a large error;
       ``trust-compare-6``, a device without a prediction listed). ``tests/size.test`` (switches and clamps listed
       as left out). The ``trust`` bench prints the devices left out in each state.
   * - 14
     - The gain select branch tested at exactly the 2 % trip limit, where comparator noise decides.
     - minor
     - The branch test uses the threshold plus and minus 3 % of the range.
     - Rows ``gain_select_branch`` (30 samples) and ``gain_select_branch_at_corners`` in the pixel sign-off of
       the clean-clone CI run of commit 42e3a2e: every comparator picked the right branch at both sides. ``tests/gainsel.test`` (a pick short of a
       full logic level is not right).
   * - 15
     - One row of NMOS fingers would be about 90 um wide.
     - minor
     - The tiler folds every device group into rows of at most 64 um.
     - ``tests/tile.test`` (folding just past the row limit). The stretch row ``width`` prints the layout width.
   * - 16
     - Settling at 25 MHz cannot reach 20 ns, since linear settling from the end of the boost alone takes about 25 ns.
     - minor
     - None, because it is a stretch row. It is measured and printed. Three attempts are recorded in
       ``doc/settling.md``, the best within the current limit at 33.7 ns, and the analysis there puts 20 ns out of
       reach within 60 uA.
     - ``settle`` bench, stretch row ``settle_25mhz`` (missed, 39.5 ns at ss/-20 C).

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - With Cs/Ci = 1 and a 1 V reference span, the two choices of a 2-level DAC move the first integrator output
       1 V apart, the width of its 1.3 V to 2.3 V window. A free second-order CIFF loop reaches 0.376 V after
       reset, 924 mV below the window. The ideal 2-level loop also resolves only about 2,700 levels in 200 cycles,
       not the 20,100 that the plan counted.
     - serious
     - The loop is CIFF with a 3-level DAC, a 0.85 V reference span, a centre of 1.8 V, a dead band of 0.7 and
       350 cycles, and Cs is split into two halves for the middle level ("First integrator range in the
       incremental loop").
     - Sign-off rows ``loop_window`` and ``loop_levels`` (``blocks/integrator/loop.tcl`` with Csa, Csb and Ci read
       from the extracted netlist). ``tests/loop.test``, ``tests/loopmodel.test``, and the second simulation of
       the loop in ``tests/loop_second.tcl`` against the model's levels.
   * - 18
     - A comparator and a bench that both read "high gain below the threshold voltage" agree with each other and
       pick the saturated high-gain sample for a bright pixel.
     - serious
     - Threshold and range are collected signal below the reset level, and high gain is picked above the threshold
       voltage ("Pixel and column readout: rules for the benches").
     - Rows ``gain_select_branch`` and ``gain_select_branch_at_corners`` in the pixel sign-off of the clean-clone CI run of commit 42e3a2e, with
       charge injected into the extracted pixel. Planted fault ``cin_on_g2_branch``. ``tests/gainsel.test`` (a
       low-gain pick below the threshold and both picks the wrong way round are not right).
   * - 19
     - A rising step alone passes row settling while the falling step, discharged by the bias sink only, slews for
       about 3 us.
     - serious
     - The ``column`` bench takes the slower of a rising and a falling 1 V step, and the sizing sizes the bias for
       the falling one.
     - Row ``row_settle`` in the pixel sign-off of the clean-clone CI run of commit 42e3a2e (1.33 us to 1.37 us, the falling step the slower at every corner). ``tests/column.test`` (steps 10 ns either
       side of the limit, a slower rise or fall in either order, a line still moving fails) and
       ``tests/column_size.test`` (the slower step sets the current).
   * - 20
     - A binned-sum bench whose patterns all share one total charge passes a clipped or nonlinear readout.
     - serious
     - The ``binning`` bench calibrates with one unequal pattern at 50 % of the binned range and reads five
       unequal patterns at 2 %, 10 %, 25 %, 75 % and 100 %. It refuses a pattern within 10 % of the calibration's
       total and a set that does not reach below 5 % and above 95 % of the range.
     - Row ``binned_sum`` at every corner in the pixel sign-off of the clean-clone CI run of commit 2d6f490
       (worst 0.82 % at ff/85 C). ``tests/binning.test``: a follower that stops at 80 % of the range reads 20 %
       off, a pattern 2.01 % off fails and 1.99 % passes, with the worst first or last and of either sign, and a
       calibration at the same total as the patterns is refused. Planted fault ``bin_open_sum``.
   * - 21
     - The column bias row reports the value that the sizing chose, not the current that flows.
     - serious
     - ``column.i_bias_ua`` is the current measured through the extracted bias source at the highest line level.
     - Row ``column_bias`` in the pixel sign-off of the clean-clone CI run of commit 42e3a2e (6.51 uA to 6.53 uA). Planted fault ``ref_single_bias``.
       ``tests/column.test`` (against an operating point of the mirror alone, within 1 %).

Findings of the loop change review
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - A separate middle reference sets the linearity, since its error times the input-dependent count of middle
       decisions bends the transfer curve. 200 uV off leaves 1.7 to 2.0 LSB after a gain and offset fit.
     - serious
     - No middle reference. Cs is split into Csa and Csb with the selects ``daca`` and ``dacb``, the middle level
       puts one half on each reference, and the modulator swaps the halves at each middle decision. Each reference
       switch is gated by ``phi2d``, so no code joins ``vrefp`` to ``vrefn``. The capacitor array puts Csa, Csb
       and Ci on one centroid.
     - Sign-off row ``dac_step`` (``blocks/integrator/dac.tcl``: all four codes, both middle codes included, at
       every corner on the extracted block). The loop rows run with the extracted halves. ``tests/loopmodel.test``
       (halves 0.5 % apart, swap on against swap off), ``tests/dac.test`` (unequal halves shift only the middle
       codes), ``tests/tile.test`` (one centroid for Csa, Csb and Ci).
   * - 23
     - With the dead band at 0.5, comparator thresholds 5.3 mV inward take the first integrator past the margin,
       and 10.6 mV inward take it outside 1.3 V to 2.3 V.
     - serious
     - The nominal dead band is 0.7, and the window holds for dead bands from 0.5 to 0.85, which leaves each
       threshold +/- 16 mV of offset.
     - Sign-off rows ``loop_window`` and ``loop_levels``, each the worst of the dead bands 0.55, 0.7 and 0.85 and
       of the two cases with one threshold at each edge of the budget.
       ``tests/loop.test`` and ``tests/loopmodel.test`` (a dead band just past the edge where the window is left).
   * - 24
     - A fixed threshold voltage for gain select misses the trip row at the corners, because the follower's reset
       level moves by about 150 mV, and a bench that drives the column directly passes such a design.
     - serious
     - The comparator compares the high-gain sample with the same pixel's reset sample less the threshold, and both
       gain select rows are measured through the extracted pixel with injected charge at every corner.
     - Rows ``gain_select_trip``, ``gain_select_branch`` and their rows at every corner in the pixel sign-off of
       the clean-clone CI run of commit 42e3a2e (0.28 % to 0.75 % of the range over 30 samples and 0.38 % to 0.84 % at the corners). The corners move the line's reset level from 1.127 V at ss/-20 C to 1.231 V at ff/85 C, and each comparator follows its
       own pixel.
   * - 25
     - A clocked transient with a forced 0.05 ns step makes ``power`` and ``settle`` alone take about 52 minutes of
       2 cores.
     - serious
     - Benches give ngspice a time step of 0.2 ns or more and let it place its own points at the clock edges, and
       each bench keeps to the run-time budget of the plan.
     - The ``dac`` bench runs ``.tran 0.2n 400n``. A copy of its deck with ``.tran 0.05n 400n``, run at ff/85 C on
       the extracted layout of this release, gave every step within 0.06 mV of the 0.2 ns run. CI prints the wall
       time of every step, and each landing records the whole CI time on 2 cores.
   * - 26
     - The phase 1 path of the 2 kOhm source and two switches has a time constant up to 4 ns, so a 0.765 V kick
       takes about 39 ns of the 47 ns phase to settle to 41.5 uV.
     - minor
     - Every switch keeps its time constant with the capacitance it switches under 1 ns at every corner, with the
       MiM capacitance of that corner and 0.2 pF more for wiring and junctions. The modulator model will take in the
       settling error of both phases.
     - ``tests/size.test`` (every switch under 1 ns, cap setting of each corner). The ``dac`` bench drives ``vin``
       through 2 kOhm. The loop model with settling errors is modulator work (``unbuilt:modulator``).
   * - 27
     - Beyond the reference span the first integrator runs away and clips, and the OTA's recovery within reset is
       not benched.
     - minor
     - The modulator release adds a bench of an overrange conversion followed by a normal one.
     - Not built yet (``unbuilt:modulator``).

Findings of the table change
----------------------------

The compact tables replaced the text tables of the first landing. These findings list the ways in which a table can
give wrong figures without an error that were found while the binary form was written.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A table built for another unit finger, grid, corner or model library is read as if it were current, and the
       sizing gives wrong figures with no error.
     - serious
     - The header names the finger's model and geometry, the corner's process and temperature, the model library,
       the grid and what ID is. The reader compares them with the present definitions and refuses a mismatch, and
       ``make`` sweeps such a corner again.
     - ``tests/table.test`` 8.1 to 8.11, each tolerance with a case just inside and one just past it.
   * - T2
     - A binary table that is cut short, garbled on disk or written in the other byte order gives numbers that look
       plausible.
     - serious
     - The header gives the data's length and CRC-32, and the data begins with a float32 1.0 as a byte-order mark.
     - ``tests/table.test`` 7.2 to 7.9.
   * - T3
     - The coarser VGS step (20 mV against 10 mV) raises the interpolation error of ID below threshold, where ID is
       exponential.
     - moderate
     - ID, gm, gds and gmb are interpolated along VGS in their logarithm.
     - ``tests/table.test`` 9.2, which holds every figure at five fixed points in each of the 21 tables to the text
       tables' error against ngspice plus a small slack. 9.4 shows that a table of the wrong corner fails it.
   * - T4
     - Halfway between two VSB rows in weak inversion, VTH is off by up to 1.8 mV because it bends with VSB, so ID is
       off by up to 6.9 % and gmb by up to 11 % at ss/-40 C. The text tables had the same error.
     - moderate
     - None in this change, because the VSB grid is the one of the first landing. A finer VSB step below 1 V, or a
       quadratic fit of VTH across three VSB rows, would cut it. The ``trust`` bench will measure what it does to the
       integrator's devices.
     - ``tests/table.test`` 9.2 prints the worst error of each quantity. The ``trust`` bench is later work (pending
       rows ``integrator:spec:gm_match`` and ``integrator:spec:id_match``).

Findings of the settling work
-----------------------------

The tail boost of the plan was replaced by a tail that follows the phases, and the work found and fixed the
following. Each change was judged with the ``settle``, ``dac`` and ``openloop`` benches before it was kept.
``doc/settling.md`` gives the figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The boost bank as first drawn disturbs ``vbn`` when it switches, and ending the boost 14 ns into phase 2 steps
       the tail back while the output settles. Redrawn on a line of its own, it still settled 10 ns to 20 ns later
       than a tail that follows the phases at the same mean current.
     - serious
     - The tail follows the phases: ``mtail`` always on, ``mbank`` switched by ``phi2``. The ``phi2b`` port is gone.
     - ``settle`` rows at every corner and in 30 samples. ``blocks/integrator/tail_study.tcl`` for the comparison.
   * - S2
     - The 2 uA branches let the bias lines recover from each kick with a time constant of about 100 ns, and the
       output crept with them through the held phase 2.
     - serious
     - Each line is fed through a switch that opens while ``phi1`` is low and holds its level on eight MiM units of
       decoupling in the ring of the capacitor array.
     - ``settle`` rows. The bench prints each line's largest excursion.
   * - S3
     - The tail's step at the start of phase 2 draws charge from the summing node through the input device, so every
       phase 2 ends 7 mV to 21 mV high, a step error of the ``dac`` bench (the ``dac`` deck on the schematic with the
       wiring of the first layout, a probe of this work).
     - serious
     - ``mcomp``, a third of the pair's fingers with its gate on the summing node and its channel on the bank node,
       returns that charge.
     - ``dac_step`` at every corner (worst 5.9 mV at ff/85 C in the CI run of commit cdf4857).
   * - S4
     - At 8 uA in phase 1 the OTA cannot slew the output back by 1 V in reset, and the ``dac`` bench, which resets
       every cycle, gave step errors up to 94 mV.
     - serious
     - A second reset switch pulls the output to ``vcm`` while ``rst`` is high.
     - ``dac_step`` at every corner.
   * - S5
     - Risers of clocks, selects and the input beside the top plate of Cs and the summing node land their edges on
       Ci. One layout gave step errors of 27 mV to 57 mV at ff/85 C (``signoff sim`` of the ``dac`` bench on an
       intermediate layout of this work).
     - serious
     - The tiler keeps every riser 3 um and every clock, select, reset, power-down and input riser 6 um from the
       quiet nets (``ct``, ``vsum``, ``vout``), gives those nets a gap of the capacitor array each, and leaves an
       empty track each side of them in every channel.
     - ``dac_step`` at every corner. ``tests/tile.test`` (guards in both orders, just inside and past each, empty
       tracks).
   * - S6
     - The NAND and NOR selects drew 10.8 uA from ``vdd`` to charge the DAC switch gates, which left too little of
       the 60 uA for the tail.
     - serious
     - Each select passes ``phi2d`` or ``phi2d_n`` through a transmission gate while its code is chosen, so the gate
       charge comes from the clock lines, as for the sampling switches. The column's clock drivers, outside this
       block, carry it, and the active current row of this block no longer counts it.
     - ``tests/size.test`` (each select passed only while its code is chosen). With ``pd`` high, the select logic
       drew 0.03 uA in a probe of this work.
   * - S7
     - The bank's kick raises the held ``vbn`` and with it the phase 2 current, by an amount that varies with
       mismatch. The active current spreads from 48.4 uA to 55.9 uA over the 30 samples (CI run of commit cdf4857).
     - minor
     - The sizing estimates the kick from the table's ``cgg`` and counts it in the phase 2 current and the mean
       current. The margin to 60 uA is 4.1 uA in the worst sample.
     - ``i_active`` in 30 samples. ``tests/size.test`` (mean current within 20 % of the bench).
   * - S8
     - The held lines float while ``phi1`` is low, so a DC operating point of the phase 2 network leaves them to
       leakage. The ``openloop`` bench found no unity-gain frequency.
     - minor
     - The ``openloop`` bench ties each held line to its branch through 10 MOhm, which is open at the frequencies of
       its sweep.
     - ``openloop`` at every corner.
   * - S9
     - With its two transients the ``settle`` bench took 12.4 s to 17.4 s a run in the CI run on 2 cores, against
       the plan's 15 s.
     - minor
     - The current run uses a 1 ns step, which moved the figure by 0.03 %. The steps keep 0.2 ns, since 0.5 ns moved
       the settling time by 0.12 ns and 1 ns by 0.74 ns.
     - CI wall time of the sign-off, 372 s on 2 cores at this landing.
   * - S10
     - The power bench will stop the clocks in power-down, and the held lines then float or follow their branches
       according to the level at which ``phi1`` stops.
     - minor
     - Every line and every branch node has its own clamp, so either state is clamped. The start-up latch holds its
       branches' switches closed in power-down, so every start-up node sits on a clamped line.
     - ``power`` bench, which stops the clocks in phase 1, rows ``i_off`` and ``i_off_at_corners``. The run with the
       clocks stopped in phase 2 (``phi1`` low) at every corner is recorded in ``doc/power.md``.
   * - S11
     - Each held line charges only through its 2 uA branch, only while ``phi1`` is high, and into its decoupling.
       In a probe of the extracted layout at tt, with ``pd`` falling at 0.1 us and the clocks running, ``vbn``
       reached its level after about 1.1 us, ``vbpc`` after about 2.1 us, and ``vbnc`` was still about 75 mV low at
       3.1 us, against a wake-up row of 2 us.
     - serious
     - Each line has a start-up branch that charges it at 16 uA to its reference's level in the reset that follows
       a power-down (findings 28 and W1 to W3).
     - ``power`` bench, rows ``wake`` (30 samples at tt) and ``wake_at_corners``. The lines' charging with ``rst``
       held high is recorded in ``doc/power.md`` and compared with the sizing's estimate in
       ``tests/power_sim.test``.

Findings of the start-up review
-------------------------------

The start-up branches, the wake-up sequence, the noise and trust benches as changed for the held bias lines, the row
at ss and 85 C and the CI budget were reviewed before this work. The findings are numbered as in that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - Start-up branches mirrored from a reference node that is clamped at the fall of ``pd`` carry nothing, and a
       line joined to its reference node while its start-up branch runs gains only load. The joined loop has a
       gain of 8/9 and latches at a mirror error of 12.5 %.
     - serious
     - The hold switches have a second switch in series that opens while the start-up latch ``wake`` is high, so
       each line is fed by its start-up branch alone. Each branch mirrors its line's reference branch at eight
       times the current into eight times the diode fingers, through a diode node of its own that a transmission
       gate joins to the line.
     - ``power`` bench at every corner and in 30 samples, and the runs with ``rst`` held high at every corner,
       recorded in ``doc/power.md`` with each line's level and the supply current. ``tests/size.test``
       (``size-startup-1`` to ``size-startup-5``: the eightfold copies, the gates of the sources, no start-up node
       on a reference node, the switches on ``wake``, and the latch's sequence). ``tests/power_sim.test`` (the
       levels with ``rst`` held against the design record).
   * - 29
     - GBW taken as the unity-gain frequency, which the mirror node's pole holds to about 0.8 of the GBW.
     - serious
     - The ``trust`` bench reads the GBW as the open-loop gain at 2 MHz times 2 MHz, and predicts gm1/(2 pi CL) with
       the wiring of ``vout``, the summing node and across Ci read back from the extracted netlist. It prints the
       unity-gain frequency and the phase margin beside it.
     - ``trust.gbw_err_pct`` at every corner in the sign-off of the clean-clone CI run of commit 2fd4e52 (7.8 % to
       9.5 %, with the unity-gain frequency at about 0.86 of the GBW). ``tests/trust.test`` (``trust-gbw-4``, the
       read against a hand single-pole calculation, with and without a second pole).
   * - 30
     - The ``trust`` bench compares a phase 2 operating point with predictions of phase 1.
     - serious
     - The design record predicts phase 1 and phase 2 with the bank on at its mirror current and its switch's drop
       solved, and the ``trust`` bench runs both operating points against them, ``mbank`` included in phase 2.
     - ``trust.gm_err_pct`` and ``trust.id_err_pct`` at every corner in both states in the sign-off of the
       clean-clone CI run of commit 2fd4e52 (gm within 2.1 % and ID within 2.2 % of the record and the table).
       ``tests/size.test`` (``size-phase2-1`` to ``size-phase2-3``).
   * - 31
     - ``power`` and ``noise`` at 33 runs each, and faults re-running the sampled rows, bring the CI run close to
       60 minutes on 2 cores.
     - serious
     - The ``power`` bench runs its clocked part at a 1 ns step, and its off run, where nothing switches, at
       10 ns. The faults are to re-run the rows at the corners only.
     - The comparison of the clocked part at 0.2 ns and 1 ns is recorded in ``doc/power.md``. Each fault re-runs
       one row at the corners only: the five faults took 229 s of the sign-off in the clean-clone CI run of commit
       2fd4e52, which took 2,002 s on 2 cores in all. A ``power`` run misses its budget of 25 s, taking 33.5 s to
       55.5 s in that run.
   * - 32
     - With the power-down inverter's input cut, ngspice finds the floating gate singular, and a bench that does
       not converge does not catch the fault.
     - minor
     - The ``power`` bench gives every node a shunt of 1e12 Ohm (``.option rshunt``), which adds under 10 pA each.
     - ``tests/power_sim.test`` (``power-sim-1.2``: the bench's deck solves the off state of the schematic with the
       inverter's input cut). The block then drew 2.05 uA at tt, the reference current flowing through the closed
       ``ibias`` branch into the clamped ``vbr``, so the fault's expected figure is about 2 uA rather than the
       50 uA of finding 6. The fault ``pd_open_off`` in the sign-off of the clean-clone CI run of commit 2fd4e52
       converged at all three corners (2,293.5 nA to 2,326.8 nA against 100 nA).

Findings of the start-up work
-----------------------------

These were found while the start-up branches and the ``power`` bench were built. Each was judged with the ``settle``,
``dac`` and ``power`` benches on intermediate layouts of this work before the fix was kept.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A start-up diode hung on its line, with its switch in its source, draws charge from the line as the switch
       opens, while its floating source charges up. ``vbn`` fell by 40 mV when ``rst`` fell, and ``vbr`` and ``vbpr``
       followed (``settle`` deck at tt on an intermediate layout of this work).
     - serious
     - Each branch drives a diode node of its own, and a transmission gate joins that node to the line. Each
       source's switch sits in its drain, so it adds no mirror error.
     - ``settle`` rows at every corner and in 30 samples. ``tests/size.test`` (``size-startup-3`` and
       ``size-startup-4``).
   * - W2
     - Start-up branches that run in every reset, as the plan had them, disturb the reference nodes when they are
       cut at the fall of ``rst``: in the first phase 2 of a conversion ``vbn`` stood 25 mV low and ``vbr`` 45 mV
       low, and the ``settle`` bench gave 60 ns at tt (``settle`` deck on an intermediate layout of this work).
     - serious
     - A latch of three NOR gates sets ``wake`` while ``pd`` is high and clears it when ``rst`` falls with ``pd``
       low. The branches run in the reset that follows a power-down and in no conversion's reset, which departs
       from the plan (section "Power-down and start-up"). The ``settle`` and ``dac`` decks start the latch
       cleared, as every conversion after the first finds it.
     - ``settle`` and ``dac_step`` rows. ``tests/size.test`` (``size-startup-5``, the latch's sequence from the
       design record). ``power`` bench rows.
   * - W3
     - Sources of ``vbn`` and ``vbnc`` mirrored from ``vbpr`` load it with 16 long PMOS gates, which only its 2 uA
       branch charges. ``vbnc`` stood at 0.43 V 0.55 us after ``pd`` fell (``power`` bench at tt on an
       intermediate layout of this work).
     - serious
     - The sources of ``vbn`` and ``vbnc`` mirror the diode node of the ``vbpc`` start-up branch, which carries
       16 uA at the level of ``vbpr``. ``vbpr`` keeps only its own gates.
     - ``power`` bench runs with ``rst`` held high at every corner (``doc/power.md``), and ``tests/power_sim.test``
       (each line's charging within a factor 1.6 of the sizing's estimate).
   * - W4
     - The re-tiled layout ran the ``phi2`` and ``phi2d`` risers beside the held ``vbn`` riser: 18.7 fF kicked
       ``vbn`` at each start of phase 2 by about 45 mV more than the bank, and the active current rose to
       67.8 uA at tt (``settle`` on an intermediate layout of this work).
     - serious
     - The tiler keeps every noisy riser ``riser_guard`` (3 um) from the held lines ``vbn``, ``vbnc`` and ``vbpc``
       and gives them an empty track on each side in every channel.
     - ``i_active`` rows and the ``settle`` bench's kicks. ``tests/tile.test`` (``tile-risers-15`` and
       ``tile-risers-16``, both orders and the plain case).
   * - W5
     - The ``daca`` riser passed over the summing node's pins in a channel: 1.43 fF from ``daca`` to ``vsum``
       against about 0.4 fF from each other select, and the step error of code 01 reached 8.5 mV at ff/85 C
       (sign-off run of an intermediate layout of this work).
     - moderate
     - No noisy riser passes over the summing node's pins in a channel it crosses. The riser pitch went from
       1.0 um to 0.8 um, which keeps the block narrower than before (66.8 um against 68.75 um).
     - ``dac_step`` at every corner. ``tests/tile.test`` (``tile-risers-17`` and ``tile-risers-18``). The remaining
       difference between the two middle codes at ff/85 C, about 6.5 mV, is not traced.
   * - W6
     - A ``rst`` edge inside the off current's window: the output swings from above ``vdd``, where it floats after
       ``pd`` rises, to ``vcm``, and draws about 80 fC from ``vdd``. The window read 84 nA against 2.5 nA of
       leakage (``power`` bench at tt on an intermediate layout of this work).
     - moderate
     - ``rst`` rises 0.5 us into power-down, before the window.
     - ``i_off`` rows. ``tests/power_sim.test`` (``power-sim-1.1``, the off current against an operating point of
       the off state).

Findings of the noise work
--------------------------

These were found while the ``noise`` bench was built and the integrator was sized again for noise and for the row
at ss and 85 C. Each was judged with ``signoff sim`` on the extracted layout of a candidate sizing of this work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The first probe of 10 uA drove the series hold switch of ``vbpc``, whose PMOS passes ``vbpr`` with little
       drive, 1.9 V off its operating point, and it read 194 kOhm at ss/-20 C, past the 100 kOhm that counted as
       closed. A probe of 1 uA with ``reltol=1e-6`` and ``vntol=1e-10`` then failed to converge in 6 of 33 runs of
       the sign-off.
     - moderate
     - The probe is 1 uA with ``reltol=1e-5``, which resolves the bank switch's 95 Ohm and converges in every run,
       and a pair counts as closed under 1 MOhm. The same switch reads 30.3 kOhm at ss/-20 C.
     - ``noise`` rows, all 33 runs. ``tests/noise.test`` (``noise-6.1`` to ``noise-6.3``, 0 Ohm, a negative value
       and a value just past 1 MOhm).
   * - N9
     - The sign-off runs ngspice in its HSPICE mode (``ngbehavior=hsa`` in the ``.spiceinit`` it supplies), where
       every point of a DC sweep starts with gmin stepping. With the probe sweep of one pair at a time, a
       ``noise`` run took 32.9 s to 79.0 s (median 51.6 s) in the clean-clone CI run of commit d6b78a0, about
       14 minutes of its 2 cores, where the probe deck alone ran in 6 s without that mode.
     - serious
     - One sweep of three points probes every closed pair at once, since each probe's current returns through
       its own switch. At tt the values agree with one-at-a-time probes within 0.1 %, and the probe run takes
       5.6 s in that mode.
     - ``tests/noise.test`` (``noise-3.2``, two switches in series on a shared net, probed together, against
       5 mV across each). The ``noise`` bench's wall time in the CI run of this landing.
   * - N2
     - A phase 1 tail of 2 uA settled at ss and 85 C in 43.8 ns, but the ``dac`` step error rose to 30.5 mV to
       39.9 mV, because the OTA at 2 uA cannot settle the kick of the reset switches in the 20 ns between the end
       of ``rst`` and ``phi2``.
     - serious
     - The phase 1 tail stays at 8 uA.
     - ``dac_step`` at every corner, 3.1 mV to 4.9 mV in the clean-clone CI run of commit b422b77.
   * - N3
     - An input pair at L = 0.5 um settles faster, but the DC gain fell to 64.3 dB to 66.5 dB, while the sizing
       estimated 71.9 dB to 75.6 dB for it.
     - serious
     - The pair stays at L = 1 um. The sizing's gain estimate holds only for the lengths it was compared at.
     - ``dc_gain`` and ``dc_gain_at_corners``, 84.3 dB to 89.4 dB in the clean-clone CI run of commit b422b77.
   * - N4
     - The active current of the 30 samples spreads by 1.5 uA (sigma) about the tt figure, set by the mismatch of
       the single reference finger ``mref``. A reference of four times the area cut the sigma to 0.87 uA, but an
       L = 4 um reference moved the mirror ratio with the corner and a stacked L = 2 um reference raised every
       mirrored current by about 9 %.
     - moderate
     - None kept. The spread is what limits the phase 2 current, and the attempts are in "Settling of the first integrator", section "Settling at ss and 85 C".
     - ``i_active``, at most 55.8 uA over 30 samples in the clean-clone CI run of commit b422b77.
   * - N5
     - The row ``settle_slow_hot``: 51.2 ns at ss and 85 C against 45 ns. Every sizing that met it broke the
       ``dac_step``, ``dc_gain`` or ``i_active`` row or came within 1 uA of 60 uA.
     - serious
     - None. The row stays on ``signoff/pending`` with its figure, and the three recorded attempts and the
       analysis are in "Settling of the first integrator", section "Settling at ss and 85 C".
     - ``settle_slow_hot`` in every sign-off, printed as missed.
   * - N6
     - The sizing's 10 % margin on noise at ff/85 C: 140.6 uV against 135 uV. The pair alone leaves about 53 uV for
       every other source.
     - moderate
     - The mirror at gm/ID 7 took 4.7 uV off. Three recorded attempts are in "Noise of the first integrator", section "Sizing for margin". The row itself
       passes with 6 % margin.
     - ``noise_at_corners`` at ff/85 C.
   * - N7
     - The sizing's estimates err low where the bench is binding: settling at ss and 85 C 39.9 ns against 51.2 ns,
       and noise at ff/85 C 132.2 uV against 140.6 uV, so the sizing reports both margins as kept.
     - moderate
     - The summary names what the noise estimate holds (the pair, the mirror and kT/Cs), and the documents give
       the bench's figures beside the estimates.
     - ``tests/size.test`` (``size-settle-1``, ``size-noise-2``), against the ``settle`` and ``noise`` figures at tt
       in ``tests/cases``.
   * - N8
     - The ``.noise`` sweep starts at 1 kHz, as the plan defines it. Starting at 10 Hz raised the noise across Ci
       by 8.8 % in V2 at tt on the schematic, all of it flicker noise (a trial of this work).
     - minor
     - None. Each conversion starts with a reset and lasts 35 us, so noise below a few kilohertz is largely taken
       out by the reset.
     - "Noise of the first integrator", section "How the bench measures it".

Findings of the trust work
--------------------------

These were found while the ``trust`` bench and the planted faults were built. Each was judged with ``signoff sim``
on the extracted layout, in a copy of the project for the faults.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - ngspice buffers what it prints and writes its messages at once, so a note of gmin stepping from the second
       operating point landed inside a printed line of the first, and the bench could not read it.
     - moderate
     - The bench helper catches ngspice's messages apart and puts them after its output in the log. Every bench
       that reads a log gains from it.
     - ``trust`` bench, every line between its markers read in each of its runs in the clean-clone CI run of commit
       2fd4e52. ``tests/trust.test`` (``trust-log-1``, the messages of a stand-in ngspice put after its output with
       its lines whole; ``trust-read-2``, an unread line fails).
   * - T2
     - The tail fault could not be tiled. With a quarter of the tail's fingers the bottom rows fold into three, and
       ``vbn``, which may rise only in the gaps between capacitor columns, found every gap taken by longer risers.
       A smaller design of the same block would fail the same way.
     - serious
     - A net that finds no riser column moves ahead of the others and the placement starts again. The landed layout
       is unchanged (KLayout's layout diff of the GDS before and after).
     - ``tests/tile.test`` (``tile-risers-6.1`` and ``tile-risers-6.2``). Fault ``tail_quarter`` in the sign-off
       of the clean-clone CI run of commit 2fd4e52 (192.7 ns to 195.4 ns).
   * - T3
     - With W and L swapped in the table sweep, the sizing cannot run: no transmission gate of up to 16 fingers is
       fast enough, and the OTA's solution puts the PMOS cascode's source above ``vdd``. A bench that re-sized the
       design from the faulted tables would stop, and a stopped bench catches nothing.
     - serious
     - The ``trust`` bench takes the design record as the sizing step wrote it and also reads each device from the
       table at the voltages that the operating point gives its nets. The fault rebuilds only the tables.
     - Fault ``table_wl_swap`` in the sign-off of the clean-clone CI run of commit 2fd4e52 (5,771 % to 7,183 %).
       ``tests/trust.test`` (``trust-compare-9`` to ``trust-compare-11``, ``trust-table-1`` and
       ``trust-table-2``).
   * - T4
     - The table step's own check does not see a sweep with W and L swapped, because a table's header records the
       unit's W and L from ``lib/devices.tcl`` and not from the deck that was simulated.
     - minor
     - None. The ``trust`` bench catches such tables against the extracted layout.
     - Fault ``table_wl_swap``.
   * - T5
     - A lookup that mixes up the corners shows only where several corners are loaded in one process. A bench that
       predicted its own corner alone would pass the fault ``table_wrong_corner``.
     - moderate
     - The ``trust`` bench compares the predictions of the design record, which the sizing step makes for every
       corner in one run.
     - Fault ``table_wrong_corner`` in the sign-off of the clean-clone CI run of commit 2fd4e52 (18.9 % at
       ss/-20 C, its worst corner).
   * - T6
     - Pointing the table reader at another folder or form kept serving the tables already loaded from the first.
     - minor
     - ``::pausize::table::dir`` drops the loaded tables when the folder or the form changes.
     - ``tests/table.test`` (``table-3.7.1`` and ``table-3.7.2``).
   * - T7
     - The sizing's solutions of the bias network and the OTA returned their last values when they did not settle.
       The landed design settles in at most 14 of 60 steps and 3 of 40.
     - minor
     - Each solution fails when it does not settle within its steps.
     - ``tests/size.test`` (``size-solve-1``).
   * - T8
     - The GBW predicted with the wiring read back stays 8 % to 10 % above the bench, because the drain junctions and
       overlaps on ``vout`` (18 fingers of ``m4``, ``m6`` and the reset switches, about 68 fF at tt from an AC check
       of one finger of each kind) are not in it. With them the prediction at tt is 63.0 MHz, within 1 % of the
       bench's 62.5 MHz.
     - minor
     - None. The row allows 20 %, and the tables hold no drain capacitance to predict them from.
     - ``trust.gbw_err_pct`` in the sign-off of the clean-clone CI run of commit 2fd4e52.
   * - T9
     - The first reading of the wiring counted the 10.4 fF from ``vout`` to the top plate ``ct`` as load on
       ``vout`` and on the summing node. In phase 2 ``ct`` joins the summing node, so that wiring acts across Ci.
     - minor
     - Wiring from ``vout`` to the summing node or to ``ct`` is read as wiring across Ci. The GBW predicted at tt
       rose from 66.7 MHz to 67.3 MHz.
     - ``tests/size.test`` (``size-wiring-1``, a case with wiring from ``ct`` to ``vout``).

Findings of the pixel work
--------------------------

These were found while the pixel group, its patch and the ``gain`` and ``binning`` benches were built. Each was
judged with ``signoff sim signoff/pixel.toml`` on the extracted group, or with a small ngspice deck where the row
says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The table sweeps ran in ngspice's own mode, while the sign-off runs in the kit's HSPICE mode
       (``ngbehavior=hsa``). The thick-oxide devices give the same currents in both modes at tt, within 1 ppm at
       one operating point of ``n1``, ``n05`` and ``p1``, and ``n1`` carries 1 % more in the HSPICE mode at
       ss/-20 C. The native follower's threshold is 0.098 V higher in the HSPICE mode at tt. The design record put the column at reset at 1.410 V at tt, where the extracted group gives
       1.313 V.
     - serious
     - ``pausize table`` writes the kit's ``.spiceinit`` into each corner's folder, and the table test runs its
       ngspice operating points with it. The record now gives 1.324 V, 11 mV above the extracted group, which is
       SEL's drop that the record leaves out.
     - ``tests/table.test`` (``table-9.2``, every compact table against ngspice in the HSPICE mode and every text
       table against ngspice in its own mode, and the ``nv06`` table within the first units' worst errors, at the
       five fixed points of every corner; ``table-9.5``, each form judged against its own mode's reference).
       The integrator's ``trust`` rows from the new tables, in the clean-clone CI run of commit e24b177: gm 2.07 %,
       2.24 % and 1.31 % and ID 2.19 %, 2.45 % and 1.43 % at tt, ss/-20 C and ff/85 C, against 2.07 %, 1.44 % and
       1.46 % and 2.19 %, 1.56 % and 1.75 % from the tables of ngspice's own mode (CI run of commit 2fd4e52). The integrator's netlist and layout built from the new tables are
       unchanged (a ``diff`` of the netlist and a KLayout ``LayoutDiff`` of the GDS).
   * - P2
     - At the bottom of the range the native follower carries the 2.5 uA bias below VGS = 0, where the tables end,
       and the record could not place the column there.
     - minor
     - The record takes the column at the sense node's own level there, which errs low for the sink's headroom,
       and marks the level as a bound.
     - ``tests/pixel.test`` (``pixel-3.2``, a bound at ff/85 C and none at the reset level).
   * - P3
     - The kit's transistors report their operating-point capacitances (``@m[cgg]`` and the rest) without the
       overlap and fringe parts: 0.88 fF against 1.41 fF from an AC run for an on switch of 0.84 um by 0.5 um. A
       sense node summed from them would miss about 1 fF for each device on it.
     - serious
     - The ``gain`` bench reads each device on the node by an AC run of that device alone, each terminal driven at
       its operating-point voltage with the AC amplitude of its net's gain from the node.
     - ``tests/gain.test`` (``gain-7.1``, the sum within 0.1 % of an AC current into the node on the extracted group
       at tt; ``gain-5.1.1``, the sense node's step against a hand sum of its capacitance, 43.35 fF against
       43.0 fF). ``tests/binning.test`` (``binning-5.1.1``, the calibration's step against a hand sum of the group,
       1,685 fF against 1,681 fF). The bench prints both at every corner (``csn_ac_ff``, ``ctotal_ac_ff``).
   * - P4
     - The photodiode's junction, 21.4 fF at 1.5 V for 25 um2, is half of the sense node. A photodiode that fills the
       space beside C1 would take the ratio towards 4 and halve the high-gain conversion gain.
     - moderate
     - The photodiode is 5 um square, which keeps the ratio near 10 with C0 at 15 fF. Its uncovered area is 7.27 %
       of the pixel, read from the layout.
     - ``tests/pixel.test`` (``pixel-1.1``, the record's junction capacitance against an AC run of the kit's diode,
       21.358 fF both; ``pixel-5.1``, the fill factor read from the GDS against a hand sum of the drawn shapes).
   * - P5
     - The floating sense node leaks about 0.58 mV/us at ff/85 C (a probe of the ``gain`` bench without its dark
       copy, on the extracted group), which reads as about 2.4 % of the high-gain step
       over the bench's sample window.
     - moderate
     - The ``gain`` transient runs a dark copy of the group with the same controls, and each step is read against
       it. The ``binning`` bench does not subtract leakage, because that would also hide a real offset: at ff/85 C
       about 0.56 points of its 0.82 % are leakage over the 1.7 us between the samples.
     - Rows ``gain_ratio`` and ``binned_sum`` in the run named at finding 20.
   * - P6
     - The first ``gain`` and ``binning`` benches refused to run when the closed switches joined more than the summed
       nodes, when the AC read missed the sum, or when the four sense nodes had not shared their charge. Each of
       these is what a planted fault does, so the faulted runs crashed, which the sign-off counts as no catch.
     - moderate
     - Those cases print a warning and the run goes on, so the row's figure shows the fault. A set that the closed
       switches do not join, a column below the sink's VDSAT and any missing or garbled value still fail the run.
     - Faults ``bin_on_lo_ratio`` (ratio 103.6 % to 104.6 % off) and ``bin_open_sum`` (74.8 % to 74.9 %) in the
       clean-clone CI run of commit 2d6f490; ``tests/gain.test`` (``gain-6.3``, ``gain-8.2``) and
       ``tests/binning.test`` (``binning-6.1``, ``binning-6.2``).
   * - P7
     - The testbench drive named both the reset level's source and the ``rst`` line's source ``Vrst``, and ngspice
       stopped with "device already exists".
     - minor
     - The reset level's source is ``Vreset``.
     - ``tests/pixel.test`` (``pixel-6.6``, every source of the supplies, lines and loads named once).
   * - P8
     - The first sizing allowed 2 fF of wiring on the sense node and 3 fF on the overflow node. The extraction found
       5.4 fF and 20.2 fF, most of the latter from C1's top plate to the ground plane around its edge.
     - minor
     - The allowances are 5 fF and 20 fF. The record's ratio at tt is 9.82, against 9.60 from the extracted group.
     - ``gain`` bench at tt (``csn_ff`` 43.3 fF, ``con_ff`` 372.5 fF) against ``build/pixel/record.txt``.
   * - P9
     - Magic removes a via when the met3 under it is erased. Cutting the holes of the ground plane after the via
       stacks were drawn left the capacitors' top plates unconnected.
     - minor
     - Each pixel cuts its holes in the plane before it draws its stacks.
     - ``lvs`` of ``pixel_quad`` and ``pixel_patch``.
   * - P10
     - With the native follower added as a unit finger, the planted fault ``table_wl_swap`` swept it at W = 0.6 um
       and L = 1 um, where the native model has no bin. ngspice stopped, the fault's build failed, and the sign-off
       counted it as no catch (the clean-clone CI run of commit 2d6f490).
     - serious
     - The patch swaps W and L of every unit but ``nv06``. The integrator, whose row ``gm_match`` the fault must fail,
       has no native device.
     - Fault ``table_wl_swap`` in the integrator's sign-off.
   * - P11
     - The ``gain`` row compares the simulated ratio with a sum over the same extracted netlist and operating points.
       A device model that is wrong in the same way in both would not show.
     - minor
     - None within the row. The row checks that the readout is linear and that no other node joins the low-gain
       node; the model itself is the kit's.
     - Not covered.

Findings of the column readout work
-----------------------------------

These were found while the column's bias sinks, the gain select comparator and the ``column`` and ``gainsel``
benches were built. Each was judged with ``signoff sim signoff/pixel.toml`` on the extracted patch, or with a small
ngspice deck where the row says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The tables put the follower's gain about 1.5 % high over the threshold's share of the range (0.6847 V
       against 0.6744 V of a DC run for the 0.8 V drop at tt). A threshold step taken from the tables put the trip
       of the comparators 1.27 % of the range past the threshold, with schematic comparators on the first patch.
     - serious
     - ``pausize size column`` takes the threshold step from a DC run of the schematic follower, SEL and sink at
       tt and keeps the tables' figure in the record beside it.
     - Rows ``gain_select_trip`` and ``gain_select_trip_at_corners``. ``tests/column_size.test`` (the run's step
       within 3 % of the tables', and a run without ngspice fails).
   * - C2
     - The 1 V fall of the settling row ends about 0.15 V below the bottom of the range in use. One ``n2`` finger
       at 6.5 uA leaves 0.04 V to 0.14 V of VDS over VDSAT there.
     - minor
     - The sizing keeps 0.15 V of margin at the bottom of the range and 0.05 V at the end of the fall, which asks
       for two fingers a line.
     - ``tests/column_size.test`` (margins just past each limit, the worst corner first or last).
   * - C3
     - The photodiode leaks about 20 pA at 85 C, so a held sense node and its line drift by about 0.5 mV/us. Judged
       against a fixed final level, no line at ff/85 C settled to 1 mV within its 4 us window.
     - serious
     - The ``column`` bench judges each line less its selected pixel's drift: the sense node, scaled by the line's
       step over the sense nodes' step between the two rows.
     - Row ``row_settle`` at ff/85 C. ``tests/column.test`` (a line drifting with its pixel passes with the time of a
       still line; one drifting alone fails; sense nodes too close or missing fail).
   * - C4
     - Scaling every capacitor on the line by the rows beyond the patch also scaled the foot's: the comparator's input
       capacitor, its bias and threshold lines. Its edge to the top plate alone is 4.6 fF.
     - serious
     - The foot's own nets are left out of the row's share. The capacitance to ground cannot be split and counts
       whole, which errs high: it rose from 24.1 fF to 28.7 fF on ``col0`` when the comparator row was drawn,
       about 0.6 fF of the 5.7 fF a row.
     - ``tests/column.test`` (foot nets left out, rows' and ground counted, a garbled capacitor fails).
   * - C5
     - A bench that names inner nets by the schematic's names stops ngspice under a layout fault that renames them:
       with ``cin_on_g2`` the injection went into a new, floating node and the operating point failed.
     - serious
     - ``gainsel`` finds each sense node through the line's SEL device and the follower behind it, as ``column``
       does.
     - Fault ``cin_on_g2_branch``.
   * - C6
     - With the sinks at 6.5 uA, the ``binning`` bench under the ``bin_open`` fault took the column below the sink's
       VDSAT at ff/85 C and stopped without a figure, so the sign-off counted the fault as not caught.
     - serious
     - A pattern below the floor is named, and the run prints ``sum_err_pct`` as 100 % with the measured figure
       beside it, so that the row fails with a figure.
     - Fault ``bin_open_sum``. ``tests/binning.test`` (1 mV below and above the floor, a run with a pattern below
       it).
   * - C7
     - The default charge tolerance of ngspice (10 fC) moved the reset level of the column by up to 2 mV from one
       conversion to the next, 0.25 % of the range, and the trip by one bracket between steps of 10 ns and 40 ns.
     - serious
     - ``gainsel`` runs with ``chgtol=1e-17``. Steps of 5, 10, 20 and 100 ns then gave last brackets within one
       bracket (0.094 % of the range) of each other at tt, on the strip.
     - The step comparison recorded in ``blocks/column/gainsel.tcl``.
   * - C8
     - KLU stopped on a floating sense node of a group that was never reset ("timestep too small").
     - minor
     - Both column benches hold every group but the one under test at reset, and keep the default solver.
     - Every ``column`` and ``gainsel`` run.
   * - C9
     - The ``gainsel`` bench on the whole patch took 27 s to 41 s a run on 2 cores, and its 33 runs put the pixel
       sign-off at 13.7 minutes of 2 cores (a timed run of this work), past its 8-minute share. Most of the time goes
       to the few hundred time points around each conversion's edges, each costing a solve of the whole patch.
     - serious
     - ``gainsel`` runs on ``pixel_strip``, one group wide and as tall as the patch, with the same rows and foot on
       its two lines. At tt its comparators trip where the patch's do (-0.56 % on an inner line, -0.19 % on an edge
       line, at four halvings), in 4 s instead of 21 s.
     - CI wall time of the pixel sign-off (303 s in the clean-clone CI run of commit 42e3a2e, with ``gainsel`` at 5.6 s to 9.7 s a run).
   * - C10
     - An NMOS auto-zero switch at the comparator's input level of about 2.2 V has under 1 V of gate drive, near
       its threshold with the body effect.
     - minor
     - The auto-zero switches are PMOS devices with an active-low ``azb``.
     - Row ``gain_select_branch``.

Findings of the datasheet corrections
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Missing conditions: clocks stopped in power-down, LO low before the reset sample, ``gain_db`` read in phase 1,
       ``ibias`` matched like the benches' mirror.
     - serious
     - The documents state them.
     - No bench. ``gainsel`` lowers LO before its reset sample.

Predicted and measured unity-gain frequency
-------------------------------------------

The design record predicts the unity-gain frequency of the OTA in phase 2 as gm1/(2 pi CL), with CL the phase 2
load: the 0.25 pF next stage, Ci in series with Cs, the input capacitance and 0.15 pF of summing-node wiring, and
0.1 pF of output wiring. The ``openloop`` bench measures the frequency where v(vout)/(v(vcm) - v(vsum)) falls to
0 dB with the same load, at a DC operating point, where the bank carries its mirror current without the kick of a
switching edge. The record gave that case as ``ugf_static_hz`` (now ``gbw prelayout_hz``): at tt, gm1 = 418.5 uS
and CL = 0.908 pF, so 73.4 MHz. With the kick, the record's ``ugf_hz`` is 101.9 MHz.

.. list-table::
   :header-rows: 1

   * - Source
     - ugf at tt
     - Against the prediction
   * - Design record (``pausize size integrator``, ``ugf_static_hz``)
     - 73.4 MHz
     -
   * - ``signoff sim signoff/integrator.toml openloop --schematic --corner tt --samples 0``
     - 62.5 MHz
     - -15 %
   * - ``openloop`` at tt in the CI run of commit cdf4857 (extracted)
     - 50.4 MHz
     - -31 %

The schematic figure implies an effective load of 418.5 uS / (2 pi x 62.5 MHz) = 1.07 pF, so the device
capacitance at the output adds about 0.16 pF that the prediction leaves out. The extracted figure implies 1.32 pF.
The extraction puts 194 fF of wiring on ``vout`` and 184 fF on ``vsum``. The same runs give a phase margin of 58.1
degrees on the schematic and 55.0 degrees after extraction. Part of the gap is the mirror node's pole, which holds
the unity-gain frequency under the GBW (finding 29). The ``trust`` bench therefore reads the GBW at 2 MHz and
predicts it with the wiring read back; "Trusting the numbers" gives its figures.
