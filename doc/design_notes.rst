Design notes
============

How the core works
------------------

The core keeps each state current as the source voltage of an NMOS in weak
inversion with its bulk on the substrate and its gate on the shared bias ``vg``.
The compressor is two expander units held by a flipped follower, so its source
``vu`` carries the input. Each integrator sees only its DAC current and the
output of its E-cell. An E-cell is a pair of devices that share a gate: the
reference carries the tuning current with its source on one state, and the
output device, with its source on the other state, then carries the tuning
current times the exponential of the source difference. Every reader of a state
(expander, E-cell sources, mux tap) sits on the output of one follower, which is
one PMOS V_SG below its capacitor. The shift is common to all readers, so it
drops out, and it gives the E-cell output cascodes their drain room.

Figures below come from the schematic, run with ``signoff sim`` or
``signoff run`` on ``signoff/shelf.toml`` as named.

Failures met in the first design
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Output current 1.84 times the input at DC.
     - The lv NMOS loses about 10 % of current per 100 mV of V_DS at L = 2 um,
       and the compressor drain sat 0.4 V below the expanders'.
     - Compressor and expanders are cascoded at one density, so both see the same
       V_DS. DC gain is now +0.08 dB at tt (ac bench).
   * - Compressor in triode, V_DS of 2 mV.
     - The flipped follower's shunt had a V_GS below the state level.
     - Dense shunt, so the compressor input sat 0.4 V up (later replaced, see
       the THD entry below).
   * - Corner frequencies 0.57 and 0.67 of design.
     - E-cells at W/L 0.1 ran at an inversion coefficient near 1, where the
       source law is no longer exponential in U_T.
     - E-cells at W/L 3 and 30 in weak inversion. Their gate is driven by a
       follower from the reference drain, and a stacked diode copies that drain
       to the output cascode gate.
   * - E-cell reference at the knee at ff and 70 C.
     - A diode-connected reference has V_DS = V_GS, about one U_T there, which
       raised the E-cell gain by half.
     - The follower lifts the reference drain. Headroom printed by the ac bench
       is now 110 to 270 mV at every corner.
   * - Follower gain 0.64.
     - A dense output sink had little gm, so the loop gain was near 2.
     - PMOS-input OTA driving a weak-inversion sink. Gain 0.975 at tt.
   * - NMOS DAC units off by 87 % at ff and 70 C.
     - lv NMOS carry nA at V_GS near zero there, so no nA mirror to ground holds.
     - PMOS units, which source the tuning currents straight into the core's
       four nodes. The DAC has four outputs, where the plan had two.
   * - Whole-circuit runs 60 times slower with the first DAC.
     - Ten-high unit stacks gave about 900 devices.
     - Two-high PMOS stacks, about 520 devices.
   * - Operating point failed in every bench.
     - The bench's PTAT reference was a B source, which source stepping does not
       scale.
     - The source is scaled by v(vdd)/vdd, which is 1 once the supply is up.
   * - Two operating points at tt, one with the E-cell 2 cascode collapsed.
     - The output cascode had 75 mV of V_DS, and the follower devices lifting the
       reference were too dense.
     - Followers resized. Cascode headroom is now 100 to 114 mV at every corner
       (ac bench, ``hr_ecell*_cas_mv``).
   * - E-cell loop margin 44 degrees.
     - The follower pole sat near the loop crossing.
     - Follower bias 150 and 400 nA. Worst loop margin is now 66 degrees over
       the three corners.
   * - THD at ff of -36 dB at 2 uA peak.
     - The compressor's dense shunt swung its gate, the compressor input, by
       0.7 V over the signal, up to 0.15 V below vdd, where the conveyor's output
       PMOS left saturation. At ss the same node fell onto the cascode's source
       at the signal trough.
     - The shunt works in weak inversion, so its gate moves by about 60 mV, and a
       dense follower sets the compressor input above it. THD at 1 uA peak is now
       -72 dB at tt and -60 dB at fast. The loop has 20 pF on the compressor
       input for its margin.
   * - ``bias_gen`` left the conveyor's sink gates floating.
     - A port was named that no device used.
     - The conveyor takes the ibias node itself.

Failures met while closing the corners and drawing the core
------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Power, tran and dr benches stopped with a time step too small, at slow
       near 1.2 to 1.4 ms and later at tt too, and loop operating points near
       clipping failed.
     - At start-up C2 leaves the supply rail (see Start-up), and nodes that only
       leakage holds, such as the idle test leg (1.065 V at slow) and the off mux
       channels, stall the solver. A run without the ESD diodes stalled too, so
       the diode that ngspice names is not the cause.
     - The bench fixture sets ``rshunt=1e12`` (under 1 pA at any node), and the
       start-up benches (tran, power) run at ``trtol=1``. Runs at 0.5 us steps
       also went through.
   * - dr and loop benches stopped once the core clipped (DC or peak inputs of
       3.1 uA and more), and a DC sweep of the input stalled at 3.2 uA.
     - The unbonded pad floats between its two large ESD diodes. With the pad
       held through 10 kohm the same sweep reached 3.3 uA in 33 s, and with
       1 Mohm it still stalled.
     - With the mux off the benches hold the pad near 0 V through an idle tester
       of 10 kohm, with 1 pF for the pad and its probe trace
       (``benches/idle_pad.inc``). Benches that route the mux keep their own
       tester model.
   * - Conveyor loop margin 48 deg at 3.0 uA of DC input, and no crossing at
       all from 3.1 uA, inside the THD ladder of the dr bench.
     - The common gate carries the sink current less the input, so its
       transconductance collapses as the input nears I_DC, and its source pole
       (the 10 pF of the input source and the wiring) falls into the regulator's
       crossing near 130 kHz.
     - A standing current of 1 uA runs through the common gate alone. XND4 sinks
       it at the input and XPS1/XPS2 return it into the drain node, so XPD still
       carries I_DC - i_in. The common gate keeps 0.8 uA at 3.3 uA of input,
       and the loop bench sweeps the input from 0 to 3.3 uA at every corner.
       XPD/XPO are denser (W/L 4, still 400 um2) so that XPS stays saturated
       when XPD nears zero current. It costs 1.2 uW, and no change of the output
       noise shows in the dynamic range.
   * - Loop bench stopped on the extracted core, and the follower loops could
       not be found by instance name.
     - The extracted core is flat, with one device a finger and no instance
       names.
     - Every net of the core is labelled, and the loop bench cuts every finger
       whose drain, gate and source match the schematic device, checking that
       the widths add up. Each loop runs in its own ngspice process, and an
       operating point that fails is retried without the first Newton pass,
       which does not move the point. The 1e12 ohm node shunt is in the bench
       fixture for every deck.

Saturation headroom
-------------------

Every saturated device of the conveyor, the core and the output mirror should keep
V_DS at least 2 U_T above the model's vdss, at every corner, at rest and at a DC
input of plus and minus 2.7 uA. The headroom bench (``kahshelf/headroom.py``)
reads every device from the netlist it is given, the extracted core finger by
finger, takes the three operating points and prints each margin, the fingers of
a drawn device grouped by their nets. The first landing's headroom paragraph
quoted drain-to-source voltages against a fixed 100 mV, which hid that several
devices sat below their own vdss.

We closed part of it in five steps, each run with ``signoff sim signoff/shelf.toml
headroom --corner tt``, ``slow`` and ``fast`` on the extracted core:

