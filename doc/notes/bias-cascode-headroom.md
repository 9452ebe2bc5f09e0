# Bias reference out of saturation at low supply

The first bias schematic held its cascode gate near 1.2 V, which pushed the
reference pair's cascodes out of saturation at 1.62 V. Without working cascodes
the drain of the K = 4 device follows VDD, and the short (0.15 um) pair's DIBL
moved ILNA by about 10 % for each 100 mV of supply.

Fix: the cascode gate is set near 1 V by a long diode, so both pair drains sit
near 0.3 V. ILNA now moves 1.2 to 2 % for each 100 mV at every corner.
