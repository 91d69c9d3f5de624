uwb_rx datasheet
================

uwb_rx receives on-off-keyed Gaussian monocycles near 400 MHz at 30 mVpp differential and decides
each bit in a clocked correlator that draws charge only while the received pulse and its template
coincide. You supply the bit timing (``en`` and ``clk``), the decision threshold (``thp/thn``) and the
tap select from the acquisition controller.

Views. The correlator (``mixint``) and the latch (``latch``) are drawn in Magic and extracted
(capacitance only); every bench that uses them simulates the extracted netlist, marked "extracted
core" below. The LNA, its bias, the delay line, the template generator and the sequencer are
schematics with estimated wire loads and the kit's junction areas, marked "schematic". A figure
marked "schematic core" comes from a run with ``--schematic``. Figures marked "model" come from the
real-number SystemVerilog model, whose parameters the ``model`` bench takes from transistor runs of
the blocks at the same corner.

Whole-receiver runs (``link``, ``prbs``, ``power`` and ``sequencing``) use ngspice's default
truncation tolerance of 7 and a 1 ns step limit. Against a 20 ps step limit that moves the template
at tap 8 by about 36 ps and the integrator output at misaligned taps by up to 6 mV, at the aligned
tap by 0.5 mV; each bench therefore aligns its pulse with a run at the same settings. The ``model``
bench's timing and comparison runs use a tolerance of 1, because at 7 its timing run put the
template at tap 15 102 ps apart on two revisions whose line and template generator were the same. ``prbs`` also puts a breakpoint every 100 ps through the 3 ns
after the template of every bit, so that each decision is taken in steps of 55 ps or less
(``doc/failures.rst``, time step too small in a slow latch decision), ``sequencing`` does the same
from the rise of ``clk`` to 16 ns into each bit, and the alignment run in its first two bits.

At a tolerance of 1 (``make accurate`` on 7907342, the revision before the LNA's load took its
replica bias; not run again on this one) the link locked after 16 pulses at taps
8, 8 and 7 at tt, slow and fast (tap error 0, 0 and 1, where the CI run reads 0 at every corner)
and decoded 16 of 16 payload bits at each; a ``link`` run took 1136 to 1192 CPU seconds there.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``rfp``, ``rfn``
     - in
     - differential RF input, AC coupled inside; a monocycle whose first lobe is positive on ``rfp`` reads as a one
   * - ``en``
     - in
     - enables the LNA, its bias, ``vbmix`` and the line's mirror
   * - ``clk``
     - in
     - bit clock; its rising edge releases the integrator and enters the line
   * - ``thp``, ``thn``
     - in
     - threshold reference, ``thp - thn`` = 20 mV about vdd - 50 mV
   * - ``sel0`` to ``sel3``
     - in
     - tap select from the controller's ``tap``, ``sel0`` least significant, each into a kit ``sg13g2_buf_1`` on the receiver's supply
   * - ``q``
     - out
     - decided bit, held from the decision to the next one
   * - ``valid``
     - out
     - high once the latch has decided, low while it precharges
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V

Operating conditions
--------------------

The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, worst-case passives) and fast (ff,
1.32 V, 85 C, best-case passives). The crossings, run once outside CI (``make crossed``), are
ss_cold_hv (ss, 1.32 V, -20 C, worst-case passives), ff_hot_lv (ff, 1.08 V, 85 C, best-case
passives), ss_bcs (ss, 1.08 V, -20 C, best-case passives) and ff_wcs (ff, 1.32 V, 85 C, worst-case
passives).

Timing of one bit
-----------------

``en`` rises at the start of the bit and falls at 14 ns. ``clk`` rises at 6 ns and falls at half
the bit period. The template at tap k starts T_fix + k tau after the rise of ``clk`` and lasts Tw.
``lclk`` rises about 0.2 ns after the template ends, and the latch holds ``q`` until the next
decision. The controller samples ``q`` at the fall of ``clk`` and changes ``sel`` one clock-to-output
of its routed register later: 0.66 ns at tt, 1.05 ns at slow and 0.43 ns at fast, from the flow's
timing (``build/flow/clock_to_output.txt``). The line is idle then. The ``sequencing`` bench and the
``model`` bench's runs change ``sel`` at exactly that time, through a kit buffer at each pin that
stands for the register's output stage (66 to 70 ps more at tt: a kit buffer driving one buffer input, 100 ps input edges, in a scratch ngspice deck outside the project).

After power-up, wait 10 us for the always-on reference of ``vbmix`` (``startup``: 3.8 to 9.2 us after
a 1 us or 10 us supply ramp, at every corner), then hold ``en`` high for at least 94 ns before the
first bit. The LNA bias charges its hold ``vbn`` while ``en`` is high, and its cold wake-up takes
up to 75 ns of enable time (``lna_settle``, CI run: 55 ns at tt, 75 ns at slow, 40 ns at fast).
Once it is charged, each enable settles the gain within 1 dB by 5 ns after its edge, whatever the
off time before it. While ``en`` is low a keeper holds ``vbn`` a few millivolts under its enabled
level, and the rise of ``en`` kicks the input gates back up to it (``lna_settle``: the first three
enables at 1 Mb/s after a long off state and the third after a 1 us off time from power-up, see
the tables).

Performance
-----------

Every row of the specification and the project's own rows, from the CI run named in the table's
first line (``signoff run signoff/uwb_rx.toml``, extracted core, the rest schematic). The table is
written by ``uwbrx/tables.py`` from that run's ``values.csv``; the limits are in
``signoff/uwb_rx.limits.toml``, ``signoff/uwb_rx.toml`` and ``signoff/core.toml``. A row judged
at fewer corners leaves the other cells empty.

.. begin signoff

.. Generated by uwbrx/tables.py from CI on a clean clone of 93242fe (signoff run signoff/uwb_rx.toml and signoff/core.toml); do not edit.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow
     - fast
     - tt, sigma of 30 samples
   * - ``prbs_decode``
     - 64 bits
     - 64 bits
     - 64 bits
     -
   * - ``lock_pulses``
     - 16 pulses
     - 16 pulses
     - 17 pulses
     -
   * - ``lock_tap_error``
     - 0 taps
     - 0 taps
     - 0 taps
     -
   * - ``lna_gain``
     - 20.05 dB
     - 19.86 dB
     - 20.21 dB
     -
   * - ``lna_settle``
     - 0.0819 dB
     - 0.1313 dB
     - 0.1414 dB
     -
   * - ``off_current``
     -
     -
     - 0.4449 %
     -
   * - ``offset_sigma``
     -
     -
     -
     - 4.605 mV
   * - ``power_1mbps``
     - 54.04 uW
     -
     -
     -
   * - ``link_tt``
     - 16 bits
     -
     -
     -
   * - ``link``
     - 16 bits
     - 16 bits
     - 16 bits
     -
   * - ``model_agreement``
     - 4.7 %
     - 4.79 %
     - 8 %
     -
   * - ``logic_bench``
     - 0 failures
     -
     -
     -
   * - ``logic_reset``
     - 0 outputs
     -
     -
     -
   * - ``flow_route``
     - 0 violations
     -
     -
     -
   * - ``flow_setup``
     - 32.44 ns
     -
     -
     -
   * - ``flow_hold``
     - 0.1809 ns
     -
     -
     -
   * - ``tap_delay``
     - 167.4 ps
     -
     -
     -
   * - ``tap_delay_spread``
     - 167.4 ps
     - 266.3 ps
     - 116.9 ps
     -
   * - ``discharge_rate``
     - 33.86 mV/ns
     - 33.07 mV/ns
     - 35.31 mV/ns
     -
   * - ``one_level``
     - 68.12 mV
     - 72.63 mV
     - 57.11 mV
     -
   * - ``zero_level``
     - -0.06 mV
     - -0.06 mV
     - -0.05 mV
     -
   * - ``lna_gain_window``
     - 20.24 dB
     - 20.1 dB
     - 20.38 dB
     -
   * - ``discharge_gate_step``
     - 1.246 mV
     - 1.419 mV
     - 1.517 mV
     -
   * - ``lna_settle_long_off``
     - 0.0819 dB
     - 0.1313 dB
     - 0.1414 dB
     -
   * - ``sequencing``
     - 0 strobes
     - 0 strobes
     -
     -
   * - ``latch_threshold``
     - 19.15 mV
     - 18.95 mV
     - 19.15 mV
     -
   * - ``latch_threshold_low``
     - 18.46 mV
     - 18.88 mV
     - 17.79 mV
     -
   * - ``template_width``
     - 1004 ps
     - 1379 ps
     - 864.6 ps
     -
   * - ``strobe_order``
     - 0 strobes
     - 0 strobes
     - 0 strobes
     -
   * - ``bias_startup``
     - 0 starts
     - 0 starts
     - 0 starts
     -
   * - ``noise_figure``
     - 5.817 dB
     -
     -
     -
   * - ``loop_stability``
     - 82.76 deg
     - 82.04 deg
     - 82.99 deg
     -
   * - ``core_trip``
     - 19.15 mV
     - 18.95 mV
     - 19.15 mV
     -