.. list-table::
   :header-rows: 1
   :widths: 28 42 30

   * - Step
     - What it did
     - What it cost
   * - States and log drains biased from V_GS differences
     - The states sat on a resistor under the expander replica, 280 mV at slow
       but 155 mV at fast, where the state sinks and the compressor shunt left
       saturation. A dense sink XNS whose gate is on ``vg`` now sets the state
       level (180 mV at slow, 245 mV at fast), and XNB holds the log drains about
       6.5 U_T above it. Compressor and expanders clear 2 U_T at every corner,
       and the compressor's +0.30 dB DC gain error at fast is gone.
     - THD at tt went from -73.7 to -63.8 dB (second harmonic). The cause was
       not found. The stretch row keeps 11 dB of room.
   * - Compressor input lifted
     - The shunt XMF is four times denser and its follower XMFS twice as long,
       which lifts the compressor cascode's drain about 170 mV. XMCC and XMFB
       clear 2 U_T at rest at every corner.
     - The conveyor's output device keeps only 100 mV at slow and -2.7 uA.
   * - Output mirror denser
     - XPM is 25u/16u (400 um2 kept) and the cascodes wider, with the cascode
       gate diode resized. The input pair clears 2 U_T at rest everywhere.
     - About 3 dB of the THD change above. A two-diode replica bias was tried
       and dropped, because it starved the output leg at slow.
   * - E-cell diodes and cascodes twice as dense, follower bias doubled
     - The reference diodes were below their knee at fast. E-cell devices now
       keep 15 to 30 mV at fast, where they had none.
     - The output cascodes lose about 20 mV at every corner, and power rises by
       0.7 uW.
   * - Follower mirror load denser (reverted)
     - Fixed XNA at fast.
     - Follower 2's margin fell to 60.6 deg and the power bench stopped, so it
       was reverted.

Still short at rest, in mV of margin (need 52 at tt, 47 at slow, 59 at fast):

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices under 2 U_T at rest
     - Worst at rest, +2.7 uA, -2.7 uA
   * - tt
     - E-cell output cascodes (-12, -10), follower mirror loads XNA (47)
     - -12, -41 (XPC1), -15 (XPM2)
   * - slow
     - E-cell output cascodes (6, 12), expander cascodes (45), XPM2 (47)
     - 6, 0, -27 (XPM2)
   * - fast
     - E-cell output cascodes (-50, -41), follower mirror loads (-32) and
       sinks of their mirror (3, 9), E-cell devices (7 to 31), XMFB (50)
     - -50, -121 (XPC1), -48

The E-cell output device and its cascode share the V_SG of the follower's level
shifter XPS, and together need 364 mV at fast, where the weak-inversion V_SG of
XPS is 225 mV. At slow the follower tail only has room while v1 + V_SG(XPS) +
V_SG(XPB) stays under about 0.9 V, so no size of XPS serves both corners. Closing
the gap needs about 140 mV more room in the follower (a tail from a local
low-overdrive reference and a wider input pair, or another follower topology),
which is a change of the core's topology and layout. The cost of leaving it is
a lower output resistance of the E-cell output, which the shelf and f_U rows
absorb: they are met at every corner on the extracted core. At +2.7 uA the output
mirror's cascode loses about twice the mirror's V_SG drop, because its gate is
fixed; a gate that follows ``ey`` would mend it. These misses stay listed in the
pending list with the figures above.

Since then the headroom bench reaches its points by a DC sweep (see operating
points below) and judges a series stack as one device, from the drain of its
top to the source of its bottom against the largest vdss of its members,
because only the top device of a stack is saturated. Three attempts at the row
are recorded, each run with the headroom bench or a scratch DC sweep of the
same points:

1. The five steps above, on the previous core.
2. New followers and E-cells: the E-cell cascodes and diodes became 1u/10u
   pairs in series, which moved about 50 mV from each E-cell pair to its
   cascode (every E-cell device keeps 2.36 U_T at fast), and the follower's
   second stage XP2 runs at the load's current density. The follower input
   pair, now 200 um2 for noise, puts the tail high, and XNB keeps only 0.87 U_T
   at slow, 70 C and -2.7 uA.
3. The compressor input at fast. At fast and +2.7 uA the compressor cascode
   XMCC has 30 mV of V_DS against a vdss of 124 mV, because ``in - vu`` is
   191 mV where 366 mV is needed: vu is vg (0.306 V, set outside the core) less
   the compressor's V_GS, and mfg, XMF's V_GS, is only 104 mV. Lifting mfg
   enough needs XMF about 7.5 times denser, which takes XMF itself out of
   saturation at slow and -2.7 uA (vu 151 mV). Raising ``in`` through XMFS
   raises it at slow as well, where the conveyor's XPO has under 1 U_T, and the
   THD at slow follows it (XMFS of 0.3u: ``in`` up 28 mV and -51.8 dB; 0.4u:
   -64.1 dB; 0.5u: -68.0 dB). The follower sink diode XND has the same kind of
   limit: its V_DS is XMS's V_GS, which spans about 250 mV between slow at
   -2.7 uA and fast at +2.7 uA, so no XMS size holds both.

The row stays open with its best figure, -3.10 U_T at fast and +2.7 uA
(XMCC), and the misses that the pending list names. Closing it needs a
compressor cascode bias of its own that follows ``in``, and an ``in`` lower at
slow, which is a change of the core's topology and its drawing.

Range crossings
---------------

``make crossings`` runs the short benches once at the crossings that the ranges
allow, from ``benches/crossings.toml`` (its own corners, no locked file): slow at
70 C and at 1.32 V, fast at 0 C and at 1.08 V (``--at``, one key a flag), and the
passives against the transistors (ss with res and cap bcs, ff with res and cap
wcs). It holds the shelf, THD, stability and test path to the specification's
limits as rows of its own. The run below used the extracted core and the
circuits of an earlier landing, before the output mirror's input amplifier and
E-cell 2's zero resistor, with the benches ac, thd, testpath, headroom and the
two block benches. It has not been repeated on the present circuit, except for
the loop bench (E-cell 2 loop):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Shelf (dB)
     - f_U (Hz)
     - THD (dB)
     - Test path (dB)
     - Worst headroom (mV)
     - DAC unit, code 16 (nA)
   * - slow, 70 C
     - 5.12
     - 1663
     - -48.5
     - 0.0003
     - -97
     - 18.6
   * - slow, 1.32 V
     - 5.14
     - 1658
     - -62.3
     - 0.0002
     - -17
     - 14.7
   * - fast, 0 C
     - 5.21
     - 2017
     - -60.8
     - 0.0003
     - -54
     - 14.8
   * - fast, 1.08 V
     - 5.19
     - 2018
     - -67.0
     - 0.0003
     - -116
     - 18.8
   * - ss, passives bcs
     - 5.20
     - 2011
     - -55.5
     - 0.0012
     - -27
     - 14.7
   * - ff, passives wcs
     - 5.14
     - 1711
     - -66.7
     - 0.0006
     - -121
     - 19.3

Every crossing row is met, and no block stops working. The DAC keeps its ratio of
10 within 0.1 %, and the mux leaks at most 67 pA from a state node (fast at
1.08 V), inside the 160 pA budget. The lowest THD is slow at 70 C, where the
core sits hot at the low supply, still 8.5 dB inside the row. The headroom
column shows the same misses as the saturation headroom section, worst at
+2.7 uA in the mirror cascode.

An earlier run of the first landing's circuit, with the loop bench, gave at least
65 deg over every loop at these crossings.

The THD at slow and 70 C is now a row of its own, with slow and fast at 0 and
70 C (thd_temperature_ends, at most -55 dB on the extracted core), after the
output mirror's input was changed (see the output mirror below).

Mismatch
--------

``make mismatch`` runs the ac bench over 100 fixed-seed samples at tt and prints
the spread (``kahshelf/mismatch.py``, f_U taken over its value without mismatch):

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
     - Mean
     - Sigma
   * - Shelf (dB)
     - 5.00
     - 5.34
     - 5.18
     - 0.075
   * - f_U over typical
     - 0.894
     - 1.102
     - 1.002
     - 0.042

The run used the extracted core and the final circuits
(``signoff sim signoff/shelf.toml ac --corner tt --samples 100``). Both stay well
inside their rows: the shelf 1.0 dB from either limit, and f_U within 11 % where
25 % is allowed. An earlier 100-sample run of the first landing's schematic gave
4.96 to 5.36 dB and 0.93 to 1.08.

