# Design notes

Each entry is a design failure met while the circuit was built, with its cause and the fix.
Figures are from schematic runs at the corner named.

## Op-amp

**Input pair out of headroom.** The first input pair was nfet_01v8_lvt. pfet_01v8 has a
threshold of about 1.10 V at ss_cold, so the first-stage output sat at 0.52 V with the pair's
source at 0.35 V, which left 0.17 V of VDS against 0.086 V of Vdsat, and less at sf_cold.
The pair is now nfet_01v8, whose source sits near 0.25 V. It has 0.27 V of VDS at ss_cold and
0.21 V at sf_cold, and its lower Avt (3.36 against 5.46 mV·µm) halves the offset area.

**Loop gain at the top of the output range.** At ss_cold the PMOS output device nears triode
at VOUT = 1.525 V (Vdet = +0.575 V), where the loop gain drops to 51 dB, and to 39 dB at 1.56 V.
The error at the summing node stays below 0.36 mV (0.07 %FS). A device twice as wide reached
only 49 dB and raised the systematic offset to 0.3 mV, so the 48 µm device was kept.

## Simulation traps

- A `.param ln=...` shadows ngspice's `ln()` and breaks the kit's nfet models with
  "Undefined parameter swx_nrds".
- `1j` is not imaginary in ngspice control expressions. Use `j()`.
- A second `.option seed` after a header's own seed line has no effect. Replace the line.
