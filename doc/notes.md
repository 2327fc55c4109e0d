# FIGDUO design notes

Each design failure met so far, with its cause and fix. Figures come from the
schematic. Run 3 is the `signoff run signoff/figduo.toml` of the first cut;
the other figures come from `signoff sim` of one bench at the corner named.

## Common-mode amplifier out of range at slow_hot

The loads (64 um, L 0.5 um) needed vcm at 0.14 V at slow_hot to carry 1.25 mA
each, below the lowest output of figduo_cmfb. The loop railed and the outputs
fell. The loads were widened to 96 um, so vcm stays inside 0.25-0.85 V at
every corner.

## Conversion run not settled

With 1.35 pF on vcm the load gates slewed too slowly when the LO turned on.
The gain still moved by 1-1.9 dB between the last two 10 ns windows. The
compensation capacitor was cut to 0.34 pF, which keeps 72 deg of margin at
slow_cold. The change between windows fell to 0.006 dB at typical and is at
most 0.33 dB over the corners in run 3.

## Buffer loop gain read below unity

A single-ended injection at one buffer left the other buffer's feedback
through the core, and loop_tia read a loop gain under 1. The injections are
now antisymmetric at both buffers. The margin reads 106-135 deg in run 3.

## Lowest x/y node below 0.15 V

The inter-quad nodes fall to about 0.1 V at the peak quad current, which
leaves the bottom quad near the triode edge.

| Attempt | Change | Lowest x/y | Run |
|---|---|---|---|
| 1 | vg2 drop resistor from 2.03 to 2.74 kOhm (0.21 to 0.28 V) | 0.102 V at slow_cold, 0.114 V at typical | run 3 |

A higher vg2 is held back by vdd - vg2 (0.160 V at slow_cold) and by the top
gate peak (1.47 V at fast_cold). The row stays open.

## Balun loss at 25 GHz

The RF balun model loses 2.09 dB at 25 GHz at slow_hot (run 3), above the
2 dB row.

| Attempt | Change | 11 GHz, fast_cold | 25 GHz, slow_hot | Run |
|---|---|---|---|---|
| 0 | input capacitor 8.2 um (102 fF) | 1.99 dB | 2.09 dB | run 3 |
| 1 | input capacitor 7.6 um | 2.06 dB | 1.87 dB | signoff sim passives |
| 1 | input capacitor 7.0 um | 2.13 dB | 1.68 dB | signoff sim passives |

The input capacitor only moves the loss between the band edges, so the
8.2 um value stays. A wider band needs a second tuned side or a lower turns
ratio. The row stays open.

## Subharmonic gain spread

The subharmonic gain runs from 0.70 dB at slow_hot to 7.64 dB at fast_cold in
run 3, a spread of 6.94 dB against the 4 dB goal. The bottom quad is biased
near threshold and its switching gain follows the LO overdrive. No attempt has
been made yet.
