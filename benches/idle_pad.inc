* idle tester on the test pad while the mux is off
* A pad left floating between its ESD diodes stalls ngspice once the core clips
* (DC inputs of 3.1 uA and more, the top of the THD ladder), so the idle tester
* holds it near 0 V. 1 pF stands for the pad and its probe trace, which the
* bond-pad model lacks.
rtester_idle tpad 0 10k
cpad tpad 0 1p
