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
circuit gives f1 = 0.87 kHz and finds no upper corner below 200 kHz (ac bench of
the run named under Results).

.. image:: response.png
   :alt: Response at mid code over the three corners, transistors and model

The solid curves are the ac bench at each corner on the extracted core, with the
other blocks as schematic, and the dashed ones the behavioural model with its
parameters from the same corner. Up to 20 kHz the circuit stays within 0.35 dB
of its 6 kHz gain at every corner, and above it falls faster than the single pole
of H(s): 3 dB below the 6 kHz gain at 56 kHz at tt, 45 kHz at slow and 84 kHz at
fast, where it first rises 0.5 dB near 38 kHz. The upper band edge of the circuit
is therefore set by the E-cell 2 loop and follower 2 as well as by w2 (design
notes, upper band edge).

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
says otherwise. The figures below are from ``signoff run signoff/shelf.toml`` on
the circuit of commit 368acd2, which ended in SIGNOFF OPEN with only project rows
open. The two loop rows are from the loop bench run again at commit f0bbbba,
after its seeds moved to the cells without probes, which moved no margin by more
than 0.2 deg. Every whole-circuit row runs on the
extracted core with the other blocks as schematic, and the decoder as the kit's
standard cells. Mismatch rows take 20 fixed-seed samples at tt. Rows marked
project are the project's own, beyond the specification.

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
     - 4.89
     - 4.73
     - 5.04
     - ac bench
   * - Shelf depth over mismatch (dB)
     - 4 to 6
     - 4.79 to 5.02
     -
     -
     - ac bench, 20 samples
   * - Whole-circuit transient shelf from power-up (dB)
     - 4 to 6
     - 4.89
     - 4.73
     - 5.04
     - tran bench, supply ramp and reset
   * - Upper transition frequency f_U (Hz)
     -
     - 1804
     - 1641
     - 2077
     - ac bench
   * - f_U over its typical value, corners
     - 0.75 to 1.25
     - 1
     - 0.910
     - 1.152
     - ac bench
   * - f_U over its typical value, mismatch
     - 0.75 to 1.25
     - 0.946 to 1.096
     -
     -
     - ac bench, 20 samples
   * - THD at 1 kHz, 1 uA peak (dB)
     - at most -40 (stretch -50 at tt)
     - -62.5
     - -63.0
     - -62.8
     - thd bench
   * - THD at 0 and 70 C, 1 kHz, 1 uA peak (dB)
     - at most -55 (project)
     -
     - -63.0, -64.0
     - -61.7, -62.8
     - thd bench, ``at`` temperatures
   * - Dynamic range (dB)
     - at least 60 (62, project)
     - 63.4
     - 63.2
     - 64.0
     - dr bench, THD ladder and .noise
   * - Test path shelf, pad into 0 V against iout (dB)
     - at most 0.5
     - 0.0013
     - 0.0004
     - 0.0004
     - testpath bench
   * - 6 kHz gain, mux off against no mux (dB)
     - at most 0.3
     - 0.0005
     - 0.0008
     - 0.0002
     - muxoff bench
   * - Power (uW)
     - at most 25 at tt (23, project)
     - 22.86
     -
     -
     - power bench
   * - Worst phase margin of every loop (deg)
     - at least 60
     - 66.8
     - 68.8
     - 63.1
     - loop bench, conveyor swept from 0 to 3.3 uA, each E-cell opened ahead of
       both halves of its pair
   * - Core, bias and mirror loops at 2.7 uA of input (deg)
     - at least 60 (project)
     - 51.3
     - 54.3
     - 49.45
     - loop bench, open in the pending list
   * - Least saturation margin (U_T)
     - at least 2 (project)
     - 1.50
     - 0.25
     - -3.10
     - headroom bench, open in the pending list
   * - Supply rejection, worst of 100 Hz to 10 kHz (nA/V)
     - at most 3500 (project)
     - 2581
     - 2946
     - 2210
     - supply bench
   * - Model against transistors, 6 kHz gain (dB)
     - at most 0.5
     - 0.339
     - 0.360
     - 0.323
     - model bench, model against the extracted core
   * - Model against transistors, THD at 1 and 3 kHz (dB)
     - at most 3 (project)
     - 3.59
     -
     -
     - model bench, open in the pending list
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
signoff/logcore.toml`` on the same circuit, SIGNOFF PASS) gives a shelf of 4.89,
4.74 and 5.04 dB with the other blocks as schematic.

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
     - 17.95
     - 22.86
   * - slow
     - 17.80
     - 20.41
   * - fast
     - 18.21
     - 25.51

The specification limits the power to 25 uW at typical, and the project holds
it at 23 uW. The tt figure is from the run named under Results, and the slow
and fast figures from ``signoff sim signoff/shelf.toml power --corner slow,fast``
on the same circuit and the extracted core, with the other blocks as schematic.

