* bench sources and loads around shelf_ip

* input source impedance
rsrc iin 0 10meg
csrc iin 0 10p

* output load
vload vterm 0 0.6
rload iout vterm 10k
cload iout 0 1p

* bias inputs, 1 uA fixed and 100 nA PTAT
ibias_src 0 ibias_in 1u
vibias ibias_in ibias 0
rbias ibias_in 0 1g
* PTAT, scaled by the supply so that source stepping can start the operating point from zero
biref 0 iref_in i=100n*(temper+273.15)/300.15*v(vdd)/{vdd}
viref iref_in iref 0
rref iref_in 0 1g

* Nodes that only leakage holds (the idle test leg, the off mux channels) stall
* the time step when C2 leaves the rail during start-up, and some operating points
* near clipping. 1e12 ohm from every node to ground mends it and adds under 1 pA.
.option rshunt=1e12
