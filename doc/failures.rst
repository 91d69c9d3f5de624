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

Latch offset from its cross-coupled pair
----------------------------------------

The first latch read 29.4 mV of offset sigma over 30 seeds (``offset``). Its contributor table was
made in the ``latch`` bench's conditions at tt: each device's threshold was moved by its own sigma
(3.9 mV um for NMOS and 2.2 mV um for PMOS over the root of its area, by ``alter`` of ``delvto``),
the trip point was found again by bisection, and the shift is the device's share. ``make contrib``
(``benches/latch_contrib.sp``) repeats this on the present schematic.

.. list-table::
   :header-rows: 1

   * - Device
     - W / L (um)
     - Sigma Vt (mV)
     - Trip shift (mV)
   * - signal and threshold pairs, each
     - 6 / 1
     - 1.59
     - 1.6 to 1.7
   * - NMOS cross pair, each
     - 2 / 0.2
     - 6.17
     - 19.4
   * - PMOS cross pair, each
     - 2 / 0.2
     - 3.48
     - 0.9
   * - precharge, each
     - 1 / 0.13
     - 6.10
     - 0.4 to 0.75
   * - switched tails, each
     - 4 / 0.13
     - 5.41
     - 0.3

The root sum of squares is 27.7 mV, and the NMOS cross pair alone gives 27.4 mV. Its threshold
error reaches the input three times larger, because the inputs sit near vdd. The waveforms show why.
The input pair's source sits one VGS below about 1.15 V, so once ``oa`` starts to fall the drain
nodes ``da/db`` come within a few millivolts of the tail node and the input devices run in triode.
The cross pair then decides on its own threshold difference, while the input pair only changes a
small triode resistance.

A tail that merely limits the current does not help by itself. With 6 um by 1 um inputs and a
30 uA mirror tail, ``da - stail`` was 4 mV during the fall of ``oa`` and the cross pair's share
grew to 10 to 27 mV, depending on its size. The fix keeps the input pair saturated:

* The pairs use minimum length, whose halo threshold is about 0.1 V above that of a long device,
  so the tail node sits lower for the same current.
* The NMOS cross pair is 0.5 um long and wide (64 um), so its VGS is low and ``da`` stays above
  the tail node while ``oa`` falls.
* Each pair has its own tail from one diode, switched on by ``lclk`` and off by ``valid``.

The new contributor table, from ``make contrib``:

.. list-table::
   :header-rows: 1

   * - Device
     - W / L (um)
     - Sigma Vt (mV)
     - Trip shift (mV)
   * - signal and threshold pairs, each
     - 40 / 0.13
     - 1.71
     - 1.6 to 1.7
   * - NMOS cross pair, each
     - 64 / 0.5
     - 0.69
     - 1.55
   * - PMOS cross pair, each
     - 12 / 0.25
     - 1.27
     - 0.7
   * - tails, each
     - 6 / 0.5
     - 2.25
     - 0.22 to 0.27
   * - mirror diode and precharge
     - 
     - 
     - 0.02 or less

The threshold terms give 4.14 mV root sum of squares. A 2 nm length error of one minimum-length
input device moves the trip by 1.67 mV as well, which the threshold table leaves out. With the
kit's full mismatch model the ``offset`` bench reads 5.55 mV over 30 seeds at tt (4.88 mV for the
latch's trip and 2.72 mV for the integrator with no signal), schematic. A 0.25 um input length sits
at the peak of the halo threshold, where a length error moves the trip by only 0.17 mV, but it
lowers the threshold and lets the threshold pair run in triode at 1.32 V with the inputs at 1.03 V:
the trip point fell to 15.1 mV at ``ff_wcs``, below the 17 mV row. The minimum length was kept.

Latch kick above its budget
---------------------------

The kick from the rise of ``lclk`` to the rise of ``valid`` is 181 mV at slow, 226 mV at tt and
243 mV at fast (``latch``, schematic), against the 100 mV budget. The first cut kicked about 300 mV.
Three designs were tried, and each missed it:

* hard-switched tails (first cut): about 300 mV;
* 30 uA mirror tails with 2.8 um by 1.4 um pairs: 152 mV, but the cross pair set the offset
  (14.6 mV root sum of squares) and the decision took 2.8 ns;
* mirror tails with minimum-length pairs of 5.2 um2 (this design): 190 to 240 mV.

The cause is the input common mode. The PMOS cross pair only regenerates once ``oa`` has fallen by
about ``|VTp|`` plus the cross pair's VGS, about 0.8 V, and the input drains follow ``oa`` down, so the
tail node falls from about 1.05 V (it floats up to one threshold below the inputs while the latch
precharges) to about 0.25 V before ``valid``. The input gates follow the tail through Cgs. The
charge pulled is Cgs times that swing whatever the tail current, so a 3 mV latch share (6.8 um2 a
device, as the design review found) and a 100 mV kick cannot both be had in this StrongARM. The
kick is common mode: the threshold pair has its own tail, the trip point is judged with 150 fF
sources at two common modes (``latch_threshold`` and ``latch_threshold_low``), and the offset row
includes the kick's mismatch. The budget stays missed and is listed in ``signoff/pending``.

Decision time at slow
---------------------

With a 5.2 kohm reference and tails four times the diode, 1 mV above the trip point took 2.16 ns at
slow (``latch``). The reference now uses 3.6 kohm and tails six times the diode (about 400 uA each
at tt, for the 1 to 2 ns of a decision), and ``valid`` is the NOR of ``AND(set, reset)`` and
``NOR(set, reset)`` with no buffers behind it: 1.92 ns at slow, 1.18 ns at tt, 0.88 ns at fast.

Valid raised by a common-mode fall
----------------------------------

With current-limited tails both outputs fall to about 0.43 V at slow before they split. The old
``valid`` (a NAND of ``oa`` and ``ob`` and two inverters) rose there while the outputs differed by
11 mV, and would have switched off the tail bias before the decision. ``valid`` is now high only
when exactly one of ``set`` and ``reset`` is high.

Latch bench sentinel
--------------------

The ``latch`` bench marked a missing ``q`` sample with -1 and tested for a negative value, so a
valid sample of -3 nV at slow stopped the run. It now tests for a value below -0.5 V.

LNA gain low 5 ns after enable
------------------------------

``lna_settle`` read 1.83 dB at slow and 1.23 dB at fast. The node still moving 5 ns after the edge
was ``vbn``, with the input gates following it 4.2 and 3.8 mV low at slow and 6.0 and 4.5 mV low at
fast, while the cascode gate had settled. With an ideal floating hold in place of ``lna_bias`` the
LNA itself settled within 1 dB in 3.5 ns at slow and 1 ns at fast, so the cause was in the hold:

* While the hold was open, the mirror's switched source node drained into the floating ``vbn``.
  When the hold closed (about 8 ns after the edge at slow), that node's jump coupled 49 mV into the
  mirror gate, cut the mirror for about 1.5 ns while the replica sank its full current, and ``vbn``
  dipped 13 mV. Recovery through about 6 pF took over 10 ns, so each cycle ended about 2 mV low.
* The 20 um foot switch leaked 18 nA at fast and 85 C, 3 mV of droop over a 1 us off time.
* The triode load runs at about 0.72 of its V_DSAT, so the gain moves 0.3 to 0.5 dB for each
  millivolt on the input gates.

The mirror now runs into a dump diode, a copy of the replica, until the hold closes, and two PMOS
switches then steer its current into ``vbn``. The foot switch is two 40 um devices in series with
their middle node lifted while off (about 1 nA of leakage), and a 40 um dummy takes back the charge
the foot leaves when it opens. The mirror is 30 um, for about 1.9 mA at tt with its source at the
rail. Rejected on the way: a sharp drive for the old top switch alone (1.74 dB at slow), steering
alone (1.35 dB at fast), a 2 um drain switch on the replica (23 % more LNA current at slow, negative
headroom), and a longer foot switch (190 nA at L = 0.26 um, because the minimum length has the
highest threshold in this kit). A 20 um dummy left 0.49 dB at fast, from the stacked foot's channel
charge pulling 11.5 mV out of ``vbn`` when it opened.

Cascode gate slow at enable
---------------------------

The cascode gates charged through 9 kohm with a time constant near 1 ns and were still 33 mV low
2 ns after the edge at slow, which held the input drains low and cost about 2 dB at 2 ns. The feed,
the replica and its resistor are scaled by 2.25 for the same cascode voltage (3.9 kohm, 9 um), and
the gates settle to 2 mV by 2 ns at slow. The input-gate resistors went from 1.46 to 1.16 kohm, for
a 2.5 ns gate network at nominal passives. ``lna_settle`` now reads 0.26, 0.34 and 0.19 dB at tt,
slow and fast, within 1 dB from 0 to 1.0 ns after the edge at every corner and crossing.

LNA headroom at two crossings
-----------------------------

At ``ff_hot_lv`` the cascode runs in triode (V_DS - V_DSAT of -196 mV, -223 mV before), and
``ss_bcs`` misses both headroom budgets (input 15.8 mV, cascode -136 mV; 37 and 21.5 mV before,
``lna_ac``). The gain holds, 22.5 and 27.1 dB, and the settling rows hold there. The LNA current
follows the rppd reference while the PMOS triode load follows process and supply, and the load runs
near saturation. The steered mirror adds 6 % of current at ``ss_bcs``, which made that crossing
worse. Not mended; listed in ``signoff/pending``.

Drawn latch with unmatched wiring
---------------------------------

The first drawing of the latch placed single-finger devices in rows joined through channel tracks.
It passed DRC and LVS, but its wiring was 452 fF in all, with da 55.4 / db 67.8 fF and
oa 70.0 / ob 84.9 fF, and the extracted latch tripped at 4 mV at tt and 36 mV at slow (``latch``
on the extracted cell). A schematic with 40 fF added on each of da, db, oa and ob still tripped at
19.6 mV, so the cause was the 12 to 15 fF between the twins. The latch is now drawn about a mirror
axis, one half's code drawn again mirrored, with multi-finger devices in shared diffusion, the pairs
and the NMOS cross pair in A B B A B A A B order and each twin pair's tracks crossed once at the
axis. Its wiring is 109 fF, the twins match within 0.1 fF (da 14.89 / db 14.83 fF, oa 16.61 /
ob 16.60 fF), and the cell is 1428.5 um2.

