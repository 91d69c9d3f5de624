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
marked "schematic core" comes from a run with ``--schematic``. The real-number model is not built
yet, so no figure comes from it.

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
     - tap select, ``sel0`` least significant, from kit ``sg13g2_buf_1`` cells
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
decision. The controller samples ``q`` at the fall of ``clk`` and changes ``sel`` 2 ns later.

After power-up, wait 10 us for the always-on reference of ``vbmix`` (``startup``: 3.8 to 9.2 us after
a 1 us or 10 us supply ramp, at every corner), then hold ``en`` high for at least 94 ns before the
first bit. The LNA bias holds charge
only while ``en`` is high, and its cold wake-up takes up to 85 ns of enable time
(``lna_settle``: 60 ns at tt, 85 ns at slow, 45 ns at fast). Once it is charged, each enable after
an off time of 1 us settles the gain within 5 ns (``lna_settle``, third enable, see the table).

Performance
-----------

Every row of the specification and the project's own rows, from the CI run named in the table's
first line (``signoff run signoff/uwb_rx.toml``, extracted core, the rest schematic). The table is
written by ``uwbrx/tables.py`` from that run's ``values.csv``; the limits are in
``signoff/uwb_rx.limits.toml`` and ``signoff/uwb_rx.toml``. Rows judged at tt alone have one column.

.. begin signoff

.. end signoff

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
     - 30.07
     - 34.23
     - 3.58
     - 36.2
   * - slow
     - extracted core
     - 25.97
     - 33.76
     - -1.39
     - 33.6
   * - fast
     - extracted core
     - 32.68
     - 36.67
     - 4.79
     - 38.3
   * - tt
     - schematic core
     - 35.36
     - 38.11
     - 2.94
     - 39.2
   * - slow
     - schematic core
     - 30.93
     - 37.15
     - -2.45
     - 37.0
   * - fast
     - schematic core
     - 38.66
     - 41.23
     - 4.16
     - 40.9
   * - ss_cold_hv
     - schematic core
     - 33.73
     - 38.39
     - -1.01
     - 37.8
   * - ff_hot_lv
     - schematic core
     - 36.21
     - 38.48
     - 1.89
     - 39.0
   * - ss_bcs
     - schematic core
     - 42.16
     - 41.21
     - 5.94
     - 49.0
   * - ff_wcs
     - schematic core
     - 36.33
     - 35.64
     - 9.24
     - 38.3

The window of the ``discharge_rate`` row is -14 % to +20 % of tt in the view that CI runs (25.86 to
36.08 mV/ns on the extracted core); the schematic core holds -12.5 % to +19.2 % of its own tt over
all seven corners. The drawn correlator is slower than its schematic by 15 % at tt inside tap 0's template and by
10 % settled, from the wiring on the integrating nodes. Figures of the schematic core come from
``signoff sim ... mixint --schematic`` runs of this revision; those of the extracted core from
``signoff sim signoff/uwb_rx.toml mixint``. The gate step misses its 5 mV budget at ss_bcs and ff_wcs (``signoff/pending``).
The crossed-corner values on the extracted core are in the crossed-corner table below.

Each integrating node carries 180 fF at tt on the schematic core (AC run at 100 MHz with the
precharge off and ``lclk`` low, no wiring): 151 fF from the correlator, of which the MIM is about
120 fF, and 29 fF from the latch's input pair, inside the 100 to 200 fF budget.

Offset
------

``offset`` bench, 30 mismatch seeds a corner, trip point found by bisection and referred to the
integrator output, extracted core. Run before CI on this revision's core with the bench's earlier
search settings (17 transients of 14 ns at a 10 ps step; CI runs the faster settings now in the
bench, whose nominal trip differs by 0.02 mV):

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

.. Generated by uwbrx/tables.py from make mismatch (signoff sim mismatch/uwb_rx_mismatch.toml), 2026-12-21; do not edit.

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
     - 84.09 mV
     - 38.02 mV
     - 57.26 mV
     - 43.18 mV
     - 38.38 mV
     - 73.31 mV
     - 36.36 mV
     - 36.57 mV
   * - ``prbs_mismatch_zero``
     -
     - 2.06 mV
     - 1.01 mV
     - 1.8 mV
     - -0.95 mV
     - -2.88 mV
     - -1.68 mV
     - -2.16 mV
     - -3.36 mV

Netlists: schematic.

.. end mismatch

All 8 parts and the nominal part finished, and every part decoded all 64 bits. The zero-levels stay
within -3.4 to 2.1 mV, inside their 5.9 mV bound. The one-levels spread from 36.4 to 84.1 mV about a
nominal 52.7 mV, and four parts fall below the 40 mV stretch bound while staying above the 34.1 mV
that three offset sigmas need (``signoff/pending``). The spread is the signal's own (each part's
single-pulse sweep peaks within 1 mV of its one-level), so it comes from the conversion gain, not
from the latch; which devices set it is not yet shown by a contributor table. Each run took 1161 to
1390 CPU seconds with eight runs sharing the machine.

Crossed corners
---------------

