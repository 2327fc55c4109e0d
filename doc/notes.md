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
| 2 | top quad from 14 to 20 um (10 fingers), not kept | 0.103 V at slow_cold, 0.105 V at typical | `signoff sim ... op --corner slow_cold,typical` |
| 3 | bottom-quad bias at 15 uA/um with a divider, LO-on current at slow_cold from 2.64 to 2.45 mA | 0.104 V at slow_cold, 0.110 V at typical | `signoff sim ... op --corner slow_cold,typical,fast_hot` |

The lowest x/y falls where LO-Q crosses zero, because LO-I then peaks and the
two top devices share the peak bottom current at equal gate voltage. There x
is va minus the top VGS at that current. At slow_cold va is held to 0.93 V by
vdd - vg2 of at least 0.15 V, and the top VGS at the crossing is about
0.82 V, so x cannot reach 0.15 V without a lower peak current, which costs
conversion gain. The wider top quad also loaded the LO-Q balun, whose peak
swing fell from 0.97 V to about 0.71 V (gate peak 1.28 V against 1.41 V), and
x did not move. Its conversion gain at slow_cold rose by 1.2 dB, which is kept
in mind for the next core revision; the drawn core keeps 14 um.
The row stays open at its best figure.

## Balun loss at 25 GHz

The RF balun model loses 2.09 dB at 25 GHz at slow_hot (run 3), above the
2 dB row.

| Attempt | Change | 11 GHz, fast_cold | 25 GHz, slow_hot | Run |
|---|---|---|---|---|
| 0 | input capacitor 8.2 um (102 fF) | 1.99 dB | 2.09 dB | run 3 |
| 1 | input capacitor 7.6 um | 2.06 dB | 1.87 dB | signoff sim passives |
| 1 | input capacitor 7.0 um | 2.13 dB | 1.68 dB | signoff sim passives |
| 2 | secondary halves 0.60 nH, input capacitor 8.2 um (lower turns ratio) | 2.24 dB | 2.12 dB | `signoff sim ... passives --corner slow_hot,fast_cold` |
| 2 | secondary halves 0.55 nH, input capacitor 7.6 um | 2.50 dB | 1.90 dB | same |
| 2 | 6 um cap_cmim across the secondary (second tuned side) | 1.32 dB | 6.28 dB | same |
| 3 | primary to secondary coupling 0.849 to 0.90, input capacitor 6.4 um (63 fF) | 1.94 dB | 1.83 dB | `signoff sim ... passives` at the five corners |

The input capacitor only moves the loss between the band edges, and both a
lower turns ratio and a tuned secondary lose more at one edge than they gain
at the other. The tighter coupling lowers the leakage inductance, which is
what limited 25 GHz, and the smaller input capacitor then recentres the band.
Every band edge is now below 2 dB at every corner.

## Subharmonic gain spread

The subharmonic gain runs from 0.70 dB at slow_hot to 7.64 dB at fast_cold in
run 3, a spread of 6.94 dB against the 4 dB goal. doc/budget.md splits it by
cause and by block: the buffer follows the supply and the core follows
temperature and process.

### Bottom-quad bias

The first cut's replica ran at 2 uA/um, so vg1 tracked the threshold voltage
and the LO-on current fell 26% from cold to hot. Replicas of the LO-on point
were tried first. The figure is the core current at the 45 deg frozen LO
phase (loop_tia core_ma, mA) at typical, slow_cold, slow_hot, fast_cold and
fast_hot, each from `signoff sim ... loop_tia` at the five corners.

| Replica | core_ma | Max over min |
|---|---|---|
| first cut, 10 um at 2 uA/um | 2.42 / 2.64 / 1.95 / 2.85 / 2.16 | 1.46 |
| 0.5 um at 172 uA/um, 0.45 V drop from a 50 uA copy in rppd | 3.03 / 2.00 / 2.20 / 3.78 / 3.59 | 1.89 |
| 2 um at 172 uA/um, the same drop | 2.69 / 1.81 / 2.07 / 3.42 / 3.33 | 1.89 |
| 2 um at 172 uA/um, rppd divider to 0.49 | 2.39 / 1.65 / 2.06 / 2.73 / 3.02 | 1.83 |
| 2 um at 15 uA/um, rppd divider to 0.81 (kept) | 2.68 / 2.45 / 2.22 / 3.11 / 2.78 | 1.40 |
| 2 um at 50 uA/um, rppd divider to 0.70 | 2.96 / 2.56 / 2.48 / 3.42 / 3.18 | 1.38 |

A replica at the LO peak density holds the current over temperature, but the
drop made from a copied current in rppd moves 40 mV with the resistor corner,
and the peak-density device moves differently from the quad over process
(design review RC-3). The kept divider halves the temperature slope of the
core term (1.2 dB instead of 2.0-2.4 dB from cold to hot) and keeps vg1 off
the resistor corner. The slow corners still lose to the fast ones, mostly
through the LO swing (0.88 V against 1.04 V at the cap corners) and the
balun. The buffer's feedback resistor (+9% at wcs, -10% at bcs) leans the
other way once the buffer gm no longer follows the supply.
