* idle tester on the test pad while the mux is off
* A pad left floating between its ESD diodes stalls ngspice once the core clips
* (DC inputs of 3.1 uA and more, the top of the THD ladder), so the idle tester
* holds it near 0 V. 1 pF stands for the pad and its probe trace, which the
* bond-pad model lacks.
rtester_idle tpad 0 10k
cpad tpad 0 1p
* At ff and 0 C the cold operating point of the extracted core loses its way at the
* pad (ESD diodes, rsil and this tester) and ends in NaN, though a supply sweep
* reaches the one operating point. A nodeset at the tester's own level steers it,
* and is released before the solution.
.nodeset v(tpad)=0