Codes on transistors
--------------------

``make codes`` runs the codes bench at tt at codes 0, 1, 16 and 31. The bench
starts the operating point from a guess of the state levels, since from zero
Newton stalls at codes 0 and 1. The table adds codes 2 to 8 (``signoff sim
signoff/shelf.toml codes --corner tt --at code=0,1,2,3,4,5,6,7,8,16,31`` at
commit f0bbbba, extracted core):

.. list-table::
   :header-rows: 1

   * - Code
     - Supply current (uA)
     - Gain at 500 Hz (dB)
     - Gain at 6 kHz (dB)
     - Shelf (dB)
   * - 0
     - 17.95
     - -5.97
     - -18.36
     - 12.39
   * - 1
     - 17.95
     - -5.55
     - -11.52
     - 5.97
   * - 2
     - 17.95
     - -5.02
     - -8.44
     - 3.42
   * - 3
     - 17.94
     - -4.44
     - -7.15
     - 2.70
   * - 4
     - 17.95
     - -3.88
     - -6.58
     - 2.70
   * - 5
     - 17.95
     - -3.38
     - -6.31
     - 2.94
   * - 6
     - 17.95
     - -2.93
     - -6.17
     - 3.24
   * - 7
     - 17.95
     - -2.55
     - -6.09
     - 3.54
   * - 8
     - 17.95
     - -2.23
     - -6.04
     - 3.81
   * - 16
     - 17.96
     - -0.91
     - -5.81
     - 4.89
   * - 31
     - 17.97
     - -0.34
     - -5.28
     - 4.94

The supply current does not move with the code, so there is no runaway at code 0.
At code 0 the 6 kHz gain drops to -18.4 dB and the shelf reads 12.4 dB, as the
transfer function says once f2 falls below 6 kHz. From code 2 to code 8 the shelf
is under 4 dB. There the 500 Hz gain is within 0.1 dB of the model's, but the
6 kHz gain stays near -6 dB where the model's falls to -8.8 dB at code 4, because
the circuit's band edge lies well above the model's f2 (Upper band edge). The
earlier table here, written with commit 462e128 on the circuit of that time, gave
8.04 dB at code 1, and the model gives 8.38 dB. The shelf at low codes is the
circuit's weak point, and no row holds it.

Dynamic range
-------------

The dynamic range row took three design steps, each run with
``signoff sim signoff/shelf.toml dr --corner tt,slow,fast``:

.. list-table::
   :header-rows: 1

   * - Step
     - tt (dB)
     - slow (dB)
     - fast (dB)
     - What limited it
   * - first cut
     - 57.4
     - 55.3
     - 54.9
     - output noise of 2.8 nA rms at tt, and THD at fast
   * - state capacitors returned to vg
     - 63.1
     - 59.1
     - 58.4
     - THD at slow and fast
   * - compressor shunt in weak inversion
     - 63.9
     - 63.1
     - 62.7
     - THD stays under 1 % up to 2.7 uA peak at fast and 2.9 to 3.1 uA peak
       elsewhere, near the class-A limit of 3 uA

The noise run of the first cut ranked the bias generator first. With the core
gate bias ``vg`` held by a noiseless source (a trial run outside the benches),
the output noise at tt fell from 2.8 to 1.5 nA rms, so the noise of ``vg`` was
the main term. It reaches the expanders directly but the states only through
the E-cells. With the state capacitors returned to ``vg`` rather than ground,
the states follow ``vg`` at audio frequencies as the compressor does, and the
output noise at tt is 1.4 nA rms with the response unchanged within 0.05 dB at
6 kHz.

State followers for noise, and the output mirror's input
--------------------------------------------------------

The new state followers of the previous change (an NMOS input pair, a PMOS mirror
load, a PMOS second stage into an NMOS sink mirror, and a PMOS level shifter)
brought the shift that the E-cell cascodes need at fast, but their devices had
5 to 45 um2 of gate. At slow the output noise rose to 2.50 nA rms, of which
follower 1 gave 2.10 nA, and the dynamic range fell from 63.8 to 58.95 dB on the
extracted core (``signoff sim signoff/shelf.toml dr --corner slow``). A
microvolt on a follower output moves the expander current by about 45 pA, so
the follower's own noise goes straight to the output.

Every device of the follower's signal path now has 100 um2 of gate or more, and
no device is longer than 10 um, so longer devices are series stacks:

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - XNA, XNB (input pair)
     - 10u/10u, two fingers
     - weak inversion, so the pair's gm/I is the highest in the amplifier
   * - XPA, XPB (load)
     - 15u/10u, three fingers
     - strong inversion, lower gm/I than the pair
   * - XP2 (second stage)
     - 10u/10u, two fingers
     - the load's current density, so nb holds XPB saturated
   * - XNTa to XNTc (tail)
     - three 10u/10u in series, 333 nA
     - a third of the bias unit at the unit's own finger width
   * - XND, XMS (sink mirror)
     - 1u/0.5u against eight 1u/0.5u fingers
     - ratio by finger count
   * - XPSa, XPSb (level shifter)
     - two 6u/10u in series
     - the shift that the E-cell cascodes need at fast, with 120 um2
   * - XPB2a, XPB2b (shifter bias)
     - two bias units in series, one unit's current
     - low gm/I, long channel

The level shifter and its bias set the floor (about 0.65 nA of follower 1's
noise at slow at any gate area), because XPB2's gm/I is fixed by vbp and the
shifter's overdrive by the shift. The remaining gain came from raising the tail
from 58 to 333 nA. On the schematic core at slow the output noise fell from
2.57 to 1.56 nA rms, the two followers together giving 0.95 nA
(``signoff sim`` of the dr bench and a noise-only scratch deck). Each follower
now takes about 0.7 uA, and E-cell 2's lift bias was cut from 800 to 267 nA to
pay for it.

The larger followers cross between 100 and 200 kHz, near the E-cell 2 loop
(about 120 kHz), and follower 2 also carries the tester's RC when the mux selects
V2. Three design failures came out of that:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Follower 1 at 2.7 uA of input under 60 deg at fast.
     - XME1R sits on v1, and the E-cell 1 loop (190 kHz) fell near the
       follower's crossing.
     - XME1K from 150 fF to 860 fF moves the E-cell 1 loop to about 77 kHz.
   * - Compressor loop at 2.7 uA 58 deg at fast.
     - It follows E-cell 2's speed.
     - XME2K from two 70 um to two 64 um squares.
   * - On the extracted core at fast, follower 1 at 2.7 uA gave 52.8 deg and
       follower 2 with the tester 65.7 deg, with one compensation capacitor
       (1.7 pF) for both. 2.4 and 3.7 pF raised follower 1 to 62.4 and 66.3
       deg but took follower 2 with the tester to 47.9 and 43.1 deg
       (``signoff sim`` of the loop bench at fast on scratch drawings).
     - Follower 2 must cross above E-cell 2, follower 1 below its own output
       pole at 2.7 uA, and one subcircuit gave both one capacitor.
     - The capacitor leaves the follower subcircuit, so each follower has its
       own (XCF1 2.9 pF, XCF2 then 1.2 pF), and the mux's state channels carry
       200 kohm in place of 100 kohm, which keeps the tester's 100 pF off
       follower 2. With XCF2 at 1.7 pF follower 2 at 2.7 uA gave 55.2 deg and
       E-cell 2 at rest 60.1 deg at fast, and at 1.2 pF 50.6 and 61.5 deg, so
       1.2 pF was kept. Those E-cell 2 figures came from a cut that left part
       of its loop closed, and XCF2 is now 2.4 pF (E-cell 2 loop below).

