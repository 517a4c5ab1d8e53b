# Crossings of the supply and temperature ranges

## 1 Runs

`make crossings` runs the uga and step benches on the process of one
corner with the supply and temperature of another, with the trim search of
the step bench at each. The figures below come from `make -k -j4 crossings`
on commit e82336c in a fresh clone, the circuit with the present levels
and transmission-gate top-plate switches. The uga column is the clocked
trim gain at code 16 from the uga bench. The other columns come from the
step bench after its own trim search.

| crossing | uga trim gain, code 16 | trim code | trim gain at that code | f0 | Q | result |
|---|---|---|---|---|---|---|
| slow, 85 C, 1.62 V | 0.9697 | 0, clamped | 0.9715 | 3.887 MHz | 5.28 | Q missed |
| fast, -40 C, 1.98 V | 1.0176 | 31, clamped | 1.0125 | 3.963 MHz | 10.15 | Q missed |
| fast, 85 C, 1.62 V | 0.8726 | 0, clamped | 0.8570 | – | – | no ring to fit |
| slow, -40 C, 1.98 V | 0.9672 | 0, clamped | 0.9700 | 4.071 MHz | 7.06 | met |

## 2 Reading

Every crossing clamps the trim, so none places a code within 3 to 28. At
fast process, 85 C and 1.62 V the clocked gain is 13 % short: the X nodes
jump above VCMI when the X-side transmission gate opens, and with VCMI at
0.92 V and VOCM at 0.64 V the pair runs out of VDS in the hold phase
(doc/design_review.rst row 21). The step output there is damped so hard
that the ring fit finds uneven zero crossings, and the bench fails. At fast
process and -40 C the gain is 1.3 % high at code 31, so Q rises to 10.2.
The slow crossings repeat the shortfall of ss_cold. These runs are the
starting point for the levels, whose rules section 5 of the architecture
sets at every corner and crossing.