Supply rejection
----------------

The supply bench puts 1 V of AC on vdd at mid code with the mux off and reads
the output current (nA for each volt of ripple, run named under Results,
extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - 100 Hz
     - 1 kHz
     - 10 kHz
   * - tt
     - 119
     - 313
     - 2581
   * - slow
     - 290
     - 471
     - 2946
   * - fast
     - 77
     - 208
     - 2210

The rejection falls with frequency, because the ripple reaches the core's gate
bias ``vg`` (about 19 mV per volt at tt) and the cascode bias ``vbc``. 10 mV of
ripple at 10 kHz gives about 26 nA at the output, 37 dB under a 1 uA signal.
The table is for an iref that follows the supply by 83 nA/V at tt, as the
bench's PTAT source does. With iref held free of ripple (a scratch copy of the
supply bench at each corner, on the same circuit and extracted core) the 1 kHz
figures are 11 to
15 % higher, the 100 Hz figures 2 to 9 % higher and the 10 kHz figures 1 to 2 %
lower, so a clean iref gives 1 kHz figures more than a tenth higher.

Tuning
------

Each code step adds one unit to both tuning currents, so the DAC gives code + 1
units and code 0 still runs the filter. At mid code the units are 0.95 nA and
9.5 nA at 27 C. Both currents scale with iref, which cancels the temperature
dependence of U_T. The table below is the model at tt over every code, with the
DAC currents of each code from a simulation of the DAC (``make model-codes``,
``doc/model_codes.csv``, run on the circuit of commit 368acd2). At mid code the
model's 6 kHz gain is within 0.34 dB of the transistors'. f1 and f2 are fitted to
the model's response, and f_L and f_U are taken as the ac bench takes them. Note
that the model's response at mid code falls 3 dB below its 6 kHz gain at 22 kHz
and the transistors' at 56 kHz, because the model lacks the followers' and
E-cells' dynamics, so the f2 column describes the model and not the circuit.

.. image:: tuning.png
   :alt: f_U, f_L and f1 against the code

====  ===========  ===========  =======  ========  ========  ========  ==========
Code  I_tun1 (nA)  I_tun2 (nA)  f1 (Hz)  f2 (kHz)  f_L (Hz)  f_U (Hz)  Shelf (dB)
====  ===========  ===========  =======  ========  ========  ========  ==========
0     0.95         9.5          53       1.3       839       961       12.99
1     1.90         19.0         106      2.6       1126      626       8.38
2     2.84         28.5         158      3.9       1052      502       6.27
3     3.79         37.9         210      5.2       855       546       5.28
4     4.74         47.4         262      6.5       762       620       4.85
5     5.69         56.9         314      7.7       725       705       4.69
6     6.64         66.4         366      9.0       710       796       4.67
7     7.58         75.9         417      10.2      706       889       4.71
8     8.53         85.3         468      11.5      709       985       4.78
9     9.47         94.8         520      12.7      716       1082      4.86
10    10.42        104.3        571      14.0      726       1180      4.93
11    11.36        113.7        621      15.2      738       1278      5.00
12    12.31        123.2        672      16.4      752       1377      5.06
13    13.26        132.7        723      17.7      768       1475      5.11
14    14.21        142.2        774      18.9      785       1574      5.15
15    15.15        151.6        824      20.1      803       1673      5.18
16    16.10        161.1        875      21.4      822       1773      5.20
17    17.04        170.5        925      22.6      842       1871      5.21
18    17.99        180.0        976      23.8      862       1971      5.22
19    18.93        189.4        1026     25.1      883       2070      5.23
20    19.88        199.0        1076     26.3      905       2170      5.23
21    20.82        208.4        1126     27.6      927       2269      5.22
22    21.77        217.8        1176     28.8      950       2367      5.21
23    22.71        227.3        1226     30.1      973       2467      5.20
24    23.66        236.8        1276     31.3      997       2567      5.18
25    24.61        246.3        1326     32.6      1021      2664      5.16
26    25.54        255.6        1375     33.9      1045      2763      5.14
27    26.49        265.0        1425     35.2      1069      2861      5.12
28    27.44        274.5        1475     36.5      1094      2960      5.09
29    28.39        284.1        1525     37.8      1119      3061      5.07
30    29.32        293.4        1573     39.1      1144      3156      5.04
31    30.26        302.8        1623     40.4      1170      3256      5.01
====  ===========  ===========  =======  ========  ========  ========  ==========

