Design review
=============

The plan of the filter was reviewed before and during the first design, then the
first landing and the plan for the drawn core were reviewed again. Each finding is
kept here with the case that showed it, how bad it was, what was done, and the
bench or run that now covers it. Runs are named by their ``signoff`` command and
corner. Figures are from the schematic unless a row says the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - O1
     - Expander currents of 1.5 uA flowed into integrating nodes that carry 16 and
       163 nA, so the shelf at tt and code 16 was 0.27 dB.
     - high
     - One unity-gain follower for each state drives every reader of V1 and V2.
       C1 and C2 see only the DAC and the E-cell output.
     - ``signoff sim signoff/shelf.toml ac --corner tt``: shelf 5.15 dB.
   * - O2
     - A state node has six to eight shot sources, not two, and dr_db was undefined.
     - medium
     - C1 and C2 are 100 and 40 pF. dr_db is the rms input at 1 % THD over the
       rms output noise from 100 Hz to 10 kHz.
     - dr bench, which lists the largest noise contributors, with their flicker
       part, in its log.
   * - O3
     - The filter inverts, so iout = I_DC - H i_in.
     - low
     - Port table states the sign, and the model inverts as the transistors do.
     - model bench, which fails if the model and the transistors differ in the
       sign of their response at 1 Hz (``signoff sim signoff/shelf.toml model
       --corner tt,slow,fast``, extracted core).
   * - L1
     - At code 0 a plain binary DAC gives no tuning current and the states drift.
     - medium
     - The DAC has one always-on unit, so it gives code + 1 units.
     - ``make codes`` at codes 0, 1, 16 and 31 (see the design notes).
   * - L2
     - The conveyor loop loses margin at the signal trough and with the tester's
       100 pF on the pad.
     - medium
     - Input channel has 20 kohm in series. The loop bench breaks the conveyor
       loop at rest, at the trough (2.1 uA input) and in mode 00 with 100 pF.
     - loop bench: 76 to 87 degrees over the three corners.
   * - L3
     - The model took C1 and C2 from W and L and missed the cap corner.
     - low
     - The model takes C1 and C2 from an AC run of the capacitors that the
       netlist holds on v1c and v2c at the corner.
     - model bench on the extracted core: 100.6, 110.6 and 90.6 pF for C1 at
       tt, slow and fast.
   * - L4
     - f_U is not monotonic in the code below code 10.
     - low
     - A trim searches on f_L or on I_tun1.
     - ``make model-codes`` (``doc/model_codes.csv``): on the model at tt the
       fitted f1 follows the code at every code, f_U is least at code 2 and f_L
       at code 7.
   * - B1
     - Flicker noise was left out of the budget.
     - high
     - Gate area floors for nA devices, log devices and the PMOS mirrors, except
       where listed in the design notes.
     - dr bench at every corner, flicker part in its log.
   * - B2
     - Compressor and expanders at different current densities gave a gain error.
     - high
     - The compressor is two expander units, and both are cascoded at the same
       density, so they also see the same V_DS.
     - ac bench prints the DC gain: +0.08 dB at tt.
   * - B3
     - One MIM device may not exceed 5,625 um2.
     - medium
     - C1 and C2 are 20 and 8 units of 5 pF, repeated instances.
     - DRC of the drawn core in ``signoff run signoff/logcore.toml``.
   * - S1
     - f_U taken 1 dB from the 6 kHz gain moves only half as much as the corner
       frequencies, so a 60 % error in w1 and w2 passed the 25 % limit.
     - high
     - f_upper_hz is now where the gain has fallen 4 dB below its 100 Hz value,
       near the shelf zero at 2 w1. It scales with w1 and does not depend on
       w2, so the ac bench also fits H(s) and prints f1 and f2 (R3).
     - ac bench. Its spread over the three corners was 0.91 to 1.15 of typical,
       over 20 mismatch samples 0.95 to 1.08.
   * - S2
     - In modes 01 and 10 the followers drive the tester's 100 pF, and no bench
       checked their loops with it.
     - medium
     - The V1 and V2 channels have 200 kohm in series. The loop bench breaks
       each follower with the tester's 100 pF on the pad in its mode.
     - loop bench: 63.1 degrees or more over the three corners, extracted
       core.
   * - S3
     - The THD row could pass on the schematic core, though it binds the
       extracted core.
     - medium
     - The core is drawn, and signoff/shelf.toml simulates its extracted
       netlist in every row, thd included.
     - ``signoff run signoff/shelf.toml`` (thd on the extracted core at every
       corner).
   * - R1
     - The conveyor loop was judged at 2.1 uA of input, but the dr bench drives
       up to 3.3 uA peak. At 3.0 uA the margin was 48.5 deg, and from 3.1 uA the
       loop gain never reached 1.
     - high
     - A standing current of 1 uA runs through the common gate and is not
       mirrored to the output. The loop bench sweeps the conveyor's DC input
       from 0 to 3.3 uA at every corner and prints each point. A point with no
       crossing prints its peak gain and counts as 0 deg.
     - loop bench on the extracted core, each point seeded from a DC sweep of
       the input (``signoff sim signoff/shelf.toml loop --corner tt,slow,fast``):
       every point converges, the conveyor keeps 73.4 deg or more from 3.0 to
       3.3 uA, and the worst loop is follower 2 at 63.9 deg (fast).
   * - R2
     - Saturated devices sat at or below their vdss at slow and fast.
     - medium
     - The headroom bench prints V_DS less vdss of every device at rest and at
       plus and minus 2.7 uA. Five sizing and bias steps closed the compressor,
       expanders, their cascodes, the state sinks and the mirror input at rest.
       The E-cell output cascodes, the follower mirror loads at fast and the
       mirror cascode at plus 2.7 uA still miss, for the reasons in the design
       notes, and stay on the pending list.
     - ``signoff sim signoff/shelf.toml headroom --corner tt,slow,fast``.
   * - R3
     - No figure showed the upper band edge, and above 20 kHz the response sat
       up to 2.8 dB over the fitted H(s).
     - medium
     - The ac bench fits H(s) and prints f1, f2, the gain and the largest
       excess. The excess was the underdamped E-cell 2 loop (N9).
     - ac bench in ``signoff run signoff/shelf.toml``: excess at most 0.47 dB,
       no f2 below 200 kHz, extracted core.
   * - R4
     - The test path bench compared the pad with iout inside mode 11, not with
       the normal path.
     - medium
     - One deck runs the mux off and then mode 11, and compares the pad's shelf
       with that of iout with the mux off.
     - testpath bench at every corner in ``signoff run signoff/shelf.toml``.
   * - R5
     - The power bench stopped with a time step too small at slow.
     - medium
     - The bench fixture sets a 1e12 ohm node shunt, the start-up benches a
       tighter truncation limit, and with the mux off an idle tester of 10 kohm
       holds the pad, which floated between its ESD diodes. Every bench now runs
       at every corner.
     - Every bench at every corner in ``signoff run signoff/shelf.toml``, and
       ``signoff sim`` of codes and the block benches at tt, slow and fast.
   * - R6
     - The output sources several times I_DC for 1 to 2 ms after the supply
       ramp.
     - low
     - Cause found (the uncharged state capacitors) and a mend proposed in the
       design notes, not built. Peak and settling time are stated in the
       datasheet.
     - tran bench prints surge_peak_ua and settle_ms at every corner.
   * - R7
     - Size comments that the simulation contradicted (XMFB, XMA, XND, the loop
       bench's trough).
     - low
     - Comments now give the simulated current or level, and the trough is
       replaced by the input sweep.
     - headroom bench operating points at the three corners.
   * - R8
     - A block bench script kept its own copy of the corners, and matplotlib
       was missing from the requirements.
     - low
     - The block benches are entries of signoff/shelf.toml, run by ``make
       blocks`` with ``signoff sim``. matplotlib is in requirements.txt.
     - ``make blocks``.
   * - P1
     - A ring of full dummy MIM units would break the kit's MIM.gR limit of
       174,800 um2 of MIM on a chip.
     - high
     - The capacitor array is edged by metal-only strips. The whole IP holds
       120,154 um2 of MIM, the core 106,737 um2 of it.
     - DRC of the drawn core in ``signoff run signoff/logcore.toml``.
   * - P2
     - A model fitted to the core's own gain would follow a gain error in the
       core.
     - high
     - The model takes the drawn gain of exactly 1, with one law for the
       compressor and both expanders, and nothing from the core's response. The
       bench prints the transistors' DC gain beside the agreement, split into
       conveyor, core and mirror.
     - model bench at every corner on the extracted core: 0.11, 0.20 and
       0.01 dB at tt, slow and fast. Planted fault conveyor_sink_long moves the
       model's I_DC and THD.
   * - P3
     - Followers in one n-well each would short the input pair's bulk to the
       level shifter's, and mirrored followers would not cancel a gradient.
     - medium
     - Each bulk net has its own well: input pairs on their tails, level
       shifters in three wells on their sources, bias sources on vdd. The two
       level shifters and the two bias sources are each common-centroid.
     - LVS of the drawn core; shelf over mismatch on the extracted core in
       ``signoff run signoff/shelf.toml``.
   * - P4
     - The extracted core is flat, one device a finger, with no instance names,
       so a bench that cuts a device by name stops or cuts one finger.
     - medium
     - Every net of the core is labelled. Benches find nets by label, and the
       loop bench cuts every finger whose drain, gate and source nets match the
       schematic device and checks that their widths add up.
     - loop and headroom benches on the extracted core in ``signoff run
       signoff/shelf.toml``.
   * - P5
     - A model with exact exponentials has only clipping for distortion.
     - medium
     - The model takes the law of the log array and of both E-cells from DC
       runs of the drawn devices with their cascodes, at the corner, and the
       state followers, the compressor input, the conveyor and the output
       mirror from block runs.
     - model bench at tt: THD at 1 kHz, 1 uA peak of -61.7 dB on the model and
       -61.1 dB on the extracted core. ``make model-thd`` records its sweeps
       only within 3 dB of the transistors there.
   * - N1
     - Dynamic range 58.95 dB at slow on the extracted core, against 63.8 dB
       before the new state followers. Output noise 2.50 nA rms, of which
       follower 1 gave 2.10 nA, from devices of 5 to 45 um2.
     - high
     - Every device of the follower's signal path at 100 um2 or more, loads
       and bias sources at a lower gm/I than the input pair, a 333 nA tail.
       Both followers give 0.95 nA at slow on the schematic core. A project row
       holds 62 dB. The noise report ranks devices by the root-sum-square of
       their own sources.
     - dr bench at every corner on the extracted core: 63.14 dB at slow
       (``signoff sim signoff/shelf.toml dr --corner slow``), and the rows
       dynamic_range and dynamic_range_target in ``signoff run
       signoff/shelf.toml``.
   * - N2
     - At fast and +2.7 uA the headroom bench found no operating point. At
       fast, 1.32 V and 0 C the whole circuit on the extracted core found none
       at all.
     - high
     - The headroom bench reaches its points by DC sweeps. The second case is
       a simulator trap at the pad node (design notes, operating points): the
       idle-pad fixture sets a nodeset at the tester's level.
     - headroom bench at every corner and at 0 and 70 C; thd at fast and 0 C,
       -61.3 dB on the extracted core, and the row thd_temperature_ends.
   * - N3
     - At fast and +2.7 uA the compressor cascode XMCC has 45.5 mV of V_DS
       against 124 mV of vdss, and XMFB is short, because ``in`` falls with u.
     - high
     - Not mended. Lifting mfg at fast takes XMF out of saturation at slow, and
       lifting ``in`` costs THD and the conveyor's room at slow (design notes,
       saturation headroom, attempt 3). It needs a cascode bias of its own.
     - saturation_headroom rows, open in the pending list at -3.10 U_T.
   * - N4
     - The E-cell cascodes kept 1.2 and 1.4 U_T at fast and +2.7 uA while the
       pairs kept about 4 U_T.
     - medium
     - E-cell diodes and cascodes are 1u/10u pairs in series, and the lifts
       dense, which moves about 50 mV to the cascodes. Every E-cell device keeps
       2.36 U_T at fast in a scratch sweep of the schematic core.
     - headroom bench at fast.
   * - N5
     - At slow, 1.08 V and 70 C the follower input device XNB kept 21 mV at
       rest and 6 mV at -2.7 uA, because XP2 ran ten to twenty times the load's
       density.
     - medium
     - XP2 at the load's current density. The larger input pair for noise
       lifts the tail, and XNB keeps 0.87 U_T there.
     - saturation_headroom_temperature_ends, open in the pending list.
   * - N6
     - THD -47.1 dB at slow, 1.08 V and 70 C, because ey hung one V_SG of the
       mirror below vdd and left the expander cascodes out of saturation.
     - high
     - An amplifier holds ey near vbp and drives the mirror's gates, with a
       5 pF capacitor from ey to the gates for the loop, and XPM1 to XPM3 less
       dense at 400 um2. The loop is conditionally stable (design notes).
     - thd_temperature_ends: -64.6 dB at slow and 70 C on the extracted core
       (``signoff sim signoff/shelf.toml thd --corner slow``); mirror loop in
       the loop bench, 82.9 and 72.8 deg at fast.
   * - N7
     - The follower's sink mirror in 0.2 um fingers gave ratios of 5.0 to 13.3
       against 10, the 1u/10u tail 45 to 74 nA against 100, and eleven devices
       were longer than 10 um.
     - medium
     - Ratios by finger count at one finger width, lengths over 10 um as series
       stacks, XNP1 as four copies of the reference in series.
     - LVS of the drawn core in ``signoff run signoff/logcore.toml``; headroom
       and loop benches.
   * - N8
     - Power 23.24 uW against the project's 23 uW, with the vbp units at 300 nA
       where 250 nA was written. The model's THD falls 23 dB from 1 to 3 kHz
       where the transistors' falls 5.5 dB.
     - medium
     - The vbp unit is 250 nA, the conveyor's regulator one unit and E-cell 2's
       lift bias 267 nA: 22.86 uW at tt. The model's THD is not mended and
       stays with the core's distortion work.
     - power bench at tt; model bench at tt, thd_delta_db 3.7 dB, open in the
       pending list.
   * - N9
     - E-cell 2 loop at 32 to 42 deg, hidden by a cut that left its return
       through C2 closed.
     - high
     - 276 kohm zero resistor, XCF2 2.4 pF. The bench cuts at the lift and
       adds the vg loop.
     - loop bench: worst 63.1 deg, fast, extracted core.
