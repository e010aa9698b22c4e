kahshelf datasheet
==================

kahshelf is a log-domain shelving filter in current mode. A signal current into
``iin`` comes out of ``iout`` on a class-A bias of 3 uA, with the band below
about 1 kHz 5 dB above the band over 3 kHz. The corner frequencies follow a 5-bit
code, and a test port brings the input, either state or the output to one pad.
The results table of every specification row is in the README; this page holds
what a user of the block needs besides.

.. image:: response.png
   :alt: Response at mid code over the three corners

The curve is made by ``make plots`` from the ac bench of the schematic at mid
code, and ``scripts/plot_response.py`` writes it.

Ports of shelf_ip
-----------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - one supply for the analog blocks and the decoder
   * - iin
     - input
     - about 0.27 V at tt, low impedance
     - signal current, positive into the pin, 1 uA peak nominal
   * - iout
     - output
     - 0.3 V to vdd - 0.3 V
     - sourced current, I_DC - H(s) i_in
   * - ibias
     - input
     - sunk
     - 1 uA bias from the bench
   * - iref
     - input
     - sunk
     - 100 nA at 27 C, proportional to absolute temperature
   * - dac_code[4:0]
     - input
     - CMOS
     - tuning code, 16 is mid code
   * - test_en, test_sel[1:0]
     - input
     - CMOS
     - mux off, or input (00), V1 (01), V2 (10), output leg (11)
   * - rst_n
     - input
     - CMOS
     - low forces the mux off and the code to 16
   * - tpad
     - inout
     - pad
     - test pad, through 250 ohm of rsil and dual-diode protection

Tuning
------

Each code step adds one unit to both tuning currents, so the DAC gives code + 1
units and code 0 still runs the filter. At mid code the units are 0.955 nA and
9.55 nA at 27 C, and f1 and f2 are 1 kHz and 25 kHz. Both currents scale with
iref, which cancels the temperature dependence of U_T. Note that f_U is not
monotonic in the code below code 10, so a trim should search on f_L, not f_U.

Start-up
--------

The IP has no enable. After the supply ramp the state capacitors charge from
their tuning currents, and until they do the output sources several times its
bias. The tran bench gives, from a 10 us ramp at mid code:

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak output current after the ramp (uA)
     - Settled within 5 % of the bias after (ms)
   * - tt
     - 18.7
     - 1.86
   * - slow
     - 15.6
     - 2.31
   * - fast
     - 20.0
     - 1.23

The next stage must take this surge, or ignore the output for the first 3 ms.
Figures are from ``signoff sim signoff/shelf.toml tran --corner tt,slow,fast``
with the extracted core and the other blocks as schematic.

Test port
---------

Only one channel is on at a time, and a shunt grounds the middle of every
T-switch that is off. The input channel has 20 kohm in series, so that a tester's
100 pF cannot upset the conveyor loop, and the state channels have 100 kohm each
for the followers. A state reading needs a meter of high impedance. In mode 11
the output test leg, a copy of the output, sources its current into a tester held
at 0 V. After the mux turns off, the states recover within C dV / I_tun, about
2 ms at mid code for a 0.3 V disturbance.