Netlists: configured, layout, schematic.

.. end signoff

The "Netlists" line repeats signoff's label of each value: "layout" for the core configuration,
"configured" where every cell of the bench ran as configured (the ``latch`` bench, extracted), and
"schematic" where at least one schematic cell took part. A bench that uses ``mixint`` or ``latch``
ran them extracted in either case; the README's results table gives each row's view. The command
benches' own figures from the same run (one-levels, latch kick and decision time, power
shares, CPU time) are in the README.

LNA
---

The LNA is a differential cascode whose PMOS loads take their gate from ``vgl``, one PMOS VSG below
the outputs. Diodes ``M15`` and ``M16`` run from each output to ``vgl`` and carry a current that
``M19`` copies from the input device (1/60), so the load's small-signal conductance is ten times
the diode's transconductance, and the gain is the ratio of the two transconductances at currents in
a fixed ratio. It no longer follows the PMOS corner, the supply or the temperature. While ``en`` is
low the diodes are open, ``vgl`` is held at ground and the loads rest with no current, the outputs at
vdd. At enable the diodes set ``vgl`` again, and a 150 fF capacitor from the enable buffer lifts the
cascode gate at once.

The input gates take their bias ``vbn`` from ``lna_bias`` through 3.5 kohm behind their 1.95 pF
coupling capacitors. While ``en`` is high a mirror of one VGS across rppd feeds the replica ``M12``,
and ``vbn`` is held on 2 pF between enables. While ``en`` is low an always-on keeper holds it: five
fingers of ``M12`` in series with their gates at ``vbn``, fed from vdd through rppd and by two
copies of the always-on core current, 2.5 uA at tt. It follows the LNA current over supply and
passives and sits a few millivolts under the enabled level, where the rise of ``en`` kicks the input
gates back up. The first enable after any off time therefore settles as the others do. Without the
keeper, leakage took ``vbn`` to 445, 140 and 551 mV at tt, slow and fast in a long off state, and
the first enable was 4 to 71 dB off (``doc/failures.rst``).

The figures below are from ``signoff sim crossed/uwb_rx_crossed.toml lna_ac lna_settle mixint noise
--corner`` at each condition on this revision (schematic LNA and bias, extracted correlator and
latch as loads). ``lna_settle`` takes the worst enable of its two cases, the third enable after a
1 us off time from power-up and the first three enables at 1 Mb/s from a long off state, with the
integrator held in precharge. The tt, slow and fast columns are the corners that CI runs, and the
figures of the CI run named under Performance are the ones that count.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - slow
     - fast
     - ss_cold_hv
     - ff_hot_lv
     - ss_bcs
     - ff_wcs
     - Budget
   * - Gain at 400 MHz (dB)
     - 20.24
     - 20.10
     - 20.38
     - 20.70
     - 20.01
     - 20.33
     - 20.17
     - 16.5, within 1.5 of tt
   * - Least gain, 275 to 525 MHz (dB)
     - 20.05
     - 19.86
     - 20.21
     - 20.54
     - 19.79
     - 20.11
     - 19.98
     - 14 (row)
   * - LNA supply current when on (mA)
     - 1.97
     - 1.37
     - 2.65
     - 2.01
     - 2.00
     - 1.63
     - 2.21
     - 2.0 at tt
   * - Input, cascode V_DS - V_DSAT with swing (mV)
     - 149, 204
     - 74, 306
     - 236, 93
     - 196, 332
     - 106, 60
     - 55, 278
     - 259, 133
     - 50
   * - Output level (mV)
     - 788
     - 752
     - 823
     - 929
     - 642
     - 720
     - 869
     - 
   * - Load gate (mV)
     - 208
     - 147
     - 281
     - 283
     - 143
     - 104
     - 347
     - 100 above ground at slow
   * - Load R_dc, r (ohm)
     - 432, 1246
     - 495, 1442
     - 387, 1124
     - 402, 1128
     - 451, 1377
     - 456, 1342
     - 420, 1220
     - 
   * - Load x = 1 - R_dc/r
     - 0.65
     - 0.66
     - 0.66
     - 0.64
     - 0.67
     - 0.66
     - 0.66
     - 
   * - Settled to 1 dB after the edge (ns)
     - 0.4
     - 0.6
     - 0
     - 0.4
     - 0.4
     - 0.6
     - 0.3
     - 2 (goal)
   * - Gain error from 5 ns after the edge, worst enable (dB)
     - 0.08
     - 0.13
     - 0.14
     - 0.10
     - 0.06
     - 0.27
     - 0.41
     - 1 (row)
   * - Off-state ``vbn`` against its enabled level (mV)
     - -5.9
     - -3.0
     - -4.8
     - -6.9
     - -7.2
     - -9.7
     - +2.7
     - 
   * - Input gates 5 ns after the edge (mV)
     - 0.09
     - 0.94
     - 2.70
     - 0.98
     - 1.54
     - 5.50
     - 10.03
     - 5, 3.5 at slow
   * - Discharge gates at the template start (mV, ``mixint``)
     - 1.25
     - 1.42
     - 1.52
     - 1.41
     - 2.04
     - 0.03
     - 4.71
     - 5 (row)
   * - Cold wake-up of the bias (ns)
     - 55
     - 75
     - 40
     - 65
     - 42.5
     - 52.5
     - 57.5
     - 
   * - Noise figure at 400 MHz, estimate (dB)
     - 5.82
     - 6.15
     - 5.68
     - 5.35
     - 6.23
     - 6.10
     - 5.76
     - 6.5 at tt (row)

Over mismatch the keeper and the replica differ by 4.8 mV (standard deviation of 8 samples at tt,
``lna_settle`` in a scratch configuration outside the project), and the worst enable of a sample was
0.09 to 0.50 dB off. At ss_bcs and ff_wcs the keeper's flat share of current does not follow the
passives, so the input gates start 5.5 and 10.0 mV from their level (``signoff/pending``), and the
gain is within 0.27 and 0.41 dB.

The load sits at the edge of saturation by the model's V_DSAT, 25 mV past it to 9 mV short of
it with swing, and x is 0.64 to 0.67 at every condition. Its small-signal resistance is set by its
drain end's inversion, which the diodes hold. At 30 mVpp the outputs' common mode dips by about
18 mV during a pulse, in proportion to the square of the difference, and the model carries that
term (Real-number model). Over mismatch the gain moves by 4.0 % root sum of squares at tt, most of
it from ``M19`` (``doc/failures.rst``).

Integrator
----------

``mixint`` bench: the receiver's bias, LNA, correlator and latch after a 1 us off time, no signal.
``rate`` is the integrator's common-mode slope inside tap 0's template, that is discharge current
over integrator capacitance; ``settled`` is the same slope in a strobe 1.45 us into a long enable;
the gate step is the discharge gates at the template's start against their level late in the off
time.

.. list-table::
   :header-rows: 1

   * - Corner
     - View
     - rate (mV/ns)
     - settled (mV/ns)
     - gate step (mV)
     - common-mode drop (mV)
   * - tt
     - extracted core
     - 33.86
     - 34.01
     - -1.25
     - 37.6
   * - slow
     - extracted core
     - 33.07
     - 33.87
     - -1.42
     - 38.9
   * - fast
     - extracted core
     - 35.31
     - 36.21
     - -1.52
     - 38.4
   * - tt
     - schematic core
     - 37.52
     - 37.90
     - -0.98
     - 41.6
   * - slow
     - schematic core
     - 36.52
     - 37.26
     - -0.81
     - 43.0
   * - fast
     - schematic core
     - 39.60
     - 40.62
     - -1.23
     - 42.0
   * - ss_cold_hv
     - schematic core
     - 37.98
     - 38.39
     - -0.80
     - 42.4
   * - ff_hot_lv
     - schematic core
     - 37.32
     - 38.51
     - -1.79
     - 40.4
   * - ss_bcs
     - schematic core
     - 41.49
     - 41.66
     - 0.17
     - 49.5
   * - ff_wcs
     - schematic core
     - 33.48
     - 35.12
     - -3.88
     - 35.6

