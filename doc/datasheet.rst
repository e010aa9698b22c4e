kahshelf datasheet
==================

kahshelf is a log-domain shelving filter in current mode for the front end of a
hearing-aid chip. A signal current into ``iin`` comes out of ``iout`` on a
class-A bias of 3 uA, with the band below about 1 kHz lifted by 5 dB against the
band above 3 kHz. The filter has two states and runs its log devices in weak
inversion, so it needs about 20 uA from a 1.2 V supply. A 5-bit code sets both
corner frequencies, and a test port routes the input, either state or a copy of
the output to one pad for the production tester.

The transfer function is

.. math::

   i_{out} = I_{DC} - H(s)\,i_{in}, \qquad
   H(s) = \frac{(\omega_2/2)(s + 2\omega_1)}{(s + \omega_1)(s + \omega_2)}

so the DC gain is 1, the shelf has its pole at w1 and its zero at 2 w1, and w2
is the upper band edge. Each w is I_tun / (U_T C), and the tuning currents are
proportional to absolute temperature, so the corners stay put from 0 to 70 C.
At mid code (16) and 27 C, a fit of H(s) from 20 Hz to 20 kHz to the extracted
circuit gives f1 = 0.89 kHz and f2 = 23 kHz (ac bench of the CI run below).

.. image:: response.png
   :alt: Response at mid code over the three corners, transistors and model

The solid curves are the ac bench at each corner on the extracted core, with the
other blocks as schematic, and the dashed ones the behavioural model with its
parameters from the same corner. Above 20 kHz the circuit rolls off more slowly
than H(s), because the signal on the capacitors' return node ``vg`` adds a
little feed-through (design notes, upper band edge).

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
     - 1 uA bias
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

Operating conditions
--------------------

Every figure on this page was taken with the conditions below. The benches feed
the IP through these impedances, so the figures include them.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 70 C
   * - ibias
     - 1 uA, fed through 1 Gohm
   * - iref
     - 100 nA x T / 300.15 K, fed through 1 Gohm
   * - Input source
     - 10 Mohm in parallel with 10 pF
   * - Input signal
     - zero mean, 1 uA peak nominal, clipping starts near 3 uA peak (I_DC)
   * - Output load
     - 0.6 V through 10 kohm, 1 pF
   * - Digital inputs
     - CMOS levels, 1 ns edges
   * - Test pad, mux off
     - tester idle at 0 V through 10 kohm, 1 pF

The three corners of the specification are tt (1.2 V, 27 C), slow (ss, 1.08 V,
0 C, resistors and capacitors wcs) and fast (ff, 1.32 V, 70 C, bcs).

Results
-------

Every row of the specification holds at mid code with the mux off unless it
says otherwise. The figures below are from the CI run of ``.ci/run`` on a clean
clone at commit 2f10cea (``signoff run signoff/shelf.toml``, which ended in
SIGNOFF PASS). Every whole-circuit row runs on the extracted core with the other
blocks as schematic, and the decoder as the kit's standard cells. Mismatch rows
take 20 fixed-seed samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 22

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - Shelf depth, 500 Hz over 6 kHz (dB)
     - 4 to 6
     - 5.18
     - 5.14
     - 5.19
     - ac bench
   * - Shelf depth over mismatch (dB)
     - 4 to 6
     - 5.07 to 5.28
     -
     -
     - ac bench, 20 samples
   * - Whole-circuit transient shelf from power-up (dB)
     - 4 to 6
     - 5.18
     - 5.14
     - 5.20
     - tran bench, supply ramp and reset
   * - Upper transition frequency f_U (Hz)
     -
     - 1811
     - 1657
     - 2076
     - ac bench
   * - f_U over its typical value, corners
     - 0.75 to 1.25
     - 1
     - 0.915
     - 1.146
     - ac bench
   * - f_U over its typical value, mismatch
     - 0.75 to 1.25
     - 0.894 to 1.075
     -
     -
     - ac bench, 20 samples
   * - THD at 1 kHz, 1 uA peak (dB)
     - at most -40 (stretch -50 at tt)
     - -61.1
     - -57.1
     - -64.2
     - thd bench
   * - Dynamic range (dB)
     - at least 60
     - 64.2
     - 63.8
     - 64.7
     - dr bench, THD ladder and .noise
   * - Test path shelf, pad into 0 V against iout (dB)
     - at most 0.5
     - 0.0002
     - 0.0034
     - 0.0003
     - testpath bench
   * - 6 kHz gain, mux off against no mux (dB)
     - at most 0.3
     - 0.0002
     - 0.0012
     - 0.0003
     - muxoff bench
   * - Power (uW)
     - at most 25 at tt
     - 24.4
     -
     -
     - power bench
   * - Worst phase margin of every loop (deg)
     - at least 60
     - 64.0
     - 65.3
     - 63.9
     - loop bench, conveyor swept from 0 to 3.3 uA
   * - Model against transistors, 6 kHz gain (dB)
     - at most 0.5
     - 0.110
     - 0.195
     - 0.013
     - model bench, model against the extracted core
   * - Decoder testbench failures, unknowns under reset
     - 0
     - 0, 0
     -
     -
     - logic bench, RTL and gate level in Icarus
   * - Decoder setup and hold slack (ns), routing violations
     - at least 0, 0
     - 18.73, 0.283, 0
     -
     -
     - flow bench, worst of the slow and fast Liberty

