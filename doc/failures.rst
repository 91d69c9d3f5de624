Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from schematic
runs of the named bench unless the entry says otherwise.

Latch trip point far from 20 mV
-------------------------------

The first latch shared one tail between the signal pair and the threshold pair,
and tripped at 25.5 mV at tt (over 36 mV in one sizing, ``latch`` bench). At
evaluation the 150 fF integrator nodes were kicked down by about 290 mV while
the 1 pF threshold lines moved only 60 mV, so the two pairs split the tail
current unevenly. Each pair now has its own tail, which puts the trip point at
19.5 mV at tt and makes it insensitive to the input common mode.

Latch wrong 1 mV above its trip point at fast
---------------------------------------------

The NAND set-reset stage loaded the two precharged outputs differently
depending on the state it held, which acted as hysteresis at the fast corner.
Isolating inverters now sit between the StrongARM and a NOR set-reset stage,
and ``valid`` is a NAND of the precharged outputs followed by two inverters.

Template 1.55 ns wide at slow
-----------------------------

The inverter that squares the slow RC edge of the template delay tripped late
at ss and 1.08 V (``tmplgen`` bench). A strong-PMOS inverter made the spread
worse. A strong-NMOS inverter (an 8 um NMOS against a 1.2 um PMOS), whose trip point sits near the
NMOS threshold and so offsets the slower RC, together with a smaller delay
resistor (5.8 kohm), gives 1.38 ns at slow and 0.86 ns at fast.

Bench loop state lost between runs
----------------------------------

In an ngspice ``.control`` loop, vectors made with ``let`` belong to the
current plot and disappear from view once the next ``tran`` opens a new one.
A bisection that kept its bounds that way restarted every step. Bounds are now
kept in the ``const`` plot (``setplot const`` before each ``let``) or in ``set``
variables.

LNA gain roll-off that was the bench's
--------------------------------------

An ideal source placed on top of ``vbn`` to drive the LNA gate put the gate
current into the bias diode and showed a 5 dB roll-off that the circuit does
not have (``lna_ac``). The gate is now driven from a dependent-source copy of
``vbn`` in the bench only.

Triode load saturating at slow
------------------------------

A short-channel PMOS load left triode at slow before it reached 1 mA and
halved its resistance at fast, so the gain spread by several dB over the
corners. A 12 um by 0.26 um load keeps the gain flat within 0.5 dB
(``lna_ac``: 19.8, 19.3 and 19.7 dB least in band at tt, slow and fast).

LNA current spread from the peaking reference
---------------------------------------------

A peaking (UT/R) reference mirrored into the LNA spread the LNA current from
0.55 to 1.6 times nominal, and the fast corner lost its cascode headroom. The
LNA's reference is now one VGS across a resistor, from a diode stack driving a
follower with no loop. The peaking source feeds only ``vbmix``, whose current
must stay flat.

Cascode gate following vdd
--------------------------

A divider fed from the enable inverter made the cascode gate follow vdd. It is
now balanced against a weakly inverted diode, but it still spans 0.85 to
0.98 V, so the headroom is thin at the slow input device (65 mV) and the fast
cascode (51 mV). Both still meet the 50 mV budget in ``lna_ac``.

Bias hold disturbed at the enable edges
---------------------------------------

The replica diode drained the ``vbn`` hold before the mirror came up, and at
turn-off the mirror stopped before the hold opened. An RC-delayed enable now
closes the hold about 4 ns after ``en`` rises and opens it at once when ``en``
falls, while the mirror stays on past it.

Hold switch that could not conduct at slow
------------------------------------------

An NMOS switch passing about 0.6 V cannot conduct at 1.08 V, so the cold
wake-up took over 150 ns at slow. A transmission gate was still about
15 kohm. The hold switches now sit at the rails, at the replica's foot and at
the PMOS mirror's source, and are wide enough to charge the hold in about
60 ns at tt.

Turn-off kick captured by the hold
----------------------------------

A weak hold driver let the hold capture part of the LNA's turn-off kick. A
stronger driver cut the input-gate step at slow from 7.1 to 3.8 mV
(``lna_settle``).

