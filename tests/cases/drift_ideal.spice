* drift_ideal: known leakage into n on a known C_az
* An ideal amplifier of gain 1e4 stands in for the op-amp. The stray capacitance on n and from n to
* vout must not count in C_az.

vreference_case reference_case 0 {reference+amp_offset}
eamp_case vout 0 reference_case n 1e4
cload_case vout 0 1p

* leakage, C_az and stray capacitance on n
ileak_case 0 n {leak}
caz_case n x {caz}
cstray_case n 0 0.7p
cfeed_case n vout 50f

* measurement under test
.include ../../benches/drift_measure.spice