The specification's limit on f_U is 25 % about its typical value at each corner
and over mismatch, and the ratios above are the ones held to it. signoff's own
table calls these rows "met on the schematic" because the blocks other than the
core are schematic; the cells file of each run holds the core as extracted by
Magic. The drawn core in its own configuration (``signoff run
signoff/logcore.toml``, SIGNOFF PASS in the same CI run) gives a shelf of 5.18,
5.14 and 5.19 dB with the other blocks as schematic.

Power
-----

The power counts the supply and both bias inputs at vdd, taken as the mean over
an idle transient at mid code with the mux off:

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply current (uA)
     - Power (uW)
   * - tt
     - 19.2
     - 24.4
   * - slow
     - 18.9
     - 21.6
   * - fast
     - 19.6
     - 27.4

The specification limits the power to 25 uW at typical, where the margin is
0.6 uW. The figures are from ``signoff sim signoff/shelf.toml power --corner
tt,slow,fast`` on the extracted core with the other blocks as schematic.

Tuning
------

Each code step adds one unit to both tuning currents, so the DAC gives code + 1
units and code 0 still runs the filter. At mid code the units are 0.95 nA and
9.5 nA at 27 C. Both currents scale with iref, which cancels the temperature
dependence of U_T. The table below is the model at tt over every code, with the
DAC currents of each code from a simulation of the DAC (``make model-codes``,
``doc/model_codes.csv``). At mid code the model's 6 kHz gain is within 0.11 dB
of the transistors'. f1 and f2 are fitted to the model's response, and f_L and
f_U are taken as the ac bench takes them.

.. image:: tuning.png
   :alt: f_U, f_L and f1 against the code