The output mirror's input used to be a diode, so ey sat one V_SG of XPM1 below
vdd. At slow, 1.08 V and 70 C that left the expander cascodes XMXC 74 mV of
V_DS against a vdss of 125 mV, and the THD was -47.1 dB, nearly all second
harmonic. With ey held at 0.62 V by an ideal source in a scratch deck, the
expander current alone gave -57.9 dB. A gate node one tracking shift below ey
would not do, because the stack above ey (XPM1 and its cascode) needs about
0.36 V at fast and +2.7 uA, where a 400 um2 PMOS has a V_SG of only 0.18 to
0.30 V.

A five-transistor amplifier now holds ey near vbp and drives the mirror's gates
(vgm). XCF, a 5 pF MIM unit from ey to vgm, carries the loop above the
amplifier's bandwidth, so the loop crosses over as a diode-connected mirror
would. XPM1 to XPM3 are 100u/4u in ten fingers (400 um2, W/L 25), which cuts
their vdss at 5.7 uA and slow, 70 C from 289 to 139 mV. The cascode gate vcp
hangs a PTAT shift below vgm (a dense diode XPD and a wide follower XPF). The
THD at slow and 70 C went from -47.1 to -57.9 dB with the first core, and with
the new core it is -64.6 dB (``signoff sim signoff/shelf.toml thd --corner
slow`` with the row's 70 C point, extracted core).

The loop bench measures this loop too, cut at XPM1's gate, at rest and at
+2.7 uA: 82.9 and 72.8 deg at fast on the extracted core. Note that the path
from ey through the amplifier to vgm and back through XCF is positive feedback,
which the cut leaves closed, so the broken loop has a right-half-plane pole and
the loop is conditionally stable. The margins above are true margins because
the Nyquist count matches that one pole, and the DC operating point has only
the negative path (XCF is open at DC). A trial with XPF's well on vcp, which
lowered the shift, made the cold operating point at slow and 0 C fall back to a
transient one, so XPF's well stays on vdd.

Two more attempts at the mirror's last misses are recorded (both scratch drawings
of the mirror, headroom by a scratch DC sweep):

1. Holding V_SD of XPC1 at about 7 U_T with two NMOS followers (one wide on ey,
   one dense on n1) into a 1:2 pair, in place of holding ey at vbp. The mirror
   then kept 2 U_T at every corner but XNT at slow and 0 C (1.4 mV short), and
   the cold operating point at slow and 0 C needed the transient fall-back.
2. One ratioed pair on n1 and ey. Its tail rose so far that the pair lost
   saturation at slow and -2.7 uA.

The first cut stands. Its shift sink XNT has 0.25 U_T at slow and -2.7 uA, and
the conveyor's output XPO only a few mV at slow and 70 C, where ``in`` sits at
0.87 V at -2.7 uA. Less dense XPD and XPO mend XPO but take XPS below 2 U_T at
fast and +2.7 uA (70u/6u: XPO 52 mV, XPS 60.0 mV against 59 needed; 60u/7u:
40.7 and 72.1 mV), so ``in`` must sit about 40 to 57 mV lower at slow, which the
core's compressor input can't give without losing its own room at fast.

Stability on the extracted core
-------------------------------

