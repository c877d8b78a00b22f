# frolc datasheet

frolc is a 2.45 GHz current-reuse class-C LC VCO for the synthesizer of a Bluetooth Low Energy radio on SKY130. It tunes with VTUNE from 0.3 to 1.5 V over eight bands set by BAND[2:0], drives rail-to-rail LO outputs, and carries a test mode that a tester reads with a 32 MHz clock.

The tables under Characteristics are generated from the sign-off run that they name. Figures marked model come from the frequency or phase-noise model, which reads block simulations of the same run. The core, varactor, band bank, nbias and pbias run from Magic's extraction of their layout (extracted core), and the coil, buffers, detector, comparator, dividers and logic from their schematics.

## Pins

| pin | direction | range | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply for every block |
| EN | input | CMOS | 1 runs the oscillator |
| VTUNE | analog input | 0.3 to 1.5 V | varactor control; frequency rises with VTUNE |
| BAND[2:0] | input | CMOS | band code, binary weighted, 0 is the highest band |
| LOP, LON | output | rail to rail | buffered LO, 20 fF load each |
| DIV16 | output | CMOS | LO divided by 16 |
| TCLK | input | 32 MHz | tester clock |
| TRST_N | input | CMOS | test logic reset, low active; its release starts a window |
| TSHORT | input | CMOS | 1 selects the 2-cycle window, 0 the 1024-cycle window |
| VREFAMP | analog input | 0.2125 V | amplitude threshold, 2 x VREFAMP peak differential |
| COUNT[12:0] | output | CMOS | DIV16 edges counted in the window |
| DONE | output | CMOS | COUNT and AMPLOW are valid |
| AMPLOW | output | CMOS | 1 if the swing was below threshold at any TCLK edge of the window |

## Corners

| corner | process | VDD (V) | temperature (C) |
|---|---|---|---|
| tt | typical | 1.80 | 27 |
| ss_hot | slow | 1.62 | 85 |
| ss_cold | slow | 1.62 | -40 |
| ff_cold | fast | 1.98 | -40 |

## Characteristics

<!-- generated: begin -->
<!-- generated: end -->

The supply pushing comes from the varactor gate reference, a tap at 2/3 of VDD, so a supply step moves the varactor bias as VTUNE would and the pushing follows Kvco. The synthesizer's loop removes it at low offsets, and the supply must be quiet at 1 MHz: at 200 MHz/V, 1 nV/rtHz on VDD gives a term of -137 dBc/Hz.

The phase-noise figures are estimates. ngspice has no periodic noise analysis, so the model takes the ISF from charge-injection transients and the device noise from .noise at points of the cycle with each device's terminals held, and the FM terms from .noise at the oscillating operating point. The FM nodes share noise sources, so their term is computed jointly from one noise run of the frequency deviation.

All eight codes at both VTUNE ends, from the long sweep (`make sweep-bands`, which judges no row):

<!-- band sweep: begin -->
<!-- band sweep: end -->

## Amplitude flag

The flag trips when the tank swing falls below 2 x VREFAMP peak differential, 425 mV for 0.2125 V. The trip sweep (`make sweep-trip`: detector, comparator and the counter's capturing flip-flop on a 3 us amplitude ramp from 0.5 to 0.35 V, 1.56 mV a decision, nominal devices without mismatch; schematic, run of 2026-12-25) gave:

| corner | trip amplitude (mV, peak differential) |
|---|---|
| tt | 430.5 |
| ss_hot | 422.7 |
| ss_cold | 428.9 |
| ff_cold | 436.7 |

The set point (350 mV) and the clear point (500 mV) are judged with 20 mismatch samples at every corner by the sign-off's flag rows.

## Tester procedure

1. Hold TRST_N low, set BAND[2:0] and VTUNE, raise EN and wait at least 1 us for the oscillator and the detector to settle.
2. Set TSHORT to 0 for the production count (1024 TCLK cycles, 32 us) or 1 for the short check (2 cycles, 62.5 ns).
3. Release TRST_N. The window opens on the third TCLK rising edge after the release.
4. Wait for DONE. It rises three TCLK cycles after the window closes.
5. Read COUNT and AMPLOW (the expected counts of each code and corner are under Characteristics). The LO frequency is 16 x COUNT / window, so the full window gives 16 x COUNT / 32 us, that is COUNT x 0.5 MHz, with a resolution of one count (0.5 MHz of LO). A count of 4880 reads 2440 MHz. The short window resolves 256 MHz a count and is a go/no-go check only.
6. AMPLOW = 1 means the tank swing was below 2 x VREFAMP (0.425 V peak differential for 0.2125 V) at some TCLK edge of the window.

If DIV16 never runs, DONE never rises, so the tester must treat a time-out as a failed oscillator.

## Plots

Made by `doc/figures/plots.py` from the same sign-off run as the tables:

| plot | content |
|---|---|
| ![f against VTUNE](figures/f_vtune.png) | the model's tuning curve of every code at tt, with the loaded VCO at the picked code |
| ![start-up](figures/startup.png) | swing envelope from the EN edge at tt and ss_cold |
| ![phase noise](figures/phase_noise.png) | the phase-noise estimate against offset at every corner |
| ![ISF](figures/isf.png) | the ISF of TP, TN and their differential part over one cycle at tt |
| ![layout](layout.png) | the floorplan of the drawn leaves (`layout/render.py`) |
