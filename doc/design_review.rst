Design review
=============

The plan was reviewed before any circuit work by reviewers who saw only the
requirements and the plan. They worked concrete cases through it by hand. A
second review of the plan added three cases (S1 to S3). Every figure in the
failing cases is a hand estimate; the last column names the test or run that
checks the fix on the circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Without TMAX, ngspice caps the step at TSTEP, so an 8 us whole-circuit run at a 10 ps step takes about 70 min on one thread.
     - serious
     - Every long ``.tran`` gives TSTEP 0.5 ns and TMAX 1 ns, and saves only the measured nodes. Every whole-receiver run uses ngspice's default truncation tolerance of 7, the link's too (``set xtrtol=7`` against the XSPICE bridges), and ``make accurate`` repeats ``link`` and ``model`` at 1 outside CI (``doc/failures.rst``, template timing of the whole-receiver runs).
     - ``prbs`` and ``link`` print ``cpu_s`` at every corner. The README gives the slow-corner figures.
   * - R2
     - With one bench delay at every corner, the aligned tap drifts to 14 or 15 at fast and to about 3 at slow, and the lock lands short or never happens.
     - serious
     - The bench sets its delay at each corner from two short runs so that the one lobe peaks at the centre of tap 8's template. A run that reaches tap 15 locks at the first detecting tap plus the nominal half-width.
     - ``link`` prints ``first_tap``, ``last_tap`` and ``locked_tap`` at every corner. The ``model`` bench runs taps 5 to 11 about the tap that the model aligns, on transistors and on the model, at every corner, and ``make ranging`` sweeps the tap delay on the model.
   * - R3
     - At slow the one-level falls to about the 20 mV threshold, from low LNA gain, a wide template and a ``vbmix`` current that follows vdd - VGS.
     - serious
     - One-level of 65 mV or more at tt and 40 mV at slow and fast. Tw of 1.0 ns at tt and 1.4 ns or less elsewhere. ``vbmix`` current flat over corners.
     - ``prbs`` prints ``one_level_mv`` and ``zero_level_mv`` at every corner.
   * - R4
     - Once ``en`` falls the line's bias is off, the falling clock edge cannot clear the line, ``done`` stays high and ``lclk`` rises with the next ``clk``, so the latch decides on an empty integrator.
     - serious
     - Only launching transitions are starved, so the falling edge clears the line without bias. ``lclk`` is set by the rising edge of ``done`` while ``clk`` is high and cleared while ``clk`` is low. ``sel`` changes 2 ns after ``clk`` falls.
     - ``sequencing`` row (0 early strobes) at tt and slow, taps 0, 8 and 15, and ``link`` at slow.
   * - R5
     - The LNA inverts, so ports joined by name make the dominant lobe read negative and the sweep picks the weaker lobe.
     - serious
     - The bench's first lobe is positive on ``rfp``. The LNA-to-``mixint`` connection is chosen so that the dominant lobe gives ``outp - outn > 0``.
     - ``prbs`` prints ``sweep_aligned_mv`` and ``sweep_negative_mv`` of a single-pulse tap sweep. The aligned output must be positive and larger.
   * - R6
     - A 150 mV common-mode drop with a 4 mV offset share needs about 270 fF of discharge gate, which loads the LNA and costs 3 to 4 dB of gain.
     - serious
     - Common-mode drop of 50 mV or less and a discharge gate load of 30 fF or less a side. ``lna_ac`` is always loaded by ``mixint``.
     - ``lna_ac`` at every corner with ``mixint`` as its load, and ``offset`` at tt.
   * - R7
     - At the first enable after power-up the held bias and the input gates start at 0 V and take 10 to 60 ns to charge, so the gain is many dB low 5 ns after the edge.
     - serious
     - ``lna_settle`` judges the third ``en`` cycle after a 1 us off time. Whole-receiver benches hold ``rst_n`` low for two warm-up bits. The cold wake-up time is reported.
     - ``lna_settle`` prints ``gain_error_db`` and ``wake_cold_ns`` at every corner.
   * - R8
     - The input drains rise by about 0.8 V at enable and kick the held gates by about 17 mV through Cgd, which raises the gain by about 2 dB.
     - moderate
     - Input-gate disturbance of 5 mV or less 5 ns after the edge, from a large coupling capacitor or a short gate time constant.
     - ``lna_settle`` prints ``gate_step_mv`` at every corner.
   * - R9
     - With the cascode gate at vdd its V_DS is VGS_cas - V_L, only 0.07 to 0.11 V with swing at fast.
     - moderate
     - V_DS - V_DSAT of 50 mV or more for input and cascode devices at every corner. The cascode gate may come from a replica bias.
     - ``lna_ac`` prints the headroom of the input and cascode devices at every corner.
   * - R10
     - With ``en`` high for 18 ns the LNA alone takes 43 uW at 1 Mb/s.
     - moderate
     - ``en`` falls at 14 ns. The budget is 34 uW for the LNA and 50 uW in all.
     - ``power`` at tt prints the LNA, bias and dynamic shares.
   * - S1
     - Reset is released before the transmitter starts. If the idle sweep has reached tap 10 when the preamble begins, taps 10 and 11 read one and the controller locks at 11, three taps off, where the signal barely clears the threshold. About 6 of the 16 starting taps cut the run short.
     - serious
     - After the first zero above the run the controller steps down from the last detecting tap to the next zero and takes the first detecting tap from that pass. Only the first one of the climb is confirmed.
     - ``tests/test_acq.py`` runs the controller in Icarus with the preamble starting at each of the 16 taps, and the ``rtl`` bench does the same around the model, each start checked against the tap that the model aligns (row ``logic_bench``).
   * - S2
     - The common mode of ``thp/thn`` was not given. At mid-supply the threshold pair conducts weakly and the effective threshold is about 3 mV, not 20 mV, so a quarter of parts would read zeros as ones.
     - serious
     - The reference sits at vdd - 50 mV and tracks vdd. The latch bench checks the trip point at every corner.
     - ``latch`` row: ``trip_mv`` within its window at every corner.
   * - S3
     - While ``en`` is low and ``clk`` is high (486 ns at 1 Mb/s) the line nodes float. Leakage at fast and 85 C can move them to mid-supply, where the mux gates draw tens of microamps against a 20 uA limit.
     - serious
     - While ``en`` is low the starving devices are driven fully on, so every line node is held.
     - ``off`` prints the off current with ``clk`` high after a launched edge and with ``clk`` low, and judges the larger.