Tap delay drifting along the line
---------------------------------

With starving devices of L = 0.5 um and a decoupling capacitor on the line's
bias, ``vbp`` had not settled 5 ns after ``en`` rose, so the step delays
drifted by about 10 % along the line (``taps``). The starving devices are now
0.25 um long, the capacitor is gone, and the PMOS diode runs at 1.5 times the
reference current.

Line bias in weak inversion
---------------------------

A wide bias diode in weak inversion (``vbn`` near 0.3 V) made the early
stages several times slower than the later ones, because the bias was weak
and sensitive at that current. The bias is back in moderate inversion.

Line clearing too slow
----------------------

The first clear at tap 15 took 2.5 ns at tt because the clearing devices were
0.5 and 0.3 um wide. They are now 1.4 and 1.2 um, with wider starving devices
to keep the tap delay near 160 ps (``taps``: 1.27 ns at tt, 2.00 ns at slow).

Mux too slow for the fixed delay
--------------------------------

A binary tree of NAND2 2:1 muxes took about 440 ps at tt, which alone broke
the 0.5 ns fixed delay. A tree of NAND2 and NAND4 gates with a one-hot
decoded select, the same gates on every path, takes about 225 ps.

Sub-cell symbols not found
--------------------------

The Makefile set the kit name with ``?=``, so a kit name inherited from the
shell won and xschem never found the project's sub-cell symbols. The
Makefile now sets it outright, passes the project's symbol folder in
``XSCHEM_USER_LIBRARY_PATH``, and fails when a netlist reports a missing
symbol.

Whole-receiver runs too slow
----------------------------

A 0.9 us whole-receiver run took 172 CPU seconds at tt with ``reltol=1e-4``,
which put the 5 us link run near 16 minutes against the 12 minute budget.
Device evaluation dominated (about 400 PSP devices, 270 of them in the delay
line). ``reltol`` is back at its default, which cut the same run to a third,
and the monocycle PWL uses 50 ps steps, because each PWL corner is a time point
that ngspice must hit.

Whole-receiver benches on an unsettled LNA
------------------------------------------

The LNA bias charges its holds only while ``en`` is high, and its cold wake-up
takes 45 to 85 ns of enable time (``lna_settle``). With 14 ns of enable a bit,
two warm-up bits left the LNA far from settled: the lobe at its outputs was
4 mV instead of about 130 mV in the alignment run, and the 1 Mb/s power run
read 7.5 uW for the LNA. The first bit of every whole-receiver bench now holds
``en`` high for 94 ns, and the datasheet asks for the same after power-up.

Off-state ratio against an unsettled LNA current
------------------------------------------------

The first ``off`` bench took the LNA's on current in the second bit at 1 Mb/s,
before the bias had settled, and read 0.69 mA instead of 2.62 mA at fast. That
made the off-state ratio look four times worse. The bench now enables for
300 ns first and takes the settled current.

Enable ramping between pulses
-----------------------------

The first PWL timer gave each enable pulse a rising point but no low point at
the start of its bit, so ``en`` ramped slowly from one pulse to the next and
the 1 Mb/s power run read 682 uW. Each bit now starts with an explicit low
point, and ``tests/test_receiver.py`` checks ``en`` between pulses.

Correlator charge read at the ground pin
----------------------------------------

Splitting the correlator's ground current by the template showed as much
charge outside the template as inside it. The ground pin also carries the
displacement current of the integrating capacitors when the precharge refills
them. The ``power`` bench now integrates the drain current of the two template
switches: 37.2 fC while the template is high against 0.5 fC outside it.

Offset search range too narrow
------------------------------

The first ``offset`` bench searched the input over plus and minus 0.2 V, which
reaches only about 25 mV at the integrator output. Latch trip points beyond
that were clipped to the edge of the range and gave 15.7 mV sigma. The range is
now plus and minus 0.8 V, and a trip at either edge fails the run. The same 30
seeds then gave 29.4 mV sigma.