The loop bench sweeps the conveyor's DC input from 0 to 3.3 uA, the top of the
THD ladder, and breaks every other loop at rest and in its test mode. Every point
converges at every corner on the extracted core, with three workers
(``signoff sim signoff/shelf.toml loop --corner tt -j 1``, then ``slow`` and
``fast``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst margin (deg)
     - Conveyor from 3.0 to 3.3 uA (deg)
     - Wall time (s)
     - CPU time (s)
   * - tt
     - 64.0 (follower 2)
     - 74.8 to 80.0
     - 48
     - 131
   * - slow
     - 65.3 (follower 2)
     - 76.4 to 79.8
     - 143
     - 243
   * - fast
     - 63.9 (follower 2)
     - 73.4 to 77.9
     - 78
     - 165

The table is from an earlier circuit, with each E-cell cut at its reference gate,
and is kept for the convergence and run times. The margins of the present circuit
are in the E-cell 2 loop section below.

Above I_DC the core has clipped and its log nodes sit where only leakage holds
them, so a cold operating point there can stall for more than signoff's 30
minutes (3.2 and 3.3 uA at tt, 3.1 and 3.2 uA at slow). Four attempts are
recorded:

1. Solver retries in the bench (a 1e12 ohm node shunt, then no first Newton
   pass, then both). At tt on the extracted core each retry ran for minutes and
   the whole bench did not finish within signoff's 30 minutes.
2. The node shunt in the fixture for every bench. The same four points stalled.
3. An idle tester of 10 kohm on the pad with the mux off. A DC sweep of the input
   then reached 3.3 uA in 33 s (it stalled at 3.2 uA without it), but a cold
   operating point at those inputs still stalled.
4. Seeded operating points, which mend it. A cold operating point at zero input
   starts a DC sweep of the input in 10 nA steps, and each loop deck in that test
   mode gets the node voltages at its input as a ``.nodeset``. Where the sweep
   loses the solution (3.18 uA at slow, 2.99 uA at fast), single operating points
   take over, each started from the last by Newton alone, and a step that fails
   is halved. At slow the node of C1 (``tun1c``) runs up to the supply between
   3.19 and 3.21 uA, and there Newton with Sparse 1.3 fails even from the exact
   solution, while KLU converges. At fast KLU leaves the nodes of the idle DAC units stepping by more
   than the tolerance, so Sparse is tried first and KLU second.

The seed is released before the solution, so the operating point is the
circuit's own. At tt, where the cold operating point converges, the conveyor
margins agree within 1e-4 deg with it (85.35 deg at 1.5 uA, 78.61 deg at
3.0 uA). The loops at rest differ by up to 0.014 deg, because the cold operating
point leaves the nodes of the idle DAC units about 40 uV off. A Newton restart
from the cold solution lands on the seeded one.

When every other way fails, ngspice runs a short transient and goes on from
where it stopped, which is no DC solution. At 3.2 uA at slow that state gave
88.6 deg where the DC solution gives 79.8 deg, so the bench counts such a run as
failed.

E-cell 2 loop
-------------

The loop bench used to open each E-cell at its reference gate, which left a
second return closed. g2 drives both halves of the pair, the output half XME2O
draws its current from C2, follower 2 copies v2c onto v2, and v2 is the source of
the reference XME2R. So g2, XME2O, C2, follower 2, v2, XME2R, d2r, XME2RC and g2d
form a path beside the direct one through XME2R's gate, and it brings the
integrator's lag and follower 2 to the crossing. Below the crossing that path
dominates, so the loop gain falls like a double integrator, with a phase near
-150 deg from 20 to 60 kHz. The bench now opens each E-cell at its lift's gate
(XME1F, XME2F), ahead of both halves, and also opens the bias generator's ``vg``
loop at XNS. On the circuit before the repair (commit 6a4e2ef, extracted core,
``signoff sim signoff/shelf.toml loop --corner tt,slow,fast``):

.. list-table::
   :header-rows: 1

   * - Loop and cut
     - tt (deg)
     - slow (deg)
     - fast (deg)
   * - E-cell 2, reference gate alone
     - 70.9
     - 73.8
     - 61.5
   * - E-cell 2, lift gate
     - 39.1
     - 41.9
     - 32.1
   * - ``vg`` loop, gate of XNS
     - 52.9
     - 54.9
     - 47.1

The ``vg`` loop rings at the E-cell 2 frequency, because C1 and C2 return to
``vg``. Two checks without a cut agree, both scratch decks on copies of the loop
bench's netlists with the extracted core. An AC current into g2d met a resonance near 67 kHz at tt and
75 kHz at fast, 6.1 and 8.1 dB over the mean of an octave either side. After a
4 nA step into g2d, the first undershoot of g2 was 19 % and 38 % of its first
peak, a damping ratio near 0.46 and 0.30.

The fix is a zero. XME2KR, 276 kohm of rhigh (187 kohm at fast, bcs and 70 C), in
series with the 12.3 pF of XME2K1 and XME2K2 puts it near 47 kHz at tt. It carries
no DC, and its thermal noise reaches g2d only through the capacitors, so the
operating point and the noise figures do not move. The trials ran on the
schematic core at fast, in scratch runs of the loop bench on the netlist of the
bench's own run (margins in deg):

.. list-table::
   :header-rows: 1

   * - Trial
     - E-cell 2
     - ``vg`` loop
     - Follower 2 with the tester
     - Follower 2 at 2.7 uA
   * - No resistor, XCF2 1.2 pF
     - 33.6
     - 46.6
     -
     -
   * - 1. rhigh of 31, 46, 68 and 102 um, XCF2 1.2 pF
     - 56.0, 66.5, 81.2, 100.2
     - 57.2, 60.6, 64.6, 69.2
     - 64.5 at 68 um, 62.9 at 102 um
     - 46.3 at 68 um, 43.2 at 102 um
   * - 2. 68 um, XCF2 1.7, 2.4 and 2.9 pF
     - 79.7, 78.9, 78.7
     - 63.8, 63.2, 62.8
     - 65.5, 64.4, 62.8
     - 51.7, 55.7, 57.5
   * - 3. 85 um, XCF2 1.7, 2.4 and 2.9 pF
     - 90.0, 89.3, 89.3
     - 66.3, 65.5, 65.1
     - 64.7, 64.2, 63.0
     - 50.3, 54.6, 56.6
   * - 4. 102 um, XCF2 1.7, 2.4 and 2.9 pF
     - 99.2, 99.0, 99.3
     - 68.3, 67.5, 67.0
     - 64.0, 63.8, 62.8
     - 49.1, 53.6, 55.8

The resistor lifts E-cell 2 and the ``vg`` loop, but it moves the E-cell 2
crossing up towards follower 2, which loses margin, most at 2.7 uA. A larger XCF2
gives follower 2 at 2.7 uA back what it lost and takes it from follower 2 with the
tester. We chose 85 um and 2.4 pF, where the ``vg`` loop and follower 2 with the
tester both keep about 4 deg over 60 at fast. On the extracted core (``signoff
sim signoff/shelf.toml loop --corner tt,slow,fast`` at commit f0bbbba):

.. list-table::
   :header-rows: 1

   * - Loop (deg)
     - tt
     - slow
     - fast
   * - E-cell 1
     - 80.3
     - 81.3
     - 78.0
   * - E-cell 2
     - 110.3
     - 113.3
     - 83.7
   * - ``vg`` loop
     - 72.3
     - 75.7
     - 65.8
   * - Follower 2, and with the tester
     - 67.6, 66.8
     - 69.2, 68.8
     - 64.9, 63.1
   * - Worst at rest (stability row)
     - 66.8
     - 68.8
     - 63.1
   * - Worst at 2.7 uA (follower 2)
     - 51.3
     - 54.3
     - 49.45

At the crossings of the ranges (the loop bench of ``make crossings``, one corner
at a time, the first four at commit 368acd2 and the last two at f0bbbba) the
worst loop is 66.7 deg at slow and 70 C, 66.4 at fast and 0 C, 67.4 and 65.2 deg
at the passive corners (ss with bcs, ff with wcs), 68.2 at slow and 1.32 V and
64.2 at fast and 1.08 V.

The new probe on XNS's gate brought a failure of its own. At slow and 1.32 V
(a point of ``make crossings``) the climb of the seeding operating points stopped
at 3.19 uA of input, where the node of C1 runs to the supply, and the loop bench
gave no figure. The same circuit with the old probes got through, and scratch
runs with the conveyor's probe and one other got through for the E-cell 1,
E-cell 2 and compressor probes, but not for XNS's. The probes carry no DC, so
the bench now finds its seeds on the cells without probes, and the
crossing gives 68.2 deg. At tt, slow and fast this moved no margin by more than
0.2 deg.

The checks without a cut, on the same netlists, now find no resonance at tt (the
impedance at g2d levels off above the zero, 0.6 dB over the octaves either side)
and 2.3 dB near 71 kHz at fast. After the step the first undershoot is 14 % of
the first peak at fast, and at tt there is none before the slow one near 27 us
that both circuits show.

Cut at the gate of XNB (``fb``), the follower's own input, instead of at XMS,
follower 2 on the schematic core gives 77.9, 82.8 and 71.6 deg at rest and 55.1,
58.5 and 53.1 deg at 2.7 uA (scratch runs). At rest that reads higher than the
bench's cut, and at 2.7 uA and fast 1.5 deg lower, so the open top-swing row is,
if anything, a little worse than printed.

The repair moves other figures. The response above 3 kHz, which the old loop
had pulled down, rose at tt by 0.15 dB at 6 kHz and 0.7 dB at 18 kHz (ac bench on
the schematic core, before and after), so the shelf went from 5.04 to 4.89 dB at
tt and the model's 6 kHz agreement from 0.19 to 0.34 dB. The supply rejection at
10 kHz is about 8 % worse. Extraction gives the resistor's body a floating node
of its own, with 11 fF to vss and 191 fF to g2k. With the kit's resistor model it
raises the Newton iterations of a transient 2.4 times (16,760 against 7,016 for
the thd bench at fast, where a scratch copy had an ideal resistor), and the run
of signoff/shelf.toml took 27 minutes, with other simulations on the machine for
part of it.

Operating points and the noise report
-------------------------------------

The headroom bench used to take its three points (rest and plus and minus
2.7 uA of DC input) as cold operating points. At fast and +2.7 uA that failed
through gmin stepping, source stepping and the transient fall-back, although a
DC sweep from rest reaches the point in 0.1 uA steps. The bench now sweeps the
input from rest to each end in 0.1 uA steps and reads every device at rest and
at both ends. A sweep that stops short of its end, an error or a transient
operating point fails the bench. At tt the worst margin agrees with the old
bench within 0.01 mV (45.92 against 45.93 mV on the previous core).

At ff, 1.32 V and 0 C the whole circuit on the extracted core found no operating
point at all: every node went to NaN and ngspice named the pad's ESD diode
(``signoff sim signoff/shelf.toml thd --corner fast --at temp=0``), where the
schematic core gave -61.5 dB. This is a simulator trap, not a missing operating
point. A DC sweep of the supply from 0 to 1.32 V reaches one operating point at
every step, and scratch runs of the same cold operating point converged by
dynamic gmin stepping when any one of these was changed: the ESD diodes left
out, the kit's rsil and rppd resistors replaced by plain ones, the idle tester
left out, or the tester at 100 kohm in place of 10 kohm. The homotopy from zero
loses its way at the pad node, which only the tester, the diodes and rsil
hold. The idle-pad fixture now sets ``.nodeset v(tpad)=0``, the level that the
tester holds, and ngspice releases it before the solution. The same run then
gives -61.3 dB on the extracted core.

The dr bench lists its largest noise contributors. It used to take ngspice's
line for each device as that device's total, but for the kit's OSDI MOS models
that line is not the root-sum-square of the device's own sources (1.235 nA
rms listed for one finger whose sources give 0.699 nA), so the list was in the
wrong order and its totals added up to more than the output noise. The report
now ranks each device by the root-sum-square of its own sources, and fails
unless all sources together give the output's total within 1 %.

Upper band edge
---------------

The ac bench fits H(s) times a flat gain to its record from 20 Hz to 20 kHz
(``kahshelf/fit.py``) and prints the fitted f1 and gain, f2 where it lies within
ten times the band's top, and the largest excess over the fit from 20 to 100 kHz.
On the extracted core (``signoff run signoff/shelf.toml`` on the circuit of
commit 368acd2):