The window of the ``discharge_rate`` row is -14 % to +20 % of its 33.53 mV/ns tt design value in the
view that CI runs (28.84 to 40.24 mV/ns on the extracted core); the schematic core holds -10.8 % to
+10.6 % of its own tt over all seven conditions. The drawn correlator is slower than its schematic
by 10 % at tt inside tap 0's template and settled, from the wiring on the integrating nodes. The
extracted rows are from the CI run of 93242fe, and the schematic rows from ``signoff sim
crossed/uwb_rx_crossed.toml mixint --schematic`` on the same revision. The gate step is within its
5 mV budget at every condition, at most 3.88 mV (ff_wcs) on the schematic core and 4.71 mV (ff_wcs)
on the extracted core, whose crossed-corner values are in the crossed-corner table below.

Each integrating node carries 180 fF at tt on the schematic core (a one-off AC deck at 100 MHz
with the precharge off and ``lclk`` low, no wiring, run by hand and not kept in the project): 151 fF from the correlator, of which the MIM is about
120 fF, and 29 fF from the latch's input pair, inside the 100 to 200 fF budget.

Loop stability
--------------

The always-on reference of ``vbmix`` closes two loops. In the replica loop, ``vbmix`` drives the
gate of the discharge replica M52, M52 pulls ``rtop`` down against R13, and ``rtop`` sets the
current that M51 feeds back into ``vbmix``. The 8 pF decoupling C2 on ``vbmix`` sets its one
dominant pole. In the self-biased core, ``cgate`` returns to itself through M41 and the unit diode
M43, or through M42 and the triode resistor M46, and always through the drain of the cascode M45.
The core's feedback is positive and below unity.

The ``stability`` bench breaks each loop listed in ``benches/loops.toml`` at one device terminal
inside its cell. It moves the terminal to a new node in its copy of the netlist and places a 0 V
source and a 0 A source between the two nodes (Tian's method). Two AC runs from 0.1 Hz to 100 GHz,
one with each source driven, give the loop gain with the loading of both sides included. The bench
then steps the probe's source by 1 mV, times the settling into 20 uV (2 % of the step) and counts
every swing past the settled value. Both are run with ``en`` high and with ``en`` low.

The bench fails if a device or its node is not where the list says, or if the probes move the
operating point of the unbroken cells by more than 0.1 mV or 1 nA. In the runs below the nodes of
both loops moved by 1.8 uV or less and the supply current by 0.04 nA or less. The largest move,
15.5 uV at tt, was on ``bn``, which lies between two switches that are both off and is set only by
leakage and the 1 Tohm bench shunts.

The replica loop is broken at the gate of M52 on ``vbmix``, because ``vbmix`` acts on the loop
through that gate alone. M51 and M54 meet ``vbmix`` with their drains, and the correlator's gates
and resistors on ``vbmix`` lead only into the integrator. Every path around the loop therefore
passes the break. A second break at the source of M51 on ``rtop``, the loop's other node, gives the
same loop gain within 1e-8 dB and 1e-8 degrees at every corner, which a path that bypassed either
break would prevent. The bench fails if the two differ by more than 0.1 dB or 1 degree. The core is
broken at the drain of M45, where all of its paths meet. The start-up device M50 also drives
``cgate``, but it is off once the core runs.

A loop whose gain stays below 1 at every frequency, like the core, has no unity crossing. It cannot
encircle -1 and is stable at any phase. The bench prints that it is stable and counts its margin as
180 degrees. A loop whose gain is still 1 or more at the end of the sweep, or whose lowest
frequency lies above its first pole, fails.

To add a loop, you list its cell, the device and terminal to break and the node they are on in
``benches/loops.toml``, with the ``en`` levels at which the loop is closed and, where one exists, a
second break for the check.

The row ``loop_stability`` holds the least margin over all loops and both ``en`` levels to
45 degrees or more. The table gives the figures with ``en`` high. With ``en`` low the unity-gain
frequency is up to 1.6 % higher and the margin changes by 0.3 degrees or less. The figures come
from commit 89856b6, which added the bench: ``signoff sim signoff/uwb_rx.toml stability`` at tt,
slow and fast, and ``signoff sim crossed/uwb_rx_crossed.toml stability`` at the four crossings.
The bias and the LNA are schematics, and the extracted correlator loads ``vbmix``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Replica DC gain
     - Unity gain
     - Phase margin
     - Settling
     - Swings
     - Core DC gain
     - Core settling
   * - tt
     - 27.24 dB
     - 0.344 MHz
     - 90.7 deg
     - 1.60 us
     - 0
     - -0.801
     - 290 ns
   * - slow
     - 31.03 dB
     - 0.470 MHz
     - 89.3 deg
     - 1.16 us
     - 0
     - -0.781
     - 325 ns
   * - fast
     - 22.14 dB
     - 0.231 MHz
     - 93.4 deg
     - 2.35 us
     - 0
     - -0.814
     - 189 ns
   * - ss_cold_hv
     - 31.52 dB
     - 0.506 MHz
     - 89.2 deg
     - 1.07 us
     - 0
     - -0.782
     - 358 ns
   * - ff_hot_lv
     - 21.78 dB
     - 0.214 MHz
     - 93.6 deg
     - 2.54 us
     - 0
     - -0.816
     - 176 ns
   * - ss_bcs
     - 28.55 dB
     - 0.442 MHz
     - 90.2 deg
     - 1.25 us
     - 0
     - -0.782
     - 222 ns
   * - ff_wcs
     - 25.06 dB
     - 0.258 MHz
     - 91.7 deg
     - 2.12 us
     - 0
     - -0.814
     - 342 ns

The phase margin is the least of ``en`` high and low, and 89.2 degrees at ss_cold_hv is the least
of all. Neither loop rings at any corner. The replica loop settles within 2.6 us of a step.


The LNA adds a third loop, closed only while ``en`` is high. ``vgl`` sets the gates of both loads,
the outputs drive the sources of the diodes ``M15`` and ``M16``, and their common drain returns to
``vgl`` through the switch ``M17`` alone, so the loop is broken at the drain of ``M17``. It acts on
the outputs' common mode only. Its figures come from ``signoff sim crossed/uwb_rx_crossed.toml
stability --corner`` at each condition on 93242fe (schematic LNA and bias, extracted
correlator as load; tt, slow and fast from its CI run); no step swings past its settled value.

.. list-table::
   :header-rows: 1

   * - Condition
     - DC gain (dB)
     - Unity gain (MHz)
     - Phase margin (degrees)
     - Settling (ps)
   * - tt
     - 29.31
     - 368
     - 82.76
     - 192
   * - slow
     - 30.05
     - 346
     - 82.04
     - 234
   * - fast
     - 28.92
     - 385
     - 82.99
     - 158
   * - ss_cold_hv
     - 31.76
     - 428
     - 82.06
     - 187
   * - ff_hot_lv
     - 25.46
     - 321
     - 83.89
     - 188
   * - ss_bcs
     - 25.49
     - 365
     - 83.35
     - 192
   * - ff_wcs
     - 29.85
     - 361
     - 83.01
     - 193

Offset
------

``offset`` bench, 30 mismatch seeds, trip point found by bisection (7 halvings, the trip taken as the
mean integrator output of the two runs that bracket it, 0.6 mV apart) and referred to the integrator
output, extracted core. The row is judged at tt: 4.60 mV sigma in the CI run (4.72 mV in the CI run
of dd275a7, with 9 halvings and a run of its own at the trip). The table below is from runs before
CI on the same core, at all three corners, with the bench's earlier search settings (17 transients
of 14 ns at a 10 ps step; those settings moved the nominal trip by 0.01 mV against the 9-halving
bench):

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma
     - Mean
     - Integrator alone (quiet output), sigma
     - Latch trip at the integrator output, sigma
   * - tt
     - 4.69 mV
     - -2.39 mV
     -
     -
   * - slow
     - 4.95 mV
     - -0.74 mV
     -
     -
   * - fast
     - 5.22 mV
     - -2.19 mV
     - 2.27 mV
     - 4.89 mV

