# ansa-biquad datasheet

## 1 Description

ansa-biquad is a fully differential switched-capacitor bandpass biquad on
SKY130, centred at 4.00 MHz with a Q of 8 and clocked at 64 MHz. Its two
integrators use open-loop unity-gain amplifiers (UGA) in place of op-amps,
after "Design Techniques for High-Frequency CMOS Switched-Capacitor Filters
Using Non-Op-Amp-Based Unity-Gain Amplifiers" (Sections II to IV). A 5-bit
code sets the p-well of the amplifier loads and with it their gain. The
macro powers down from one pin, and after power-down it raises READY once
its bias has settled and its integrators have been released.

Every figure below names its run and says whether it comes from the
real-number model, from the schematic, or from the extracted layout. The
UGA and the bias block are drawn (section 10) and simulated from their
extraction; the switched-capacitor network, trim string, phase generator,
output stage and sequencer are simulated from their schematics with
estimated wire loads.

## 2 Pins

The macro has the following pins.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | differential signal, common mode 0.50 V ± 0.05 V |
| CLK | input | 64 MHz clock, 50 % duty |
| PD | input | 1 powers down, asynchronous |
| TRIM[4:0] | input | amplifier gain code, static |
| OUTP, OUTN | output | band-pass output |
| READY | output | 1 while the filter runs, 0 in power-down and during wake-up |

## 3 Operating conditions

The figures hold under the following conditions.

| parameter | value |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| source impedance of INP and INN | 1 kΩ per side |
| clock | 64 MHz, 100 ps edges, 50 % duty |
| load of OUTP and OUTN | 0.5 pF per side |

The corners of the sign-off are tt (typical, 1.80 V, 27 C), ss_cold (slow
process, high resistors and capacitors, 1.62 V, -40 C) and ff_hot (fast
process, low resistors and capacitors, 1.98 V, 85 C).