.. list-table::
   :header-rows: 1

   * - Corner
     - f1_fit_hz
     - f2_fit_hz
     - gain_fit_db
     - Largest excess over the fit (dB)
     - 3 dB below the 6 kHz gain (kHz)
   * - tt
     - 873
     - none below 200 kHz
     - -0.03
     - 0.07 at 21 kHz
     - 56
   * - slow
     - 789
     - none below 200 kHz
     - -0.23
     - -0.20 at 21 kHz
     - 45
   * - fast
     - 1,017
     - none below 200 kHz
     - 0.11
     - 0.47 at 38 kHz
     - 84

Note that f_upper_hz sits near the shelf zero at 2 w1 and does not depend on w2,
so only this fit and the ac record show the upper band edge. The fitted f1 is
about 12 % below I_tun1/(U_T C1) at tt (996 Hz). It is common to every corner
and sample, so the shelf rows and f_U ratios do not see it.

Until E-cell 2 got its zero resistor, the response rose up to 6 dB over the fit
between 50 and 80 kHz, and the fit put f2 at 44 kHz. That rise was the
underdamped E-cell 2 loop (E-cell 2 loop above). Probe runs had traced it to
``vg``, because holding ``vg`` with a large capacitor removed it (4.03 dB as
built, 0.13 dB held), and that fits the ``vg`` loop ringing with E-cell 2. Now
the circuit stays within 0.35 dB of its 6 kHz gain up to 20 kHz and then falls
faster than one pole, so the fit finds no upper corner in reach. The model, which
has neither the E-cells' nor the followers' dynamics, falls 3 dB below its 6 kHz
gain at 21 to 25 kHz, near its own w2.

Start-up
--------

