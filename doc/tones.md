# Tone runs

The FM term of the phase-noise estimate takes its transfers from a stand-in for the oscillating core (see the README's model section). We check it against the oscillating circuit itself: a 1 MHz sine current is injected into one node of the loaded VCO in steady oscillation, and the 1 MHz part of the oscillation frequency and of the tank common mode is read. The same currents go into the FM model's deck as `ac` sources, and the two must agree within 1.5 dB.

Each tone run starts from the biased state with EN high and runs 1.7 us under a 4 ps step ceiling, on the extracted leaves of the core with the coil, buffers and detector from their schematics. The per-cycle frequency (from the rising zero crossings of TP - TN) and the per-cycle means of the tank common mode and the bias nodes are fitted with a 1 MHz sine and cosine, an offset and a slope over 0.7 to 1.7 us. The same fit of one run without a tone is taken off. Every transfer is per total injected current, split evenly where it goes into two nodes, and its phase is taken against the current.

| tone into | total current | node |
|---|---|---|
| VBN | 2 uA | `xv.vbn` |
| VBP | 1 uA | `xv.vbp` |
| both tank nodes | 20 uA | `tp`, `tn` |
| both varactor gates | 1 uA | `xv.xvar.gp`, `xv.xvar.gn` |
| VT | 4 uA | `xv.xvar.vt` |

The runs take about 17 minutes each on a loaded 8-core machine, so they are a make target and not part of CI. `make tones` runs the tones and the FM model at tt and ss_hot, at the code and tune that the phase bench picks. `make tones-check TONES=FOLDER` runs only the FM model against tones recorded earlier, whose `tones.csv` files are in FOLDER/tt and FOLDER/ss_hot. `scripts/tones_table.py` writes the tables below from either run.

## Results

<!-- tones: begin -->
<!-- tones: end -->
