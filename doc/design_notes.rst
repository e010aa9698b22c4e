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
       V_DS. DC gain is now -0.10 dB at tt (ac bench).
   * - Compressor in triode, V_DS of 2 mV.
     - The flipped follower's shunt had a V_GS below the state level.
     - Dense shunt (1/8 um), so the compressor input sits 0.4 V up.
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
   * - ``bias_gen`` left the conveyor's sink gates floating.
     - A port was named that no device used.
     - The conveyor takes the ibias node itself.

Headroom at the slow corner
---------------------------

The shortest bench (``signoff sim signoff/shelf.toml ac --corner slow --samples 0``)
prints the drain headroom of the core. At ss, 1.08 V and 0 C the core's gate bias
sits 566 mV below vdd, so the plan's 100 mV limit holds with room. The tightest
nodes there are the follower tail current source (75 mV) and the expander
cascodes (86 mV), both above 3.5 U_T at 0 C.

Codes 0, 1, 16 and 31
---------------------

``make codes`` runs the codes bench at tt. The bench starts the operating point
from a guess of the state levels, since from zero Newton stalls at codes 0 and 1.

.. list-table::
   :header-rows: 1

   * - Code
     - Supply current (uA)
     - Gain at 500 Hz (dB)
     - Gain at 6 kHz (dB)
     - Shelf (dB)
   * - 0
     - 17.26
     - -6.47
     - -19.04
     - 12.57
   * - 1
     - 17.26
     - -5.69
     - -13.67
     - 7.97
   * - 16
     - 17.25
     - -0.94
     - -6.09
     - 5.15
   * - 31
     - 17.24
     - -0.38
     - -5.34
     - 4.95

The supply current does not move with the code, so there is no runaway at code 0.
At codes 0 and 1 the upper band edge falls to 1.5 and 3 kHz, so the 6 kHz gain
drops and the shelf reads deep, as the transfer function says.

Dynamic range
-------------

The dynamic range row is not met. ``signoff sim signoff/shelf.toml dr`` gave
57.4 dB at tt, 55.3 dB at slow and 54.9 dB at fast (first attempt). Output noise
is 2.8 nA rms at tt against the plan's 1.16 nA. The bench's log ranks the bias
generator first: the ibias diode and its copy, the PMOS bias reference, and the
current sources of the gate bias and the follower shift. Their noise reaches the
output through the conveyor's class-A sink and through every bias of the core,
so the next attempt must lower the bias generator's noise at its source. At the
fast corner the THD also reaches 1 % at 1.15 uA rms, well before the 2.1 uA rms
of the other corners.

Deviations from the plan
------------------------

The tuning DAC gives four outputs, a pair for each integrator, because the core
needs its tuning current twice (capacitor and E-cell reference) and nA NMOS
mirrors do not work at the fast corner. The DAC draws 0.77 uA at tt against a
budget of 0.5 uA. Whole-circuit power is 22.0 uW at tt against the 25 uW limit.

The E-cell followers, stacked diodes and cascodes carry nA but are below the
plan's gate-area floor of 100 um2, because they must stay dense enough for their
V_GS at the fast corner. A follower's noise is common to both devices of its
pair, and a cascode adds little, so the floor is kept only for the E-cell pairs,
the DAC units and the log devices.