Trip point moved by the output logic
------------------------------------

With the core symmetric, the extracted latch still read 5 mV at tt and 36 mV at slow, while its
waveforms showed the core deciding correctly. The set, reset, set-reset and valid nets carried 20 to
30 fF each on 0.3 to 0.6 um devices, so ``q`` had not settled when the bench sampled it, 2.3 ns
after ``lclk``. The logic is now drawn as compact gate columns (1 to 5 fF a net), with the set and
reset inverters beside the axis.

Valid high into the precharge
-----------------------------

On the extracted latch at slow, 1 um precharge devices could not lift ``oa`` past the set inverter's
threshold in time, and ``valid`` fell 2.15 ns after ``lclk``, after the bench's check at 2.3 ns
from the edge's start. The precharge devices are 2 um, and ``valid`` now falls after 1.36 ns.

Trip point pulled by the strobe's track
---------------------------------------

An ``lclk`` track that reached its trunk past one half coupled 0.06 fF more to ``ob`` than to
``oa``, and moved the trip point at fast by about 1 mV (``latch_threshold_low`` 17.02 mV against
17 mV). The ``lclk`` and ``nbias`` trunks now run on the axis.

Discharge current spread over corners
-------------------------------------

The first ``vbmix`` came from a peaking UT/R source, and the discharge current
over the integrator capacitance ran from 2.7 uA at slow to 6.75 uA at fast
(0.6 to 1.5 times tt) against a window of -14 % to +20 %. Cause: the peaking
current follows the rppd corner and the temperature slope of UT, while the
discharge device near threshold follows VT. Fix, in two steps: an always-on
reference whose current is set by transistors alone (a triode MOS in a
beta-multiplier with a cascode and a start-up pull-up), and a replica of a
third of a discharge side whose drain a PMOS loop holds 0.12 V below ``vdd``,
where the real discharge drains sit, so ``vbmix`` is the gate voltage that
gives the replica's current at the real drain voltage. The discharge devices
became 12 um / 0.3 um in weak inversion. The settled slope is then 35.6 to
41.2 mV/ns over the seven corners (``mixint`` bench, schematic, 38.1 at tt).
The reference is self-biased, so it has the ``startup`` bench and its own row.

Discharge rate at tap 0 pulled by the LNA bias hold
---------------------------------------------------

With the settled slope flat, the slope inside tap 0's template after a 1 us
off time was still 20.8 to 37.7 mV/ns (tt 28.6, -27 % at ss_bcs, +32 % at
fast; ``mixint`` bench at tt, slow, fast and the four crossings, schematic).
Waveforms: the discharge gates sat on ``vbmix`` until 5.4 ns after ``en``,
when the LNA bias hold closed; ``vbn`` then stepped up 3.4 to 5 mV, the LNA
gate followed by 1 mV over 2 ns, and the LNA output fell 10 to 30 mV during
the template, which the 96 fF coupling capacitors carried to the discharge
gates (-13 mV at tt, -24 mV at ss_bcs against -4 mV in a settled strobe).
Cause: the mirror current is steered from a dump diode (``M33``) to ``vbn``
(``M31``); ``M33`` opened on ``hold`` while ``M31`` closed one inverter later
on ``holdt``, so for about 0.3 ns the mirror had no path, its drain ``nd``
rose 0.4 V, and that charge went into ``vbn`` when ``M31`` closed.
Tried and dropped: closing the hold at 2 ns instead of 5.4 ns (the mirror has
not settled then, ``vbn`` fell 35 mV, worse), and driving ``M31`` from
``holdb`` (its slower edge left the gap open). Fix: ``M33`` now takes a copy of
``hold`` delayed by two gates (``M55``/``M56``), so it opens only after ``M31``
has closed. The slope at tap 0 is then 30.9 to 42.2 mV/ns over the seven
corners with 35.4 at tt (-12.5 % at slow, +19.2 % at ss_bcs), inside the
window, and the gate step is 1.0 to 4.2 mV at tt, slow, fast and two
crossings, but 5.9 mV at ss_bcs and 9.2 mV at ff_wcs against 5 mV: a residual
``vbn`` dip of 3 to 4 mV at the hold, now of the other sign, from the foot
switch and its dummy.

Whole-receiver operating point lost at slow
-------------------------------------------

Once the always-on reference joined ``lna_bias``, the ``prbs`` sweep deck
stopped at slow with "Transient op failed, timestep too small" and every node
NaN; gmin stepping and source stepping both failed, and ``reltol=1e-4`` made
it fail sooner. With ``en`` low at time zero the LNA, the line and the hold
nodes float. A 1 Tohm shunt from every node to ground (``.option rshunt``,
1 pA at the rail, 0.5 mV a millisecond on the 2 pF ``vbn`` hold) lets the
operating point converge. The ``off`` bench met the same failure at ss_bcs in
the crossed run, so the shunt now sits in ``benches/parts/frontend.inc``, which
every deck with the bias includes; with it ``off`` at ss_bcs converged after
source stepping.

Offset bench too slow for CI
----------------------------

With the always-on reference and the drawn core, one ``offset`` sample took
about six CPU minutes on a loaded machine, and the row runs 30 samples at three
corners in CI. Each of its 17 transients started from an operating point that
needed dynamic gmin stepping and ran 14 ns at a 10 ps step limit, 6 ns of it
idle before the integrator was released. The strobes now come 4 ns earlier
(the bias is settled from the operating point), the search runs 9 halvings
over -0.15 to 0.45 V at the input (about -19 to 56 mV at the integrator output,
seven sigmas either side of the nominal trip, 0.15 mV resolution there), and
the step limit is 20 ps. The nominal offset of the drawn core moved from -2.799
to -2.792 mV. On the loaded machine a sample took 374 CPU seconds with the old
settings, 287 with 11 halvings over -0.3 to 0.7 V, and 127 with the settings
now in the bench (the last two side by side). A 1 Tohm node shunt did not remove the gmin
stepping and saved 3 %.

One-level spread over mismatch parts
------------------------------------

In ``make mismatch`` (``prbs`` at tt, 8 parts, extracted core) every part
decoded all 64 bits, but the one-levels spread from 36.4 to 84.1 mV about a
nominal 52.7 mV, and four parts fell below the 40 mV stretch bound. Each part's
single-pulse sweep peaks within 1 mV of its one-level, so the spread is in the
conversion gain, not in the latch or the alignment. Likely cause, not yet shown
by a contributor table: the discharge devices run in weak inversion, where a
VT difference between the pair and its replica in ``lna_bias`` (a third of a
side, 4 um / 0.3 um), or a current error of the always-on reference, moves the
discharge current exponentially (about 3 % a millivolt). Not mended; listed in
``signoff/pending``. The next step is a contributor table of the discharge
rate over the bias and correlator devices.

On the LNA with the replica-biased load (``make mismatch`` on this revision) every part decoded all
64 bits and the one-levels spread from 52.1 to 91.9 mV, a sigma of 13.7 mV about 66.9 mV (20.5 %),
every part above 40 mV. The gain's share fell from 22 % to 4.0 % (LNA gain following the load's
process at the crossings), and the discharge rate's 18.5 % (next entry) is now most of it.

Continuous integration at the edge of its half hour
---------------------------------------------------

The CI run of the drawn core took 1783 s against 30 minutes. The sum of the
bench runs was 12,938 s on 8 cores: ``prbs`` and ``link`` 7,600 s (about 21
minutes each), ``lna_settle`` 1,800 s, ``offset`` 1,340 s. ``lna_settle`` ran
2.26 us at a 20 ps step limit, two microseconds of it in off times; at 50 ps
(50 points a cycle of its 400 MHz tone) the gain error moved from 0.208 to
0.199 dB at tt and from 0.257 to 0.251 dB at fast, and the run took less than
half the time. A 2 ns step limit in the whole-receiver decks saved only 5 %,
and the KLU solver 12 %, so neither was taken. The next CI run took 1549 s,
with 0.199, 0.075 and 0.251 dB at tt, slow and fast.

On the replica-biased LNA the CI run of d6183de took 572 s on 8 cores and 65.5 CPU minutes in all,
with ``prbs`` at 351 to 379 CPU seconds, ``link`` at 280 to 298 and ``model`` at 108 to 117, each
within the 12 minutes of a long run. The same benches had taken 758 to 793, 638 to 664 and 206 to
233 CPU seconds on the revision before. The cause was not examined. The old LNA's outputs floated
while ``en`` was low, and the new ones rest at vdd, but no run compared the time points of the two.

Model integrator on an exponential law
--------------------------------------

The first model let each discharge side follow e^(v/V_e), with V_e from gate
shifts of -20 and +20 mV, and read 22.4 % off the transistors at tt
(``model`` bench). A sweep of the gate shift from -80 to +100 mV showed the
law 9 % high at +40 mV and 26 % high at +60 mV, where the gates swing with a
30 mVpp pulse, because the devices leave weak inversion. An EKV-form law,
R_s ln^2(1 + e^((v - v_k)/(2 V_e))), fits six shifts within 2.4 % at every
corner, and the error fell to 13.6 %.

Discharge law from an unsettled bias
------------------------------------

The discharge block first raised ``en`` 1 ns into its run, and its rate at
``vbmix`` came out 25.0 mV/ns at tt, where the receiver's template showed
30.7 mV/ns and a bias held on 34.8 mV/ns. The block now holds ``en`` high,
drives the correlator inputs from a fixed level, and takes the law from six
copies in one run (one run instead of six). The receiver's own template then
sets only the gate offset at which the law gives its mid-template rate
(-5.2 mV at tt): the template edge pulls the discharge gates down through
the devices' capacitance.

Integration window from the common mode
---------------------------------------