The first cut of the whole receiver was then reviewed as a designer reads it at a review, from its
netlists, the CI run's figures and the waveforms of ``prbs`` at tt, with a mismatch run of ``prbs``
(F1 to F7). The revised parts of the plan were reviewed once more by reading and hand arithmetic
(V1 to V4).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - At ``lclk`` the latch's inputs pull about 45 fC from the 150 fF integrator nodes, offset is 29.4 mV sigma against the 6 mV row, and only 1 part of 6 decoded the PRBS in a mismatch run.
     - serious
     - The contributor table showed the NMOS cross pair setting the offset, because the inputs ran in triode. The latch now has minimum-length pairs on their own mirror tails, switched on by ``lclk`` and off by ``valid``, and a long, wide cross pair, so the pairs stay saturated while ``oa`` falls (``doc/failures.rst``).
     - ``offset`` row, 30 seeds, on the extracted core; ``latch`` prints ``kick_mv`` and ``decide_ps``; ``make contrib``; ``make mismatch`` (8 parts of ``prbs``).
   * - F2
     - The discharge current is 2.7 uA at slow, 4.5 uA at tt and 6.75 uA at fast, so the one-level at slow is 22.0 mV against the 20 mV threshold.
     - serious
     - ``vbmix`` comes from an always-on MOS-only reference and a replica of a third of a discharge side whose drain is held 0.12 V below ``vdd``; the discharge devices run in weak inversion (see V3). One-level and zero-level: see the datasheet.
     - ``prbs`` prints ``one_level_mv`` and ``zero_level_mv`` at every corner; ``discharge_rate`` row (``mixint``); ``make crossed``; ``make mismatch``.
   * - F3
     - ``lna_settle`` is 1.83 dB at slow and 1.23 dB at fast, and the discharge gates step 25 mV at slow at the enable edge.
     - serious
     - The cascode bias and the input-gate network were sized at the worst passives and -20 C, and the bias hold steers its mirror between a dump and ``vbn`` (see V4). ``lna_settle``: 0.20, 0.08 and 0.25 dB at tt, slow and fast, settled within 0.6, 0.9 and 0 ns of the 5 ns point; the discharge gates step 1.0, 4.9 and 0.9 mV there.
     - ``lna_settle`` row at every corner; ``discharge_gate_step`` row (``mixint``); ``make crossed``.
   * - F4
     - ``lna_ac`` and ``lna_settle`` loaded the integrator with a 5 fF stand-in, while the latch adds more.
     - moderate
     - Both benches load the integrator with the ``latch`` cell.
     - ``lna_ac``, ``lna_settle``.
   * - F5
     - The controller's tap changes 2 ns after its sampling edge because the d_cosim model says so; a synthesised register changes a few hundred ps after the edge.
     - moderate
     - The d_cosim output delay is the routed register's clock-to-output from the flow's OpenSTA step, by the corner's process (0.66 ns at tt, 1.05 ns at slow, 0.43 ns at fast), and ``sequencing`` changes the register's ``sel`` at that time after the fall of ``clk``; a kit buffer between it and each pin, standing for the register's output stage, adds 66 to 70 ps at tt.
     - ``sequencing`` at tt and slow, ``link`` at every corner.
   * - F6
     - The kit buffers that drive ``sel`` run from the bench supply, so ``power`` leaves them out.
     - moderate
     - The four ``sg13g2_buf_1`` cells sit in the top cell on the receiver's ``vdd_dyn``, so ``power`` and ``off`` count them.
     - ``power``.
   * - F7
     - In the mismatch run one whole-receiver run stopped with "timestep too small" near a slow decision.
     - serious
     - The stall came from the first latch, whose decision slowed near its trip point; the redesigned latch decides 1 mV in 2.1 ns or less at every corner. The solver stall met since was the operating point with ``en`` low, at slow (``prbs``) and at ss_bcs (``off``), after the always-on reference joined the bias: gmin and source stepping failed. The bench parts now put 1 Tohm from every node to ground (1 pA at the rail); no tolerance was eased and no sample dropped. In ``make mismatch`` all 8 parts and the nominal part finished (datasheet).
     - ``make mismatch``: 8 parts, each reported; ``make crossed``.
   * - V1
     - A single current-limited tail shared by both pairs splits its current by the kick difference, so the 20 mV threshold refers to 48 to 216 mV at the integrator.
     - serious
     - Each pair has its own tail. The trip point is judged with 150 fF sources at a one's and a zero's common mode at every corner and crossing.
     - ``latch_threshold`` and ``latch_threshold_low`` rows; ``make crossed``.
   * - V2
     - A 100 mV kick allows at most 1.5 um2 a pair, while a 3 mV share needs 6.8 um2.
     - serious
     - Mirror tails, one a pair; the kick is printed from the rise of ``lclk`` to the rise of ``valid``. The kick budget is still missed (181 to 243 mV), because the tail node must fall about 0.8 V before the PMOS pair regenerates with inputs near vdd (``doc/failures.rst``); it is listed in ``signoff/pending``.
     - ``latch`` prints ``kick_mv``; ``offset`` row.
   * - V3
     - Plus or minus 20 % of discharge current does not hold the one-level at 40 mV once the MIM corner is counted; a 10 mV step at the discharge gates moves the current by +35 % / -26 %.
     - moderate
     - Discharge current over integrator capacitance within -14 % to +20 % of tt, MIM corner counted, inside tap 0's template after a 1 us off time; discharge-gate step 5 mV or less. The bias hold's dump switch now opens only after the ``vbn`` switch closes, which removed a 5 mV kick on ``vbn`` at 5.4 ns. Drawn correlator: 30.07, 25.97 and 32.68 mV/ns at tt, slow and fast (-13.6 %, +8.7 %), gate step 3.6, 1.4 and 4.8 mV. The crossings are in the datasheet; the gate step misses at two of them (``signoff/pending``).
     - ``discharge_rate`` and ``discharge_gate_step`` rows (``mixint``) at every corner; ``make crossed``; ``prbs``.
   * - V4
     - The LNA's input-gate recovery sized at nominal passives leaves 6.0 to 7.5 mV on the gates 5 ns after the edge at slow.
     - moderate
     - The gate network is sized at worst passives and -20 C: 1.16 kohm gate resistors and a cascode gate fed through 3.9 kohm; the input gates step 0.7, 0.1 and 0.9 mV 5 ns after the edge at tt, slow and fast (``lna_settle``).
     - ``lna_settle`` at every corner and ``make crossed``.

