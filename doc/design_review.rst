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
     - Every long ``.tran`` gives TSTEP 0.5 ns and TMAX 1 ns, and saves only the measured nodes.
     - ``prbs`` and ``link`` print ``cpu_s`` at every corner. The README gives the slow-corner figures.
   * - R2
     - With one bench delay at every corner, the aligned tap drifts to 14 or 15 at fast and to about 3 at slow, and the lock lands short or never happens.
     - serious
     - The bench sets its delay at each corner from two short runs so that the one lobe peaks at the centre of tap 8's template. A run that reaches tap 15 locks at the first detecting tap plus the nominal half-width.
     - ``link`` prints ``first_tap``, ``last_tap`` and ``locked_tap`` at every corner. The model's tap sweep is not built yet.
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
     - ``tests/test_acq.py`` runs the controller in Icarus with the preamble starting at each of the 16 taps. The logic bench around the model is not built yet.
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