A window taken from the common-mode discharge (its centroid and its drop over
the mid-template rate) came out 1.16 ns wide against a 0.96 ns template at
tt, and the model read 17 % off, high at the late taps. The common-mode rate
spikes to 50 to 60 mV/ns at both template edges, from charge sharing with the
switched sources and from injection, which carry no signal. The window is now
taken from the output of a +30 mV side against a -30 mV side in the discharge
block, where the edge charge cancels: it starts 38 to 61 ps after the
template's rise and ends 76 to 79 ps after its fall. The errors became 6.9,
8.5 and 11.6 % at tt, slow and fast.

Model noise sequence reseeded on every sample
---------------------------------------------

The model's Gaussian samples called ``$urandom(seed)`` with the seed counted
up by one each call, so records whose seeds lay closer than their number of
calls shared the same noise, shifted, and in Verilator a seed passing zero
came from the clock. The model now keeps one xorshift64 state, seeded once
from ``+seed=``, the same in Icarus and Verilator.

Model trip point at 1.08 V
--------------------------

At slow the latch's two trip points are both taken at 1.03 V (``vdd`` less
50 mV is 1.03 V), and the model's line between them divided zero by zero, so
``q`` never rose. The model takes their mean when the two levels coincide,
and a test covers it.

Model high near the aligned tap
-------------------------------

The model reads 3 to 10 % above the transistors around the aligned tap at
every corner. A single-pulse run at fast, kept out of the project, showed the
model's LNA and coupling within 2 % of the transistors' gate waveforms, so the
excess is in the integrator. Waveforms: with signal, the discharge gates also
fall in common mode, by the LNA's even-order output (3 to 4 mV at the peak)
and by the template's edge coupling through the discharge devices (10 to
15 mV at fast), and a common-mode fall lowers the conversion of a
weak-inversion pair. The model's gate offset takes the edge's average part
from a run without signal and leaves the signal-dependent part out. Not
mended: the worst error is 11.6 % at fast against the 15 % row.

Bit-error records too slow in Icarus
------------------------------------

With noise on, the model took about 94 ms a bit in Icarus, 16 minutes a
10,000-bit record. ``make ber`` builds the same model and stimulus bench with
Verilator (0.9 ms a bit) and first checks it against Icarus: equal outputs
with noise off, and the zero-bit noise within 20 % with noise on.

Flow pins beside the power ring
-------------------------------

The first routed ``acq`` kept a Metal3 spacing violation between the ``clk``
pin and a VDD via stack for about 20 router iterations, and routing took
172 s. Every Metal1 rail ends in a via stack to the ring on the left and
right edges, so the pins now sit on the top and bottom edges only; routing
then took 67 s with no violation. Denser placement and cell padding did not
help.

Flow timing against a 50 % clock
--------------------------------

The flow's global-route step redefines ``clk`` while it reads the clock
period and drops the SDC's {0 56} waveform, so every later step timed a
50 % duty clock and its setup slack read 6 ns too high. A hook after global
routing reads the SDC again; the flow's last setup slack then equals the
OpenSTA step's.

Missing preamble pulse moved the lock two taps
----------------------------------------------

The ``rtl`` bench (the controller in Icarus around the model at tt, delay
1.990 ns, aligned tap 8, ones at taps 6 to 10) failed 5 of 86 cases when one
preamble pulse was missing inside the run. From start 0 with no pulse in
preamble bit 8 the taps went 0 1 2 3 4 5 6 6 7 5 with decisions
0 0 0 0 0 0 1 1 0 0, and the controller locked at tap 6. Cause: the missing
pulse read as the zero that ends the climb (or, in other cases, the descent).
Fix: the states ``RUN_ZERO`` and ``DOWN_ZERO`` hold the tap for one more bit
on such a zero, and a one in that bit resumes the pass. Every case passes; the
lock takes two more pulses (25 at worst from the 16 starts at tt on the
model, 21 on the transistor ``link`` at tt).
Lock after 27 pulses at fast
----------------------------

The ``rtl`` bench on the model's fast parameters, where the run of detecting
taps is 7 wide (taps 5 to 11), passed every case, but the preamble that began
at tap 12 locked after 27 pulses against the plan's budget of 26. At tt and
slow the run is 5 wide and the slowest start locked after 25. The trace showed
where the bits went: 9 to sweep from tap 12 round to tap 5, 2 to confirm the
first one, 6 to climb the run, 2 to confirm the zero above it, then 6 more to
step back down through the same run and 2 to confirm the zero below it. A run
w taps wide that begins k taps above the start took k + 2w + 4 bits, so each
extra tap of run width cost two bits.

When the search arrives from below, the tap under the climb's first one has
already read a zero. The descent now starts at that tap and confirms the zero
there, and it steps on down only when that tap reads a one, which happens when
the preamble began inside the run. A run that starts at tap 0 has no tap below
it and locks once its upper end is confirmed. The climb's first one is held in
a register of its own (20 flip-flops in place of 16). From below, a lock now
takes k + w + 5 bits, and the farthest start (just above the run, k = 16 - w)
needs 21 bits whatever the run width. Every one and every ending zero is still
confirmed, the lock is still the centre rounded half up, and the tap-15 rule
and the wrap are unchanged.

The bench gained 16 cases whose run is cut by tap 0 (aligned tap 2), which is
the path that locks without a descent. The slow and fast rows below use the
model bench's parameters at those corners (``python3 -m uwbrx.rtl --params
FILE``). Worst lock in pulses, ``rtl`` bench on the model (noiseless cases and
the two noise seeds):

.. list-table::
   :header-rows: 1

   * - Parameters
     - Before, any start
     - After, any start
     - After, missing pulse
     - After, noise
     - Cases, failures after
   * - tt
     - 25
     - 21
     - 18
     - 19
     - 116, 0
   * - slow
     - 25
     - 21
     - 18
     - 19
     - 116, 0
   * - fast
     - 27
     - 21
     - 19
     - 19
     - 120, 0

Before the change the missing-pulse cases took up to 21, 21 and 24 pulses and
the noise cases up to 24, 24 and 26. On the receiver, the ``link`` bench at tt
(extracted core, controller in Verilator) locked after 16 pulses at tap 8 on a
run of taps 5 to 10, with no tap error and 16 of 16 payload bits. The stock
flow routes the larger controller (188 cells, 2656 um2) with no violation,
32.3 ns of setup slack and 0.174 ns of hold slack, and its clock-to-output of
``tap`` is 1.051, 0.663 and 0.435 ns at slow, tt and fast. The sweep testbench in ``tests`` read
``locked`` in the same time step as the clock edge that set it and so counted
one bit more than the bench (28 for the same start). It now reads it 1 ns
after the edge.

LNA cascode in triode at the low-supply crossings
-------------------------------------------------

At ``ff_hot_lv`` and ``ss_bcs`` the cascode runs below its saturation voltage (``lna_ac``,
V_DS - V_DSAT of -196 and -134 mV, input 16 mV, against 50 mV). The operating points show why.
The LNA current is one NMOS VGS over an rppd resistor, so it does not follow the supply: 0.92 mA
a side at ``ff_hot_lv`` (as at tt) and 0.75 mA at ``ss_bcs``. The triode load has its gate at
ground, so its strength follows the supply, the PMOS corner and the temperature. At tt it runs at
0.456 V against a V_DSAT of 0.633 V. At 1.08 V the same current puts it in saturation (0.685 V
against 0.613 V at ``ff_hot_lv``, 0.681 V against 0.489 V at ``ss_bcs``), so the outputs sit at
0.39 and 0.40 V and the cascode has no room. The gain is high there (22.3 and 26.6 dB) because
the load is saturated. The cascode gate is a diode plus a resistor divider from the enable
buffer, so it follows vdd by about 0.64 and the NMOS threshold by about 0.36. At ``ss_bcs`` it
leaves the input device 170 mV of V_DS against a V_DSAT of 137 mV.

The tt gain comes from the same effect. The load's small-signal resistance at tt is about twice
its DC resistance, so any change that keeps the load out of saturation at 1.08 V also costs
gain at tt, where the plan asks for 16.5 dB. Three attempts were made, each on the schematic
LNA and bias with the extracted core as load (``lna_ac`` at the two crossings and at tt, slow
and fast). ``lna_settle`` was run at tt for the third only (0.17 dB, cold wake-up 55 ns), because
none met the budget.

.. list-table::
   :header-rows: 1

   * - Change
     - Cascode at ff_hot_lv (mV)
     - Input at ss_bcs (mV)
     - Gain at tt, slow, fast (dB)
   * - none
     - -196.3
     - 16.0
     - 19.39, 20.21, 18.61
   * - load 14 um instead of 12 um
     - 68.8
     - 37.7
     - 15.35, 15.69, 14.87
   * - 4.7 kohm rppd across each load
     - 44.2
     - 37.2
     - 16.33, 16.56, 15.88
   * - input pair 160 um (replica and dump 16 um), with the 4.7 kohm resistors
     - 30.0
     - 46.8
     - 16.66, 16.61, 16.58

The wider load met the cascode budget at ``ff_hot_lv`` but left the input short at ``ss_bcs``
and took 4 dB from the tt gain, below its 16.5 dB budget. The resistor across the load does not
saturate, so it holds the output up at 1.08 V for less gain lost, but the input at ``ss_bcs``
still missed, because the cascode gate falls with the supply there. The wider input pair lowers
its V_DSAT and raises gm, which brought the tt gain back above 16.5 dB, but the cascode at
``ff_hot_lv`` fell to 30 mV. Scratch runs of the same changes over load width, mirror ratio and
cascode divider showed the same trade every time: a tt gain of 16.5 dB leaves the cascode at
``ff_hot_lv`` below 50 mV. Each change was dropped. The least headroom at the two crossings was best with the wider
load (37.7 mV, input at ``ss_bcs``), which broke the gain budget. Of the changes that kept the
gain budget, the third came nearest (30.0 mV, cascode at ``ff_hot_lv``). The row stays listed
in ``signoff/pending``. A fix would need a load whose gate is
biased from a replica, so that its resistance holds over the supply, which adds a loop with its
own stability row.

