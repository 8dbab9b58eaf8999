# Design notes

Each entry is a failure met while designing MERTIA, with its cause and the fix that went in.

## Feedback network and filter

**Trim chain read 380 MΩ.** The trim switch instances had their terminals in the order drain, source, gate. The kit's MOS subcircuits take drain, gate, source, bulk, so the port order was corrected.

**trimdac read a minimum step of 0.18% and a 6 kΩ difference between the sides at ff_hot.** About 3 nA of gate leakage from the conducting switches corrupted a single-point resistance reading. Each resistance is now read from two points, ±20 mV apart.

**Trim switches barely conducted at ss_cold.** A PMOS conducts 5 to 10 times worse than an NMOS at mid-rail, and a short NMOS has too high a threshold at 0.54 V. The trim switches are NMOS only, with L = 0.5 µm, which gives the least gate area per ohm at VCM.

**Output pull-downs leaked 0.44 nA each at ff_hot.** A single minimum NMOS was used. Two stacked minimum devices leak 0.15 nA at ff_hot and 1 pA at tt.

**Bench results vanished after each operating point.** Every ngspice analysis opens a new plot, so vectors set after an `op` were lost. The trimdac bench keeps its results in the `const` plot.