====  ===========  ===========  =======  ========  ========  ========  ==========
Code  I_tun1 (nA)  I_tun2 (nA)  f1 (Hz)  f2 (kHz)  f_L (Hz)  f_U (Hz)  Shelf (dB)
====  ===========  ===========  =======  ========  ========  ========  ==========
0     0.95         9.5          53       1.3       848       967       12.86
1     1.90         19.0         107      2.7       1136      615       8.24
2     2.85         28.5         160      4.0       1045      503       6.15
3     3.79         38.0         213      5.3       845       551       5.18
4     4.74         47.5         266      6.6       758       627       4.77
5     5.69         57.0         319      7.9       723       715       4.63
6     6.64         66.5         371      9.2       709       809       4.62
7     7.59         75.9         424      10.5      706       905       4.68
8     8.54         85.4         477      11.8      710       1003      4.76
9     9.49         94.9         529      13.1      718       1103      4.84
10    10.43        104.4        582      14.4      729       1203      4.92
11    11.38        113.9        634      15.7      742       1304      4.99
12    12.33        123.4        686      17.0      757       1405      5.05
13    13.28        132.9        739      18.3      774       1507      5.10
14    14.23        142.4        791      19.6      791       1609      5.14
15    15.18        151.9        843      20.9      810       1711      5.17
16    16.12        161.3        895      22.2      830       1814      5.19
17    17.07        170.8        947      23.5      851       1916      5.21
18    18.02        180.3        999      24.8      872       2018      5.22
19    18.96        189.7        1051     26.1      894       2119      5.22
20    19.92        199.3        1103     27.4      917       2223      5.22
21    20.86        208.7        1155     28.7      941       2326      5.21
22    21.81        218.2        1206     30.0      964       2428      5.20
23    22.75        227.7        1258     31.3      989       2529      5.19
24    23.71        237.2        1310     32.6      1014      2633      5.17
25    24.66        246.7        1362     33.9      1039      2736      5.15
26    25.60        256.2        1413     35.2      1064      2837      5.13
27    26.55        265.6        1465     36.5      1090      2940      5.10
28    27.50        275.1        1517     37.8      1116      3043      5.08
29    28.45        284.6        1568     39.0      1143      3144      5.05
30    29.40        294.1        1620     40.3      1169      3248      5.01
31    30.34        303.6        1671     41.6      1196      3348      4.98
====  ===========  ===========  =======  ========  ========  ========  ==========

The shelf deepens at low codes, where f2 comes down towards 6 kHz. Neither
transition frequency is monotonic below code 7: f_U is least at code 2 and f_L
at code 7. A trim that searches on f_L must stay above code 7, or it can search
on I_tun1, which follows the code at every code. The table and the plot come
from ``scripts/datasheet_tables.py`` and ``scripts/plot_datasheet.py``.

Linearity and noise
-------------------

.. image:: thd.png
   :alt: THD at 1 kHz against input amplitude

The THD at 1 kHz rises slowly with amplitude until the input nears the class-A
bias, then the compressor current runs out and the THD climbs steeply. 1 % THD
falls between 3.1 and 3.3 uA peak (2.27 uA rms at tt). The markers are the dr
bench's ladder on the extracted core at each corner, and the dashed line is the
model at tt (``make model-thd``), whose THD at the checked point (1 kHz, 1 uA
peak) is -61.7 dB against the transistors' -61.1 dB. The model rises more slowly
near clipping, so its curve stops being a guide above 2.9 uA.

.. image:: noise.png
   :alt: Output noise spectrum

The output noise is from ``.noise`` in the dr bench, with the output current
taken as a voltage at 1 V per A. The largest contributors that the bench lists
are devices of the core, each about 0.69 nA rms at tt, of which 0.15 to 0.19 nA
rms is flicker noise. Integrated over 100 Hz to 10 kHz:

.. list-table::
   :header-rows: 1

   * - Corner
     - Input at 1 % THD (uA rms)
     - Output noise (nA rms)
     - Dynamic range (dB)
   * - tt
     - 2.27
     - 1.41
     - 64.2
   * - slow
     - 2.26
     - 1.46
     - 63.8
   * - fast
     - 2.28
     - 1.33
     - 64.7

The plots are drawn by ``scripts/plot_datasheet.py`` from the records of the CI
run named above (``make plots`` draws them again from a fresh ``signoff sim``).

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
Figures are from the tran bench of the CI run named above, on the extracted
core with the other blocks as schematic.

Test port
---------

The mux has four channels, and only one is on at a time. A shunt grounds the
middle of every T-switch that is off, so the pad's leakage and charge stay out of
the state nodes. The decoder drives the switches from ``test_en`` and
``test_sel``, and ``rst_n`` low turns every channel off.

.. list-table::
   :header-rows: 1

   * - test_en, test_sel
     - Channel
     - Series resistance
     - Tester
   * - 0, xx
     - none
     - 
     - pad isolated
   * - 1, 00
     - input node iin
     - 20 kohm and 250 ohm
     - injects a current into the filter input
   * - 1, 01
     - V1, after its follower
     - 100 kohm and 250 ohm
     - measures with a high-impedance meter
   * - 1, 10
     - V2, after its follower
     - 100 kohm and 250 ohm
     - measures with a high-impedance meter
   * - 1, 11
     - output test leg
     - 250 ohm
     - takes the leg's current into 0 V