That load came later (LNA gain following the load's process at the crossings, below). Its output
level no longer drops with the supply, and the cascode divider was raised (R6 8.2 kohm instead
of 7 kohm), so the input has 54.7 mV at ``ss_bcs`` and the cascode 59.8 mV at ``ff_hot_lv``
(``lna_ac``), both with swing.

Power at 1 Mb/s against the plan's 50 uW
----------------------------------------

The ``power`` bench at tt reads 49.99 uW on this revision (LNA 31.55, bias 12.23, the rest
6.22 uW), against 50.06 uW in the last CI run. A transient of the bias alone splits its 12.2 uW
per bit as follows: 6.7 uW for the always-on reference of ``vbmix`` (5.5 uA), 2.5 uW for the
mirror while ``en`` is high, 1.6 uW for the mirror after ``en`` falls, because the RC-delayed
enable keeps it on for about 6 ns, and 1.2 uW in a tail that decays over several hundred
nanoseconds. That tail is the replica loop restoring ``vbmix`` after the switching edge has
coupled into it through C5. Three cuts were tried, each with the ``power`` figure at tt and the
``mixint`` bench at the corners where its rows are tight.

.. list-table::
   :header-rows: 1

   * - Change in ``lna_bias``
     - Power at tt (uW)
     - Discharge-gate step at fast (mV)
     - Discharge rate at slow (mV/ns)
   * - none
     - 49.99
     - 4.79
     - 25.97
   * - an inverter on ``en`` and a 0.5 um / 0.5 um pull-down empty ``endly`` when ``en`` falls
     - 49.22
     - 5.01
     - 25.86
   * - replica and dump at 1/20 of a side (6 um), mirror 15 um, so half the mirror current
     - 48.73
     - 5.22
     - 26.13
   * - mirror 28 um instead of 30 um, 6 % less LNA current
     - 48.15
     - 5.40
     - not run

Each cut met the 50 uW budget and each broke the ``discharge_gate_step`` row at fast (5 mV),
which the present design meets with 0.2 mV to spare. The gate step depends on the exact time at
which the ``vbn`` hold closes about 5 ns after ``en`` rises, and on the LNA output step then.
The pull-down holds ``endly`` low for the inverter's delay after ``en`` rises, so the hold closes
later and ``vbn`` read 0.3 mV lower 5 ns after the edge in a scratch run of the bias at fast.
The smaller mirror changes how fast the hold charges, and the lower LNA current changes the
output step. The first cut also left the slow discharge rate 3 uV/ns above its lower limit.
The third cut cost 1.8 dB of LNA gain at tt (17.6 dB in ``lna_ac``), which would lower the
one-level further, because the triode load runs near saturation. ``lna_settle`` at tt read
0.19 dB with the first cut, and it was not run for the others. All three were dropped, and the
design keeps its 49.99 uW. A cut that keeps the gate step must re-centre the hold timing with it.

Decision time at slow, a third sizing
-------------------------------------

The drawn latch decides 1 mV in 2.10 ns at slow (CI run, extracted) against 2 ns. The present
schematic reads 1.82 ns at slow (``latch`` with ``--schematic``, kick 184.2 mV, trip points 19.09
and 18.98 mV), so the drawn wiring adds about 0.28 ns. With both tails eight times the mirror
diode instead of six (8 um by 0.5 um), the schematic decided in 1.76 ns at slow, with a kick of
189.5 mV and trip points of 19.12 and 19.01 mV. A third more tail current saved only 60 ps, so
most of the decision time is not set by the tail current (the waveforms were not examined). With the same
wiring delay the drawn latch would still take about 2.04 ns, an estimate that was not simulated.
The sizing was not adopted, because the latch is drawn and any change needs its layout.

Discharge rate spread over mismatch
-----------------------------------

The one-level spread of ``make mismatch`` was traced to the discharge current. Its contributor
table was made on a scratch copy of the schematic at tt: the operating point of the ``lna_ac``
deck (LNA, bias, the correlator held in precharge with the template high, and the latch), with
one device at a time moved by one sigma of each of the kit's mismatch terms (threshold
3.9 mV um for NMOS and 2.2 mV um for PMOS over the root of the area, current factor 0.5 and
0.33 % um, 2 nm of length, 4 nm of width). The share is the change of the discharge current,
root sum of squares over the four terms. The resistors were lengthened by their own sigma,
0.94 % for the 64 um rhigh sources and 2.2 % for the 13.5 um replica feed, from a 60-sample
Monte Carlo run of the kit's model.

.. list-table::
   :header-rows: 1

   * - Device
     - W / L (um)
     - Sigma Vt (mV)
     - Share of the discharge current (%)
   * - M52, discharge replica
     - 4 / 0.3
     - 3.56
     - 9.2
   * - M43, unit diode of the reference
     - 2 / 0.5
     - 3.90
     - 8.3
   * - M54, sink of one core current at ``vbmix``
     - 2 / 0.5
     - 3.90
     - 7.8
   * - M47, gate of the triode resistor
     - 0.5 / 5
     - 2.47
     - 6.9
   * - M44, eight units of the reference
     - 16 / 0.5
     - 1.38
     - 5.8
   * - R10, source of the reference's mirror input
     - 0.5 / 64
     - 
     - 3.6
   * - M1 and M2, discharge pair, each
     - 12 / 0.3
     - 2.06
     - 2.6
   * - R13, replica feed
     - 0.5 / 13.5
     - 
     - 2.6
   * - M46, triode resistor
     - 2 / 12
     - 0.80
     - 2.2
   * - M40, reference mirror input
     - 4 / 2
     - 0.78
     - 2.1
   * - R12, M42, M51, R11, M41, M45
     - 
     - 
     - 1.8 or less each
   * - template switches, keepers, start-up devices
     - 
     - 
     - 0.03 or less

The root sum of squares is 18.5 %. The ``mixint`` bench over the mismatch configuration at tt
(``signoff sim mismatch/uwb_rx_mismatch.toml mixint --corner tt --samples 8``, extracted
correlator, schematic bias) read 27.4 to 47.8 mV/ns, a sigma of 6.37 mV/ns about a mean of
34.4 mV/ns (18.5 %), against 30.07 mV/ns for the part with no mismatch. The discharge devices
and the replica run in weak inversion, so a threshold error turns into current exponentially,
and the replica loop amplifies the errors of the reference. The replica current is the feed
through R13 less one core current sunk by M54, and R13 carries about 4.7 core currents at the
0.12 V that M51 holds across it. A core-current error reaches the replica 1.27 times larger,
and an error in M54 moves ``rtop`` through the VSG of M51 as well. The spread of the pair
itself (M1 and M2) is small. Most of the spread comes from the small devices of the always-on
reference and from the replica.

Three attempts were made on ``lna_bias``, each run on the same 8 seeds. A seed draws every
device in netlist order, so an added device shifts the draws of the cells after it, and the
parts are the same only in that sense. With 8 parts a sigma is known to about 25 %.

.. list-table::
   :header-rows: 1

   * - Change
     - Nominal (mV/ns)
     - Range over 8 parts (mV/ns)
     - Sigma (mV/ns)
     - Sigma over mean
   * - none
     - 30.07
     - 27.42 to 47.82
     - 6.37
     - 18.5 %
   * - M43 and M54 8 um, M44 64 um (four times the area, same L and finger), R13 12 um to restore the current
     - 31.03
     - 26.51 to 40.02
     - 5.09
     - 15.5 %
   * - a second replica M60 (4 um / 0.3 um) and template-switch replica M61 beside M52 and M53, R13 7.55 um for twice the replica current
     - 29.98
     - 26.76 to 47.97
     - 6.82
     - 20.6 %
   * - the first change, with M47 at four times its width (2 um in four fingers), fed four times the current by M42 (16 um) over R12 (16 um)
     - 30.78
     - 25.40 to 41.75
     - 5.48
     - 17.0 %

The table predicted 13.4 % for the first change and 12.3 % for the third, and the 8 parts read
15.5 and 17.0 %, within what 8 parts can resolve. The second change halves only the variance of
M52, which the table puts at a quarter of the total, and it did not show in 8 parts. It also
draws about 2.1 uA more from the always-on supply (2.5 uW, from the operating point), and the
third draws 1.6 uA more (1.9 uW), so both would break the 50 uW power budget. The first change
costs no current, moved the nominal rate by 3.2 %, and left the gate step at tt at 3.56 mV. It
was not adopted, because its one-levels were not run (``make mismatch``) and its rows were not
checked at slow and fast. Note that a length in M47 changes the reference current strongly
(0.5 um by 5 um to 2 um by 20 um cut the discharge current from 6.6 to 2.0 uA in a scratch
operating point), so M47 was widened only.

The rate explains only part of the one-level spread. The 8 parts of ``make mismatch`` read
one-levels with a sigma of 18.7 mV about a mean of 50.9 mV (37 %), and the LNA gain follows
mismatch as well. A
contributor table of the LNA gain at 400 MHz, made the same way on ``lna_ac`` (MOS terms only),
gives 22 % root sum of squares. Its largest terms are the LNA input replica M12 in ``lna_bias``
(12 um by 0.13 um, 17.5 %, of which 15.0 % from its threshold and 8.9 % from a 2 nm length
error), the bias mirror input M21 (7.0 %), each input device M1 and M2 (6.1 %, mostly from a
2 nm length error), and the VGS stack M18 and M19 (3.9 to 4.3 %). The minimum-length replica
sets the LNA current, and the triode load runs near saturation, so the gain moves about 0.3 dB
for each percent of current (see the LNA headroom entry). The length term does not shrink with
width, because the kit draws 2 nm a device. With both terms near 20 % and a nominal
one-level of 52.7 mV, some of 8 parts can be expected below 40 mV until both the discharge current
and the LNA current are made less sensitive to mismatch. The row stays listed in
``signoff/pending``.

Fixed delay above 0.5 ns
------------------------

T_fix, from the rise of ``clk`` at the receiver's pin to the start of the
template at tap 0 (both at vdd/2), read 0.548 ns at tt against the 0.5 ns
budget, and 0.875 and 0.392 ns at slow and fast (``model`` bench, whose timing
run loads the line and the template generator with the correlator and the
latch). The timing run was repeated at tt with a 5 ps step and the nodes of
the path saved. It reads 536 ps in all, so the bench's 1 ns step reads about
12 ps high. In the receiver the line took 410 ps and the template generator
127 ps, against 386 and 93 ps in their own benches (``taps`` and ``tmplgen``),
whose loads and input edges are lighter.

