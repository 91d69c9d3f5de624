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
worse. A strong-NMOS inverter (8 um / 1.2 um), whose trip point sits near the
NMOS threshold and so offsets the slower RC, together with a smaller delay
resistor (5.8 kohm), gives 1.38 ns at slow and 0.86 ns at fast.

Bench loop state lost between runs
----------------------------------

In an ngspice ``.control`` loop, vectors made with ``let`` belong to the
current plot and disappear from view once the next ``tran`` opens a new one.
A bisection that kept its bounds that way restarted every step. Bounds are now
kept in the ``const`` plot (``setplot const`` before each ``let``) or in ``set``
variables.