Once both sign-offs passed, the signed-off receiver was read as a designer reads it at a review,
from its netlists, the CI run's figures and waveforms, the crossed-corner table and a few
whole-receiver runs made outside the project (K1 to K6). The fix of K1, a replica-biased LNA load,
was then reviewed by reading and hand arithmetic (G1 to G5). The fix column states what was built,
which differs from the reviewed plan where it says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - K1
     - The LNA's gain spread from 14.94 to 26.6 dB over the crossings, and ``prbs`` at ff_wcs read a one-level of 27.5 mV, 1.6 offset sigmas over the threshold. ``prbs`` had never run at the crossings.
     - serious
     - The load gate sits one PMOS VSG below the output: diodes ``M15`` and ``M16`` from the outputs to ``vgl``, fed by ``M19`` at 1/60 of the input device's current. The load's small-signal conductance is then 10 times the diode's gm, and the gain is a ratio of two transconductances at currents in a fixed ratio, 20.02 to 20.71 dB at the seven conditions (tt 20.25 dB). The one-level is 50.8 mV or more at every crossing. The plan's replica against a resistor was not built (G1).
     - ``lna_gain_window`` row (20.25 dB plus or minus 1.5 dB) and ``lna_gain`` at every corner; ``one_level`` and ``zero_level`` rows; ``make crossed`` runs ``lna_ac`` and ``prbs`` at the four crossings and prints the conversion.
   * - K2
     - A whole-receiver run at a smaller input amplitude stopped with "timestep too small" 0.9 ns into a latch decision.
     - serious
     - With a latch balanced near its trip point the truncation tolerance let the step grow to about 170 ps on the smooth common-mode fall, and the next step landed on the onset of regeneration. ``prbs`` now puts a breakpoint every 100 ps through the 3 ns after tap 8's template in each bit with a pulse (a bench source of its own), so no step of a decision exceeds about 50 ps; no circuit and no tolerance changed (``doc/failures.rst``, time step too small in a slow latch decision).
     - ``make amplitude``: ``prbs`` at 10 to 200 mVpp at tt and slow, every run finished, beside the model's ``make ber``.
   * - K3
     - The always-on reference of ``vbmix`` closes a replica loop that had a start-up row but no stability check.
     - moderate
     - A ``stability`` bench breaks each loop of ``benches/loops.toml`` at one device terminal (Tian's method, the operating point checked unchanged) and steps it: the ``vbmix`` replica loop, the reference's core and the LNA's load-gate loop.
     - ``loop_stability`` row (45 degrees) at every corner; ``make crossed``.
   * - K4
     - The noise figure was an estimate inside the ``model`` bench only, with no row.
     - moderate
     - A ``noise`` deck runs ``.noise`` through the bench's source network. The gate-bias resistors are 3.5 kohm, where 1.16 kohm gave a sixth of the output noise, so the noise figure at tt is 5.81 dB on the schematic against the 0.18 um design's 5.6 dB.
     - ``noise_figure`` row (6.5 dB at tt), printed at every corner and crossing.
   * - K5
     - On a fresh clone ``make link`` stopped at once, because its target built neither the drawn cells nor the flow's clock-to-output.
     - serious
     - The link target builds the netlists, the drawn cells, the controller library and the flow, whose last rule checks the clock-to-output. ``make model-params`` had the same gap (the flow) and builds it now. ``dline_hold`` had no row and was removed: with ``en`` low the line's mirror is forced to its rails, its nodes sat within 0.01 mV of them, and its off current is part of what ``off`` judges.
     - ``tests/test_make.py`` dry-runs the link target in a copy without ``build/`` and fails unless it remakes every file the bench reads; a case target that builds only the netlists and the library is shown to miss three.
   * - K6
     - After a long off state the leaking ``vbn`` hold left the first enables up to 71 dB off.
     - serious
     - An always-on keeper, five stacked replica fingers, holds ``vbn``.
     - ``lna_settle`` from ``en`` held low; ``lna_settle_long_off``.
   * - G1
     - A replica that holds the load's V/I does not hold its small-signal resistance, which spreads 2.2 to 6.8 times R_dc over the crossings.
     - serious
     - What is held is the inversion at the load's drain end, which sets r directly. x = 1 - R_dc/r is 0.64 to 0.67 at every condition, so the load runs at the edge of saturation by the model's V_DSAT (25 mV past it to 9 mV short of it with swing). The load gate is 103 mV or more above ground (ss_bcs). A first cut at half the diode current left the drain end weakly inverted, and its output common mode dipped with the square of the signal so far that the model missed its row at slow; the model now carries that term, and the diode current was doubled.
     - ``lna_ac`` prints the load gate, R_dc, r, x and the V_DSAT margin at every corner and crossing.
   * - G2
     - The load gates swing about 1 V at every enable and kick about 100 fC into a held replica node, about 3.7 dB of gain.
     - serious
     - No node is held. While ``en`` is low ``vgl`` is held at ground and the loads rest on with no current, so their gates do not swing at enable, and the diodes set ``vgl`` again in every pulse. The loop's phase margin is 82.0 degrees or more.
     - ``lna_settle`` at every corner and crossing (gain error and settling time); ``loop_stability``.
   * - G3
     - An always-on replica breaks the off and power budgets.
     - serious
     - Nothing added is always on. The diodes and their sink (12.8 uA) run only while ``en`` is high.
     - ``off`` at fast; ``power`` at tt; ``make mismatch``, whose gain contributor table puts the sink ``M19`` first (``doc/failures.rst``).
   * - G4
     - The one-level scales as the gain times 300 K/T times the discharge rate times the template width, so a gain 2.9 dB under tt leaves 32 to 33 mV at 85 C.
     - serious
     - The gain holds within 0.5 dB of tt, so the one-level is 50.8 mV or more at every crossing. The tt one-level is 68.2 mV against the 70 mV budget; the first cut's 21.4 dB reached 72.9 mV but was given up for the model's agreement (``signoff/pending``).
     - ``make crossed`` prints the conversion and its ratio to tt beside the one-levels; ``one_level`` row at every corner.
   * - G5
     - The input device's headroom at ss_bcs does not depend on the load, because the cascode gate follows vdd.
     - serious
     - Not built as reviewed: the cascode gate is still a diode and divider fed from the enable buffer, with the divider raised (R6 8.2 kohm), and a 150 fF capacitor from the enable buffer brings it to its level within 1 ns. With the output level now held by the load's bias, the input has 54.7 mV at ss_bcs and the cascode 59.8 mV at ff_hot_lv.
     - ``lna_ac`` headroom at every corner and crossing; ``lna_settle``.

The plan's DLL section was reviewed in the same way, by reading and hand arithmetic (D1 to D5). The
DLL is not built yet, so no test covers these findings today; the last column names the test or
run that the plan gives each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
   * - D1
     - A 16-stage replica carrying both edges counts about 96 edges in a 0.5 us window, 1.04 % each, so with tracking and a one-sided search the locked tau can be 3.8 % off.
     - serious
     - The count resolves 0.25 % of the target or finer, and the search ends on the nearer of the two codes either side of the target. Not built.
     - ``dll`` bench at every corner and crossing with the window start moved over one ring period; tau within 3 %.
   * - D2
     - A ring switching through a 3 us calibration inside a whole-receiver run adds 1.5 to 2.5 CPU hours a run.
     - serious
     - Short transistor runs give the replica's count and the line's tau at a few codes, the search runs in Verilator on that table, and the whole-receiver benches start from the found code. Not built.
     - CI time and each bench's ``cpu_s``.
   * - D3
     - Covering 117 to 266 ps in 1.5 % steps needs 7 to 8 bits, and a successive approximation on 0.5 us windows takes 3.5 to 4 us, over 3 us.
     - moderate
     - Coarse steps on shorter windows with one redundant step; at 1 Mb/s the window is the high phase of ``clk``. Not built.
     - ``dll`` from reset at both bit rates at slow and fast, with time and supply charge.
   * - D4
     - The line's bias settles with about 1.6 ns after the DAC turns on, leaving the early taps 2 to 5 % slow, which the ring never sees.
     - serious
     - ``vbn/vbp`` held between ``en`` pulses, the replica on the same nodes. Not built.
     - ``taps`` after calibration with ``en`` 6 ns before ``clk`` against a steady bias, within 0.5 %.
   * - D5
     - The steps across the mux's 4-tap groups are 10 to 11 % short of the mean, in the unstarved mux that the loop cannot correct.
     - serious
     - Every tap takes the same path through both mux levels. Not built.
     - ``taps`` at tt, slow and fast, each step within 10 % of the mean.
