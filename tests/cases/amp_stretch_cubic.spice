* Memoryless cubic stand-in for wideband_amp, for hand checks of the compression and two-tone benches
* IN is a plain 50 ohm resistor, and an ideal source drives OUT with a1 v(IN) + a3 v(IN)^3 through RTHROUGH. The
* tests swap RTHROUGH for a series inductor or capacitor to tilt the response, and RDC keeps OUT's DC level defined
* behind a capacitor. XMR1 only gives the benches a reference current.
* reference_amps 4e-05
.param cubic_a1=4 cubic_a3=-400
.subckt wideband_amp IN OUT VCC VSS VSSR
RIN IN VSS 50
BCUBIC CORE VSS V = {cubic_a1} * v(IN) + {cubic_a3} * v(IN) * v(IN) * v(IN)
RTHROUGH CORE OUT 1m
RDC OUT VSS 100k
Xreg VCC VSSR cubic_reference
.ends
.subckt cubic_reference VCC VSSR
XMR1 P P VCC VCC sg13_hv_pmos w=10u l=1u ng=2
RREF P VSSR 40k
.ends