.. list-table::
   :header-rows: 1

   * - Segment
     - Edge at vdd/2
     - Delay (ps)
   * - first inverter of stage 0
     - ``xs0.m`` falls
     - 65
   * - second inverter of stage 0
     - ``t0`` rises
     - 87
   * - mux NAND2 of tap 0
     - ``xm0.n0`` falls
     - 62
   * - mux NAND4 of taps 0 to 3
     - ``g0`` rises
     - 56
   * - mux NAND2 of the last level
     - ``xm4.n0`` falls
     - 49
   * - mux NAND4 of the last level
     - ``out`` rises
     - 92
   * - template generator NAND
     - ``tmplb`` falls
     - 84
   * - template generator driver
     - ``tmpl`` rises
     - 42

Two parts stood out. Stage 0 was a starved stage like every tap, so a whole
tap delay (152 ps) passed before tap 0 existed. The last NAND4 lifted the
template generator's input (10 um of gate and 4 fF of wire) with one 1.2 um
PMOS, with a 120 ps edge from 20 to 80 % that also slowed the template
generator's NAND. Three changes were run on the transistors. T_fix comes from
the ``model`` bench's timing run at tt with its own 1 ns step, and tau from
``taps`` (167.4, 266 and 117 ps at tt, slow and fast before).

.. list-table::
   :header-rows: 1

   * - Attempt
     - T_fix at tt
     - tau at tt, slow, fast
     - Result
   * - 1. stage 0 unstarved, its starve gates on the rails, same cell and load
     - 492 ps
     - 167.6, 266.5, 116.9 ps
     - meets by 8 ps, less than the step error
   * - 2. last mux level drawn in the line with 3 um PMOS, stage 0 starved
     - 499 ps
     - 166.6, 265.1, 116.3 ps
     - meets by 1 ps
   * - 3. both
     - 445 ps (435 ps at a 5 ps step)
     - 166.7, 265.4, 116.4 ps
     - meets by 55 ps

With attempt 3, stage 0 takes 107 ps, the mux 225 ps and the template
generator 103 ps (5 ps step, tt). In the ``model`` bench T_fix is 0.445, 0.706
and 0.319 ns at tt, slow and fast, so its spread over the corners fell from
483 to 387 ps. A PMOS of 2 um or 4 um in the last level gave 459 and 440 ps
together with attempt 1. The other rows that use the line still hold.
``sequencing`` reads no early strobe at tt and slow, ``off`` reads 0.333 % at
fast, the model agrees with the transistors within 7.63, 6.58 and 11.62 % at
tt, slow and fast, and ``link`` at tt locks at tap 8 in 21 pulses and decodes
16 of 16 bits. The template generator is unchanged, so its row stays at 1.00,
1.38 and 0.86 ns (``tmplgen``), and its width in the receiver moves from 0.959
to 0.979 ns at tt (1.335 and 0.844 ns at slow and fast). The stronger last
level also shortens the step where the path moves to the next input of the
last NAND4. The steps from taps 3, 7 and 11 are 143.7, 143.1 and 142.4 ps at
tt (151.3, 149.9 and 148.3 ps before), and the others 169 to 177 ps. No row
judges single steps.

Rejected on the way, in a two-bit cut of the same timing run: a leaner
template generator input (2 um discharge switch and 0.5 um reset device) with
attempt 1 gave 465 ps but widened the template from 0.972 to 1.001 ns at tt,
because the switch's resistance adds to the 5.8 kohm delay resistor, and the
template is already 1.38 ns at slow against 1.4 ns. Two inverters behind the
mux with attempt 1 gave 523 ps, because the NAND4 itself stays slow.

The third attempt is not in this revision. It was run on the blocks at every corner, on ``model``
at every corner and on ``link`` at tt, but ``link`` and ``prbs`` at slow and fast had not run on it
when this revision went to its CI run, so the line stays as it was and T_fix stays at 0.548 ns
(``signoff/pending``). It is the next change to the line.

One-level at tt below its budget
--------------------------------

The integrator's aligned output at tap 8 is 57.16 mV at tt in the ``model`` bench (its transistor
run, schematic with the extracted core) and the one-level 52.7 mV in ``prbs`` (CI run), against
70 mV. The discharge devices run in weak inversion, so the conversion follows the discharge
current, and the LNA lobe at their gates follows the LNA gain. The correlator is drawn, so its
coupling capacitors and discharge pair were left alone, and the attempts were made in the LNA
and its bias. The discharge rate may rise by no more than about 10 % at tt, because fast sits at
32.68 mV/ns against a 36.08 mV/ns limit. The LNA gain is set by the triode load, and a narrower
load raises it steeply because the load runs near saturation (see the LNA headroom entry).

.. list-table::
   :header-rows: 1

   * - Change
     - Aligned output at tt (mV)
     - Discharge rate at tt (mV/ns)
     - Other figures
   * - none
     - 57.16
     - 30.07
     - 
   * - R13 12.7 um instead of 13.5 um, 8 % more replica current
     - 60.19
     - 32.44
     - rate 28.08 at slow and 35.15 at fast, gate step 4.74 mV at fast
   * - load 11.5 um instead of 12 um
     - 66.82
     - 30.23
     - LNA gain 20.72, 21.73 and 19.76 dB at tt, slow and fast; headroom 52.0 mV (cascode, fast) and 53.3 mV (input, slow); at ``ss_bcs`` the input device falls to -6.8 mV and the cascode to -220.5 mV, at ``ff_hot_lv`` the cascode to -236.2 mV
   * - both
     - 70.33
     - 32.61
     - rate 34.84 at fast, gate step 3.87 and 4.26 mV at tt and fast; ``prbs`` at tt: one-level 65.5 mV, 64 of 64 bits; ``lna_settle`` at tt 0.22 dB

The more current alone gains 5 % of output for 8 % of rate, a little less than in proportion
(the cause was not examined). The narrower load gains
17 % with the tt, slow and fast headroom budgets just met, but it takes the LNA at the two
low-supply crossings further into triode, down to an input device in triode at ``ss_bcs``.
Together they reach 70.3 mV in the ``model`` bench, but ``prbs`` at tt reads a one-level of
65.5 mV, still short of the budget. No change was adopted. Each misses the budget on the
``prbs`` figure or was not run there, and the load change makes the crossed-corner headroom,
already missed, far worse. Reaching 70 mV without losing the crossings needs an LNA load
that holds its resistance over the supply (see the LNA headroom entry).

With the replica-biased load the LNA gain no longer follows the supply, and two more sizings were
run through ``prbs`` at tt (``make mismatch``, the part with no mismatch, extracted core). The
first cut, 21.41 dB at tt, read a one-level of 72.86 mV and met the budget, but put the model
18.8 % off the transistors at slow (LNA output common mode and the model, below). The present
sizing, 20.25 dB, reads 68.19 mV. At every crossing the one-level is 50.8 mV or more (``make
crossed``). The budget stays listed with the present figure.

Template timing of the whole-receiver runs
------------------------------------------

Every ``link`` log read "Reducing trtol to 1 for xspice 'A' devices": with the
controller's bridges in the deck, ngspice lowers the truncation tolerance from
its default 7 to 1 for the whole circuit, while ``prbs``, the ``model``
comparison and the alignment runs, which have no XSPICE device, ran at 7. Found
while cutting the CI time: ``set xtrtol=7`` halved the ``link`` run and kept its
lock at tt, so the same comparison run of the ``model`` bench (taps 8, 5, 6, 7,
9, 10, 11 and 8 without a pulse, tt, schematic with the extracted core, with
the behavioural pulse sources of the entry after next except in the last line)
was run at other settings and against a 20 ps step limit (integrator output at
each decision, mV):