The table is the model's, and it follows the transistors only near mid code.
On transistors the shelf does not deepen at low codes as the model's does. At tt
it is 12.4 dB at code 0 and 6.0 dB at code 1, but below 4 dB from code 2 to at
least code 8 (2.7 dB at codes 3 and 4, 3.8 dB at code 8), against 4.9 dB at
codes 16 and 31 (codes bench, design notes). So codes 2 to 8 do not give a shelf
of 4 to 6 dB. The 500 Hz gain of the transistors follows the model's there, but
their 6 kHz gain stays near -6 dB, because the circuit's band edge lies well
above the model's f2. Below code 9 the model's shelf parts from the transistors'
by more than a tenth, and f_U was measured on transistors only at mid code.

In the model, neither transition frequency is monotonic below code 7: f_U is
least at code 2 and f_L at code 7. A trim that searches on f_L must stay above
code 7, or it can search on I_tun1, which follows the code at every code. The
table and the plot come from ``scripts/datasheet_tables.py`` and
``scripts/plot_datasheet.py``.

Linearity and noise
-------------------

.. image:: thd.png
   :alt: THD at 1 kHz against input amplitude

The THD at 1 kHz rises slowly with amplitude until the input nears the class-A
bias, then the compressor current runs out and the THD climbs steeply. 1 % THD
falls near 3.1 uA peak (2.22 uA rms at tt). The markers are the dr bench's
ladder on the extracted core at each corner. The dashed line is the model at tt
from ``make model-thd`` on an earlier circuit (doc/model_thd.csv). It was not
drawn again, because the model's THD now misses the transistors' by 3.6 dB at
1 kHz (-66.1 against -62.5 dB), more than the 3 dB that the sweep needs before
it records, and the model's repair is open.

.. image:: noise.png
   :alt: Output noise spectrum

The output noise is from ``.noise`` in the dr bench, with the output current
taken as a voltage at 1 V per A. The bench ranks devices by the root-sum-square
of their own noise sources. The largest contributor at every corner is the PMOS
bias reference XPR1 of the bias generator (0.53 nA rms at tt, 0.37 nA of it
flicker), then the NMOS reference XNR (0.35 nA), then single fingers of the
core. Integrated over 100 Hz to 10 kHz:

.. list-table::
   :header-rows: 1

   * - Corner
     - Input at 1 % THD (uA rms)
     - Output noise (nA rms)
     - Dynamic range (dB)
   * - tt
     - 2.22
     - 1.51
     - 63.4
   * - slow
     - 2.24
     - 1.55
     - 63.2
   * - fast
     - 2.27
     - 1.44
     - 64.0

The table is from the run named under Results, and the plots are drawn by
``scripts/plot_datasheet.py`` from that run's records of the ac, model and dr
benches. ``make plots`` runs those benches again and draws the same plots, but it
stops with an error after its runs, because the model bench prints its THD
agreement only at tt and signoff counts the row as not measured at slow and
fast.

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
     - 51.4
     - 2.80
   * - slow
     - 41.1
     - 3.35
   * - fast
     - 62.1
     - 2.12

The next stage must take this surge, or ignore the output for the first 3.5 ms.
The surge is about three times what the previous circuit gave (18.7 uA at tt)
since the output mirror's input is held by an amplifier and the followers were
enlarged. Its cause has not been run down yet; holding the output at start-up
to twice I_DC is the next piece of work.
Figures are from the tran bench of the run named under Results, on the
extracted core with the other blocks as schematic.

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
     - 200 kohm and 250 ohm
     - measures with a high-impedance meter
   * - 1, 10
     - V2, after its follower
     - 200 kohm and 250 ohm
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

At mid code the model's 6 kHz gain is within 0.36 dB of the extracted core's at
every corner, against the specification's 0.5 dB. Away from mid code the two part
(see Tuning). At tt its THD at 1 kHz and 1 uA peak
is -66.1 dB against -62.5 dB on the transistors, and -62.7 against -61.2 dB at
3 kHz (run named under Results). In the sweep of ``doc/model_thd.csv``, on an
earlier circuit, the model does not follow the approach to clipping: at 3 uA
peak it gives -50.1 dB where the transistors reach 1 %.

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
``layout/logcore.py``. It measures 789 by 354 um (279,100 um2, run named under Results). The log array is one row pair
A B C A over A C B A, the E-cells are interdigitated and common-centroid, and the
capacitors are one point-symmetric 4 by 8 array of 5 pF units edged by
metal-only strips. Devices longer than the PCells' 10 um are drawn as series
stacks in one row, and each follower has its own compensation capacitor in the
column beside the E-cell capacitors, with E-cell 2's zero resistor (rhigh,
85 um) standing beside its two capacitors. The MIM of the whole IP is 135,600 um2,
under the kit's recommended chip limit of 174,800 um2. ``signoff run signoff/logcore.toml`` holds
the drawn core to the kit's DRC deck, matches it by LVS and extracts its
capacitance. The other blocks are not drawn.

.. image:: logcore.png
   :alt: Drawn core

The picture is made by ``make layout-plot`` (``layout/plot_core.py``).
