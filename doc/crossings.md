# Crossings of the supply and temperature ranges

## 1 Runs

`make crossings` runs the uga and step benches on the process of one
corner with the supply and temperature of another, with the trim search of
the step bench at each. For this revision only the uga bench was run at the
crossings (`signoff sim signoff/biquad.toml uga --corner PROCESS --at ...
--samples 0` on the tree of commit 8af3731, extracted UGA and bias); the
step runs of `make crossings` were not run. The table gives the clocked
trim gain at code 16, the gain that the one-copy bench reads against the
gain that Q = 8 needs, beside the locked corners.

| conditions | trim gain, code 16 | f0_core | q_core | VOCM | VCMI |
|---|---|---|---|---|---|
| tt (1.80 V, 27 C) | 1.0069 | 4.053 MHz | 9.97 | 0.702 V | 0.956 V |
| ss_cold (slow, -40 C, 1.62 V) | 1.0052 | 4.016 MHz | 9.36 | 0.626 V | 0.987 V |
| ff_hot (fast, 85 C, 1.98 V) | 1.0106 | 4.005 MHz | 11.22 | 0.779 V | 0.934 V |
| slow, 85 C, 1.62 V | 0.9840 | 3.890 MHz | 5.40 | 0.669 V | 0.940 V |
| fast, -40 C, 1.98 V | 1.0218 | 4.016 MHz | 19.46 | 0.705 V | 0.972 V |
| fast, 85 C, 1.62 V | 0.9452 | 3.885 MHz | 3.04 | 0.702 V | 0.911 V |
| slow, -40 C, 1.98 V | 1.0325 | 4.160 MHz | 63.8 | 0.689 V | 1.011 V |

## 2 Reading

The trim reaches about 2 % each way, so the slow crossing at 85 C can be
trimmed, the fast crossing at -40 C lies at the edge of the range, and the
two crossings of the other supply cannot be trimmed. The clocked gain
moves by 6.5 % at fast process and 2.7 % at slow process between 1.62 and
1.98 V (doc/design_notes.md entry 40), so the supply, not the temperature,
sets the spread.

Q also fails at fast process with high-value resistors and capacitors at
85 C and 1.98 V, where even code 31 leaves the clocked gain too high; this
crossing of passives against transistors is not in the table above.