``make crossed``: each block's shortest bench at the four crossings, once, outside CI, on the
extracted core. Rows restricted to one corner by the specification (``off_current`` at fast,
``power_1mbps`` and ``tap_delay`` at tt) are not judged here; the ``off`` bench still prints its
figures in ``build/crossed.log``.

.. begin crossed

.. Generated by uwbrx/tables.py from make crossed (signoff sim crossed/uwb_rx_crossed.toml), 2026-12-21; do not edit.

.. list-table::
   :header-rows: 1

   * - Row
     - ss_cold_hv
     - ff_hot_lv
     - ss_bcs
     - ff_wcs
   * - ``lna_gain``
     - 15.97 dB
     - 22.32 dB
     - 26.6 dB
     - 14.94 dB
   * - ``lna_settle``
     - 0.01534 dB
     - 0.3076 dB
     - 0.01066 dB
     - 0.02696 dB
   * - ``tap_delay``
     - 175.2 ps
     - 156.3 ps
     - 240.4 ps
     - 130.5 ps
   * - ``tap_delay_spread``
     - 175.2 ps
     - 156.3 ps
     - 240.4 ps
     - 130.5 ps
   * - ``latch_threshold``
     - 18.95 mV
     - 19.24 mV
     - 19.05 mV
     - 19.16 mV
   * - ``latch_threshold_low``
     - 18.45 mV
     - 19.13 mV
     - 18.99 mV
     - 17.79 mV
   * - ``template_width``
     - 1111 ps
     - 908.3 ps
     - 1090 ps
     - 1166 ps
   * - ``strobe_order``
     - 0 strobes
     - 0 strobes
     - 0 strobes
     - 0 strobes
   * - ``discharge_rate``
     - 28.35 mV/ns
     - 30.93 mV/ns
     - 33.8 mV/ns
     - 31.38 mV/ns
   * - ``discharge_gate_step``
     - 0.3228 mV
     - 2.131 mV
     - 5.644 mV
     - 10.56 mV

Netlists: configured, schematic.

.. end crossed

Netlists: "configured" marks the drawn, extracted cells (``latch`` and ``mixint``), "schematic" the
rest. Misses and failures at the crossings, all from the same run:

* ``discharge_gate_step``: 5.64 mV at ss_bcs and 10.56 mV at ff_wcs against 5 mV (``signoff/pending``).
* ``tap_delay_spread`` (stretch): 240 ps at ss_bcs against 200 ps (``signoff/pending``);
  ``tap_delay`` is a tt row and is printed here only for reference.
* ``off`` at ss_bcs stopped: its operating point failed (gmin and source stepping, then NaN). The
  bench parts now put 1 Tohm from every node to ground (``doc/failures.rst``); run again
  (``signoff sim crossed/uwb_rx_crossed.toml off --corner ss_bcs``) it gives 0.75 % of the LNA's on
  current. The off figures at the other crossings are 0.57 % (ss_cold_hv), 0.32 % (ff_hot_lv) and
  0.41 % (ff_wcs); the row is judged at fast alone.
* LNA headroom (``lna_ac``, budget 50 mV): the cascode runs in triode at ff_hot_lv (-196 mV) and
  ss_bcs (-134 mV, input 16 mV), while the gain holds, 22.3 and 26.6 dB (``signoff/pending``).
* Latch (``latch``, drawn): decision for 1 mV 1.33, 1.19, 2.03 and 1.00 ns and kick 244, 204, 196
  and 245 mV at ss_cold_hv, ff_hot_lv, ss_bcs and ff_wcs, against the 2 ns and 100 mV budgets
  (``signoff/pending``).

Power
-----

At 1 Mb/s and tt (``power``, extracted core, run before CI) the receiver takes 50.1 uW: the LNA
31.6 uW, the biases 12.2 uW, of which the always-on reference of ``vbmix`` is about 6.5 uW, and the
rest (correlator, latch, line, template and strobe gates) 6.2 uW, the correlator's supply 0.7 uW
of it. The plan's budget is 50 uW and the row 120 uW. The off current at fast is 0.33 % of the LNA's
on current (``off``), most of it the always-on reference.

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

The two plots are drawn by ``make plots`` (``uwbrx/plots.py``) from a full ``signoff run`` of the
receiver.

.. image:: lna_gain.png

.. image:: tap_sweep.png

The tap sweep sends one pulse a bit and steps the tap once a bit, with the bench delay set for
tap 8. The aligned output is positive and larger than the largest negative one, so the controller
finds the dominant lobe.

Controller
----------

After reset ``tap`` is 0 and the controller steps it once a bit, wrapping after tap 15. The first one
is confirmed by a second bit at the same tap. The controller then climbs to the first zero above
the run, steps down from the last detecting tap to the first zero below it, and locks at the centre
of the run rounded half up. A run that reaches tap 15 locks at the first detecting tap plus a
nominal half-width of 3. After lock the tap is held and ``locked`` stays high until reset. From any
starting tap the controller locks within 26 preamble pulses (``tests/test_acq.py``, Icarus).