The nominal core trips 2.80 mV below the threshold at tt (17.14 mV at the integrator output against
20 mV): the latch alone trips at 19.15 mV from 150 fF sources (``latch``, extracted), and the
drawn correlator's nodes move it further. The latch's own contributor table (``make contrib``,
schematic) gives 4.14 mV root sum of squares; each device's share is in ``doc/failures.rst``.

Mismatch run of the receiver
----------------------------

``make mismatch``: ``prbs`` at tt with 8 mismatch seeds on the extracted core, and the nominal part
(``tt``). ``prbs_mismatch`` counts the bits decoded right of 64; the one-level is the least
integrator output over the ones and the zero-level the largest over the zeros, at the decision.
The one-level must clear the 20 mV threshold by three offset sigmas (34.1 mV at tt) and the
zero-level stay below it by as much (5.9 mV).

.. begin mismatch

.. Generated by uwbrx/tables.py from make mismatch (signoff sim mismatch/uwb_rx_mismatch.toml); do not edit.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - tt sample 1
     - tt sample 2
     - tt sample 3
     - tt sample 4
     - tt sample 5
     - tt sample 6
     - tt sample 7
     - tt sample 8
   * - ``prbs_decode``
     - 64 bits
     -
     -
     -
     -
     -
     -
     -
     -
   * - ``one_level``
     - 68.19 mV
     -
     -
     -
     -
     -
     -
     -
     -
   * - ``zero_level``
     - -0.07 mV
     -
     -
     -
     -
     -
     -
     -
     -
   * - ``prbs_mismatch``
     -
     - 64 bits
     - 64 bits
     - 64 bits
     - 64 bits
     - 64 bits
     - 64 bits
     - 64 bits
     - 64 bits
   * - ``prbs_mismatch_one``
     -
     - 91.91 mV
     - 63.84 mV
     - 65.38 mV
     - 52.28 mV
     - 65.29 mV
     - 81.77 mV
     - 62.25 mV
     - 52.09 mV
   * - ``prbs_mismatch_zero``
     -
     - -1.17 mV
     - -0.65 mV
     - 4.52 mV
     - -1 mV
     - -2.9 mV
     - -3.27 mV
     - -0.12 mV
     - 3.33 mV

Netlists: schematic.

.. end mismatch

All 8 parts and the nominal part finished, and every part decoded all 64 bits (run on the LNA of
9ed45af, before two wire estimates of 2 and 3 fF joined it and before the ``prbs`` bench's decision
step guard). The zero-levels stay within -2.9
to 4.5 mV, inside their 5.9 mV bound, and the one-levels spread from 52.1 to 91.9 mV about a nominal
68.2 mV, every part above the 40 mV stretch bound. Their sigma is 13.7 mV about a mean of 66.9 mV
(20.5 %), against 37 % with the LNA before its load took a replica bias. By the contributor tables
of ``doc/failures.rst`` the LNA gain now adds 4.0 % (threshold terms, ``M19`` first) and the
discharge rate 18.5 % (``M52`` and the small devices of the always-on reference), 18.9 % root sum
of squares, within what 8 parts resolve. Each run took 333 to 389 CPU seconds (``cpu_s``) with up to ten
runs sharing the machine.

Input amplitude
---------------

``make amplitude`` runs ``prbs`` (64 PRBS bits at tap 8, extracted core) at 10, 20, 30, 60, 100
and 200 mVpp EMF at tt and slow, outside CI, and writes the table below beside the model's
bit-error records of ``make ber`` at tt. The transistor columns give the bits decoded, the least
one-level and the largest zero-level at the decision. The model columns give its noiseless
one-level and its errors in a 10,000-bit record with its noise estimate. Each run places its pulses
with the alignment run at 30 mVpp, so every amplitude sees the same bench delay.

.. begin amplitude

.. Generated by uwbrx/amplitude.py from make amplitude (signoff sim amplitude/uwb_rx_amplitude.toml) and the model's build/records/ber.csv; do not edit.

.. list-table::
   :header-rows: 1

   * - EMF (mVpp)
     - tt bits
     - tt one-level
     - tt zero-level
     - slow bits
     - slow one-level
     - slow zero-level
     - tt model one-level
     - tt model errors
   * - 10
     - 64 of 64
     - 21.23 mV
     - -0.06 mV
     - 64 of 64
     - 22.57 mV
     - -0.07 mV
     - 22.39 mV
     - 0 of 10,000
   * - 20
     - 64 of 64
     - 43.60 mV
     - -0.06 mV
     - 64 of 64
     - 46.05 mV
     - -0.07 mV
     - 45.18 mV
     - 0 of 10,000
   * - 30
     - 64 of 64
     - 68.18 mV
     - -0.06 mV
     - 64 of 64
     - 71.56 mV
     - -0.07 mV
     - 68.77 mV
     - 0 of 10,000
   * - 60
     - 64 of 64
     - 165.29 mV
     - -0.06 mV
     - 64 of 64
     - 174.90 mV
     - -0.07 mV
     - 146.73 mV
     - 0 of 10,000
   * - 100
     - 64 of 64
     - 353.08 mV
     - -0.06 mV
     - 64 of 64
     - 379.36 mV
     - -0.07 mV
     - 265.86 mV
     - 0 of 10,000
   * - 200
     - 64 of 64
     - 704.12 mV
     - -0.06 mV
     - 64 of 64
     - 686.75 mV
     - -0.07 mV
     - 663.48 mV
     - 0 of 10,000

The transistors decode every bit at tt from 10 mVpp and at slow from 10 mVpp. The model at tt has no error from 10 mVpp on the same amplitudes, and from 10 mVpp over all of its records.

.. end amplitude

.. image:: amplitude.png

The figures are from ``make amplitude`` on f584844 (the replica-biased LNA, before two wire
estimates of 2 and 3 fF joined it), with the ``prbs`` bench's step guard through each decision, and the model columns from ``make ber`` on the model
parameters of the same revision. Every run finished, in 344 to 374 CPU seconds with seven runs
sharing the machine. Every run decoded all 64 bits, down to 10 mVpp at tt and slow. No zero-level
moves with the amplitude (-0.06 mV at tt and -0.07 mV at slow up to 200 mVpp), so a large pulse
leaves nothing in the next bit. The one-level grows faster than the EMF above 30 mVpp, 2.4 times
from 30 to 60 mVpp at tt, because the discharge pair runs in weak inversion.

The model follows the transistors within 6 % from 10 to 30 mVpp (22.39 against 21.23 mV at 10 mVpp,
68.77 against 68.18 mV at 30 mVpp). Above it reads low, 146.7 against 165.3 mV at 60 mVpp and 265.9
against 353.1 mV at 100 mVpp, because its LNA is linear in its difference and carries only the
common mode's square. It is held to the transistors at 30 mVpp (``model_agreement``). On the first
amplitude that decodes every bit the two agree: both decode every bit at 10 mVpp, the lowest run.
The model's noiseless one first reads as a one at 8.5 mVpp, and its last errors fall at 8.92 mVpp.
The transistors were not run below 10 mVpp. Their one-level is 2.12 mV per mVpp at 10 mVpp, and
the latch trips at 19.92 mV in the running receiver (scratch decks of ones with the step guard on
the LNA before its replica bias: of 498 decisions, every one under 19.91 mV read a zero and every
one over 19.925 mV a one), which puts their first one near 9.4 mVpp. That estimate, not a run,
differs from the model's 8.5 mVpp by about 0.9 mVpp, of which the model's trip point (19.05 mV,
from the latch bench) accounts for 0.4 mVpp and its one-level, 5 % high at 10 mVpp, for the rest.

Crossed corners
---------------

``make crossed``: each block's shortest bench at the four crossings, once, outside CI, on the
extracted core. Rows restricted to one corner by the specification (``off_current`` at fast,
``power_1mbps`` and ``tap_delay`` at tt) are not judged here; the ``off`` bench still prints its
figures in ``build/crossed.log``.

.. begin crossed

