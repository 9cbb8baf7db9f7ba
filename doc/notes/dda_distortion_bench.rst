Distortion readout of the buffer bench
======================================

The first version of the dda bench took the harmonics of w from ngspice's fft with a Hanning window. It reported HD2 of -45 dB, and the same readout applied to the ideal input sine gave -48 dB, so the figure was leakage and not the circuit. The record did not hold a whole number of cycles at the bin spacing that was assumed.

The bench now runs the transient from 4 µs to just under 8 µs (exactly ten cycles at 2.5 MHz), linearizes it at 1 ns and computes each harmonic by a direct DFT with reltol = 1e-5. An ideal sine reads below -190 dB this way. The circuit's HD2 for a 20 mV-peak sine on v is -55.8 dB at tt_27C_1v80 and HD3 is -76 dB.
