Design review
=============

The plan of the filter was reviewed twice before and during the first design. Each
finding is kept here with the case that showed it, how bad it was, what was done,
and the bench or run that now covers it. Runs are named by their ``signoff``
command and corner, and every figure quoted is from the schematic.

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
     - Port table states the sign.
     - model bench, not built yet (pending).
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
     - The model is to take the capacitance simulated at the corner.
     - model bench, not built yet (pending).
   * - L4
     - f_U is not monotonic in the code below code 10.
     - low
     - A trim searches on f_L or on I_tun1.
     - model sweep over all codes, not built yet (pending).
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
     - DRC of the drawn core, not built yet (pending).
   * - S1
     - f_U taken 1 dB from the 6 kHz gain moves only half as much as the corner
       frequencies, so a 60 % error in w1 and w2 passed the 25 % limit.
     - high
     - f_upper_hz is now where the gain has fallen 4 dB below its 100 Hz value,
       near the shelf zero, which scales with w1 and w2.
     - ac bench. Its spread over the three corners was 0.91 to 1.15 of typical,
       over 20 mismatch samples 0.95 to 1.08.
   * - S2
     - In modes 01 and 10 the followers drive the tester's 100 pF, and no bench
       checked their loops with it.
     - medium
     - The V1 and V2 channels have 100 kohm in series. The loop bench breaks
       each follower with the tester's 100 pF on the pad in its mode.
     - loop bench: 69 degrees or more over the three corners.
   * - S3
     - The THD row could pass on the schematic core, though it binds the
       extracted core.
     - medium
     - Not built yet. The drawn and extracted logcore, with its own analog
       configuration, is on the pending list, and the thd row stays marked as
       judged on the schematic until then.
     - ``signoff run signoff/shelf.toml`` notes that every cell is simulated
       from its SPICE netlist.
