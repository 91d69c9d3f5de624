uwb_rx datasheet
================

uwb_rx receives on-off-keyed Gaussian monocycles near 400 MHz at 30 mVpp differential and decides
each bit in a clocked correlator that draws charge only while the received pulse and its template
coincide. You supply the bit timing (``en`` and ``clk``), the decision threshold (``thp/thn``) and the
tap select from the acquisition controller. Every figure below comes from ngspice runs of the leaf
cells' schematics, with estimated wire loads and the kit's junction areas. No layout exists yet.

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
1.32 V, 85 C, best-case passives).

Timing of one bit
-----------------

``en`` rises at the start of the bit and falls at 14 ns. ``clk`` rises at 6 ns and falls at half
the bit period. The template at tap k starts T_fix + k tau after the rise of ``clk`` and lasts Tw.
``lclk`` rises about 0.2 ns after the template ends, and the latch holds ``q`` until the next
decision. The controller samples ``q`` at the fall of ``clk`` and changes ``sel`` 2 ns later.

After power-up, hold ``en`` high for at least 94 ns before the first bit. The LNA bias holds charge
only while ``en`` is high, and its cold wake-up takes up to 85 ns of enable time
(``lna_settle``: 60 ns at tt, 85 ns at slow, 45 ns at fast). Once it is charged, each enable after
an off time of 1 us settles the gain within 5 ns (``lna_settle``, third enable, see the table).

Performance
-----------

Figures from ``signoff sim`` runs of the named bench at each corner, schematic.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Bench
     - tt
     - slow
     - fast
     - Limit
   * - LNA gain, least over 275 to 525 MHz
     - ``lna_ac``
     - 19.8 dB
     - 19.3 dB
     - 19.7 dB
     - 14 dB or more
   * - LNA supply current when on
     - ``lna_ac``
     - 1.90 mA
     - 1.27 mA
     - 2.62 mA
     -
   * - Input and cascode V_DS - V_DSAT, least
     - ``lna_ac``
     - 131, 172 mV
     - 65, 301 mV
     - 209, 51 mV
     - 50 mV budget
   * - LNA gain error 5 ns after enable
     - ``lna_settle``
     - 0.85 dB
     - 1.83 dB
     - 1.23 dB
     - 1 dB or less
   * - Input-gate step 5 ns after enable
     - ``lna_settle``
     - 2.6 mV
     - 3.8 mV
     - 4.5 mV
     - 5 mV budget
   * - Tap delay tau
     - ``taps``
     - 167 ps
     - 266 ps
     - 117 ps
     - 144 to 176 ps at tt, 120 to 200 ps (stretch)
   * - Template width Tw
     - ``tmplgen``
     - 1.00 ns
     - 1.38 ns
     - 0.86 ns
     - 0.8 to 1.4 ns budget
   * - Latch trip point at ``inp - inn``
     - ``latch``
     - 19.5 mV
     - 18.2 mV
     - 22.1 mV
     - 17 to 23 mV
   * - One-level at tap 8, least of 64 bits
     - ``prbs``
     - 39.2 mV
     - 22.0 mV
     - 45.9 mV
     - 65 / 40 / 40 mV budget
   * - PRBS bits decoded right of 64
     - ``prbs``
     - 64
     - 64
     - 64
     - 64
   * - Preamble pulses to lock, locked tap
     - ``link``
     - 18, tap 8
     - 14, tap 9
     - 19, tap 8
     - 32 pulses, within 1 tap of 8
   * - Payload bits right of 16
     - ``link``
     - 16
     - 16
     - 16
     - 16
   * - Average power at 1 Mb/s
     - ``power``
     - 40.3 uW
     -
     -
     - 120 uW or less
   * - Off current as a share of the LNA on current
     - ``off``
     -
     -
     - 0.033 %
     - 1 % or less

At 1 Mb/s and tt the LNA takes 29.8 uW, the biases 5.7 uW and the rest (correlator, latch, line,
template and strobe gates) 4.8 uW (``power``). The correlator's template switches pass 37.2 fC while
the template is high and 0.5 fC in the rest of the two bits, so the correlator draws its charge
while the template is high, as the technique intends.

The two plots are drawn by ``make plots`` (``uwbrx/plots.py``) from the full ``signoff run`` of the
schematic.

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