The tran bench starts from a 10 us supply ramp and prints the output's peak after
the ramp (surge_peak_ua) and the time after the ramp from which the output stays
within 5 % of its final mean (settle_ms), with the two tones fitted out
(``signoff sim signoff/shelf.toml tran --corner tt,slow,fast`` on the extracted
core, with the first landing's schematic figures in parentheses):

.. list-table::
   :header-rows: 1

   * - Corner
     - surge_peak_ua
     - settle_ms
   * - tt
     - 18.7 (34.9)
     - 1.86 (1.74)
   * - slow
     - 15.6 (29.2)
     - 2.31 (2.25)
   * - fast
     - 20.0 (39.7)
     - 1.23 (1.32)

At power-up C1 and C2 hold no charge, so v1c and v2c rise with ``vg``. In
operation each capacitor holds about 0.16 V, so each state reads hundreds of
times its working current, and the expanders drive the output mirror to several
times I_DC (29 to 40 uA in the first landing, 16 to 20 uA since the headroom
changes). C1 recharges only from I_tun1, which takes about C1 x 0.16 V / 16 nA, or
1 ms. Follower 2's sink can't take the expander current meanwhile, so v2 stalls,
E-cell 2 turns off and C2 charges to vdd (0.15 ms at tt, 0.38 ms at slow). When
the follower recovers, C2 drops about 1 V within a microsecond and kicks ``vg``
below ground for about 25 us.

A probe run with C1 and C2 precharged to their working voltage during reset
(an ideal switch, outside the benches) removed the surge (peak 3.49 uA, the tones
alone). A buildable mend is a reset-gated precharge of both capacitors to a
replica of their working voltage: two T-switches with shunts on the state nodes,
whose leakage must fit the 160 pA budget at fast, a replica branch of a few
hundred nA during reset, one more decoder output, and rst_n held low about 50 us
after the supply is up. It is not built. The next stage must take up to 20 uA
for about 2 ms after power-up, which the datasheet states.

With the new followers and the output mirror's amplifier, the tran bench of the
CI run at commit 8ba4533 gives a peak of 51.4, 41.1 and 62.1 uA at tt, slow and
fast, settled after 2.80, 3.35 and 2.12 ms, about three times the figures
above. No run has yet split the share of the mirror's amplifier (which can
drive the mirror's gates to its rail while ey is pulled down) from that of the
followers, so the cause is not found; the start-up hold is the next piece of
work.

Test decoder through the stock flow
-----------------------------------

The decoder is combinational, so we time it against a virtual clock (``vclk``,
20 ns) that stands for the clock of the chip registers driving its pins. The
constraints are in ``flow/test_decoder.sdc`` and come from the pins' real
drivers and loads:

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
     - Where it comes from
   * - Driving cell, every input
     - sg13g2_dfrbp_1, pin Q
     - the inputs are taken to be register outputs, and the reset flop at drive
       strength 1 gives a slow edge
   * - Input delay
     - 0.34 ns max, 0.15 ns min
     - that flop's clock-to-Q at 1 fF and a 0.1 ns clock edge, in the slow and
       fast Liberty, since OpenSTA adds only the load-dependent part of the
       driving cell's delay
   * - Load, ch_off0 to ch_off2
     - 21.6 fF
     - gate area of the T-switch PMOS pair and the shunt in the test mux
   * - Load, ch_off3
     - 23.9 fF
     - as above, plus the output leg's transmission gate
   * - Load, ch_on3
     - 12.3 fF
     - the mux's 2 um NMOS pair and the output leg's switch and pull-up
   * - Load, ch_on0 to ch_on2
     - 1.2 fF
     - three small NMOS in each mux channel
   * - Load, code and code_b
     - 1.37 fF
     - four DAC steering switches for each bit
   * - Output delay
     - 0
     - no register follows the decoder
   * - Derate
     - 0.95 early, 1.05 late
     - the specification's 5% derate

A load is the summed gate area on the net times the oxide capacitance of the
kit's lv MOS model (15.4 fF/um2 for the NMOS, 17.5 fF/um2 for the PMOS), with
no wire. Setup slack is the period less the longest path from the register
clock to a switch gate. With no register after the decoder the hold
requirement is zero, so the hold slack is the shortest such path. It shows
that no output moves before the edge that launched it, and it is not a margin
against a capture flop.

``signoff sim signoff/shelf.toml flow`` runs the bench (``kahshelf/flow.py``).
It calls ``scripts/flow_decoder.sh``, which runs the kit's stock OpenROAD flow
to 6_final in ``build/signoff/shelf.sim.flow`` with ``flow/config.mk``: slang
for synthesis, the slow and fast Liberty as the flow's two corners, a 100 um
die with a 60 um core (smaller cores stop the power grid with PDN-0185), and
filler cells without decaps. OpenSTA then loads 6_final.odb, 6_final.sdc and
6_final.spef with one corner's Liberty at a time. The figures below are from
that run, on the routed layout with the flow's own parasitics:

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack (ns)
     - Longest path
     - Hold slack (ns)
     - Shortest path
   * - slow (1.08 V, 125 C)
     - 18.733
     - rst_n to ch_on[1]
     - 0.467
     - dac_code[1] to code[1]
   * - fast (1.32 V, -40 C)
     - 19.279
     - rst_n to ch_on[1]
     - 0.283
     - dac_code[1] to code[1]

Detailed routing ended with no violation after three iterations (9, 2, then 0),
and the run took about 80 s on 2 cores. The flow's own ``make lvs`` fails as installed,
so it is not used.

The first constraints had input delays of zero, on the belief that OpenSTA adds
the driving flop's whole delay. The arrival at an input pin was then 26 ps at
slow against a clock-to-Q of about 0.3 ns, because OpenSTA adds only what the
pin load adds to the delay. The input delays now carry the clock-to-Q.

The whole-circuit benches use a SPICE subcircuit of the synthesized decoder
that Yosys writes (``write_spice``, ``scripts/spice_decoder.tcl``), with each
cell's pins in the order of the kit's own cell netlist. Its cells and nets are
those of the earlier netlist. Changing to it moved ``signoff sim
signoff/shelf.toml muxoff --corner tt`` from 0.000436 to 0.000178 dB, and the
same netlist with the instances in the earlier order gives 0.000436 dB again,
so the step is the solver's tolerance.

Behavioural model
-----------------

``model/shelf_core.va`` states the core in its own terms, with the conveyor
ahead of it and the output mirror after it, and OpenVAF compiles it to
``build/model/shelf_core.osdi`` in ``make build``. The module has an input
terminal, which takes i_in into 1 kohm, and an output terminal, which sources
iout. Seven inner nodes hold the two capacitor voltages, the compressor's input
and source, and the inner sources of the log devices. Each has a DC path, so the
operating point needs no transient start, and the bench fails a model run that
falls back to one:

.. code-block:: text

   u              = I_DC - a i_in - b i_in^2 - g_o (V_in - V_in0)   (conveyor, held above 1 nA)
   C_in dV_in/dt  = u - i_c                                         (compressor input)
   i_c            = 2 F(Vu)                                         (compressor, two units)
   I_sh(V_in)     = i_c + E2                                        (shunt at vu)
   C1 dV1c/dt     = I_tun1c - E1(I_tun1e, V1 - V2)
   C2 dV2c/dt     = I_tun2c - E2(I_tun2e, V2 - Vu)
   Vk             = Vk0 + g_k dVkc + k_k dVkc^2                     (state followers, k = 1, 2)
   y              = F(V1) + F(V2)                                   (expanders)
   iout           = m_0 + m y + m_2 (y - I_DC)^2                    (output mirror)

   F(V)           = the I that solves I = ispec ln^2(1 + exp((vp - V - rs I)/(2 slope U_T)))
   E(I_ref, dV)   = the same law without rs for the E-cell's own devices, with
                    its reference carrying I_ref and the output's source dV lower
   I_sh(V)        = ispec_sh ln^2(1 + exp((V - vp_sh)/(2 slope_sh U_T)))

Here dVkc is the capacitor's swing about the level at which the follower was
swept. Beyond the swept 30 mV each follower carries on along its tangent, so the
operating-point search never meets a fold. In weak inversion E(I_ref, dV) =
I_ref exp(dV/U_T), so E-cell 1 gives I_tun1e x2/x1 and E-cell 2 gives I_tun2e
(u/2)/x2. With exponential laws, unit followers, conveyor and mirror, and no
C_in, the model is the plan's H(s) = (w2/2)(s + 2 w1)/((s + w1)(s + w2)) with w =
I_tun/(U_T C), inverted at the output (iout = I_DC - H(s) i_in). A follower gain
g makes w = g I_tun/(U_T C), because every reader of a state sees g times the
capacitor's swing. The compressor and both expanders share one law, rs
included, so the gain from compressor to expanders is the drawn 1. Nothing is
taken from the core's own response. U_T comes from ``$vt($temperature)``.

The model bench (``python3 -m kahshelf.model``) runs short block simulations on
the netlist that signoff hands it, with the extracted core, at the corner of the
run:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameters
     - Block simulation
   * - itun1c, itun1e, itun2c, itun2e
     - tuning_dac at code 16, its outputs held at the levels of v1c, g1d, v2c
       and g2d in the whole circuit's operating point
   * - c1, c2, cin
     - AC run at 1 kHz of every capacitor that the netlist holds on v1c, v2c
       and in (cap_cmim units and extracted wiring), other plates grounded, so
       the kit's cap corner is in
   * - idc, conv_gain, conv_curv, conv_g
     - conveyor and bias_gen with the output held at the core input's level,
       i_in over plus and minus I_DC/2, and the output held 20 mV either side
       at zero input
   * - f1_*, f2_*
     - the extracted core with bias_gen, its input and output held at their
       levels and the E-cell references fed their DAC currents, v1c and v2c
       swept together over plus and minus 30 mV, v1 and v2 read
   * - ispec, vp, slope, rs
     - source voltage of the x1 expander as drawn, with its cascode, from 30 nA
       to 4.5 uA, gate and cascode gate at their operating levels
   * - ispec_e1, slope_e1, ispec_e2, slope_e2
     - the same sweep of each E-cell output device with its cascode, 0.8 to
       80 nA and 8 to 800 nA
   * - ispec_sh, vp_sh, slope_sh
     - the shunt XMF, its gate follower and the follower's bias as drawn, vu
       held, the core input's level swept, fitted from 1 to 8 uA
   * - mirror_offset, mirror_gain, mirror_curv
     - output_mirror into the bench load, y drawn from ey over I_DC plus and
       minus I_DC/2
   * - temperature
     - the corner's, checked in the model deck against ``SIGNOFF_TEMP``

The law fits miss the simulated currents by at most 0.17 % rms, and a quadratic
misses each follower by under 0.1 mV. Below 1 uA the shunt's law bends away at
fast, where its bias device leaves saturation, so the fit stops there. The bench
then runs the model and the whole circuit (shelf_ip, fixture, mid code, mux off,
the ac bench's sweep) and prints the 6 kHz gains. Two 0 V probes in its copy of
shelf_filter split the transistors' DC gain into conveyor, core and output
mirror. At tt it also runs the thd bench's stimulus on both. Figures from
``signoff sim signoff/shelf.toml model --corner tt``, then ``slow`` and ``fast``
(model against the extracted core, the other blocks as schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - gain6k_delta_db (row: at most 0.5)
     - 0.110
     - 0.195
     - 0.013
   * - model_gain6k_db
     - -6.102
     - -6.338
     - -5.922
   * - circuit_gain6k_db
     - -6.211
     - -6.533
     - -5.935
   * - DC gain, model and transistors (dB)
     - -0.052, -0.175
     - -0.184, -0.397
     - -0.027, -0.064
   * - transistors' conveyor, core, mirror (dB)
     - -0.040, -0.127, -0.007
     - -0.167, -0.223, -0.007
     - +0.004, -0.051, -0.017
   * - f1 fitted, model and transistors (Hz)
     - 895, 894
     - 814, 815
     - 1022, 1027
   * - f2 fitted, model and transistors (kHz)
     - 22.2, 23.1
     - 20.3, 21.1
     - 25.6, 27.0
   * - follower gain, v1 and v2
     - 0.970, 0.973
     - 0.973, 0.975
     - 0.945, 0.957
   * - conveyor ratio, output conductance (nS)
     - 0.9967, 72
     - 0.9850, 268
     - 1.0013, 40
   * - mirror gain
     - 0.9991
     - 0.9989
     - 0.9981
   * - itun1c, itun2c (nA)
     - 16.12, 161.3
     - 14.68, 146.9
     - 19.31, 193.1
   * - c1, c2, cin (pF)
     - 100.6, 40.4, 20.3
     - 110.6, 44.4, 22.3
     - 90.6, 36.4, 18.3
   * - idc (uA)
     - 3.105
     - 3.132
     - 3.075
   * - array law slope, rs (ohm)
     - 1.063, 629
     - 1.060, 555
     - 1.056, 687
   * - shunt law slope
     - 1.270
     - 1.258
     - 1.359

The row is met at every corner, with 0.3 dB of room at slow. The model now
follows the conveyor's and the mirror's DC gain, and what is left is the core's
own (-0.13 dB at tt, -0.22 dB at slow). Part of it is the expanders' drains,
which follow ``ey`` through about 130 nS at tt (a trial DC sweep of ``ey`` with
the states held) and so lose 0.5 % of y to the mirror's input swing. The
followers brought the model's f1 from 3 to 5 % above the transistors' to within
0.5 % at every corner. The fitted f2 now lies 4 to 5 % below the transistors',
which lowers the model's 6 kHz gain by about 0.02 dB. Holding ``vg`` in a
trial run raised the transistors' f2 further, so ``vg`` is not the cause, and we
have not found it.

At tt the THD at 1 kHz and 1 uA peak is -61.74 dB on the model and -61.14 dB on
the transistors, 0.61 dB apart, so the 3 dB gate of the model sweeps is met. The
model before these changes gave -64.4 dB, 3.3 dB from the transistors. Each term
below was added in turn in a trial run of the model bench, except the last line,
which is the bench as committed:

.. list-table::
   :header-rows: 1

   * - Model at tt
     - THD (dB)
     - From the transistors (dB)
     - f1 (Hz)
   * - array law without rs, followers ideal
     - -64.4
     - 3.3
     - 922
   * - with the state followers
     - -64.7
     - 3.5
     - 895
   * - and rs in the array law
     - -63.3
     - 2.2
     - 895
   * - and the compressor input (C_in, shunt, conveyor output conductance)
     - -61.2
     - 0.0
     - 895
   * - and the conveyor's and mirror's ratio and curvature
     - -61.7
     - 0.6
     - 895

The followers pass 0.970 and 0.973 of their input at tt. A gain common to both
only scales w, so they moved f1 and not the THD. The array's source voltage
departs from the ln^2 law as the current rises. Its local slope grows about
linearly with the current, from 1.09 U_T for each e-fold of current at 1 uA to
1.17 U_T at 4 uA, where the ln^2 law grows with the root of the current. The fit without rs therefore
put too little curvature where the array works. A trial sweep with the drain
held at 0.64 V in place of the cascode read 490 ohm, so most of rs is the
device's own. The compressor's 20 pF, which sets the dominant pole of its
loop, takes C_in dV_in/dt out of u. V_in follows the log of the shunt current,
so at 1 kHz and 1 uA peak this loss is 2.3 nA with a second harmonic at -71 dB
of u, and the conveyor's output conductance adds to it. The conveyor's and
mirror's own curvature lowers the THD slightly. Taken without the compressor
input they leave the model at -64.3 dB, 3.2 dB away.

The second harmonic of the model now lags the transistors' by about 40 degrees
(60 before). Two terms that the model leaves out were seen in trial runs. ``vg``
carries the integrators' capacitor currents into bias_gen and moves by 0.6 mV
at 1 kHz. Holding it with 1 uF took the transistors from -61.1 to -59.0 dB, so
its share is about -72 dB, against the rest. The other is the expanders' drain
conductance above.

A run of the model bench takes 53 s of wall time at tt (81 s of CPU, most of it
the transistor THD), 30 s at slow and 24 s at fast.

Model sweeps
~~~~~~~~~~~~

``make model-codes`` and ``make model-thd`` run the model at tt from
``benches/model_sweeps.toml``, which CI does not run, and write
``doc/model_codes.csv`` and ``doc/model_thd.csv``. Each first repeats the model
bench's block simulations, and records a table only where the model meets the
transistors at its checked point: the 6 kHz gain at mid code within the row's
0.5 dB, and the THD at 1 kHz, 1 uA peak within 3 dB. The first lines of each
table give the figures at that point. The runs took 53 s and 67 s of wall time.

Over the codes the DAC units step by 0.95 nA and 9.5 nA, and the fitted f1
follows the code everywhere, from 53 Hz at code 0 to 1623 Hz at code 31 (the
present ``doc/model_codes.csv``, on the circuit of commit 368acd2). The shelf
runs from 12.99 dB at code 0 through 5.20 dB at code 16 to 5.01 dB at code 31,
near the transistors' figures in the codes section above (12.39, 4.89 and
4.94 dB), but from code 1 to code 8 the transistors' shelf is 1.0 to 2.9 dB
shallower than the model's. In the model neither transition frequency is
monotonic at the lowest codes, because f2 comes down into the band there. f_U is
least at code 2 (502 Hz) and f_L at code 7 (706 Hz), and f_L at code 1 (1126 Hz)
lies above its value at code 16 (822 Hz). A trim that searches on f_L must
therefore stay above code 7, or search on I_tun1.

THD on the model rises by 20 dB a decade of amplitude, from -81.8 dB at 0.1 uA
to -61.7 dB at 1 uA, and reaches -50.1 dB at 3 uA peak. The transistors reach
1 % near 3 uA peak (dynamic range section), so the model still does not follow
the approach to clipping. Over frequency at 1 uA it is -79.3 dB at 100 Hz, peaks
at -61.7 dB at 1 kHz, dips to -67.3 dB at 3 kHz and rises again to -58.6 dB at
6 kHz and -54.7 dB at 8 kHz, as the compressor input's loss grows with
frequency. Trial runs of the transistors with the thd bench's stimulus moved to
3 and 6 kHz gave -77.5 and -62.1 dB. The model thus finds the dip but not its
depth, and lies 3.5 dB high at 6 kHz, where the model before these changes lay
13 dB low (-75.5 dB). Only the point at 1 kHz is checked by the gate.

Planted fault in the conveyor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/faults/conveyor_sink_long.patch`` gives the three class-A bias units of
the conveyor sink 50 um of length in place of 10 um. On a patched copy, the
model bench (``signoff sim signoff/shelf.toml model --corner tt``, then
``fast``) read idc_ua 0.978 at tt and 0.806 at fast, and model_thd_db rose from
-61.7 to -43.4 dB, next to -46.8 dB on the transistors. The model agreement
stays met (0.04 and 0.05 dB at tt and fast), because the model takes I_DC from
the same conveyor. The conveyor's and mirror's sweeps span half of I_DC either
side, so they follow the lower bias. An earlier run of the thd bench on the
patched copy (``signoff sim signoff/shelf.toml thd --corner slow,tt,fast``)
took the thd row from met to missed, at -52.3, -46.9 and -24.7 dB, and the
fault entry expects it there.

Two other lengths were tried. With 30 um (1.42 uA at tt) the thd row stayed met,
at -43.9 dB at fast. With 100 um (0.59 uA) it failed at tt and fast (-18.3 and
-15.0 dB), but the thd run at slow stopped with a time step too small in the
pad's ESD diode once the core had clipped, and a run that stops is no catch.

Power and bias currents
-----------------------

Every vbp unit ran 300 nA where the comments gave 250 nA, because XNP1 in the
bias generator had been fitted to 300 nA. XNP1 is now four copies of the NMOS
reference XNR in series, a quarter of XNR at the same finger width, so the unit
runs 250 nA at every corner and the ratio holds with the corner. The conveyor's
XPS1 and XPS2 are four units, so they still return XND4's 1 uA, and its
regulator runs on one unit (XMA 1u/5u keeps the input level), which lifts the
conveyor's loop margin to 84 deg and more over the whole swing. The new
followers take about 0.7 uA each, and E-cell 2's lift bias came down from 800
to 267 nA. The whole circuit takes 22.86 uW at tt
(``signoff sim signoff/shelf.toml power --corner tt``, extracted core).

The supply bench gives the output current for each volt of supply ripple at mid
code (``signoff sim signoff/shelf.toml supply --corner tt,slow,fast``, extracted
core). The rejection falls with frequency, to 2.2 to 2.9 uA/V at 10 kHz on the
circuit of commit 368acd2, and a scratch probe at tt found 19 mV/V of the ripple
on vg and 30 mV/V on vbc. The project's row holds the worst at 3.5 uA/V, about
30 % above the first figure, so that a loss shows. The bench's PTAT iref source
follows v(vdd), so iref carries 83 nA/V of the ripple too. Scratch copies of the
bench with iref held clean, at each corner on the same circuit and extracted
core, gave 1 kHz
figures 11 to 15 % higher, 100 Hz figures 2 to 9 % higher and 10 kHz figures 1 to
2 % lower.

Deviations from the plan
------------------------

The tuning DAC gives four outputs, a pair for each integrator, because the core
needs its tuning current twice (capacitor and E-cell reference) and nA NMOS
mirrors do not work at the fast corner. The DAC draws 0.77 uA at tt against a
budget of 0.5 uA. Whole-circuit power is 22.86 uW at tt against the 25 uW limit.

The E-cell followers, stacked diodes and cascodes carry nA but are below the
plan's gate-area floor of 100 um2, because they must stay dense enough for their
V_GS at the fast corner. A follower's noise is common to both devices of its
pair, and a cascode adds little, so the floor is kept only for the E-cell pairs,
the DAC units and the log devices.
