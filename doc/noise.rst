===============================================================================
lulldolimit output noise (estimate)
===============================================================================

The figures below are an estimate from simulation, not a measurement. They
come from the kit's noise models in ngspice, whose flicker noise in
particular is not checked against silicon here, at one load and without
mismatch.

1 Conditions and method
===============================================================================

model/noise.py runs an ngspice .noise analysis of the whole regulator
(model/decks/noise.sp) at each sign-off corner, with VIN at the corner's
supply, 30 mA into an ideal current sink (noiseless), 1 uF with 20 mOhm on
VOUT and I_REXT 20 uA (R_EXT 62.5 kOhm). The pass array is Magic's extraction
with its 500 pass units as separate devices; the other blocks are the
schematic. The output is v(VOUT), swept 10 Hz to 100 kHz at 20 points a
decade, and the integral takes each step as a power law, as ngspice does
(the two integrals agree within 0.02%; a run fails beyond 2%).

- The reference (VREF, 1.25 V) and IBIAS come from outside the IP. Their
  source impedances are noiseless in the deck, so the figures are the
  regulator's own noise. The reference's own noise reaches VOUT multiplied by
  VOUT / VREF = 2.64 and adds to these figures as a power.
- R_EXT and the ESR keep their thermal noise, which is below 1e-8 of the
  output's at every frequency.
- The run uses the Sparse solver, because this ngspice refuses .noise with
  KLU. It takes a copy of the corner's header without the KLU option.
- Every device's contribution at every frequency is kept. The run fails when
  the output density is not positive at any point, or when devices with
  negative noise (the kit's fully-on nfet_g5v0d10v5) add up to 0.1% of it.
  No device had negative noise at any corner.

Poly resistors (DR19). The design review took the kit's res_high_po to be
silent in .noise. It is not: with ngspice-45, a res_high_po alone in a .noise
run gives exactly 4kTR (ratio 1.000 at all four corners), because its two
internal resistors are plain ngspice resistors, which are noisy. The kit's
isnoisy=no lines are comments. The model therefore adds nothing for them.
It checks this at each run, with the same header, and adds a noise current
4kT/R beside each of the 43 poly resistors (found by parsing the netlist,
with R from the kit at the corner) only where the kit is silent. Adding it
to this kit would count every poly resistor twice: forced at tt, the
divider's own noise read 59.8 nV/sqrt(Hz) against 42.3, a factor of sqrt(2).

Divider hand sum. At low frequency, inside the loop bandwidth, the divider's
noise reaches VOUT as sqrt(4kT R_th) x VOUT / VFB, with R_th the tap's
resistance R_top || R_bot. The divider's own output noise from the .noise run
(the sum of its resistors' contributions) agrees with it to 0.02% at 10 Hz at
every corner. A run whose divider is more than 10% from the hand sum fails.

2 Figures
===============================================================================

.. list-table:: Output noise at 30 mA, 1 uF and 20 mOhm, extracted pass array
   :header-rows: 1

   * - Corner
     - 1 kHz (nV/sqrt(Hz))
     - 100 kHz (nV/sqrt(Hz))
     - 10 Hz to 100 kHz (uV rms)
     - Poly share (power)
   * - tt, 5.0 V, 27 C
     - 572
     - 113
     - 61.9
     - 4.7%
   * - ss_hot, 3.7 V, 125 C
     - 643
     - 125
     - 69.8
     - 5.1%
   * - ss_cold, 3.7 V, -40 C
     - 502
     - 95
     - 53.5
     - 5.3%
   * - ff_cold, 5.5 V, -40 C
     - 505
     - 94
     - 53.7
     - 4.1%

.. list-table:: The divider's own output noise against its hand sum
   :header-rows: 1

   * - Corner
     - R_top, R_bot (kOhm)
     - .noise at 10 Hz (nV/sqrt(Hz))
     - .noise at 1 kHz (nV/sqrt(Hz))
     - Hand sum (nV/sqrt(Hz))
   * - tt
     - 40.86, 24.87
     - 42.31
     - 42.34
     - 42.31
   * - ss_hot
     - 48.28, 29.39
     - 52.96
     - 52.34
     - 52.97
   * - ss_cold
     - 44.84, 27.29
     - 39.06
     - 39.00
     - 39.06
   * - ff_cold
     - 34.53, 21.02
     - 34.28
     - 34.29
     - 34.28

The error amplifier's input pair (XNA, XNB) gives 82 to 86% of the
integrated noise and its mirror load (XPA, XPB) 10 to 13%, mostly flicker
noise: at tt, flicker is 98% of the density at 1 kHz and 80% of the
integral, and the density falls from 4.4 uV/sqrt(Hz) at 10 Hz. The poly
resistors, almost all of it the divider, give 0.5 to 0.7% of the density at
1 kHz and 14 to 17% at 100 kHz. Without them the integral would be 60.4,
68.0, 52.0 and 52.5 uV.

Each run writes noise_density.csv in its folder: frequency, the density,
and the density without the poly resistors' noise.