.. Generated by uwbrx/tables.py from make crossed (signoff sim crossed/uwb_rx_crossed.toml) on 93242fe, with tt and slow and fast from the CI run on a clean clone of 93242fe; do not edit.

.. list-table::
   :header-rows: 1

   * - Row
     - ss_cold_hv
     - ff_hot_lv
     - ss_bcs
     - ff_wcs
     - tt
     - slow
     - fast
     - tt, sigma of 30 samples
   * - ``prbs_decode``
     - 64 bits
     - 64 bits
     - 64 bits
     - 64 bits
     - 64 bits
     - 64 bits
     - 64 bits
     -
   * - ``lna_gain``
     - 20.54 dB
     - 19.79 dB
     - 20.11 dB
     - 19.98 dB
     - 20.05 dB
     - 19.86 dB
     - 20.21 dB
     -
   * - ``lna_settle``
     - 0.09742 dB
     - 0.06161 dB
     - 0.2704 dB
     - 0.4117 dB
     - 0.0819 dB
     - 0.1313 dB
     - 0.1414 dB
     -
   * - ``off_current``
     - 0.6843 %
     - 0.4518 %
     - 0.8585 %
     - 0.5328 %
     -
     -
     - 0.4449 %
     -
   * - ``tap_delay``
     - 175.2 ps
     - 156.3 ps
     - 240.4 ps
     - 130.5 ps
     - 167.4 ps
     -
     -
     -
   * - ``tap_delay_spread``
     - 175.2 ps
     - 156.3 ps
     - 240.4 ps
     - 130.5 ps
     - 167.4 ps
     - 266.3 ps
     - 116.9 ps
     -
   * - ``discharge_rate``
     - 34.15 mV/ns
     - 33.27 mV/ns
     - 37.14 mV/ns
     - 30.04 mV/ns
     - 33.86 mV/ns
     - 33.07 mV/ns
     - 35.31 mV/ns
     -
   * - ``one_level``
     - 91.79 mV
     - 50.58 mV
     - 78.35 mV
     - 55.76 mV
     - 68.12 mV
     - 72.63 mV
     - 57.11 mV
     -
   * - ``zero_level``
     - -0.08 mV
     - -0.04 mV
     - -0.06 mV
     - -0.05 mV
     - -0.06 mV
     - -0.06 mV
     - -0.05 mV
     -
   * - ``lna_gain_window``
     - 20.7 dB
     - 20.01 dB
     - 20.33 dB
     - 20.17 dB
     - 20.24 dB
     - 20.1 dB
     - 20.38 dB
     -
   * - ``discharge_gate_step``
     - 1.406 mV
     - 2.041 mV
     - 0.0281 mV
     - 4.707 mV
     - 1.246 mV
     - 1.419 mV
     - 1.517 mV
     -
   * - ``lna_settle_long_off``
     - 0.09722 dB
     - 0.06161 dB
     - 0.2704 dB
     - 0.4117 dB
     - 0.0819 dB
     - 0.1313 dB
     - 0.1414 dB
     -
   * - ``latch_threshold``
     - 18.95 mV
     - 19.24 mV
     - 19.05 mV
     - 19.16 mV
     - 19.15 mV
     - 18.95 mV
     - 19.15 mV
     -
   * - ``latch_threshold_low``
     - 18.45 mV
     - 19.13 mV
     - 18.99 mV
     - 17.79 mV
     - 18.46 mV
     - 18.88 mV
     - 17.79 mV
     -
   * - ``template_width``
     - 1111 ps
     - 908.3 ps
     - 1090 ps
     - 1166 ps
     - 1004 ps
     - 1379 ps
     - 864.6 ps
     -
   * - ``strobe_order``
     - 0 strobes
     - 0 strobes
     - 0 strobes
     - 0 strobes
     - 0 strobes
     - 0 strobes
     - 0 strobes
     -
   * - ``noise_figure``
     - 5.347 dB
     - 6.227 dB
     - 6.096 dB
     - 5.76 dB
     - 5.817 dB
     -
     -
     -
   * - ``loop_stability``
     - 82.06 deg
     - 83.89 deg
     - 83.35 deg
     - 83.01 deg
     - 82.76 deg
     - 82.04 deg
     - 82.99 deg
     -
   * - ``lock_pulses``
     -
     -
     -
     -
     - 16 pulses
     - 16 pulses
     - 17 pulses
     -
   * - ``lock_tap_error``
     -
     -
     -
     -
     - 0 taps
     - 0 taps
     - 0 taps
     -
   * - ``offset_sigma``
     -
     -
     -
     -
     -
     -
     -
     - 4.605 mV
   * - ``power_1mbps``
     -
     -
     -
     -
     - 54.04 uW
     -
     -
     -
   * - ``link_tt``
     -
     -
     -
     -
     - 16 bits
     -
     -
     -
   * - ``link``
     -
     -
     -
     -
     - 16 bits
     - 16 bits
     - 16 bits
     -
   * - ``model_agreement``
     -
     -
     -
     -
     - 4.7 %
     - 4.79 %
     - 8 %
     -
   * - ``logic_bench``
     -
     -
     -
     -
     - 0 failures
     -
     -
     -
   * - ``logic_reset``
     -
     -
     -
     -
     - 0 outputs
     -
     -
     -
   * - ``flow_route``
     -
     -
     -
     -
     - 0 violations
     -
     -
     -
   * - ``flow_setup``
     -
     -
     -
     -
     - 32.44 ns
     -
     -
     -
   * - ``flow_hold``
     -
     -
     -
     -
     - 0.1809 ns
     -
     -
     -
   * - ``sequencing``
     -
     -
     -
     -
     - 0 strobes
     - 0 strobes
     -
     -
   * - ``bias_startup``
     -
     -
     -
     -
     - 0 starts
     - 0 starts
     - 0 starts
     -
   * - ``conversion``
     - 487.5 mV
     - 253.4 mV
     - 498.6 mV
     - 299.2 mV
     - 349.6 mV
     - 546.5 mV
     - 267 mV
     -
   * - ``conversion_ratio``
     - 1.395 
     - 0.7251 
     - 1.426 
     - 0.8559 
     - 1 
     - 1.564 
     - 0.7639 
     -

Netlists: configured, derived, schematic.

.. end crossed

The "Netlists" line is signoff's label, as under the performance table: the ``mixint`` and ``latch``
benches and every bench that loads a block with them ran them extracted, and "derived" marks the
conversion, which ``uwbrx/tables.py`` computes from three rows. The crossings are from ``make
crossed`` on 93242fe, with the ``vbn`` keeper and ``prbs`` guarding every decision. Every row of the
specification and of the project is met at the four crossings, the LNA at 20.01 to 20.70 dB and the
one-level at 50.6 mV or more. The conversion is the LNA gain times 300 K over the temperature times
the discharge rate times the template width, and each one-level is 16 to 20 % of it. Misses and
figures outside the rows, all from the same run:

* ``tap_delay_spread`` (stretch): 240 ps at ss_bcs against 200 ps (``signoff/pending``);
  ``tap_delay`` is a tt row and is printed here only for reference.
* ``off_current`` and ``noise_figure`` are judged at fast and at tt alone. At the crossings the off
  current is 0.45 to 0.86 % of the LNA's on current (ss_bcs the largest; 0.32 to 0.72 % before the
  ``vbn`` keeper) and the noise figure 5.35 to 6.23 dB.
* LNA headroom (``lna_ac``, budget 50 mV): input 55.2 mV at ss_bcs and cascode 60.4 mV at
  ff_hot_lv, the least of each.
* LNA input gates 5 ns after the enable edge (``lna_settle``, budget 3.5 mV at slow-cold and 5 mV
  elsewhere): 5.50 mV at ss_bcs and 10.03 mV at ff_wcs, where the gain is within 0.27 and 0.41 dB
  (``signoff/pending``).
* Latch (``latch``, drawn): decision for 1 mV 1.33, 1.19, 2.03 and 1.00 ns and kick 244, 204, 196
  and 245 mV at ss_cold_hv, ff_hot_lv, ss_bcs and ff_wcs, against the 2 ns and 100 mV budgets
  (``signoff/pending``).

Power
-----