.. list-table::
   :header-rows: 1

   * - Run
     - Time points
     - 8
     - 5
     - 6
     - 7
     - 9
     - 10
     - 11
   * - 20 ps step limit
     - 50,342
     - 58.09
     - 9.17
     - 33.10
     - 49.84
     - 51.09
     - 36.71
     - 18.08
   * - trtol 7
     - 3,428
     - 57.57
     - 11.28
     - 36.80
     - 51.47
     - 48.03
     - 30.79
     - 13.65
   * - trtol 3
     - 4,779
     - 57.87
     - 10.60
     - 35.17
     - 51.07
     - 49.36
     - 33.26
     - 14.47
   * - trtol 2
     - 5,513
     - 58.02
     - 10.48
     - 34.50
     - 50.73
     - 49.65
     - 33.98
     - 15.25
   * - trtol 1
     - 6,973
     - 58.03
     - 9.18
     - 33.43
     - 49.96
     - 50.77
     - 36.03
     - 17.43
   * - trtol 7, chgtol 1e-16
     - 9,858
     - 57.89
     - 8.25
     - 32.32
     - 49.26
     - 51.35
     - 37.42
     - 18.87
   * - PWL monocycle (the bench's source), trtol 7
     - 4,609
     - 57.16
     - 10.71
     - 34.72
     - 49.86
     - 48.96
     - 33.41
     - 14.36

At trtol 7 the whole curve moves early by about a quarter of a tap, up to
5.9 mV at tap 10, while the aligned tap moves by 0.5 mV. The alignment run
showed why: at trtol 7 the template at tap 8 is centred 36 ps later (8.463
against 8.426 ns after the bit starts) and the LNA's lobe 24 ps later than at
trtol 1. The starved stages of the line switch slowly on small nodes, whose
truncation error trtol 7 leaves loose, and the error adds up along the line;
the ``taps`` bench shows the same (tap 0 moves by 15 ps between 10 and 50 ps
step limits). ``method=trap`` at trtol 7 rang (tap 11 at -8.0 mV) and an
absolute tolerance of 1e-13 A changed nothing.

Tried first: every run judged on timing or on misaligned taps at trtol 1
(``link``, the alignment runs, the ``model`` comparison and timing runs,
``sequencing``), ``prbs`` and ``power`` at 7. The CI run of 30d6233 ran that
way (with the behavioural pulse sources of the next entry): ``link`` locked
after 16 pulses at every corner, at taps 8, 8 and 7 (tap error 0, 0 and 1 at
tt, slow and fast), ``model_agreement`` read 7.14, 6.02 and 5.16 %, and
``sequencing`` found no early strobe at tt and slow; but ``link`` took 1246 to
1345 CPU seconds, ``model`` 374 to 429 and ``sequencing`` 218 to 254, and the
whole run 2196 s. Adopted instead: every whole-receiver run at 7, the link's
too (``set xtrtol=7``), each bench taking its bench delay from an alignment run
at its own tolerance, so that the pulse sits where that bench's runs put the
template, and the lobe's peak placed by a parabola through the highest sample
and its neighbours (at 7 the steps near the peak are 40 to 80 ps, and two
alignment runs at 7 had put the lag at 0.485 and 0.526 ns). ``make accurate``
repeats ``link`` and ``model`` at 1 outside CI; the trtol-1 figures above are
from the CI run of 30d6233, which also had the behavioural pulse sources. On
7907342 (PWL sources) ``make accurate`` gave lock after 16 pulses at taps 8, 8
and 7 (tap error 0, 0 and 1 at tt, slow and fast, against 0, 0 and 0 at 7),
16 of 16 payload bits, and ``model_agreement`` 8.26, 9.80 and 9.14 % (7.01,
8.57 and 11.65 % at 7): every row holds at both tolerances, and fast's lock
sits one tap lower at 1, where the line's first detecting tap is 4 against 5. The ``model_agreement`` figures of the runs before
30d6233 were taken with the model's timing and the comparison run both at 7.

Pulse source without breakpoints, dropped
-----------------------------------------

The monocycle is a PWL source with a corner every 50 ps and both ends pinned
to zero at 2.5 sigma. Every corner is a breakpoint, after which ngspice cuts
the step to a tenth of the gap, so each pulse costs about 100 time points, and
the pinned ends take some of the pulse away: 57.16 mV at the aligned tap
against 58.09 mV from the exact monocycle (20 ps step limit, table above).
Behavioural sources of time (the monocycle of the nearest pulse centre times a
0/1 pattern that changes half a bit away from the pulses) set no breakpoint
and cut a six-bit ``link`` deck at trtol 7 from 2611 to 1931 time points. In
the CI run of 30d6233, ``prbs`` at fast stopped with a time step too small at
5.50906 us, 9.06 ns into bit 55, while the latch regenerated (``lclk`` high,
both integrator nodes falling through 1.04 V); the same deck stopped at the
same instant with ``itl4=40``, and with the PWL sources it ran to the end. The
PWL sources are back; the failure was not traced further.

Continuous integration over its half hour
-----------------------------------------

The CI run of dd275a7, the first with the model, the controller's bench and
its flow, took 2591 s against 30 minutes, though it passed. The receiver's
sign-off took about 39 minutes of it. Its rows run in the locked order, so the
three ``link`` and three ``prbs`` runs start first and took 1429 to 1456 and
1041 to 1091 CPU seconds with eight runs sharing the machine, while the 30
``offset`` samples, the three ``model`` runs (266 to 282 s each), ``rtl`` and
the rest queued on the two cores left. The planted faults add a ``mixint`` run
at each corner and a second ``rtl`` run (276 s). Tried before this run: the
flow beside the builds and tests, the two sign-offs side by side, and the
single-pulse sweep taken out of ``prbs`` (about 300 CPU seconds a corner). Not
yet tried: the controller's bench in Verilator (the model runs about a hundred
times faster there than in Icarus), a shorter comparison run in ``model``, and
fewer halvings in ``offset``. Listed in ``signoff/pending``.

Then tried, in the CI runs of 30d6233 (2196 s, stopped by ``prbs`` at fast,
see the pulse source entry) and 3f607c9 (1852 s, both sign-offs passed):

.. list-table::
   :header-rows: 1

   * - Change
     - Saving, CPU seconds a run (machine shared by several runs)
   * - the controller's bench built by Verilator without optimisation
       (about 35 s) instead of Icarus; its three runs take about 1 s each and
       print the same case lines as Icarus
     - ``rtl`` 306 to about 40, and as much in the logic fault
   * - ``offset``: 7 halvings instead of 9, no run of its own at the trip (the
       mean integrator output of the two bracketing runs), 8 ns instead of 10
     - a sample 57 to 85 down to about 40 (30 samples); sigma 4.65 against
       4.72 mV
   * - ``lna_settle`` without the latch behind the held integrator (117 drawn
       devices)
     - 327 to 133 at tt; figures moved by 0.002 dB and 0.009 mV
   * - one alignment run of four bits instead of two of three
     - about 40 for each of ``link``, ``prbs`` and ``power``
   * - ``link`` at ngspice's default truncation tolerance, 7, as every other
       run (its XSPICE bridges had lowered it to 1)
     - ``link`` 1429 to 1456 down to 746 to 801
   * - behavioural pulse sources without breakpoints
     - about 15 % of each whole-receiver run; dropped (time-step failure)
   * - the core's sign-off beside the flow
     - none: the flow took 266 s against 196 s; dropped
   * - the flow on five cores instead of two
     - none (273 s, detailed routing stayed near one thread); not taken

The CI run of 3f607c9 spent about 230 s before the receiver's sign-off (the
flow), 1402 s on its rows and 219 s on its two faults, whose circuit fault
runs ``mixint`` (a 3.5 us run at a 0.1 ns step limit, about 220 s) at every
corner while the other cores idle. Over by 52 s, so the circuit fault that
moves the model is now a slip in ``tmplgen``: the template delay resistor
entered 1.10 um long instead of 11.0 um, which takes Tw, a parameter of the
model, to 0.24 to 0.51 ns and fails ``template_width`` at every corner in a
bench of a few seconds (``signoff sim`` of ``tmplgen`` on a patched copy). The
replica-width fault in ``lna_bias`` (caught by ``discharge_rate``, the model's
conversion falling from 0.61 to 0.24 V/(V ns) at tt) is retired with it. The
correlator's rows also moved first among the project's rows, so that their
bench starts before the short ones. The CI run of ab5544d, with both changes
and the same figures as 3f607c9, took 1200 s: the flow 155 s, the receiver's
rows 1014 s and its faults 20 s. The same runs took about a sixth less CPU time
than in the run of 3f607c9 (``link`` 638 to 664 against 746 to 801 s), so the
machine's load moves the total by minutes; ``prbs`` still takes 758 to 793 s
against the 12 minutes of a long run. Not tried: ``mixint`` at a coarser step
(a 0.3 ns limit moved the tap-0 rate by -0.4 %, and slow sits 0.4 % above
its bound), and the flow's detailed routing (three iterations, 122 s, from
155 violations at the pins).

LNA gain following the load's process at the crossings
------------------------------------------------------

At the crossings the LNA's 400 MHz gain ran from 14.97 dB (``ff_wcs``) to 27.42 dB (``ss_bcs``)
against 19.50 dB at tt, and the one-level followed it. The contributor table below splits each
condition's gain into the input pair's transconductance, the output resistance (load and
cascode), the gate network and the output pole, each as its change from tt in dB. The figures
are from the operating point and a 400 MHz AC point of the LNA loaded by the correlator and the
latch, schematic LNA and bias with the extracted core (a probe deck kept outside the project, on
the revision signed off before this change).

.. list-table::
   :header-rows: 1

   * - Condition
     - I a side (mA)
     - gm (mS)
     - R_dc (ohm)
     - r (ohm)
     - x
     - Gain (dB)
     - from gm
     - from r_out
     - from gate
     - from pole
   * - tt
     - 0.925
     - 12.90
     - 493
     - 1044
     - 0.53
     - 19.50
     - 0
     - 0
     - 0
     - 0
   * - slow
     - 0.643
     - 10.87
     - 586
     - 1396
     - 0.58
     - 20.42
     - -1.48
     - +2.62
     - +0.12
     - -0.34
   * - fast
     - 1.247
     - 14.72
     - 426
     - 830
     - 0.49
     - 18.66
     - +1.15
     - -2.06
     - -0.16
     - +0.24
   * - ss_cold_hv
     - 0.951
     - 14.24
     - 369
     - 562
     - 0.34
     - 16.00
     - +0.86
     - -4.93
     - +0.16
     - +0.40
   * - ff_hot_lv
     - 0.919
     - 11.88
     - 746
     - 3465
     - 0.78
     - 22.75
     - -0.71
     - +4.26
     - -0.65
     - +0.35
   * - ss_bcs
     - 0.754
     - 12.05
     - 903
     - 5761
     - 0.84
     - 27.42
     - -0.59
     - +11.75
     - -0.37
     - -2.88
   * - ff_wcs
     - 1.044
     - 12.95
     - 377
     - 563
     - 0.33
     - 14.97
     - +0.03
     - -5.09
     - +0.16
     - +0.36

Here r is the load's small-signal resistance, R_dc its V/I and x = 1 - R_dc/r. The output
resistance carries almost all the spread (-5.1 to +11.8 dB). With its gate at ground the load's
strength follows the PMOS corner, the supply and the temperature, while the current is one VGS
over rppd, so at 1.08 V with best-case resistors the load nearly saturates (x = 0.84) and at
1.32 V, hot, with worst-case resistors it is a plain resistor (x = 0.33). The input pair's gm
moves by -1.5 to +1.2 dB and the gate network by less than 0.7 dB.

A replica that holds the load's V/I would not hold r, because r = R_dc/(1 - x) and x follows
the PMOS strength times R_dc. The load gate now sits one PMOS VSG below the output instead:
a diode ``M15``/``M16`` from each output to ``vgl``, fed by a sink ``M19`` that copies 1/60 of
the input device's current from ``vbn``. The load then conducts, at its drain end, what the
diode conducts at the same gate-to-source voltage, so its small-signal conductance is the
diode's gm times the width ratio (20/2), and the gain is the input's gm over that: a ratio of
the two transconductances at currents in a fixed ratio. The loop closes through the outputs'
common mode only, so the differential gain sees the diodes as a load 10 times larger than r.
While ``en`` is low a switch opens the diodes' drain and ``vgl`` is held at ground, so the loads
draw no current and the outputs rest at vdd. The same table on the new load (probe deck outside
the project, this revision):

