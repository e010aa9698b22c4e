* analog test pad with dual-diode protection

.subckt test_pad vdd vss tpad tbus
XPAD tpad bondpad
XDP vdd tpad vss diodevdd_2kv
XDN vdd tpad vss diodevss_2kv

* Secondary limit: the diodes clamp tpad, and the resistor drops the rest of
* the zap before the mux diffusions on tbus.
XR tpad tbus vss rsil w=4u l=142u $ 250 ohm, 4 um wide for the tens of mA it carries during a 2 kV zap
.ends test_pad