At 1 Mb/s and tt (``power``, extracted core, CI run) the receiver takes 54.04 uW: the LNA
32.9 uW, the biases 15.0 uW, of which the always-on reference of ``vbmix`` is about 6.5 uW and the
``vbn`` keeper about 3.0 uW, and the rest (correlator, latch, line, template and strobe gates, and
the four select buffers) 6.2 uW, the correlator's supply 0.7 uW of it. The plan's budget is 50 uW
and the row 120 uW. The off current at fast is 0.44 % of the LNA's on current (``off``), most of it
the always-on reference and the keeper.

Noise
-----

The LNA's noise figure is an estimate from ``.noise``, as ngspice has no periodic noise analysis.
The ``noise`` bench solves the steady bias point of the enabled LNA, loaded by the correlator in
precharge and by the latch as in ``lna_ac``, and drives it from the differential EMF through the
source network of each leg (50 ohm, the 1.5 nH bond wire with 0.38 ohm, the 0.2 pF pad). The noise
figure is the total noise on ``outp - outn`` over the part that the two 50 ohm source resistors make
alone. The LNA and its bias are schematics, and the correlator and latch are extracted (extracted
core). The row ``noise_figure`` holds the figure at 400 MHz to 6.5 dB at tt. The aim is the
0.18 um design's 5.6 dB (Terada et al., Section IV-A).

The figures below come from ``signoff sim crossed/uwb_rx_crossed.toml noise --corner`` at each
condition on this revision. The largest figure in the band lies at its low edge, 275 MHz, at every
corner and crossing. Every figure at 400 MHz is 6.23 dB or less, and the tt figure, 5.82 dB, is
0.2 dB above the aim.

.. list-table::
   :header-rows: 1

   * - Corner
     - Noise figure at 400 MHz (estimate)
     - Largest, 275 to 525 MHz (estimate)
     - Noise at the EMF, 400 MHz
     - Gain from the EMF, 400 MHz
   * - tt
     - 5.82 dB
     - 6.20 dB
     - 2.52 nV/rtHz
     - 20.15 dB
   * - slow
     - 6.15 dB
     - 6.43 dB
     - 2.40 nV/rtHz
     - 20.01 dB
   * - fast
     - 5.68 dB
     - 6.20 dB
     - 2.70 nV/rtHz
     - 20.27 dB
   * - ss_cold_hv
     - 5.35 dB
     - 5.68 dB
     - 2.19 nV/rtHz
     - 20.61 dB
   * - ff_hot_lv
     - 6.23 dB
     - 6.69 dB
     - 2.88 nV/rtHz
     - 19.90 dB
   * - ss_bcs
     - 6.10 dB
     - 6.56 dB
     - 2.39 nV/rtHz
     - 20.23 dB
   * - ff_wcs
     - 5.76 dB
     - 6.07 dB
     - 2.73 nV/rtHz
     - 20.07 dB

The largest noise sources at 400 MHz and tt are listed below (``make noise-contributors``, which
writes the table from the bench's ``noise_400.raw``). A device's share is its part of the noise
power on ``outp - outn``. ``idid`` is the channel thermal noise of the PSP transistor model. The
input pair (``xm1``, ``xm2``) carries 38 % of the power, the PMOS loads (``xm5``, ``xm6``) 28 %, the
two source resistors 26 % and the rppd gate-bias resistors of the input pair (``xr1``, ``xr2``,
3.5 kohm each) 7 %. At 1.16 kohm, on the first cut of the replica-biased load, those resistors had
carried 17 % and the figure was 6.54 dB (``doc/failures.rst``). Their noise current falls as their
value rises, and they see the source through the input MIM, whose reactance rises as the frequency
falls, so their part still grows toward the band's low edge. The bias, the correlator and the latch
add less than 0.5 % together, and the bias's noise reaches both gates alike and cancels on the
differential output.

.. begin noise-contributors

.. Generated by uwbrx/noise.py from make noise-contributors (signoff sim signoff/uwb_rx.toml noise --corner tt) at 400 MHz; do not edit.

.. list-table::
   :header-rows: 1

   * - Device
     - Share of output noise power
     - Output density
     - Largest part
   * - ``xlna.xm1``
     - 18.8 %
     - 11.09 nV/rtHz
     - idid
   * - ``xlna.xm2``
     - 18.8 %
     - 11.09 nV/rtHz
     - idid
   * - ``xlna.xm5``
     - 13.8 %
     - 9.52 nV/rtHz
     - idid
   * - ``xlna.xm6``
     - 13.8 %
     - 9.52 nV/rtHz
     - idid
   * - ``xlegp.rsource``
     - 13.1 %
     - 9.26 nV/rtHz
     - thermal
   * - ``xlegn.rsource``
     - 13.1 %
     - 9.26 nV/rtHz
     - thermal
   * - ``xlna.xr1``
     - 3.5 %
     - 4.82 nV/rtHz
     - body thermal noise
   * - ``xlna.xr2``
     - 3.5 %
     - 4.82 nV/rtHz
     - body thermal noise
   * - 247 other devices
     - 1.4 %
     - 3.03 nV/rtHz
     -

.. end noise-contributors

The kit's poly resistors are compiled Verilog-A (``r3_cmc``), and they make their thermal noise in
``.noise``. The bench holds an rppd of the gate-bias resistors' size (0.5 by 6 um) and an rhigh (0.5
by 13.5 um), each alone on a current source, to 4kT Re(Z) at 400 MHz, with 4kT read from an ideal 1
kohm resistor in the same run, and fails if either is off by more than 10 %. Both read 1, to the six
digits printed, at every corner and crossing (``rppd_noise_ratio``, ``rhigh_noise_ratio``), and the
gate-bias resistors stand among the largest sources in the table. ngspice stops ``.noise`` under
KLU, so the bench selects the sparse solver, which its log names (Sparse 1.3).

The ``model`` bench's estimate at tt (``make model-params`` on 507a00f) is 5.78e-18 V2/Hz at
the EMF, 5.42 dB against the source resistors' 1.66e-18 V2/Hz, while this bench read 5.81 dB there. The
model refers its output noise to the EMF through the peak of the LNA's gain (10.65, its
``lna_gain`` parameter, near 100 MHz) where this bench uses the gain at 400 MHz (10.18), which
lowers the model's figure by 0.39 dB. The 3.5 kohm gate-bias resistors moved the LNA's low edge
down to 21 MHz and tilted its pass band, so the peak now lies well below 400 MHz.

Noise in the model
------------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise below
is an estimate from ``.noise`` on the bias point of an enabled receiver, made by the ``model`` bench
at each corner in the CI run named in the performance table. The LNA's output noise at 400 MHz, referred to the differential EMF through its
gain, is 7.1e-18 V2/Hz at tt (2.7 nV/rtHz), against 1.66e-18 V2/Hz from the two 50 ohm source legs
alone, a noise figure of about 6.3 dB. The discharge devices' own noise is read with the
integrating nodes held by noiseless 100 ohm resistors, and integrated over one template as white
current noise into the integrating capacitance (its current over the discharge rate): 0.25 mV
sigma on ``outp - outn`` at tt. The model adds both as seeded sequences. At the decision the zero
bits then spread by 0.36 mV sigma (``make ber``), against a one-level of 53 to 60 mV, so at 30 mVpp
the 20 mV threshold, not noise, sets the margin.

.. list-table::
   :header-rows: 1

   * - Estimate
     - tt
     - slow
     - fast
   * - LNA, referred to the EMF, at 400 MHz
     - 7.1e-18 V2/Hz
     - 6.1e-18 V2/Hz
     - 8.8e-18 V2/Hz
   * - Integrator over one template, sigma
     - 0.25 mV
     - 0.28 mV
     - 0.26 mV

Real-number model
-----------------

``model/uwb_rx_model.sv`` is a real-number SystemVerilog model of the receiver, one bit a rising
edge of ``clk``. It runs in Icarus (``iverilog -g2012``) or Verilator from a stimulus file
(``model/model_tb.sv``: tap, pulse sent, EMF peak to peak and pulse centre after ``clk``, one bit a
line) and prints the integrator's differential output at the decision, its common mode and ``q``:

.. code-block:: sh

   iverilog -g2012 -o model.vvp model/uwb_rx_model.sv model/model_tb.sv
   vvp -n model.vvp +params=model/params_tt.txt +stimulus=bits.txt [+noise=1 +seed=7] [+offset=0.002]

Each block is one equation:

.. list-table::
   :header-rows: 1

   * - Block
     - Equation
     - Parameters, from
   * - LNA
     - v_lna = sign A (s/wl)/(1 + s/wl) 1/(1 + s/wh) e^(-s td) v_emf
     - A, fl and fh at -3 dB from the peak (AC of the bias, LNA, correlator and latch from the source legs); td from one 30 mVpp pulse in a transient, the delay of the one lobe's peak beyond these filters
   * - LNA output common mode
     - v_cm = -k_cm v_lna^2
     - k_cm by least squares over the same pulse
   * - Coupling to the discharge gates
     - v_gate = k (s/wc)/(1 + s/wc) v_lna, and the same for v_cm
     - k and fc fitted to the AC run, gates over LNA output
   * - Discharge of one side
     - r(v) = R_s ln^2(1 + e^((v + v_off - v_k)/(2 V_e)))
     - R_s, v_k and V_e fitted to six integrators with their gates shifted by -60 to +90 mV from ``vbmix``; v_off from the common-mode slope in the middle of a real template
   * - Integrator
     - d(outp - outn)/dt = r(v_gate,cm + v_gate/2) - r(v_gate,cm - v_gate/2) inside the window, common mode falls by their mean
     - window from the template's rise plus t_start to its fall plus t_end, from a +30 mV side against a -30 mV side, whose edge injection cancels
   * - Template
     - starts T_fix + k tau after the rise of ``clk``, lasts Tw
     - taps 0 and 15 of the line, template generator and sequencer loaded by the correlator and latch
   * - Latch
     - q = (outp - outn - offset > trip(common mode))
     - trip by bisection at vdd - 50 mV and 1.03 V, linear between; offset from ``+offset=``