.. list-table::
   :header-rows: 1

   * - Condition
     - gm (mS)
     - R_dc (ohm)
     - r (ohm)
     - x
     - Gain (dB)
     - from gm
     - from r_out
     - from gate
     - from pole
   * - tt
     - 13.11
     - 432
     - 1244
     - 0.65
     - 20.25
     - 0
     - 0
     - 0
     - 0
   * - slow
     - 11.07
     - 495
     - 1441
     - 0.66
     - 20.10
     - -1.47
     - +1.48
     - +0.11
     - -0.26
   * - fast
     - 14.94
     - 387
     - 1123
     - 0.66
     - 20.38
     - +1.14
     - -1.08
     - -0.14
     - +0.22
   * - ss_cold_hv
     - 14.42
     - 401
     - 1127
     - 0.64
     - 20.71
     - +0.83
     - -0.55
     - +0.10
     - +0.08
   * - ff_hot_lv
     - 12.33
     - 451
     - 1376
     - 0.67
     - 20.02
     - -0.53
     - +0.44
     - -0.14
     - +0.00
   * - ss_bcs
     - 12.49
     - 455
     - 1340
     - 0.66
     - 20.35
     - -0.42
     - +0.79
     - -0.10
     - -0.18
   * - ff_wcs
     - 13.11
     - 420
     - 1221
     - 0.66
     - 20.16
     - -0.00
     - -0.29
     - +0.08
     - +0.13

The output resistance now moves against gm, so the gain stays within -0.23 and +0.46 dB of tt.
x is 0.64 to 0.67 everywhere, which puts the load at the edge of saturation by the model's
V_DSAT (``lna_ac`` prints the margin, -25 to +9 mV with swing). That is what holds the gain:
the load's drain end is weakly to moderately inverted, and its conductance follows a current that
``M19`` sets. The same change over mismatch, one threshold sigma a device at tt (the method of
the discharge-rate entry, threshold terms only), moves the gain by 4.0 % root sum of squares
(0.34 dB), where the old load gave 22 %. ``M19`` (2 um by 0.13 um) gives 3.5 % of it and the LNA
input replica ``M12`` in ``lna_bias`` 1.0 %, because the gain no longer follows the LNA current.

Four sizings were passed over on the way, each on ``lna_ac`` at the seven conditions. A first
cut with a 24 um load and half the diode current read 20.85 to 21.95 dB and met every LNA
budget, but it failed the model agreement (next entry). A sink drawn 3.85 um by 0.5 um at the
same W/L as the first cut's carried ten times the current from the same ``vbn`` and took the gain
to 12.7 dB at tt, so the sink keeps the input device's length; that slip is planted as a fault.
A 20 um load with the first cut's diode current gave 22.1 dB at tt with its outputs about
50 mV lower, and a 28 um load with 1.5 times the current 18.95 dB.

LNA output common mode and the model
------------------------------------

With the first cut of the replica-biased load (24 um, 6 uA of diode current) the model bench
read 16.46 % at tt against 15 %, where the old LNA had read 7.01 %. The model was high by 8 to
13 mV at taps 5 to 8 and low at tap 11. Two effects were found. A single monocycle at 30 mVpp
through the LNA (a scratch deck beside the ``lna_ac`` loads) pulled the outputs' common mode
down by 28.7 mV during the lobe, in proportion to the square of the difference (0.26 mV at
3 mVpp, 115 mV at 60 mVpp), because the load's drain end was weakly inverted and its current
exponential in the output level. The old LNA dipped 8.5 mV. The discharge pair runs near
threshold, so the dip at its gates cut the discharge of both sides. Second, the one lobe left
the LNA 59 ps after the model's filters put it, a delay that the AC phase fit had not given
(27 ps). The model now takes both from the transistors at its corner: the LNA's delay from the
one lobe of a 30 mVpp pulse in a transient (``lna_delay_s``), and the output common mode as
``-lna_cm_per_v`` times the square of the difference, coupled to the discharge gates like the
difference. With those the first cut read 5.86 % at tt but 18.77 % at slow, where the
transistors stayed higher at taps 9 to 11 than the model. A first-order lag on the common mode
(a fitted corner near 370 MHz) made it worse (22.4 % at slow), as did a delay fitted over the
whole pulse (20.2 %), and both were dropped. Holding ``vgl`` with a 0.5 pF or 1 pF capacitor
slowed the enable (3.4 and 8.2 ns) and read 15.6 and 23.7 % at tt on the model before these two
terms. More diode current puts the
load's drain end in stronger inversion. Over seven sizings at tt, slow and fast (load 16 to 32 um,
sink 1 to 3 um), the 20 um load with a 2 um sink was the only one under 15 % at all three:
6.27, 13.31 and 13.18 %, with a 30 mVpp dip of 18.3 mV. It costs 1.2 dB of tt gain against the
first cut, and its tt one-level is in the datasheet.

Noise figure of the replica-biased LNA
--------------------------------------

With the first cut of the new load the ``noise`` bench read 6.54 dB at tt against 6.5 dB (it had
read 6.36 dB on the old LNA). Its contributors at 400 MHz were the input pair 34 %, the loads
26 %, the source resistors 22 % and the gate-bias resistors R1 and R2 17 %. The gate-bias
resistors' noise current falls with their value, so they went from 1.16 kohm to 3.5 kohm, which
read 6.22 dB at 1.74 kohm, 6.05 dB at 2.3 kohm and 5.87 dB at 3.5 kohm. The input gates still
settle within 1 mV by 5 ns after enable at every condition (``lna_settle``). The plan's rule of a
2.6 ns gate-network time constant no longer holds (about 7 ns), and the measured gate step
stands in for it. On the present sizing the noise figure is 5.81 dB at tt and 6.22 dB at worst
(``ff_hot_lv``).

LNA settling at slow with the new load
--------------------------------------

The first cut settled to its 1 dB window 2.2 ns after the enable edge at slow against the 2 ns
goal (0.9 ns on the old LNA). A run that saved the LNA's output common mode, ``vgl`` and the
cascode gate showed ``vgl`` at its level within 1 ns, and the cascode gate rising through the
4 kohm feed from the enable buffer for about 3 ns (0.52 V at 0.5 ns, 0.84 V at 2 ns, 0.87 V
settled). A 150 fF capacitor from the enable buffer to the cascode gate now lifts it at the
edge, and every condition settles within 0.6 ns.

Discharge gates pulled down by the LNA's rest level
---------------------------------------------------

With the new load the ``mixint`` bench read a discharge-gate step of -21.5 mV at tt against
5 mV. The old LNA's outputs rested near 0.24 V while ``en`` was low and rose by 0.5 V at enable,
and ``C5`` in ``lna_bias`` (97 fF from ``biasb``, which falls at enable) took back the charge
that this pushed into ``vbmix`` through the correlator's input capacitors. The new outputs rest
at vdd and fall by about 0.4 V, so both now pulled ``vbmix`` down (a waveform of the run showed
``vbmix`` 23 mV low 6.5 ns after enable). ``C5`` now hangs from ``biason``, which rises at enable,
and is about 55 fF. The step is 4.0 mV or less at every condition, which also closes the misses
at ``ss_bcs`` and ``ff_wcs`` (5.6 and 10.6 mV before).

Main job stopped on a fresh clone
---------------------------------

On a fresh clone ``make link``, the README's first command, stopped at once
with "layout of mixint: there is no file build/layout/mixint.gds". Its target
built the netlists and the controller library but neither the drawn cells nor
the flow's clock-to-output, which the bench reads for the controller's tap
changes. CI runs ``make check``, which builds both first, so it never showed.
The target now also builds ``layout`` and ``flow``, and ``flow`` ends on a
rule that checks the clock-to-output file. ``tests/test_make.py`` dry-runs the
target with make's debug output in a copy of the project without its build
folder, and fails unless make would remake every file the bench reads: the
layout and the schematic netlist of each cell of ``signoff/uwb_rx.toml``, the
controller library and the clock-to-output. A case target that builds only the
netlists and the library (``tests/cases/link_netlists_only.mk``) leaves out
the two layouts and the clock-to-output, and the test names them. In a
worktree whose cells and flow were built, ``make link`` then ran the link at
tt: lock after 16 pulses at tap 8 and 16 of 16 payload bits, as in the CI run.

Time step too small in a slow latch decision
--------------------------------------------

A whole-receiver run can stop with "timestep too small" while the latch
decides a one that lies within about a millivolt of its trip point. Scratch
decks of two zeros and 40 ones at 10.84 to 10.94 mVpp EMF at tt (the ``prbs``
deck with the latch nodes saved, extracted core) stopped in 2 of 12 runs, one
of six with ngspice's default solver and one of six with KLU, each about 0.9
ns after ``lclk`` rose, and ngspice named ``en``, a node that does not move
then: it is driven through 50 ohm and carries only gates, so it takes the
current of every node that jumps between iterations, as ``clk`` does, the node
named in an earlier stop of this kind at a smaller input amplitude. Four such
decks at slow (9.56 and 9.59 mVpp) finished. The latch nodes of the last
nanosecond written show the cause. With its inputs near balance, ``oa`` and
``ob`` fall together towards 0.5 V, and on that smooth fall the truncation
tolerance of 7 let the step grow to 115, 131 and 167 ps. The next step fell on
the onset of regeneration, where ``set`` and ``reset`` leave ground together
at 1 to 2 V/ns, and no cut of it converged. From the state of the last good
point, breakpoints every 10, 20 or 50 ps (corners added to the pulse source
after it) took the same run through the decision. ``valid`` then rose 1.3 ns
after ``lclk``, fell at 1.6 ns and rose for good at 1.8 ns, because ``set``
and ``reset`` were both past mid-rail, and so the latch's tails were turned
off and on again.