A tester uses the port as follows:

- To check the response without a signal source on ``iin``, select the input
  channel and inject the test current at the pad. The 20 kohm in series keeps a
  tester's 100 pF off the conveyor loop.
- To read a state, select V1 or V2 and measure the voltage. The reading
  disturbs the state, so the next measurement waits for the filter to recover.
- To read the output without ``iout``, select the output leg (11). The leg is a
  matched copy of the output mirror and is on only in this mode. With the tester
  at 0 V through 50 ohm and 100 pF the shelf at the pad is within 0.5 dB of the
  normal output's (the test path row).

After the mux turns off, the states recover within C dV / I_tun, about 2 ms at
mid code for a 0.3 V disturbance and 36 ms at code 1.

Behavioural model
-----------------

``model/shelf_core.va`` is a Verilog-A model of the filter from ``iin`` to
``iout``, for system simulation. OpenVAF compiles it (``make build`` writes
``build/model/shelf_core.osdi``), and ngspice loads it with ``pre_osdi`` or an
``osdi`` line in ``.spiceinit``. It is an N instance with two terminals:

.. code-block:: text

   N1 inp out shelf_model
   .model shelf_model shelf_core itun1c=16.1n itun1e=16.1n itun2c=161n itun2e=161n
   + c1=100.6p c2=40.4p idc=3.1u

``inp`` takes the input current into 1 kohm, and ``out`` sources the output
current into whatever holds it. The model states the core's own equations: two
capacitor voltages charged by the tuning currents and discharged by their
E-cells, a compressor and two expanders on one moderate-inversion law, the
state followers, and the class-A bias, so it clips at I_DC as the circuit does.
The gain from compressor to expanders is the drawn 1. The model bench of
``signoff/shelf.toml`` takes every other parameter from short block simulations
at the corner and writes them to ``model_params.json`` in its run folder. The
design notes list each parameter and its block simulation.

At every corner the model's 6 kHz gain is within 0.2 dB of the extracted
core's, against the specification's 0.5 dB. At tt its THD at 1 kHz and 1 uA peak
is -61.7 dB against -61.1 dB on the transistors. The model does not follow the
approach to clipping: at 3 uA peak it gives -50.1 dB where the transistors reach
1 %. Over frequency it finds the dip near 3 kHz but not its depth, and it lies
3.5 dB above the transistors at 6 kHz.

Test decoder
------------

The decoder is combinational logic in 21 of the kit's standard cells. It
is run through the kit's stock OpenROAD flow by ``scripts/flow_decoder.sh`` and
timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with
a 5 % derate. The inputs are taken as register outputs (the kit's
``sg13g2_dfrbp_1``) on a 20 ns virtual clock, and each output's load is the gate
capacitance of the switches it drives (1.2 to 24 fF). With no register after
the decoder, setup slack is the period less the longest path, and hold slack is
the shortest path from the launching edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - Setup slack (ns)
     - 18.73
     - 19.28
   * - Hold slack (ns)
     - 0.467
     - 0.283
   * - Routing violations
     - 0
     - 0

Figures are from ``signoff sim signoff/shelf.toml flow`` on the routed decoder
with the flow's own parasitics.

Layout of the core
------------------

The log-domain core (compressor, both integrators with their E-cells, the state
followers, C1, C2 and the expanders) is drawn from the kit's PCells by
``layout/logcore.py``. It measures 706 by 260 um. The log array is one row pair
A B C A over A C B A, the E-cells are interdigitated and common-centroid, and the
capacitors are one point-symmetric 4 by 8 array of 5 pF units edged by
metal-only strips. The MIM of the whole IP is 120,200 um2, under the kit's
recommended chip limit of 174,800 um2. ``signoff run signoff/logcore.toml`` holds
the drawn core to the kit's DRC deck, matches it by LVS and extracts its
capacitance. The other blocks are not drawn.

.. image:: logcore.png
   :alt: Drawn core

The picture is made by ``make layout-plot`` (``layout/plot_core.py``).