Parameters of the model from the ``model`` bench in the CI run named in the performance table
(``spec/model/*/parameters.txt`` of its run folder). The committed ``model/params_tt.txt`` is the tt
set, written by ``make model-params``, and equal to that run's tt set.

.. begin model-parameters

.. Generated by uwbrx/model_tables.py from CI on a clean clone of 93242fe; do not edit.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - LNA gain A, sign
     - 10.64, inverting
     - 10.66, inverting
     - 10.67, inverting
   * - LNA edges fl, fh
     - 20.5 MHz, 1.73 GHz
     - 17.3 MHz, 1.43 GHz
     - 24.6 MHz, 1.98 GHz
   * - LNA delay td
     - 55.7 ps
     - 61.9 ps
     - 51.9 ps
   * - LNA output common mode k_cm
     - 0.734 per V
     - 0.901 per V
     - 0.614 per V
   * - Coupling k, fc
     - 0.787, 146 MHz
     - 0.798, 124 MHz
     - 0.771, 174 MHz
   * - Discharge rate at ``vbmix``
     - 34.7 mV/ns
     - 34.0 mV/ns
     - 37.1 mV/ns
   * - R_s, v_k, V_e
     - 35.4 mV/ns, -27.3 mV, 25.7 mV
     - 22.0 mV/ns, -37.1 mV, 20.5 mV
     - 49.8 mV/ns, -20.0 mV, 31.4 mV
   * - Gate offset in the template v_off
     - -2.2 mV
     - -0.7 mV
     - -3.9 mV
   * - Conversion at small signal, per volt of LNA output
     - 0.648 V/(V ns)
     - 0.749 V/(V ns)
     - 0.572 V/(V ns)
   * - T_fix, tau, Tw
     - 0.539 ns, 169.7 ps, 0.973 ns
     - 0.858 ns, 269.1 ps, 1.332 ns
     - 0.382 ns, 118.9 ps, 0.844 ns
   * - Window t_start, t_end
     - +45 ps, +79 ps
     - +61 ps, +76 ps
     - +38 ps, +77 ps
   * - Common-mode drop over the template
     - 32.2 mV
     - 44.5 mV
     - 28.9 mV
   * - Latch trip at vdd - 50 mV, at 1.03 V
     - 18.98 mV, 18.52 mV
     - 18.83 mV, 18.83 mV
     - 18.98 mV, 17.73 mV

.. end model-parameters

Agreement with the transistors. The ``model`` bench places a pulse where the model aligns it with
tap 8, then runs the same stimulus (30 mVpp, taps 8, 5, 6, 7, 9, 10, 11 with a pulse and tap 8
without one, after two warm-up bits) on the model and on the whole receiver, extracted core. Its
figure ``error_pct`` is the largest difference of ``outp - outn`` at the strobe, over the bits, in
percent of the largest transistor output. The row ``model_agreement`` allows 15 % at every corner.
The values below are from the CI run named in the performance table.

.. begin model-agreement

.. Generated by uwbrx/model_tables.py from CI on a clean clone of 93242fe; do not edit.

.. list-table::
   :header-rows: 1

   * - Tap
     - tt transistors
     - tt model
     - slow transistors
     - slow model
     - fast transistors
     - fast model
   * - 8
     - 68.4 mV
     - 68.8 mV
     - 73.8 mV
     - 73.8 mV
     - 57.1 mV
     - 58.9 mV
   * - 5
     - 12.4 mV
     - 15.6 mV
     - -3.9 mV
     - -2.7 mV
     - 26.7 mV
     - 31.2 mV
   * - 6
     - 40.9 mV
     - 41.6 mV
     - 36.8 mV
     - 33.9 mV
     - 42.3 mV
     - 45.7 mV
   * - 7
     - 60.7 mV
     - 61.0 mV
     - 64.5 mV
     - 63.0 mV
     - 52.9 mV
     - 55.5 mV
   * - 9
     - 61.9 mV
     - 60.4 mV
     - 62.2 mV
     - 58.6 mV
     - 55.8 mV
     - 54.9 mV
   * - 10
     - 43.8 mV
     - 41.1 mV
     - 27.6 mV
     - 24.4 mV
     - 46.7 mV
     - 44.0 mV
   * - 11
     - 21.9 mV
     - 19.6 mV
     - -3.0 mV
     - -5.1 mV
     - 33.0 mV
     - 29.9 mV
   * - 8, no pulse
     - -0.06 mV
     - 0
     - -0.07 mV
     - 0
     - -0.05 mV
     - 0
   * - ``error_pct``
     - 4.70 %
     -
     - 4.79 %
     -
     - 8.00 %
     -

.. end model-agreement

With signal, the discharge gates also move in common mode, by the LNA's even-order output and by
the template edge coupling through the discharge devices (10 to 15 mV at fast), and in weak
inversion a common-mode fall lowers the conversion. The model takes the edge's average part as
v_off, and the LNA's part as -k_cm v_lna^2 from a 30 mVpp pulse at its corner, which the
replica-biased load made necessary: its output dips about 18 mV at 30 mVpp (``doc/failures.rst``,
LNA output common mode and the model).

Long records on the model
-------------------------

Both records run outside CI on ``model/params_tt.txt`` (``make model-params`` on 507a00f, whose LNA
this revision keeps, with the ``model`` bench then at a truncation tolerance of 7), so every figure
in this section is from the model at tt with its noise estimate.

``make ber`` sends 10,000-bit PRBS7 records at tap 8 and counts bit errors against the EMF. A
noiseless one first reads as a one at 8.5 mVpp, where ``outp - outn`` meets the 19.05 mV trip
point. The last errors are at 8.92 mVpp (29 of 10,000), and from 10 to 200 mVpp no record of
10,000 bits had an error (a rate below 3e-4 at 95 % confidence). No zero was ever read as a one.
With 0.37 mV of noise at the decision, the errors fall from one half to 0.3 % within 0.8 mVpp, so
the threshold, not the noise, sets the sensitivity.

.. image:: ber_model.png

``make ranging`` runs the controller in Icarus around the model from reset, with a fixed bench delay
that aligns tap 8 at the nominal tap delay of 172.2 ps, and scales the line's tap delay from 0.7 to
1.5. The range estimate takes the nominal tap delay, so its error is the line's own drift. Every
point locked within 20 pulses and decoded all 16 payload bits.

.. list-table::
   :header-rows: 1

   * - Tap delay scale
     - Locked tap
     - Error with the nominal tau
     - Error with the true tau
   * - 0.70, 0.75
     - 11
     - +15.5 cm
     - -1.6, +1.3 cm
   * - 0.80, 0.85
     - 10
     - +10.3 cm
     - 0, +2.6 cm
   * - 0.90, 0.95
     - 9
     - +5.2 cm
     - +0.5, +2.8 cm
   * - 1.00, 1.05
     - 8
     - 0
     - 0, +2.1 cm
   * - 1.10 to 1.25
     - 7
     - -5.2 cm
     - -1.6 to +3.9 cm
   * - 1.30 to 1.50
     - 6
     - -10.3 cm
     - -1.0 to +5.2 cm

One tap is 5.2 cm at the nominal delay. The line drifts by +59 % at slow and -30 % at fast
(``taps``), which moves the estimate by two to three taps, so ranging needs the DLL that the
specification names as a follow-on. With the true tap delay the error stays within one tap, with a
positive bias from the controller's rounding half up.

.. image:: tap_sweep_model.png

.. image:: ranging_model.png

Drawn core
----------

``signoff run signoff/core.toml`` judges DRC, LVS and extraction of the two cells, the
``core_trip`` row on the drawn latch, and two planted faults (a missing via in the correlator, which
LVS must catch, and a threshold tail drawn 1.5 times the signal tail, which ``core_trip`` must
catch). The correlator is 792 um2 and the latch 1428 um2.

The correlator draws its discharge pair and its template switches as a cross-coupled quad about a
vertical axis, with the injection dummies and the keepers as mirrored pairs and the template
inverter on the axis; the integrating MIMs mirror each other. The latch is drawn about a mirror axis
with its pairs common-centroid in shared-diffusion fingers and its twin tracks crossed at the axis.

.. image:: layout_mixint.png

.. image:: layout_latch.png

Curves
------

The LNA gain, the tap sweep and the offset histogram are drawn by ``make plots`` (``uwbrx/plots.py``)
from the CI run named in the performance table (its ``build/signoff/uwb_rx``), with the extracted
core. The bit errors and the ranging error are from the model (``make ber``, ``make ranging``) and
shown in the model's section.

.. image:: lna_gain.png

.. image:: tap_sweep.png

The tap sweep is the ``model`` bench's comparison run: one pulse a bit, with the tap stepped about
the tap that the model aligns with the pulse, on the transistors (extracted core) and on the model.

.. image:: offset_histogram.png

Controller
----------

After reset ``tap`` is 0 and the controller steps it once a bit, wrapping after tap 15. The first one
is confirmed by a second bit at the same tap. The controller then climbs to the first zero above
the run, jumps to the tap just below the first one of its climb and steps down from there to the
first zero, which it finds at once unless the preamble began inside the run. It locks at the
centre of the run rounded half up. A zero that ends the climb or the descent is confirmed by a
second bit at the same tap, so one missing pulse inside the run does not move the lock. A run that
reaches tap 15 locks at the first detecting tap plus a nominal half-width of 3. After lock the tap
is held and ``locked`` stays high until reset.

The ``rtl`` bench (``benches/logic/acq_bench.sv``) runs ``acq`` in Verilator around the model with the tt
parameters and checks every case against the tap that the model itself aligns with the pulse:
the preamble starting at each of the 16 taps, paths aligned with taps 2, 14 and 15, a missing pulse
at each place of the preamble, 48 zero bits after lock, reset in the middle of an acquisition and
after lock, and runs with the model's noise on at fixed seeds. Every case must lock within 32 pulses
and within one tap. Of 116 cases none failed (``signoff sim signoff/uwb_rx.toml rtl``, model). The
worst start locks after 21 pulses, and so it does on the model's slow and fast parameters too
(``python3 -m uwbrx.rtl --params``, outside CI), inside the plan's 26. The ``reset`` bench drives
every input to a known level, asserts reset and counts output bits that are X or Z after it and one
clock after its release: none.

The controller goes through the stock OpenROAD flow with sg13g2_stdcell (``flow/run.sh``, ``make
flow``) at the 10 MHz bit clock, with the slow and fast libraries and a 5 % derate. Its clock is
the inverted bit clock, high for 56 ns; ``rx`` arrives within 10 ns of the fall of ``clk``, and
``tap`` must settle 10 ns before that fall, the next rise of the bit clock. OpenSTA then times the
routed netlist with its parasitics at each kit library:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value (``make flow``, this revision)
   * - Cells, area after synthesis
     - 188 cells, 2656 um2, 20 registers
   * - Routing violations
     - 0
   * - Worst setup slack, slow and fast
     - 32.3 ns
   * - Worst hold slack, slow and fast
     - 0.174 ns
   * - Clock-to-output of ``tap``, slow, tt, fast
     - 1.051, 0.663, 0.435 ns
   * - Flow run time
     - 182 s wall, 214 s CPU on 2 cores

What SG13G2 at 1.2 V changed
----------------------------

The clocked correlator comes from the 0.18 um, 1.8 V transceiver of T. Terada et al., "A CMOS
Ultra-Wideband Impulse Radio Transceiver for 1-Mb/s Data Communications and 2.5-cm Range Finding"
(IEEE Journal of Solid-State Circuits, April 2006). Moving it to sg13_lv devices on 1.08 to 1.32 V
changed three things.

Headroom. The LNA keeps the paper's common-source cascode with PMOS triode loads (its Section
IV-A), but the two stacked devices and the load now share 1.08 V at slow. The least V_DS - V_DSAT
is 56 mV at slow on the input device and 102 mV at fast on the cascode, against a 50 mV budget, and
at the two low-supply crossings the cascode leaves saturation (``signoff/pending``). The gain holds
because the triode load sets it. In the correlator, the gates of the discharge devices sit near
threshold above a grounded source, so the pair runs in weak inversion (a 26 mV e-fold at tt) and
its current follows ``vbmix`` exponentially, which is why the bias is a replica at the real drain
voltage. The latch's inputs sit near ``vdd``, so its PMOS cross pair regenerates only after the
tail has fallen about 0.8 V, which sets the 233 mV kick.

Gate delay. A kit inverter is fast enough that the 160 ps tap of the paper (its Section IV-C) needs
current-starved stages, and their delay follows VT and ``vdd - VGS`` over corners: 167 ps at tt,
266 ps at slow and 117 ps at fast (``taps``), against the paper's 10 % delay change for 10 % of
supply. The same spread moves the template's start and the lock tap, so ranging needs the DLL that
follows this design. The routed controller's clock-to-output is 0.43 to 1.05 ns, well inside the
bit.

Template width. The paper's template is a digital impulse and its pulses are 2 ns wide (its Sections
III and IV-B). Here the template covers one lobe of the 400 MHz monocycle, about 1 ns, set by a gate
chain whose width spreads with the gate delay (1.00 ns at tt, 1.38 ns at slow, 0.86 ns at fast,
``tmplgen``). The signal window that the integrator sees starts 38 to 61 ps after the template's
rise and ends 76 to 79 ps after its fall (``model`` bench).

.. list-table::
   :header-rows: 1

   * - Quantity
     - 0.18 um, 1.8 V (paper, section)
     - SG13G2, 1.2 V (this design, bench, view)
   * - LNA gain, bandwidth
     - 16 dB, 1 GHz (IV-A)
     - 20.24 dB at 400 MHz, 21 MHz to 1.73 GHz at -3 dB (``lna_ac`` and ``model`` bench at tt, CI run, extracted core)
   * - LNA noise figure
     - 5.6 dB (IV-A)
     - 5.82 dB at 400 MHz, an estimate from ``.noise`` (``noise`` bench, tt, schematic LNA, extracted correlator and latch)
   * - LNA settling after its bias switches on
     - 2 ns (IV-A)
     - within 1 dB 0.6 ns after ``en`` at every corner and crossing (``lna_settle``, schematic LNA)
   * - Tap delay
     - 160 ps typical (IV-C)
     - 167 ps at tt, 117 to 266 ps over corners (``taps``, schematic)
   * - Template width
     - digital impulse (IV-B)
     - 0.86 to 1.38 ns (``tmplgen``, schematic)
   * - Correlator supply at 1 Mb/s
     - 0.1 uA against 0.9 mA for a biased mixer (IV-B)
     - 0.71 uW (``power``, tt, extracted core)
   * - Receiver power at 1 Mb/s
     - 0.3 mW with bias switching (V-B)
     - 54.04 uW (``power``, tt, extracted core)
   * - Supply
     - 1.8 V (V)
     - 1.08 to 1.32 V