Tried on the stopped deck: 100 iterations a time point (``itl4``) and
``newtrunc`` stopped at the same instant. The KLU solver passed it but stopped
another deck of the same set (1 of 6). A 0.2 ns step limit, ``reltol=1e-4``
and ``maxord=1`` each passed it with 1.7 to 2.1 times the time points of the
whole run, and each would move every figure of the whole-receiver benches. A
shunt of 1 or 10 aF from every node (``cshunt``) and a bench source with
breakpoints from 1 ns before the stop passed it too, but each changed the run
from its first bits on, so one deck that passes proves little.

Fix: ``prbs`` puts a breakpoint every 100 ps from the end of tap 8's template,
taken from its alignment run, to 3 ns after it, in each bit with a pulse (a
bench source on a node of its own, ``receiver.step_guard``). After each
breakpoint ngspice restarts at a tenth of the gap, so no step of the decision
exceeds about 55 ps (53 ps at most in the runs of ``make amplitude`` at 30
mVpp), and the integration before it is untouched. A zero bit needs no guard,
because its level lies about 20 mV from the trip point. The guard also makes
the decision follow its input. Without it, decisions at tt between 18.0 and
19.5 mV at the integrator read ones and zeros at random, because the steps
through the regeneration decided them. With it, of 498 decisions in the
guarded decks below, every one under 19.91 mV read a zero and every one over
19.925 mV a one. Guarded, nine decks of 40 ones at 10.84 to 10.92 mVpp, three
at 11.90, 11.95 and 12.00 mVpp, whose ones settle within 0.1 mV of the trip
point, and three of six ones at 11.3, 11.6 and 11.9 mVpp all finished. No
guarded deck near the trip point was run at slow. A ``prbs`` run takes about
15 % more time points and 327 to 363 CPU seconds against 314 to 329 without
the guard (three runs sharing the machine). Its figures at 30 mVpp moved
within the truncation tolerance's own scatter: 64 of 64 bits at tt and slow,
one-levels 52.68 and 63.14 mV against 52.7 and 63.0 mV in the CI run. The six
amplitudes of ``make amplitude`` put no one near the trip point, and unguarded
runs at 10 and 20 mVpp at tt and at 10 mVpp at slow had finished as well. The
other whole-receiver benches run at 30 mVpp only and keep their decks and
figures. ``link`` decides near the trip point only at the edges of the
detecting run, and has no guard. The stop of the behavioural pulse sources at
fast (entry above) happened while the latch regenerated and fits this cause.
It was not run again.

Sequencing bench stopped at tap 15
----------------------------------

In the first CI run on the replica-biased LNA the ``sequencing`` bench stopped at tt with
"timestep too small" at 809.9 ns, near the end of tap 15's template in its third bit, and ngspice
named ``en``; slow finished. The bench sends no signal, so its latch decides a zero 20 mV from its
trip point, and the stall was not examined further. The bench now guards the step as ``prbs``
does (time step too small in a slow latch decision), from the rise of ``clk`` to 16 ns into every
bit, and it finished at tt and slow (0 early strobes, 68 and 63 CPU seconds).


LNA gain after a long off state
-------------------------------

``lna_settle`` judged only the third enable after a 1 us off time from power-up. Run from the
operating point with ``en`` low instead, the first enable at 1 Mb/s timing was 4.06, 70.9 and
4.69 dB off the amplitude with ``en`` held high at tt, slow and fast, the second 1.45, 70.9 and
0.79 dB and the third 0.53, 62.2 and 0.27 dB, against the 1 dB row. While ``en`` is low nothing
drives the hold ``vbn``, and leakage takes it and the input gates behind the 3.5 kohm resistors
to a level of their own: 445, 140 and 551 mV against 535, 600 and 457 mV with ``en`` held high.
Each 14 ns enable moves them back only in part, because the mirror reaches the hold about 4 ns
after the edge and the input gates follow through 3.5 kohm and 1.95 pF (6.8 ns).

The currents into the hold's branches, taken at the operating point with ``en`` low and ``vbn``
held at its enabled level (pA, out of ``vbn`` positive):

.. list-table::
   :header-rows: 1

   * - Branch
     - tt
     - slow
     - fast
   * - LNA input gates through ``R1`` and ``R2`` (gate leakage of ``M1``, ``M2``)
     - 63.6
     - 25.8
     - 181
   * - replica ``M12``, from its foot that ``M38`` lifts
     - -8.7
     - 1.3
     - -714
   * - steering switch ``M31``
     - -4.1
     - -0.1
     - -119
   * - gate of the load-gate sink ``M19``
     - 1.6
     - 1.4
     - 2.4
   * - the bench's 1 Tohm shunts
     - 1.6
     - 1.8
     - 1.4
   * - net
     - 54.5
     - 30.9
     - -648

Against about 6 pF (the hold and the two coupling capacitors) these move ``vbn`` in milliseconds
at fast and in tens of milliseconds at tt. No hold can serve every off time, because the node ends
at whatever level its leakages balance, so the fix is a DC path to the right level. In an AC run
with ``vbn`` forced, the gain moves 0.033 dB per mV of ``vbn`` at tt, and an ideal source behind
10 Mohm at the enabled level and 20 mV either side of it put the first enable 0.26, 0.60 and
1.05 dB off at tt (0.22, 0.84 and 1.27 dB at slow). The error is least with ``vbn`` about 5 mV
under the enabled level, where the rise of ``en`` kicks the input gates back up to it. A keeper
must therefore sit within about 10 mV of the mirror's level over corners and mismatch.

Candidates, each in short runs outside the project at the seven conditions:

* A single 0.3 um by 0.13 um replica finger fed from vdd through 632 um of rppd tracked the
  enabled level within -6.6 to +7.1 mV, but its threshold mismatch is about 20 mV sigma
  (3.9 mV um over the square root of 0.039 um2). Not built.
* A long diode (0.5 um by 1 um) matches well at little current and tracks ``M12`` at equal current
  a square, but sits 215 mV under it. Not built.
* Built: five 2 um by 0.13 um fingers of the replica in series with their gates at ``vbn``
  (``M57`` to ``M61``). The stack keeps the short device's threshold, and the five draws average
  to about 3.4 mV sigma. It is fed from vdd through 950 um of rppd (``R14``) and by two copies of
  the always-on core current (``M63``, ``R15``), 2.5 uA at tt. Fed by rppd alone, the keeper
  followed vdd faster than the LNA current does and sat 12 mV low at slow and 7 mV high at fast
  for 4 mV low at tt. The flat share gives it the LNA current's supply slope.

The keeper now sets ``vbn`` in every off time, so each enable starts from it. ``lna_settle``:
0.08, 0.13 and 0.14 dB at tt, slow and fast (the first three enables after the long off state,
and the third after power-up alike), ``vbn`` in the off state 529.4, 597.1 and 452.5 mV against
535.3, 600.1 and 457.3 mV with ``en`` held high, the input gates within 0.09, 0.94 and 2.70 mV of
their level 5 ns after the edge.

The bench's first cut judged the long off copy against a third copy with ``en`` held high. Over
mismatch each copy draws its own devices, so that compared two parts and read 0.30 to 0.85 dB
where a part against itself reads 0.09 to 0.34 dB. Each copy is now judged against itself: the
long off copy ends with a 160 ns enable, whose amplitude 120 ns in matched the third copy's within
0.003 mV at tt, slow and fast before that copy was removed.

Over mismatch (8 parts at tt, ``lna_settle`` with a row of 8 samples in a scratch configuration
outside the project, each sample drawing both copies of the bench) the long off copy's ``vbn`` sat
11.8 mV under to 1.9 mV over its enabled level (4.8 mV standard deviation), and the worst enable of
each sample was 0.09 to 0.50 dB off, against 0.08 dB nominal. The cost is 2.5 uA always on: the
off current at fast rose from 0.33 to 0.44 % of the LNA's on current, and the power at 1 Mb/s and
tt from 51.14 to 54.04 uW (``off`` and ``power`` in the CI run of 93242fe).

With the keeper, ``prbs`` at ff_wcs (``make crossed``) stopped with "timestep too small" 9.54 ns
into its alignment run, and its main run at the same instant: the first bit's zero decision, where
``oa`` and ``ob`` had fallen together in steps of 100 to 120 ps and the next step landed on the
onset of regeneration, as in the entry on a slow latch decision, although the integrator
difference was 0.2 mV against the 20 mV threshold. The other six conditions passed that instant
unguarded. A zero is therefore not safe from the stop, and ``prbs`` now guards the decision of
every bit, the alignment run those of its first two bits (its third bit, whose template is
measured, and its pulsed bit keep the numerics of the bench's own runs). ``prbs`` then decoded 64
of 64 at ff_wcs (one-level 55.76 mV) and ss_cold_hv (91.79 mV against 91.80 mV before, template
centre 8.547 against 8.550 ns). ``link`` has no guard and is not run at the crossings.

Model agreement at slow after the bias keeper
---------------------------------------------

The first CI run with the ``vbn`` keeper (cca019b) read ``model_agreement`` 23.52 % at slow against
15 % (10.65 % before), with tt and fast unchanged (6.72 and 13.23 %). The transistor outputs at the
misaligned taps had moved as if the pulse came about 60 ps later (tap 5 -12.0 against -2.3 mV, tap
10 38.0 against 29.7 mV), and the model's tau from the timing run had gone from 274.2 to 281.0 ps.
That run of the old and the new ``lna_bias`` side by side at slow (three bits, taps 0, 0 and 15)
put tap 15's template 4987.4 and 5089.4 ps after ``clk`` at a truncation tolerance of 7, and
4894.1 ps for both at 1: the keeper moved nothing in the line or the template generator, only the
steps that trtol 7 takes along the slowly switching starved stages. The ``model`` bench now runs
its timing, alignment and comparison runs at a tolerance of 1. On this circuit it read 4.70, 4.79
and 8.00 % at tt, slow and fast in 163 to 181 CPU seconds (three runs sharing the machine), against
101 to 130 at 7, so ``make accurate`` keeps only the ``link``.
